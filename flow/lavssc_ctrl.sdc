# lavssc_ctrl: timing constraints (architecture document, section "Logic"). Times in ns, loads in pF.
# The block's ports face the analog circuits of lavssc (PFD, MMD, pump, VCO, corrector) and an
# APB host; every budget below counts from the clock at the block's own port, which is where those
# circuits see it.

# ---------------- clocks ----------------
# ref_clk: the 100 MHz reference.
set REF_PERIOD 10.0
create_clock -name ref_clk -period $REF_PERIOD [get_ports ref_clk]

# div_clk: the MMD's output. Fastest in band search, N = 16 on the top band: 170 MHz at most.
# In lock it runs at f_vco / (22..25), about 100 MHz.
set DIV_PERIOD [expr {1000.0 / 170.0}]
create_clock -name div_clk -period $DIV_PERIOD [get_ports div_clk]

# refd, divd: ref and div through the PFD's matched delay lines (lock_det's sampling clocks), the
# line's delay later: 1.15 to 2.46 ns (pump bench, pfd_refd_ns and pfd_divd_ns at ff_n40C_1v89 and
# ss_125C_1v71). Each is its parent's waveform shifted by the line, so that a path from the parent
# is captured at the delayed edge of the same cycle. One shift, the longest, serves: it leaves the
# least time from refd to ref_clk (s_up to up_r); the one check that needs the shortest (up and dn
# sampled at refd and divd, under "ports") adds the difference to its input delay.
set LINE_MIN 1.15
set LINE_MAX 2.46
create_clock -name refd -period $REF_PERIOD -waveform [list $LINE_MAX [expr {$LINE_MAX + $REF_PERIOD / 2}]] [get_ports refd]
create_clock -name divd -period $DIV_PERIOD -waveform [list $LINE_MAX [expr {$LINE_MAX + $DIV_PERIOD / 2}]] [get_ports divd]

# Uncertainty: 50 ps for hold, 200 ps for setup (the reference's and the divider's jitter are a
# few ps; the rest is margin for the flow's parasitics against an extraction).
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_uncertainty -setup 0.20 [all_clocks]
# Between a clock and its delayed copy the edges come from one edge through the line: its jitter
# and the sample's own are a few ps (20 ps, both checks).
set_clock_uncertainty -from [get_clocks ref_clk] -to [get_clocks refd] 0.02
set_clock_uncertainty -from [get_clocks div_clk] -to [get_clocks divd] 0.02

# ref_clk and refd are one clock and its copy; div_clk and divd likewise. The two pairs are
# asynchronous to each other (band search, acquisition, the spread's fraction): every path between
# them is a crossing, bounded below under "crossings"; none is timed as if the edges were related.

# On-chip variation: 5 % on every cell and net delay, early and late (the specification's derate).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ---------------- drivers and loads ----------------
# Inputs are driven by the analog blocks' CMOS gates and the APB host: a 2x buffer of the kit.
# Outputs drive analog switch gates and wire (the MIM bank's switches, the trim DAC, the MMD's
# p inputs, the host): 20 fF each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---------------- ports ----------------
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set ctrl_out [get_ports {prdata[*] pready pd cal en band[*] icp[*] trim[*] chop lock cal_fail}]

# APB: the host launches on ref_clk and takes prdata, pready at the next edge; 30 % of the period
# each side. The analog controls are ref_clk flops or static selections: en is retimed on ref
# inside the PFD, the others are levels; the same 30 % serves them.
set_input_delay  -clock ref_clk -max [expr {0.3 * $REF_PERIOD}] $apb_in
set_input_delay  -clock ref_clk -min 0.0 $apb_in
set_output_delay -clock ref_clk -max [expr {0.3 * $REF_PERIOD}] $ctrl_out
set_output_delay -clock ref_clk -min 0.0 $ctrl_out

# p: the MMD reads each bit once a period, at the soonest 4.6 ns less 0.15 ns of set-up after div's
# rising edge with 2.8 GHz in (circuits/mmd.spice, p timing); the divider bench's window decks
# change p 4.0 ns after it. Before div's edge the last read of the ending period may be under way.
# So p settles within 4.0 ns of div_clk and never changes before it.
set_output_delay -clock div_clk -max [expr {$DIV_PERIOD - 4.0}] [get_ports {p[*]}]
set_output_delay -clock div_clk -min 0.0 [get_ports {p[*]}]

