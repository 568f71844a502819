dcc bench: the output cml2cmos and the duty corrector on the tank, trimmed by rtl/dcc_trim.sv
* What it measures: the post script's head (benches/dcc_post.py); its design runs: the bench run-time
* record, section "Design runs of the duty bench".

* ---- the tank at 2.4 GHz, as the blocks bench's buf part drives it (Norton form) ----
* Rp, the smallest swing and its common mode are the vco part's (vco_rp_ohm, vco_swing_min_v,
* vco_swing_cm_v) at each corner, with the tank swing budget's 4.4 mA tail: the blocks bench at
* each corner, `signoff sim signoff/lavssc.toml blocks --corner CORNER` at commit 27ea099. A deck is told its corner by its supply alone (1.80, 1.71,
* 1.89 V); any other supply leaves rp at 0 and the deck stops on the tank's 0-ohm resistors.
.param f_clk = 2.4e9
.param t_clk = {1 / f_clk}
.param l_diff = 2e-9
.param c_diff = {1 / ((2 * 3.14159265358979 * f_clk) ** 2 * l_diff)}
.param is_tt = {abs(vdd - 1.80) < 0.005}
.param is_ss = {abs(vdd - 1.71) < 0.005}
.param is_ff = {abs(vdd - 1.89) < 0.005}
.param rp = {is_tt * 227.8 + is_ss * 192 + is_ff * 262}
.param vs = {is_tt * 0.4067 + is_ss * 0.300 + is_ff * 0.4906}
.param cm = {is_tt * 0.710 + is_ss * 0.781 + is_ff * 0.651}
* the pair's current into the tank: 2 Vs / Rp peak gives a single-ended peak Vs
.param i_amp = {2 * vs / max(rp, 1)}
* the input's duty: the tank's own waveform, a second harmonic in series between each pin and the
* buffer's input (+b Vs cos 2wt on inp, -b Vs cos 2wt on inn), so that inp - inn =
* 2 Vs (sin wt + b cos 2wt) is above 0 V for duty_in % of a period: b = -sin(phi) / cos(2 phi),
* phi = pi (0.5 - duty_in / 100), -0.1645 for 45 % (benches/parts/buf.py, h2_ratio; its tests).
* Its average is 0 V, so the buffer's input coupling passes its duty; the offset in series that
* stood here before R-18 (inp - inn = 2 Vs sin wt + v_off) stood for an offset of the buffer's input
* pair in front of that coupling, which blocks it. The post script prints the duty reached.
.param duty = {duty_in}
.param phi = {3.14159265358979 * (0.5 - duty / 100)}
.param b_h2 = {-sin(phi) / cos(2 * phi)}

* ---- counts (reference cycles of 10 ns, and periods of the 2.4 GHz clock) ----
* n_wait: build/rtl/dcc_trim.vvp's WAIT (mk/rtl.mk, DCC_WAIT): two cycles of the cmp
* synchroniser, whose reading is two cycles old, and four (40 ns), about five of the corrector's
* time constants; the deck prints the first chop = 1 reading's length in reference cycles
* (dcc_chop1_ref_cycles), which is the .vvp's WAIT
.param t_ref = 10n
.param n_wait = 6
* reference cycles in reset before the search: with the first reading's (n_wait, at chop = 0)
* they hold the corrector from vc = 0.9 V until the pre-trim window and the first decision,
* n_rst + 7 cycles (110 ns at 4). With the buffer that keeps the duty (R-18) vc settles at
* 0.84-0.87 V, under 0.1 V away, and with 3.6 pF it is within 0.5 mV of its final value 40-50 ns
* after the start (circuits/dcc.spice, Xci); the first buffer's 27 / 72 % at ss put vc 0.29 V away
* and needed 8. With 4 and 1.8 pF the corrector's limit cycle at ss showed as an unsettled
* pre-trim window (failure note "dcc: the corrector's loop oscillates at ss near a 50 % input")
.param n_rst = 4
* reference cycles from done to the final window: the last code's settling, as a reading's
.param n_fin = 6
* periods in each window that the post script measures (it needs 30 whole ones)
.param n_meas = 34
.param t_rel = {n_rst * t_ref + t_ref / 2}
* the longest search: reset, one idle cycle, six steps of two readings
.param t_most = {(n_rst + 2 + 12 * n_wait + n_fin) * t_ref + (n_meas + 2) * t_clk}
.csparam t_most = {t_most}
.csparam t_step = {t_clk / 50}
.csparam t_clk = {t_clk}
.csparam t_ref = {t_ref}
.csparam t_rel = {t_rel}
.csparam n_meas = {n_meas}
.csparam n_fin = {n_fin}
.csparam vh = {vdd / 2}

