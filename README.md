# lavssc

lavssc is a 2.4 GHz spread-spectrum clock generator with a duty-cycle corrector: the forwarded
clock of a die-to-die link on a chiplet-based accelerator, at transistor level in SKY130. A
100 MHz reference and a fractional-N LC PLL (nominal ratio 24, MASH 1-1 modulator on an integer
part of 23) give 2.400 GHz, spread 0.5 % down with a 31.25 kHz triangle; a CML-to-CMOS buffer
and an integrator-based corrector deliver a 50 % clock. Supply 1.8 V +/- 5 %, -40 to 125 C.

This release covers the specification's first step at every corner: every analog block exists as
transistors in circuits/ (junction areas on every device), the reference enters through a receiver
of kit devices (circuits/refrx.spice) whose edges into the PFD match the divider's, the MASH is
synthesisable SystemVerilog run inside ngspice through d_cosim, and the loop bench runs at tt, ss
and ff the architecture's two-run form: the settling run, from preset codes and a 0.5 ns phase
error, with transistor bias, receiver, PFD, pump and filter around the VCO and divider twins
fitted to that corner's VCO bench (the twin divider drives div through the transistor divider's
own output stage), going on by count of reference cycles until the pump's net charge has stayed
within 0.2 fC a cycle for 20 cycles; and, beside it, ten reference cycles on transistors alone
with the output path in and the MASH spreading, its p register in kit flip-flops, started in lock
from the VCO table's preset, which print the loop's static offset (the zero-charge error). `make lock-full CORNER=...` runs the whole of pll.spice on
transistors, settling by the same count; its runs on the current cells are in the bench run-time
record ("make lock-full on the receiver's cells": both reached their time-out before settling); the run of commit f69a228 (locked within 7.54
ps, 15.52 mW) was made on earlier cells, before the receiver, the repaired PFD and pump and the
divider's output stage. The loop bench compares the model with its settling run at every corner
(benches/parts/agree.py, row model_agreement: the model from the same preset and first phase
error, the largest difference of the two phase-error responses over 0.5 ns, plotted in
docs/plots/step_CORNER.png); `make lock-full` prints the same comparison against the whole
pll.spice as full_step_err_pct, and a lock-full run made before the comparison existed is compared
on its folder with `python3 benches/parts/agree.py --run
build/signoff/lock-full.tt_025C_1v80/spec/loop/tt_025C_1v80/full --params
tests/cases/model_params_tt_025C_1v80.txt` (docs/plots/step_full_tt_025C_1v80.png); no lock-full
run on the current cells has been compared yet.

The specification's second step is in part here: the logic (rtl/: sequencer, band search, lock
detector, registers, spread profile with the MASH, trim) as synthesisable SystemVerilog; the
model (model/lavssc_model.sv), which runs that RTL unchanged under Verilator inside a real-number
PFD, pump, filter, VCO and divider whose parameters the blocks bench measures at the same corner,
and prints loop_bw, phase_margin, ssc_spread, ssc_rate, lock_time and ssc_peak_drop at every
corner; and the logic bench (benches/logic.py, tb/logic_tb.sv), which closes the logic's loops
around the model at the three corners' parameter tables (tests/cases) and runs the Icarus reset
test. The logic also goes through the stock OpenROAD flow (flow/, bench `flow`): routed clean,
hold met; setup met at both corners since the RTL's repair (the MASH pipelined, band_cal's error
registered: +0.1191 ns at the slow corner in a design run of the flow bench at commit 95892a6; the
results table below is CI run 16's, from before it).