# up, dn: the PFD's outputs, sampled by lock_det at refd and divd. In lock each is a pulse from its
# clock's edge to the later edge plus the reset delay: it ends at most 0.42 ns (the MASH's largest
# phase step) plus 0.30 ns (pfd_reset's upper limit) after ref or div. A clean cycle needs it low at
# the sample, at the line's shortest delay: a setup check from ref_clk (div_clk) to refd (divd).
# refd and divd carry the longest delay, so the input delay adds LINE_MAX - LINE_MIN. The pulse
# rises at its clock's edge at the soonest (min 0).
set UPDN_END [expr {0.42 + 0.30 + $LINE_MAX - $LINE_MIN}]
set_input_delay -clock ref_clk -max $UPDN_END [get_ports up]
set_input_delay -clock ref_clk -min 0.0 [get_ports up]
set_input_delay -clock div_clk -max $UPDN_END [get_ports dn]
set_input_delay -clock div_clk -min 0.0 [get_ports dn]

# ---------------- the spread's data paths ----------------
# ssc_tri's triangle (frac, its position cnt and the decisions registered from it, down and last)
# and mash11's accumulators (acc1, acc2, c1_d, c2_d) compute only while spreading: with spread = 0
# (ssc_tri's flop, as mash11 reads it) or hold = 1 (cal synchronised) each of their registers loads
# a constant or the static top, whatever the adders hold. ssc_tri's spread is 1 after an edge only
# if cal_d was 0 before it, and then p leaves that edge as mash11's code, 6 to 9 (N = 22 to 25;
# N = 16 needs cal_d = 1): so an adder's result is taken only at the end of a period of 22 VCO
# cycles or more, at most 2.72 GHz (the VCO top that gives div_clk's 170 MHz at N = 16): 8.09 ns. Paths
# between these data registers get that bound; the selects (spread, hold) and everything else keep
# div_clk's period.
set SPREAD_PERIOD [expr {22.0 / (16.0 * 170.0e-3)}]
set spread_data [get_cells {u_ssc.frac* u_ssc.cnt* u_ssc.down* u_ssc.last* u_mash.acc1* u_mash.acc2*
    u_mash.c1_d* u_mash.c2_d*}]
set_max_delay $SPREAD_PERIOD -from $spread_data -to [concat $spread_data [get_cells {u_mash.p*}]]

# ---------------- crossings ----------------
# Every path between the ref pair (ref_clk, refd) and the div pair (div_clk, divd) ends at a
# two-flop synchroniser's first stage (rtl/sync2.sv, rtl/rst_sync.sv) or at a register that reads
# a held value only after a synchronised flag or while the loop is held. Such a path needs no
# relation between the edges, only a bound: XING_MAX, under div_clk's shortest period, so that a
# crossing always lands within one period of either clock (a Gray count changes one bit a divd
# edge and the synchroniser sees each step in turn; a held value has settled before it is read).
# The bound is on the data path alone (-ignore_clock_latency); the hold check is false, since the
# receiving edge may fall anywhere. A crossing not listed here stays timed as if the clocks were
# related, and shows as a failing path.
set XING_MAX 5.0
proc xing {from to} {
    set_max_delay $::XING_MAX -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
}
# ref_clk -> div_clk, synchronised: band_cal's count window, the spread request, cal.
xing [get_clocks ref_clk] [get_pins {u_bc.u_win.meta*/D u_run.meta*/D u_cal.meta*/D}]
# ref_clk -> div_clk, held: the triangle's top (FRAC_NOM, raised to the triangle's depth before
# its flop) changes only while cal or pd holds the loop, and ssc_tri reads it only as the
# triangle's start while held, from then on every div edge; the flop drives frac's select alone.
xing [get_cells {frac_top*}] [get_clocks div_clk]
# div_clk -> ref_clk: band_cal's done flag, synchronised; the count it announces, held on the div
# side from one div edge before the flag rose until the next window (read two ref edges after it).
xing [get_clocks div_clk] [get_pins {u_bc.u_done.meta*/D}]
xing [get_cells {u_bc.cnt*}] [get_pins {u_bc.got*/D}]
# divd -> ref_clk: lock_det's Gray counts of unclean samples and divd edges, synchronised bit by
# bit (one bit changes a divd edge, so a sample is never torn).
xing [get_clocks divd] [get_pins {u_ld.g_bad*.u.meta*/D u_ld.g_div*.u.meta*/D}]

# Asynchronous inputs, each into a synchroniser: rst_n asserts every domain's reset at once and is
# released through rst_sync's two flops in each domain; cmp, the corrector's comparator, enters
# dcc_trim through sync2. Referred to ref_clk at its edge and bounded like a crossing.
set_input_delay -clock ref_clk 0.0 [get_ports {rst_n cmp}]
xing [get_ports rst_n] [get_pins {u_rst_ref.*/RESET_B u_rst_div.*/RESET_B u_rst_refd.*/RESET_B u_rst_divd.*/RESET_B}]
xing [get_ports cmp] [get_pins {u_dcc.u_cmp.meta*/D}]