Vdd vdd 0 {vdd}
* bias: ideal 20 uA sinks, as the bias block's ib_buf and ib_dcc
Iibbuf ib_buf 0 20u
Iibdcc ib_dcc 0 20u
* ---- the tank: Rp, L 2 nH and C differential, resonant at 2.4 GHz, in halves to its common mode
Vcm tcm 0 {cm}
Rtp tp tcm {rp / 2}
Ltp tp tcm {l_diff / 2}
Ctp tp tcm {2 * c_diff}
Rtn tn tcm {rp / 2}
Ltn tn tcm {l_diff / 2}
Ctn tn tcm {2 * c_diff}
* the VCO pair's current, into tp and out of tn
Iip tcm tp sin(0 {i_amp} {f_clk})
Iin tn tcm sin(0 {i_amp} {f_clk})
* the input's duty: the second harmonic, half on each side
Vh2p inp tp sin(0 {b_h2 * vs} {2 * f_clk} 0 0 90)
Vh2n inn tn sin(0 {-b_h2 * vs} {2 * f_clk} 0 0 90)
* ---- the output path as pll.spice has it (Xbuf, Cwbo, Cwbob, Xdcc, Clout, Cloutb, Cwcmp) ----
Xbuf vdd 0 ib_buf inp inn bo bob cml2cmos
* wire load: buffer to corrector
Cwbo bo 0 20f
* wire load: bob's stub
Cwbob bob 0 10f
Xdcc vdd 0 ib_dcc bo t0 t1 t2 t3 t4 t5 chop clk_out clk_outb cmp dcc
* load: the forwarded clock's driver, 100 fF on each output
Clout clk_out 0 100f
Cloutb clk_outb 0 100f
* wire load: cmp to the logic
Cwcmp cmp 0 20f
* the integrator starts where a 50 % input settles at tt
.ic v(xdcc.vc)=0.9

* ---- the logic: rtl/dcc_trim.sv under Icarus, clocked by a 100 MHz reference ----
* go = 1 and clr = 0 throughout (the loop is locked, no trim override); rst_n rises after n_rst
* reference cycles, between two rising edges
Vref ref 0 PULSE(0 {vdd} 0 20p 20p {t_ref / 2 - 20p} {t_ref})
Vrst rst 0 PWL(0 0 {t_rel} 0 {t_rel + 20p} {vdd})
* bridges with stated delays (XSPICE's default is 1 ns)
alogin [ref rst cmp] [d_ref d_rst d_cmp] dcc_adc
.model dcc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ago d_go dcc_one
aclr d_clr dcc_zero
.model dcc_one d_pullup
.model dcc_zero d_pulldown
atrim [d_ref d_rst d_go d_clr d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_chop d_done d_split] dcc_rtl
.model dcc_rtl d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/dcc_trim.vvp"]
alogout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_chop d_done d_split] [t5 t4 t3 t2 t1 t0 chop done split] dcc_dac
.model dcc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.option method=trap
.control
set num_threads=1
save v(inp) v(inn) v(bo) v(clk_out) v(clk_outb) v(xdcc.vc) v(chop) v(cmp) v(done) v(split)
save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
save @m.xdcc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdcc.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdcc.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdcc.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdcc.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdcc.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdcc.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdcc.xm3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdcc.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdcc.xm4.msky130_fd_pr__pfet_01v8[vdsat]
* the run ends by count: n_fin reference cycles and n_meas + 2 periods after done rises, or at
* the longest search's end (t_most) if it never does (the post script then finds done at 0)
stop when v(done) > $&vh
tran $&t_step $&t_most 0 $&t_step
let t_now = time[length(time) - 1]
let t_end = t_now + n_fin * t_ref + (n_meas + 2) * t_clk
if t_end < t_most
  delete all
  stop when time > $&t_end
  resume