The rest of the second step is here too: the noise budget (model/noise_budget.py, the blocks
bench's noise part: the VCO's impulse sensitivity from 48 charge kicks in one transient and its
device noise from .noise at 16 bias points of a cycle, the pump's and filter's noise, the reference
and divider floors, each through the loop's transfer from the model's parameters; rj_ps and the
stretch row vco_pn_1m_dbc at every corner, estimates from the ISF and .noise, never a noiseless
run's jitter; docs/plots/pn_CORNER.png); the spur bench (benches/parts/spur.py: the PFD and pump in
lock on their real paths into the real filter and the VCO's varactor load, Kvco at the locked band
from the VCO's own decks; ref_spur_dbc at every corner and over ten mismatch samples); the model's
agreement with the settling run (step_err_pct at every corner, both traces in
docs/plots/step_CORNER.png); and the duty bench (benches/dcc.sp, the output buffer and the
corrector on the tank with rtl/dcc_trim.sv running its own steps through d_cosim), which CI runs
with the other benches of signoff/lavssc.toml (`make dcc` runs it alone at one corner). The
output buffer (circuits/cml2cmos.spice, design review R-18) keeps the tank's duty: the tank
AC-coupled into a differential pair on a saturated tail with resistor loads, each load
AC-coupled into an inverter self-biased by a resistor from its output, weak cross-coupled
inverters between the two sides, then the drivers; the blocks bench's buf part prints its duty
error gain and the bufmm bench its duty under mismatch. The drawn
divider cell and the corrector behind the extracted loop come with later steps; signoff/pending
lists what is unmet or unbuilt.

The divider's front end has a swing budget (design review R-16 to R-19): the VCO's tail is 4.4 mA,
so the tank swings 0.25 V a side or more at every band over vctrl 0.4-1.3 V at every corner (row
vco_swing_min), and cml23, re-sized for 0.67 of that swing with its drawn wiring as its loads, is
judged by its own bench held and in the divider's chain, at the smallest swing and at 0.67 of it.
cml23 is redrawn compact, and with a faster loop into its modin (cml2cmos_hi one driver a side,
tspc23's M flip-flop widened) its extraction meets cml23_fmax at every corner (2.740 / 2.755 /
2.758 GHz at ss / tt / ff, CI run 20); its wiring budget is still missed, and signoff/lavssc.toml
still simulates its schematic: the extraction has not yet been run through the lavssc benches
with the faster loop (signoff/pending). In CI run 20 the loop bench stopped at tt and ff in its
ten transistor cycles' first run, whose start state from a failed operating point left the bias
off (signoff/pending, row loop_lock); at ss it locked. The settling
run's twins work in the phase domain (no 2.4 GHz waveform between the PFD's events), and the loop's
static offset is the settled mean error with spread off (R-20, R-21). CI judges the pump, pfd,
hold, duty, divmm, bufmm, logic and flow benches; the blocks, loop and spur benches run in `make
long`, outside CI, for want of CI's time (section Commands). `make run` and `make test`
set up their own Python (build/venv, from requirements.txt), and .ci/run prints each bench's CPU
minutes per corner and its total at its end.

## Block diagram

```
 ref 100 MHz ─►┌─────┐ up/dn ┌────┐ vcp ┌───────┐ vctrl ┌──────────────────┐ tank 2.4 GHz
               │ pfd ├──────►│ cp ├────►│  lpf  ├──────►│ vco + coil (pi)  ├──┬─────────────────┐
          ┌───►└──▲──┘       └─▲──┘     │ R1 C1 │       │ 3-bit MIM bank   │  │                 ▼
          │ div   │ en     cal │ ib_cp  │ C2 R3 │       └────────▲─────────┘  │          ┌──────────┐  ┌─────┐
          │       │            │        └───────┘                │ band[2:0]  │          │ cml2cmos ├─►│ dcc ├─► clk_out
          │   (presets in this step;                             │            │          └──────────┘  └──▲──┘   clk_outb
          │    sequencer comes later)                            │            ▼                           │ trim, chop
          │                  ┌──────┐  ib_* (six 20 uA lines)     │   ┌───────┐ ┌──────────┐ ┌─────────┐   │ (mid-code)
          │                  │ bias ├──► every block             │   │ cml23 │►│ cml2cmos │►│ tspc23  │
          │                  └──────┘                            │   │  /2/3 │ └──────────┘ │  x 3    │
          │   ┌──────────────────────┐  p[3:0] = N - 16          │   └───────┘              └────┬────┘
          └───┤ mash11 (d_cosim, RTL)│◄──────────────────────── div (f_vco / N, N = 22..25) ◄─────┘
              └──────────────────────┘
```

## How the logic meets pll