end
let n = length(time)
let t_last = time[n - 1]
* the search's first reading at chop = 1: its start ends the pre-trim window, its length is WAIT
meas tran t_c1r when v(chop)=vh rise=1
meas tran t_c1f when v(chop)=vh fall=1
let nc1 = (t_c1f - t_c1r) / t_ref
echo "dcc_chop1_ref_cycles = $&nc1"
meas tran t_done when v(done)=vh rise=1
let nd = (t_done - t_rel) / t_ref
echo "dcc_search_ref_cycles = $&nd"
* DR-8 and R-8 come from the search window that the post script reads (dcc_srch.txt, below)
* the trim code at the end, and whether the search ended on a disagreement
let code = (v(t5)[n-1] gt vh) * 32 + (v(t4)[n-1] gt vh) * 16 + (v(t3)[n-1] gt vh) * 8 + (v(t2)[n-1] gt vh) * 4 + (v(t1)[n-1] gt vh) * 2 + (v(t0)[n-1] gt vh)
let spl = v(split)[n-1] gt vh
echo "dcc_trim_code = $&code"
echo "dcc_split = $&spl"
* vc's drift over the final n_fin cycles' second half, against its first: the last code's settling
let t_h = t_done + n_fin * t_ref / 2
let t_f = t_done + n_fin * t_ref
meas tran vc_b avg v(xdcc.vc) from=$&t_h to=$&t_f
meas tran vc_c avg v(xdcc.vc) from=$&t_f to=$&t_last
let drift = (vc_c - vc_b) * 1000
echo "dcc_vc_fin_v = $&vc_c"
echo "dcc_vc_fin_drift_mv = $&drift"
* ---- the two windows for the post script (benches/dcc_post.py), each on its own time scale ----
set tp = $curplot
let tw0 = t_c1r - (n_meas + 2) * t_clk
let tw1 = t_c1r - t_clk / 2
let i0 = floor(n - mean(time ge tw0) * n)
let i1 = floor(n - mean(time gt tw1) * n)
set j0 = "$&i0"
set j1 = "$&i1"
setplot new
let ts = {$tp}.time[$j0,$j1]
let a1 = {$tp}.v(clk_out)[$j0,$j1]
let a2 = {$tp}.v(clk_outb)[$j0,$j1]
let a3 = {$tp}.v(bo)[$j0,$j1]
let a4 = {$tp}.v(inp)[$j0,$j1] - {$tp}.v(inn)[$j0,$j1]
setscale ts
wrdata dcc_pre.txt a1 a2 a3 a4
setplot $tp
let tw0 = t_last - (n_meas + 1) * t_clk
let i0 = floor(n - mean(time ge tw0) * n)
let i1 = n - 1
set j0 = "$&i0"
set j1 = "$&i1"
setplot new
let ts = {$tp}.time[$j0,$j1]
let a1 = {$tp}.v(clk_out)[$j0,$j1]
let a2 = {$tp}.v(clk_outb)[$j0,$j1]
let a3 = {$tp}.v(bo)[$j0,$j1]
let a4 = {$tp}.v(inp)[$j0,$j1] - {$tp}.v(inn)[$j0,$j1]
let a5 = {$tp}.v(chop)[$j0,$j1]
let a6 = {$tp}.v(done)[$j0,$j1]
setscale ts
wrdata dcc_fin.txt a1 a2 a3 a4 a5 a6
setplot $tp
* the search window: from n_meas periods before the first chop = 1 reading to the end, vc, chop
* and the integrator's vds - vdsat (|vds| - |vdsat| for its PMOS loads), for the post script's
* DR-8 range and R-8 margin
let g1 = @m.xdcc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdcc.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let g2 = @m.xdcc.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdcc.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let g3 = @m.xdcc.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdcc.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let g4 = abs(@m.xdcc.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdcc.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let g5 = abs(@m.xdcc.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdcc.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let tw0 = t_c1r - n_meas * t_clk
let i0 = floor(n - mean(time ge tw0) * n)
let i1 = n - 1
set j0 = "$&i0"
set j1 = "$&i1"
setplot new
let ts = {$tp}.time[$j0,$j1]
let a1 = {$tp}.v(xdcc.vc)[$j0,$j1]
let a2 = {$tp}.v(chop)[$j0,$j1]
let a3 = {$tp}.g1[$j0,$j1]
let a4 = {$tp}.g2[$j0,$j1]
let a5 = {$tp}.g3[$j0,$j1]
let a6 = {$tp}.g4[$j0,$j1]
let a7 = {$tp}.g5[$j0,$j1]
setscale ts
wrdata dcc_srch.txt a1 a2 a3 a4 a5 a6 a7
setplot $tp
rusage totiter traniter tranpoints trantime
.endc
.end