lavssc_ctrl (rtl/) and the analog top level, subckt pll (circuits/pll.spice), meet port to port;
the logic bench checks that every analog-facing port of the logic has its pll port on an instance
inside pll (row ctrl_ports_wired, benches/logic.py's wiring table).

| lavssc_ctrl | pll | |
|---|---|---|
| ref_clk | ref | the reference pin (pll's receiver is inside) |
| div_clk | div | the MMD's output |
| up, dn | upl, dnl | the PFD's up and dn through its lock-detector taps (the pump's up and dn stay inside) |
| refd, divd | refd, divd | ref and div through the PFD's matched delay lines |
| cmp | cmp | the duty corrector's comparator |
| pd, cal, en | pd, cal, en | bias power-down, the pump's vdd/2 hold, the PFD's enable |
| band[2:0], icp[1:0] | b2 b1 b0, icp1 icp0 | VCO band, pump current code |
| p[3:0] | p3 p2 p1 p0 | the MMD's modulus, N = 16 + p |
| trim[5:0], chop | t5 ... t0, chop | the duty corrector's trim and chop |
| rst_n, the APB port, lock, cal_fail | (none) | to and from the SoC |

## Results

<!-- results:begin -->
<!-- generated by benches/results_table.py from CI run 20 (clean clone of commit 8d3c6e7, empty HOME, 2026-12-24 20:40 to 21:57); do not edit by hand -->
Figures of CI run 20 (clean clone of commit 8d3c6e7, empty HOME, 2026-12-24 20:40 to 21:57): `signoff run signoff/lavssc.toml`, with the bench that made each figure named in its row (blocks: block benches and, after them, the model; hold: the band search's vcp hold and the band drift; loop: the whole loop; logic: the logic bench) and what made it (made by: the model, model/lavssc_model.sv around the RTL with its parameters from the same corner's block benches; the schematic netlists on transistors; where a drawn cell's extraction stood in for its schematic, the netlists that signoff recorded for the figure). Verdict of that run: FAIL.

| row | figure | made by | limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | state |
|---|---|---|---|---|---|---|---|
| vco_fmin | blocks.vco_fmin_ghz | schematic | <= 2.34 GHz | 2.25 | 2.235 | 2.255 | pass |
| vco_fmax | blocks.vco_fmax_ghz | schematic | >= 2.46 GHz | 2.545 | 2.562 | 2.51 | pass |
| band_overlap | blocks.band_overlap_pct | schematic | >= 20 % | 191.7 | 148.0 | 238.5 | pass |
| div_errors | blocks.div_errors | schematic | <= 0 periods | 0.0 | 0.0 | 0.0 | pass |
| bias_start | blocks.bias_start_ok | schematic | >= 1 flag | 1.0 | 1.0 | 1.0 | pass |
| loop_bw | blocks.loop_bw_mhz | model | >= 0.7 and <= 1.4 MHz | 1.034 | 0.9735 | 1.083 | pass |
| phase_margin | blocks.phase_margin_deg | model | >= 55 deg | 61.69 | 60.69 | 62.64 | pass |
| rj | blocks.rj_ps | estimate: ISF and .noise on the schematic, through the model's loop gain | <= 3 ps | 0.3969 | 0.4472 | 0.2618 | pass |
| ssc_spread | blocks.ssc_spread_pct | model | >= 0.45 and <= 0.55 % | 0.5067 | 0.5065 | 0.5069 | pass |
| ssc_rate | blocks.ssc_rate_khz | model | >= 31.0 and <= 31.5 kHz | 31.32 | 31.32 | 31.33 | pass |
| lock_time | blocks.lock_time_us | model | <= 20 us | 9.32 | 9.22 | 9.21 | pass |
| vco_pn | blocks.vco_pn_1m_dbc | estimate: ISF and .noise on the schematic, through the model's loop gain | <= -115 dBc/Hz | -115.2 | -114.3 | -122.6 | not judged (stretch) |
| ssc_peak_drop | blocks.ssc_peak_drop_db | model | >= 9 dB | 9.788 | 9.803 | 9.765 | not judged (stretch) |
| ref_spur | spur.ref_spur_dbc | schematic | <= -40 dBc | -123.2 | -129.1 | -111.7 | pass |
| ref_spur_mismatch | spur.ref_spur_dbc | schematic | <= -40 dBc | -137.1 | not measured | not measured | pass |
| duty_trimmed | dcc.duty_trimmed_pct | schematic | >= 49 and <= 51 % | 50.3169 | 50.5408 | 49.2064 | pass |
| duty_trimmed_mismatch | dcc.duty_trimmed_pct | schematic | >= 49 and <= 51 % | 50.7057 | not measured | not measured | pass |
| duty_pretrim | dcc.duty_pretrim_pct | schematic | >= 49 and <= 51 % | 50.7062 | not measured | not measured | not judged (stretch) |
| loop_lock | loop.locked | schematic (settling run on twins, ten cycles on transistors) | >= 1 flag | not measured | not measured | not measured | error |
| loop_lock_typical | loop.locked | schematic (settling run on twins, ten cycles on transistors) | >= 1 flag | not measured |  |  | error |
| loop_phase_error | loop.phase_err_ps | schematic (settling run on twins, ten cycles on transistors) | <= 20 ps | not measured | not measured | not measured | error |
| loop_count | loop.count_ok | schematic (settling run on twins, ten cycles on transistors) | >= 1 flag | not measured | not measured | not measured | error |
| loop_sign | loop.sign_ok | schematic (settling run on twins, ten cycles on transistors) | >= 1 flag | not measured | not measured | not measured | error |
| model_agreement | loop.step_err_pct | model against the settling run | <= 20 % | not measured | not measured | not measured | error |
| power | loop.power_mw | schematic (settling run on twins, ten cycles on transistors) | <= 24 mW | not measured |  |  | error |
| out_duty | loop.out_duty_pct | schematic (settling run on twins, ten cycles on transistors) | >= 49 and <= 51 % | not measured | not measured | not measured | open |
| logic_failures | logic.failures | RTL around the model | <= 0 checks | 0.0 |  |  | pass |
| logic_cal_fail | logic.cal_fail_flagged | RTL around the model | >= 1 flag | 1.0 |  |  | pass |
| reset_x | logic.reset_x_outputs | RTL around the model | <= 0 outputs | 0.0 |  |  | pass |
| flow_setup | flow.setup_slack_ns | configured | >= 0 ns | 0.1191 |  |  | pass |
| flow_hold | flow.hold_slack_ns | configured | >= 0 ns | 0.0778 |  |  | pass |
| flow_route | flow.route_violations | configured | <= 0 violations | 0.0 |  |  | pass |
| band_drift_vctrl_low | hold.drift_vctrl_min_v | schematic | >= 0.4 V | 0.7053 | 0.6253 | 0.8881 | pass |
| band_drift_vctrl_high | hold.drift_vctrl_max_v | schematic | <= 1.3 V | 1.227 | 1.218 | 1.104 | pass |
| band_drift_reach | hold.drift_reach_ok | schematic | >= 1 flag | 1.0 | 1.0 | 1.0 | pass |
| cal_hold_offset | hold.cal_vcp_offset_mv | schematic | <= 10 mV | 0.7513 | 0.9725 | 0.561 | pass |
| cal_forcing_impedance | blocks.cal_rout_ohm | schematic | <= 100 ohm | 27.59 | 32.42 | 22.39 | pass |
| bias_vco | blocks.ib_vco_ua | schematic | >= 18 and <= 22 uA | 19.64 | 20.79 | 20.08 | pass |
| bias_cml | blocks.ib_cml_ua | schematic | >= 18 and <= 22 uA | 18.94 | 19.8 | 19.43 | pass |
| bias_div | blocks.ib_div_ua | schematic | >= 18 and <= 22 uA | 18.94 | 19.8 | 19.43 | pass |
| bias_buf | blocks.ib_buf_ua | schematic | >= 18 and <= 22 uA | 18.94 | 19.8 | 19.43 | pass |
| bias_dcc | blocks.ib_dcc_ua | schematic | >= 18 and <= 22 uA | 19.43 | 20.56 | 19.87 | pass |
| kvco_lock_low | blocks.kvco_lock_min_mhz_v | schematic | >= 75 MHz/V | 88.5 | 87.0 | 86.9 | pass |
| kvco_lock_high | blocks.kvco_lock_max_mhz_v | schematic | <= 125 MHz/V | 111.5 | 111.7 | 108.1 | pass |
| vco_swing_min | blocks.vco_swing_min_v | schematic | >= 0.25 V | 0.3998 | 0.294 | 0.4841 | pass |
| margin_c2c_in | blocks.margin_c2c_in_mv | schematic | >= 50 mV | 57.2 | 63.7 | 72.4 | pass |
| margin_dcc_int | blocks.margin_dcc_int_mv | schematic | >= 50 mV | 125.4 | 63.1 | 166.9 | pass |
| margin_dcc_vc_place | blocks.margin_dcc_vc_place_pct | schematic | >= 25 and <= 75 % | 36.8 | 39.7 | 35.5 | pass |
| loop_static_offset | loop.zero_charge_err_ps | schematic (settling run on twins, ten cycles on transistors) | >= -5 and <= 5 ps | not measured | not measured | not measured | open |
| pfd_reset | pump.pfd_reset_ps | schematic | >= 200 and <= 300 ps | 221.8 | 237.2 | 219.5 | pass |
| pfd_refd | pump.pfd_refd_ns | schematic | >= 1.0 ns | 1.687 | 2.483 | 1.166 | pass |
| pfd_divd | pump.pfd_divd_ns | schematic | >= 1.0 ns | 1.687 | 2.483 | 1.166 | pass |
| pfd_delay_match | pump.pfd_refd_divd_diff_ps | schematic | <= 50 ps | 0.002 | 0.014 | 0.003 | pass |
| pfd_zero_charge | pump.pfd_zero_charge_ps | schematic | >= -10 and <= 10 ps | 3.367 | -3.779 | -3.113 | pass |
| cp_mismatch | pump.cp_mismatch_pct | schematic | <= 2 % | 0.6399 | 1.59 | 0.5995 | pass |
| icp_r1 | pump.icp_r1_v | schematic | >= 1.44 and <= 1.76 V | 1.62 | 1.562 | 1.687 | pass |
| cp_dump_hold | pump.cp_dump_dev_mv | schematic | <= 20 mV | 9.93 | 7.95 | 15.34 | pass |
| cp_linearity | pump.cp_lin_dev_pct | schematic | <= 2 % | 2.162 | 3.875 | 0.739 | open |
| pfd_dead_zone | pump.pfd_dead_zone_ps | schematic | <= 5 ps | 0.0 | 0.07908 | 0.0 | pass |
| buf_duty_2g34 | blocks.buf_duty_2g34_pct | schematic | >= 45 and <= 55 % | 50.88 | 51.76 | 49.72 | pass |
| buf_duty_2g46 | blocks.buf_duty_2g46_pct | schematic | >= 45 and <= 55 % | 51.03 | 51.8 | 49.89 | pass |
| buf_duty_gain | blocks.buf_duty_gain | schematic | >= -1.2 and <= 1.2 ratio | -0.09858 | -0.1569 | 0.07685 | pass |
| buf_duty_mismatch | bufmm.buf_duty_2g40_pct | schematic | >= 48 and <= 52 % | 48.97 | not measured | not measured | pass |
| div_errors_mismatch | divmm.div_errors | schematic | <= 0 periods | 0.0 | not measured | not measured | pass |
<!-- results:end -->

### Block figures behind the rows

From CI run 8 (clean clone of commit 0356fd8, empty HOME, 2026-12-23 02:38 to 03:19): the blocks
bench (VCO, output buffer and divider parts), the pump bench and the divmm bench, at each corner.
The VCO's decks carry the tank's real loads (cml23 with its converter, the output buffer and the
corrector's input), the divider and the output buffer are fed through the tank's own impedance
(Rp of the band with the smallest swing) at that swing.

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| smallest tank swing, V a side (band 7, vctrl 0.4 V) | 0.262 | 0.169 | 0.330 |
| tank common mode there, V / Rp, ohm | 0.733 / 227 | 0.781 / 192 | 0.678 / 261 |
| divider, wrong periods at fmin / at 1.05 x fmax (div_errors) | 0 / 0 | 0 / 0 | 0 / 0 |
| divider input at 1.05 x fmax, GHz / highest clean, GHz | 2.683 / 3.487 | 2.704 / 3.515 | 2.652 / 3.447 |
| output buffer duty at 2.34 / 2.46 GHz, % | 52.25 / 52.24 | 48.82 / 47.66 | 51.44 / 51.46 |
| output buffer delay at 2.34 / 2.46 GHz, ps | 239.7 / 238.1 | 298.9 / 294.5 | 190.7 / 189.7 |
| pump linearity: deviation from the line, % of Icp x 0.5 ns (cp_lin_dev_pct) | 2.04 | 3.86 | 0.95 |
| pump linearity: fitted gain, uA (the least of the three vcp levels) | 174.6 | 141.5 | 220.7 |
| dead zone, ps (pfd_dead_zone_ps) | 5 | 5 | 5 |
| dump node's largest distance from vcp, mV (cp_dump_dev_mv) | 9.9 | 8.0 | 15.3 |
| PFD reset overlap, ps (pfd_reset_ps) | 222.4 | 237.6 | 220.3 |

The divider under mismatch (divmm bench, ten samples at tt with the kit's mismatch on, its tank
from tests/cases/divmm_tank.txt): no wrong period in any sample; div_mash_dev_ps 2.55 to 3.67.
The pump's linearity (cp_linearity) is not met at tt and ss and stands in signoff/pending with its
attempts. The loop rows come from the settling run on the twins fitted at each corner (the
architecture's two-run form; CI run 6 took the transistor settling run 33 to 40 minutes a corner)
and the ten transistor cycles after it; CI run 6's regression (30 ps phase errors, the ff operating
point) is mended: see the design failures, "loop: CI run 6".

## The drawn cell: cml23 (issue 10)

cml23, the divider's first cell, is drawn in Magic: `make layout` (mk/layout.mk, part of `make`)
runs layout/cml23.tcl in Magic's batch mode into build/layout (cml23.gds and the generated
devices' .mag files; nothing of it is committed) and writes the LVS schematic,
build/layout/cml23_lvs.spice, from circuits/cml23.spice less its estimated wire loads
(CW..., ideal capacitors that LVS refuses and that the drawing replaces) with
layout/lvs_schematic.py. circuits/cml23.spice itself is unchanged and is still what the decks
simulate where the drawn cell is not asked for (`--schematic`).

- Devices: every transistor, resistor and MIM comes from the kit's own generators in Magic's
  technology (magic::gencell on sky130::sky130_fd_pr__*), sized as circuits/cml23.spice sizes it;
  the script reads each generated cell's contacts back and draws all the wiring itself.
- Floor plan (issue 21, design review R-17: drawn to a wiring budget), bottom to top: two rows of
  tails (each latch's tail in two pieces, one a row, under its clock pair; the reference diode and
  the vg replica between the F and the D latches' tails), the NMOS of the mpb and pb inverters and
  LD2, the four clock
  pairs in one cluster, LF1, LF2 and LD1 (all that F drives, in one row), then the row of PMOS (one
  n-well with its tap), load resistors and bias resistors with the three MIMs over it; a p-tap row
  under each NMOS row, the kit's guard ring (p-tap) round all.
- Matching: the clock pairs are split into two units a side and placed a b b a; the hold pairs
  and F's data pairs (XMD2, XMD3, driven by 0.34 V CML swings) stand one device a side; each
  latch's loads stand side by side over that latch; the two coupling MIMs side by side, each
  over one latch's pair of loads or the bias resistors, so that what clock a pair picks up is
  common to both its sides; vb's MIM over the PMOS (its vss plate shields ib from the clock).
- Wiring: metal1 inside the devices (gate straps, a bar joining a multi-finger gate's top and
  bottom contacts), a metal2 drop from each terminal to its net's metal3 track in the channel
  beside the row, one metal4 link between a net's tracks (placed where it lengthens them least),
  metal4 from the MIM plates. The coupling MIMs' top plate is on the gate side (ckp, ckn) and
  their bottom plate, the larger parasitic, on the tank. Nets share a track along a channel where
  their runs do not meet; the clock nets and F have an empty track beside any run over 6 um and
  keep their links 1.5 um from others. Every port is labelled on metal in the top cell (clkp and
  clkn on their MIM's bottom-plate strap). The sizes come from one table at the script's head.
- Wiring and area (benches/cml23_wiring.py on the extracted netlist; the cml23 bench prints them
  through its post script): at commit 44b9a27, drawn to the schematic helper's circuits/cml23.spice
  of 2af2ade (clock pairs 20 / 25 um, 15 um coupling MIMs; mpb from an inverter of modin, pb from
  an inverter of p with its own switch XMA2P on s1), 5,198 um2 (R-17: about 4,000 or less; 3,842
  at e165814 with the sizes before) and 497 fF of wiring; the clock nets ckp / ckn 42.8 / 42.4 fF,
  clkp / clkn 34.0 / 32.8, s1-s4 and h1-h4 14.2 to 19.6; F 13.9 / 15.8 fF; mpb 22.1, modin 16.2,
  pb 20.3 fF (at 49b12d4, 000f93a's NAND: 5,135 um2, ckp 42.9, F 15.7, mpb 21.8, modin 15.1). The budget (15 fF a
  clock net, 10 on F; own rows cml23_wiring_clk and cml23_wiring_f) is not met and stands in
  signoff/pending: 21.2 fF of each coupling net's figure is Magic's capacitance across the MIM's
  own plates, in parallel with it (wiring_clk_max_less_mim_ff leaves it out: 21.8 fF on ckn).
  Failure note "cml23 layout: the first drawings loaded the clock and F ...".
- signoff/cml23.toml (kind analog, the locked signoff/cml23.limits.toml included) judges it:
  drc and lvs clean at each commit of the redrawing (`signoff run signoff/cml23.toml --only
  drc,lvs,pex`; before R-17, at 3b6445b: 15,344 um2 and 654 fF of wiring); its bench, benches/cml23_fmax.sp with
  benches/cml23_fmax_post.py, drives the extracted cell alone through the tank's impedance at the
  VCO's smallest swing, loaded by the divider's cml2cmos_hi, dividing by 2 and by 3 (p and modin
  held) at eleven frequencies 2.2-4.2 GHz: cml23_fmax 3.4 / 0 / 3.2 GHz at tt / ss / ff
  (`signoff sim signoff/cml23.toml cml23 --corner CORNER` at 3b6445b), met at tt and ff; at ss
  the cell divides by 2 to 2.8 GHz and never by 3, on the schematic too (signoff/pending,
  cml23:spec:cml23_fmax; failure notes "cml23: divide by 3 fails at ss ..." and "cml23 layout:
  the first drawings loaded the clock and F ..."). On the redrawn cell with the same sizes
  (`signoff sim ... --corner ss_125C_1v71` at 3058001) it divides by 3 cleanly from 2.4 to 3.6
  GHz and misses only at 2.2 GHz, so the row still reads 0 there; at tt (drawing 572a4c4)
  cml23_fmax 4.0 GHz. With the schematic helper's sizes of 000f93a drawn (49b12d4), the same
  bench at ss and at tt divides cleanly at every step: cml23_fmax 4.2 GHz, the list's top. With the schematic of 2af2ade drawn (44b9a27), the schematic helper's new bench
  (held and in the divider's chain, from 0.95 x fmin; branch wip-cml23b) at ss holds divide by 2
  and 3 to 3.04 GHz, the list's top, and the chain to 2.44 GHz; at 2.74 GHz the chain swallows
  once too often (fmax_chain_ghz 2.436 against 2.7; the same with its bench of cd2262b, the tank
  of the swing budget: 2.44 GHz; failure note "cml23 layout: the first
  drawings loaded the clock and F ...", bench run-time record). The bench's post script also prints the rows cml23_wiring_clk and
  cml23_wiring_f (benches/cml23_wiring.py on the netlist that the bench simulated).
- The fault cml23_spacing (tests/faults/cml23_spacing.patch) pulls one load resistor 0.8 um
  towards its pair (0.1 um apart); drc catches it (poly.2, li.3).
- Not yet back in the loop: the benches of signoff/lavssc.toml still simulate cml23's schematic
  (signoff/pending, extracted-cml23-in-lavssc). With the extraction of the re-sized cell (drawing
  49b12d4, a [[cell]] entry with its layout, capacitance only; branch wip-xcml at f9814a4) the
  blocks bench at ss missed div_errors (4 wrong periods in the window deck at 2.689 GHz) and took
  70.9 CPU minutes against 34.3 on the schematic; the divmm bench's ten samples at tt were clean.
  The drawing of the merge (44b9a27) still divides in the chain at ss only to 2.436 GHz on its
  extraction, so the key stays out until cml23_fmax is met there (bench run-time record, section
  "cml23 drawn, back in lavssc.toml (issue 21, item 4)"; failure note "div: the extracted cml23
  misses the late end of the p window at ss").

docs/plots/layout_cml23.png is the drawing at commit 44b9a27, written by layout/plot.py (KLayout
in batch: `$PYTHON_EXE layout/plot.py build/layout/cml23.gds docs/plots/layout_cml23.png`).

## Plots

- VCO tuning curves at tt_025C_1v80, eight bands over vctrl 0.4-1.3 V against the 2.34-2.46 GHz
  that every corner must cover: docs/plots/tuning_tt_025C_1v80.png (blocks bench, VCO part, CI
  run 12).
- Lock transient at tt_025C_1v80, the settling run (transistor bias, PFD, pump and filter with
  the VCO and divider twins fitted to the corner's VCO bench), spread off, from a 0.5 ns phase
  error: docs/plots/lock_tt_025C_1v80.png (loop bench, CI run 12).
- The ten transistor cycles at tt_025C_1v80 after it, output path in, MASH at 0.94: each cycle's
  phase error and pump charge, docs/plots/cycles_tt_025C_1v80.png (loop bench, CI run 12).
- The model at tt_025C_1v80 (model/lavssc_model.sv around the RTL, its parameters from the blocks
  bench at that corner): cold start from reset through band search to lock, spread off,
  docs/plots/model_lock_tt_025C_1v80.png; and the output frequency over two spread periods with
  its spectrum in a 1 MHz resolution bandwidth against spread off,
  docs/plots/model_ssc_tt_025C_1v80.png (blocks bench, model part, CI run 12).
- `make lock-full` at tt_025C_1v80, the whole of pll.spice on transistors with the output path
  in: docs/plots/full_tt_025C_1v80.png (`make lock-full` of commit f69a228: locked within 7.54 ps
  over its last 20 reference cycles, 15.52 mW, 61.7 minutes of settling run; bench run-time record).

- cml23 as drawn (commit 44b9a27): docs/plots/layout_cml23.png, written by layout/plot.py.

`make run` writes the first three again from a loop bench run at tt, and `make lock-full` the last.

## Tools this project needs

`signoff` is the project's sign-off command (`signoff help`); the project runs it and never edits
or wraps it. The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every item not met stands in signoff/pending with its reason, and is
not a sign-off. Besides signoff: ngspice 45 with d_cosim (Icarus Verilog's ivlng), Icarus
Verilog, Verilator 5 with a C++ compiler (the model and the logic bench), Yosys (read_slang
built in) and OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME (the logic's flow
bench, flow/run.sh), the SKY130 kit under PDK_ROOT, GNU make and Python 3 with numpy, scipy, pytest and
matplotlib (requirements.txt; the Makefile installs them in build/venv). cml23's layout takes Magic (8.3, with the
kit's sky130A technology files), Netgen (signoff's LVS) and KLayout's Python module under
$PYTHON_EXE (the layout plot).

## Commands

On a fresh clone these two are all that a newcomer types; each sets up what it needs (the Python
packages of requirements.txt in build/venv, made once, and the builds of `make`):

    make run     # the loop bench at tt_025C_1v80 (settling run, ten transistor cycles, the model's step), plots to docs/plots
    make test    # the measurement tests (pytest, tests/test_*.py), then signoff run, whole, on every
                 # configuration in signoff/, then prints signoff/pending (CI's command)
    make long    # signoff run long/lavssc-long.toml: the whole sign-off, with the blocks, loop and
                 # spur benches and the fault that reruns the blocks bench, outside CI (hours)
    make unit    # the measurement tests alone: about a minute (the model's step run is built), no signoff
    make lock-full CORNER=ss_125C_1v71   # the whole of pll.spice on transistors (default tt), hours
    make crossings   # the pump, pfd and blocks benches at the four corner crossings, outside CI
    make dcc CORNER=tt_025C_1v80   # the duty bench alone at 45 and 55 % in (SAMPLES=10: and mismatch); CI runs it in make test
    make layout  # cml23 drawn in Magic and its LVS schematic, into build/layout (part of make)
    make venv    # build/venv from requirements.txt (the targets that run Python make it first)

`make` alone builds what the benches use (the MASH compiled for d_cosim); `make tb-mash` runs the
MASH alone at the fraction 1 - 2^-24, spreading, in Icarus. `make run` takes about 30 minutes
(VCO part 5, settling run 20, the ten cycles 11 beside it: design run at 41551ec); `make
lock-full` some hours (the settling run by count on transistors; bench run-time record). CI runs
`bash .ci/run`, which installs the system packages that the project uses, calls `make test`, and
prints at its end, passed or failed, the CPU minutes of every process of the run (user and
system). `python3 benches/cpu_table.py build/signoff/lavssc` tables a signoff run's CPU minutes
for each bench at each corner, the fault check's reruns apart (bench run-time record).

What CI judges and what it leaves to `make long`. CI's configuration, signoff/lavssc.toml, holds
the pump, pfd, hold, duty (dcc), divmm, bufmm, logic and flow benches, their rows and the faults
pfd_reset_no_delay and band_search_reversed; signoff/cml23.toml runs beside it. The blocks, loop
and spur benches, the project's rows on them and the fault pump_mirror_slip (which reruns the
blocks bench at every corner) are in long/lavssc-long.toml, which includes CI's configuration:
`make long` is the whole sign-off. With them CI needed about 1,300 CPU minutes on a machine that
runs each deck at twice CI run 20's CPU time, over two and a half hours on 8 cores against CI's
120 minutes, and the landing's CI at 7dd367f ran out of time (bench run-time record, "CI's scope"); so in CI their locked rows stand in
signoff/pending with the figures of their last runs (row miss-ci-scope), and each `make long`
run is recorded in the bench run-time record, failures too. They go back into CI as their CPU
comes down (R-21).

## Layout of the repository

circuits/ the eleven leaf cells (bias, refrx, pfd, cp, lpf, vco, cml23, cml2cmos, cml2cmos_hi, tspc23, dcc),
the coil model and the levels above (mmd, pll); behav/ the behavioural twins of vco, mmd and pfd+cp;
rtl/ the logic, one module a file; layout/ cml23's drawing (cml23.tcl for Magic, lvs_schematic.py,
plot.py); flow/ the logic's run through the stock ORFS flow on sky130hd
(run.sh, config.mk, the SDC, a per-corner report); model/ the real-number model around it and the open-loop gain;
tb/ the logic's testbenches (Icarus, and the logic bench's cases under Verilator); mk/ the make
rules of the logic and the model; benches/ the bench script (parts: vco, buf, div, bias, margin,
cal, drift, model, noise, loop, agree, pump, spur, divmm; buf.py also holds the bufmm bench and pump.py the pfd bench; spice.py runs their decks; dcc.sp and dcc_post.py the duty bench) and the logic bench (logic.py);
tests/ the measurement tests (test_*.py, design review R-13; their inputs in tests/cases/), the
divider mismatch bench's tank table and the model's three corner tables (tests/cases), the planted
causes of the review's figures (tests/cases/planted) and the planted faults (tests/faults);
crossings/ the configuration and script of `make crossings`, lockfull/ that of `make lock-full`
and long/ that of `make long` (all outside signoff/, so CI does not run them); signoff/ CI's
configuration, the locked limits and the pending list; docs/ the review table, run times, logic rules, design failures and plots; doc/ the
cases of the second review of the plan.
