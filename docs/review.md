# lavssc review table

One line for each finding of the design review of the plan (DR-1 to DR-10) and of the review of
the first landing (R-1 to R-9), both in the design review: the test or run that covers it, and
its state. "Here" means the first step, the whole
loop on transistors at the typical corner, with the blocks and loop benches. "Logic and model"
means the next step of the specification (sequencer, band search, lock detector, registers, MASH
with spread, trim logic, and the model around them). Where a line says "at every corner", the
figures come from the run that it names, and from CI run 3 (clean clone of commit 84bfe0b) at tt,
ss and ff where it names none; CI run 6 is the clean clone of commit 458ccbb, CI run 8 that of
commit 0356fd8 and CI run 12 that of commit 97dc282 (bench run-time record).

| finding | test or run that covers it | state |
|---|---|---|
| DR-1 band plan: search error plus spread | blocks bench, VCO part: eight bands over vctrl 0.4-1.3 V at every corner (vco_fmin_ghz, vco_fmax_ghz, band_overlap_pct, Kvco range, tuning-curve plot) | covered here at every corner |
| DR-1 (second half) | logic bench, case mid at the three corner tables (tests/cases): the VCO moved so that 2.394 GHz lies midway between the two band centres around it at vdd/2, spread on, vctrl over two spread periods within 0.4-1.3 V, its excursion printed (mid_vctrl_excursion_v_CORNER) | met in the logic bench's design run at commit 6950f3b and in CI run 12 (logic bench: failures 0, cal_fail_flagged 1, reset_x_outputs 0; the band-search fault caught with 51 failed checks): vctrl 0.976-1.105 / 0.957-1.093 / 1.006-1.140 V at the tt / ss / ff tables (excursion 0.129 / 0.136 / 0.134 V) |
| DR-2 ACQ has no way out | logic bench at the three corner tables: case far (the VCO 200 MHz below its table: CAL_FAIL from the search) and case reach (the VCO 150 MHz fast once cal falls: ACQ times out, the neighbour is tried, then CAL_FAIL), lock never claimed in either: the row logic_cal_fail | met in the logic bench's design run at commit 6950f3b and in CI run 12 (logic bench: failures 0, cal_fail_flagged 1, reset_x_outputs 0; the band-search fault caught with 51 failed checks) (cal_fail_flagged = 1; CAL_FAIL 8.3 us and 35.5 us after reset); a VCO held 4 MHz off (case pinned) claims lock and loses it 0.05 us later, then ends in CAL_FAIL through the neighbour (rtl/seq.sv: a loss within 10 us of the claim counts as ACQ's time-out; logic bench design run of commit 8587ac1); the brief claim is the listed miss miss-lock_det-slow-slip |
| DR-3 PFD and pump run in band search | hold bench (blocks bench until 85e2a90), cal part: vcp's offset from vdd/2 with cal = 1, en = 0 and div at 1.7 x ref (cal_vcp_offset_mv, within 10 mV); the pfd's en input and the pump's cal mode; lavssc_ctrl's SVA (en = 0 whenever cal = 1) live in every case of the logic bench (Verilator --assert), and the bench's own watch of the same rule | covered at every corner; the SVA held in every logic bench case of the design run at commit 6950f3b |
| DR-4 phase margin with the planned filter | lpf.spice holds R1 8.5 k and C1 150 p; with the MIM C3 of R-5 (2.4 p at vctrl, R3 1.5 k for the 6 ns pole), C2 is 1.5 p so that R1's pole stays in place; the blocks bench's model part measures each filter device at the corner (deck model_lpf) and the varactors' load at 0.4 V, vdd/2 and 1.3 V (VCO part), and model/loop_gain.py takes C3 plus vctrl's wire load plus that load at the locked vctrl: rows loop_bw and phase_margin; the loop bench builds the same parameter file at its corner from the same decks (benches/parts/agree.py) and prints the least margin over every band and table point within 2.34-2.46 GHz (pm_range_min_deg); the model against the transistor loop: the row model_agreement (loop.step_err_pct, the model from the settling run's preset and phase step) | met at every corner in CI run 12 (clean clone of commit 97dc282) and CI run 15 (clean clone of 633239c): phase margin 62.3 / 62.1 / 62.8 deg, loop bandwidth 1.044 / 0.931 / 1.114 MHz at tt / ss / ff at the locked vctrl; least over the lock range 61.0 / 59.5 / 61.6 deg at tt / ss / ff (design runs of the model's agreement, bench run-time record); model_agreement met at every corner in the same design runs: step_err_pct 3.15 / 3.92 / 1.46 % against 20, and 3.23 % at tt in the loop bench at the merge 0eedb62 (not yet through a whole CI run) |
| DR-5 Icp trim from Kvco counts | bias.spice makes ib_cp from vdd across res_high_po drawn like R1; blocks bench, bias part prints icp_r1_v at every corner | covered here at every corner |
| DR-6 five bias outputs for six consumers | bias.spice has six outputs; blocks bench, bias part prints each consumer's current at every corner | covered here at every corner |
| DR-7 lock detector and a leading divider | pfd.spice gives refd and divd through matched delays (pump bench rows pfd_refd, pfd_divd, pfd_delay_match); rtl/lock_det.sv (up at refd, dn at divd, 64 clean cycles and a count of 64 +/- 1); logic bench case dr7 at the three tables: the VCO 20 MHz fast with the loop opened | met in the logic bench's design run at commit 6950f3b and in CI run 12 (logic bench: failures 0, cal_fail_flagged 1, reset_x_outputs 0; the band-search fault caught with 51 failed checks): no lock claimed at any table; the slow-slip limit of the specified criterion (under about 9.4 MHz) is the listed miss miss-lock_det-slow-slip |
| DR-8 chopped integrator | dcc.spice: chop swaps the integrator's input and output together, the trim DAC inside the chopper, and leaves the comparator unchopped (the second review's case 3 showed that chopping the comparator's inputs too makes the readings contradict; "Design review: cases of the second review of the plan", case 3, holds the runs); rtl/dcc_trim.sv (a reading at chop 0 and an inverted one at chop 1 each step, a disagreement ends the search); logic bench case trim against the model's stand-in comparator with planted offsets: integrator -1.7 % and comparator +0.1 %, +2.3 % and -0.1 % (readings agree), +0.05 % inside a comparator offset of 0.3 % (they disagree); the dcc bench on transistors comes with the next step | the logic met in the logic bench's design run at commit 6950f3b: trim 45 and 14, residual -0.01 and -0.04 % (within the comparator's offset plus a step), and mid-code on the disagreement; on transistors the dcc bench (outside CI, `make dcc`: the output cml2cmos and the corrector on the tank, rtl/dcc_trim.sv through d_cosim) prints the integrator's output over every chop = 1 reading beside the duty rows. After the corrector's redesign (four adjust stages, a loop of about 8 ns, WAIT 6; design runs of commit c03c607, bench run-time record, "Duty bench, issue 9 item 3"): 0.921-0.928 V and 0.755-0.757 V at tt (45 / 55 % in), 1.192-1.201 V and 0.433-0.448 V at ss, 0.925-0.935 V and 0.789-0.794 V at ff: chop moves vc by 16 mV or less and never rails it; every nominal search ended at its first step on a disagreement (the offset left within the comparator's), and under mismatch at tt searches of up to six steps moved the code to 28-40. duty_trimmed met at every corner (49.17-50.61 %), pending while the bench is outside CI; the integrator's least margin at ss (R-8) -6.6 mV at 55 % in (the pair, at vc 0.43 V), 63.8 mV at 45 % |
| DR-9 first TSPC cell at ss | blocks bench, divider part: moduli 16-31 and a MASH sequence at 1.05 x the VCO's measured top at that corner (div_errors) | covered here at every corner |
| DR-10 bench times | the bench run-time record (docs) holds each bench's time at each corner and CI's whole time | recorded; CI run 6 took the transistor settling run 33 to 40 minutes a corner, over the 30 at which the architecture's two-run form takes over, so every corner now runs the settling run on the fitted twins (13 to 14 minutes in CI run 7) and the ten cycles on transistors; the whole spec check took 36 minutes in CI run 7 |
| R-1 settling run cannot finish | loop bench at every corner: the settling run on ngspice's default sparse solver (failure note "loop: KLU stopped the settling run in the varactor's charge model"), since CI run 7 in the two-run form at every corner (transistor bias, PFD, pump and filter with the VCO and divider twins fitted to that corner's VCO bench), then the ten transistor cycles with the output path in, started from a node file; `make lock-full` at tt on transistors | covered at every corner: CI run 3 locked on transistors at tt, ss and ff (7.83, 11.69, 8.11 ps); CI run 6 regressed (30.32 and 27.79 ps at tt and ss, from a 70 ps static error that div's slow edge made; the ff ten cycles stopped at their operating point: failure note "loop: CI run 6, the ff cycles deck's operating point and a 30 ps phase error"); mended in CI run 8 (clean clone of commit 0356fd8): locked at tt, ss and ff, phase_err_ps 14.37 / 9.83 / 13.25 on the twins' settling run, the ten transistor cycles held with counts right over 22-25 and every sign right (pump gain 183.8 / 150.9 / 225.0 uA), 15.52 mW at tt; `make lock-full` was not rerun on these cells |
| R-2 junctions missing | every MOS of every leaf gives ad, as, pd and ps; the blocks bench rerun at every corner on the repaired cells (design runs of commit 6a3518d and CI run 3) | covered at every corner |
| R-3 budgets not judged | project rows in the configuration: cal_hold_offset, cal_forcing_impedance, bias_vco/cml/div/buf/dcc, kvco_lock_low/high (blocks bench); pfd_reset, pfd_refd, pfd_divd, pfd_delay_match, cp_mismatch, icp_r1 (pump bench) | met at every corner in CI run 8 (clean clone of commit 0356fd8): pfd_reset 222.4 / 237.6 / 220.3 ps at tt / ss / ff after the reset delay's redesign (240.8 / 267.0 / 242.5 in CI run 6, before the flops' steeper reset) (a mirrored charge current started by the flops' slave nodes; three earlier attempts in the design failures), kvco_lock 89.6-114.4 / 86.2-112.7 / 87.5-113.5 MHz/V after the varactors' redesign (six groups whose C-V steps span the corners' shift); the PFD reset fault (pfd_reset_no_delay) is run by signoff on the pump bench |
| R-4 count and sign checks | loop bench, ten transistor cycles at MASH fraction 0.94 (its first cycle at 0.4605 so that 22 to 25 all occur): count_ok needs every count right and all four moduli; sign_ok judges each cycle's charge about its mean against the error about its mean, sign_judged = 10, sign_gain_ua printed | covered at every corner: CI run 3, counts right over 22-25, sign_judged 10 and all right, pump gain 180.7 / 148.6 / 220.9 uA against Icp 187.5 / 151.2 / 232.9 uA (tt / ss / ff) |
| R-5 no linear capacitance on vctrl | lpf.spice: MIM C3 2.4 pF (the varactors' largest load over 0.4-1.3 V, 2.36 pF at ff when it was drawn), R3 1.5 k, C2 1.5 pF; the VCO bench prints the varactors' load at 0.4 V, vdd/2 and 1.3 V; the model's open-loop gain takes C3 as measured at the corner (deck model_lpf) plus the measured load: phase_margin (blocks bench, at the locked vctrl) and pm_range_min_deg (loop bench, benches/parts/agree.py: the least over every band and table point within 2.34-2.46 GHz, with C3 and the three loads printed beside it) | closed by its test: the phase margin from C3 and the measured load holds at every corner, 62.3 / 62.1 / 62.8 deg at the locked vctrl (CI runs 12 and 15) and at least 61.0 / 59.5 / 61.6 deg anywhere in the lock range (design runs of the model's agreement: tt on signoff sim's loop run of 3861947, ss and ff as recorded there), against 55; the fix's sizing rule (C3 at least the varactors' own load) does not hold at ff, where C3 measures 2.125 pF against 2.629 pF at 0.4 V, and the case is argued from that margin: at ff the least margin over the range is 61.6 deg, where the load is largest |
| R-6 dump node not held | pump bench: dump hold (cp_dump_hold) and pump linearity (cp_linearity, pfd_dead_zone) at vcp 0.4, vdd/2, 1.3 V; PFD and pump on transistors into the real filter, offsets -0.5 to +0.5 ns; the fault pfd_reset_no_delay on that bench | dump held and the fault caught in CI run 8 (clean clone of commit 0356fd8) and in CI run 13 (clean clone of c234dd7, the README's results): cp_dump_dev_mv 9.93 / 7.95 / 15.34 at tt / ss / ff, pfd_dead_zone_ps 5 / 5 / 5 (met); not met: cp_linearity 2.16 / 3.88 / 0.74 % against 2 at tt / ss / ff on the real paths (signoff sim of eb1ddba; five attempts recorded in the design failures), in signoff/pending |
| R-7 divider from an ideal sine | VCO decks loaded by cml23 with its converter, the output buffer and the corrector's input; divider part fed through the tank's impedance (Rp of the smallest-swing band) at that swing, at fmin and 1.05 x fmax, MASH p at 0.4 ns; buf part; divmm bench (samples = 10) | covered at every corner in CI run 6: smallest swing 0.262 / 0.169 / 0.330 V (band 7, 0.4 V), div_errors 0 at both frequencies, divider under mismatch 0 wrong periods in 10 of 10 samples; in CI run 13 (the README's results): div_errors 0 at every corner, output buffer duty 52.25 / 48.82 / 51.44 % at 2.34 GHz and 52.24 / 47.66 / 51.46 % at 2.46 GHz (rows buf_duty_2g34/2g46, 45-55) |
| R-8 margins not printed | blocks bench, margin part: margin_c2c_in and margin_dcc_int at every corner | met at every corner in CI run 6 and in CI run 13 (the README's results): margin_c2c_in 66.8 / 86.1 / 75.2 mV and margin_dcc_int 151.5 / 99.9 / 185.2 mV at tt / ss / ff, after the redesigns (the divider's converter is now cml2cmos_hi with a thick-oxide input pair; the corrector's integrator on a 10 uA tail with an lvt pair; the attempts in the design failures); at the smallest swing margin_c2c_in is 85.9 mV at ss (R-15); the corrector's integrator during the dcc bench's trim search, 45 / 55 % at the tank: least vds - vdsat -60.6 / -107.7 mV at tt, -539.9 / -889.5 mV at ss, 159.1 / 127.2 mV at ff (design runs of commit 515121b); after the corrector's redesign (four adjust stages, mirror loads 8 / 0.5 um) 109.0 / 107.5 mV at tt, 63.8 / -6.6 mV at ss, 139.4 / 138.0 mV at ff (design runs of c03c607): at ss 55 % the buffer's 72 % still puts vc at 0.43 V, where the pair leaves saturation (failure note "dcc: the corrector's integrator at its range's ends at ss"); margin_dcc_int at ss 65.8 mV with the new cells (benches/dev.sh ss, parts vco buf margin, at b96c8fd; tt and ff not rerun) |
| R-9 drift figures identical at two corners | hold bench (blocks bench until 85e2a90), drift part: each deck's process (read from its header), supply, die temperature, three frequencies and supply current, and drift_same_band | shown at tt and ss (design runs of 90cfb75): the decks differ (band 4 at -40 C and 1.3 V: 2.42994 against 2.42585 GHz, 3.083 against 3.028 mA); the vctrl figures agree because band 4 is picked at both temperatures at both corners and its curve below 1.0 V moves under 0.1 MHz |
| Second review, case 1: band search keeps the farther band | rtl/band_cal.sv keeps every count and chooses the nearest among all; logic bench case nearest (a table whose nearest band is outside the search's last pair) | met in the logic bench's design run at commit 6950f3b and in CI run 12 (logic bench: failures 0, cal_fail_flagged 1, reset_x_outputs 0; the band-search fault caught with 51 failed checks): trials 4, 6, 5, 6, band 4 chosen |
| Second review, case 2: the MASH runs with spread off | rtl/ssc_tri.sv and lavssc_ctrl.sv hold N at exactly 24 with the accumulators clear; SVA; logic bench case spread | met in the logic bench's design run at commit 6950f3b and in CI run 12 (logic bench: failures 0, cal_fail_flagged 1, reset_x_outputs 0; the band-search fault caught with 51 failed checks): N = 24 in all of 20,000 cycles after spread off, accumulators clear |
| Second review, case 3: chopping the comparator too | dcc.spice leaves the comparator unchopped (runs in "Design review: cases of the second review of the plan", case 3); logic bench case trim; the dcc bench on transistors comes with the next step | the logic met in the logic bench's design run at commit 6950f3b; the transistor bench pending (bench-dcc) |
| R-10 the twin divider hides the loop's static offset | circuits/refrx.spice, the reference receiver ahead of the PFD in pll.spice (AC-coupled, replica-biased input, then the divider buffer's stages into div's load); the loop bench drives pll's ref pin through 50 ohm and a 1 pF pad, measures errors at the PFD's inputs, and the twin divider drives div through the transistor divider's own four-inverter output stage; the ten cycles print zero_charge_err_ps, held by the row loop_static_offset (-5 to +5 ps); the pump bench drives ref and div through the same real paths (row pfd_zero_charge, -10 to +10 ps) | pump bench (design runs of eb1ddba and CI run 14, clean clone of b36fbf3): edges at the PFD matched within 0.1 ps (ref / div rise 46.12 / 46.18, 54.17 / 54.16, 38.83 / 38.73 ps at tt / ss / ff), pfd_zero_charge +3.37 / -3.78 / -3.11 ps, met; loop bench, CI run 14: zero_charge_err_ps +3.24 / +13.56 / +0.32 ps at tt / ss / ff (-16.39 ps at tt before the receiver, design run of 96d54e8), twin div rise 46.4 ps against the transistor divider's 48.8 at tt: met at tt and ff, missed at ss (signoff/pending, loop_static_offset); `make lock-full` at tt and ss on these cells started at 3034778, see the bench run-time record |
| R-11 the settling run judged before it has settled | loop bench: the settling run's .control loop pauses at every reference cycle's end, measures the pump's charge over it and stops once 20 consecutive cycles lie within 0.2 fC, or after 800 (six R1 C1 time constants); the bench judges on the charges the deck echoed (one integral for the stop and the judgement) and prints settle_settled, settle_cycles, settle_last_q_fc | CI run 14 stopped the decks after 544 / 636 / 371 cycles at tt / ss / ff (settling runs of 34.6 / 37.6 / 26.1 minutes), last charge 0.130 / 0.169 / 0.117 fC; the bench read tt and ss as not settled by dropping the deck's last cycle (failure note "loop: the settling run's last cycle dropped ..."), mended at eccfc2e and rejudged from CI run 14's own files: settled and locked at all three, phase error 6.95 / 5.86 / 5.21 ps; CI run 16 (clean clone of 2cd4b00, the twins at 10 steps a VCO period, the ten cycles beside the settling run): settled after 527 / 682 / 408 cycles, last charge 0.162 / 0.084 / 0.108 fC, locked, phase error 7.279 / 5.157 / 4.741 ps; the run's first error at the PFD is about 0.8 ns, not 0.5 (signoff/pending, miss-settle-step-at-pfd) |
| R-12 figures that cannot fail | cycles_held: every error within the MASH's reach (1.5 VCO periods at 2.394 GHz) plus 50 ps of the ten errors' mean, 676.6 ps, cycles_max_dev_ps printed; pump bench: offsets in 1 ps steps to 8 ps at the PFD's inputs, the zero-charge offset printed on its own (pfd_zero_charge_ps) and the dead zone judged about it; pfd_refd_divd_diff_ps on the real paths; planted causes in tests/cases/planted (refrx_weak_driver, pump_dead_zone_wire, mash_no_differentiator), each a patch to a copy | planted causes move each figure past its bound: pfd_refd_divd_diff_ps 0.002 to 143.2 ps (bound 50) and pfd_dead_zone_ps 0 to 59.49 ps (bound 5), `signoff sim` of the pump bench at tt on patched copies of eb1ddba; the ten cycles' largest error 454.7 to 1817.7 ps with mash_no_differentiator, in scratch runs of the ten cycles alone at tt (not through `signoff sim`), so cycles_held 1 to 0; unplanted, CI run 14: pfd_delay_match 0.002 / 0.014 / 0.003 ps, pfd_dead_zone 0 / 0.079 / 0 ps, cycles_max_dev_ps 412 ps at ss |
| R-13 measurements with no tests | tests/test_*.py (pytest), run by `make unit` and first in `make test`: every measurement of spice.py, vco, buf, div, bias, cal, drift, margin, divmm, model, loop_gain, flow, results_table, logic, loop and pump, on inputs with known answers (factor 2, swapped edge or sign, worst picked in both orders, missing or garbled input) | 373 passed in CI run 14 (3.3 s); 379 at eccfc2e; 526 in CI run 16 (41.3 s, with the noise, spur, duty and model-agreement tests, which build the model's step run); 31 measurement faults planted in a throwaway copy by the tests helper, all caught; six measurement bugs found and mended (failure notes, among them the spread rate's window mean and the figure parser's unit suffix) |
| R-14 the corner crossings were never run | `make crossings` (crossings/lavssc-crossings.toml includes signoff/lavssc.toml and adds four corners; outside signoff/): the pump and blocks benches at ss -40 C 1.71 V, ff 125 C 1.71 V, ff with res/cap high and ss with res/cap low | recorded in the bench run-time record ("Corner crossings", 17501f7 and e446c53; the pump bench again on the real paths at 4deea3d): many rows miss at the crossings (PFD reset span, pump headroom with res low, VCO band range where MIM and MOS capacitance part, bias with ff and res high, the output buffer and cml2cmos_hi at ss cold, the divider at ff hot); nothing mended yet; each miss is a crossing-* key in signoff/pending; no crossing case is a row of the configuration yet |
| R-15 smaller repairs | margin part takes the tank's smallest swing (d01c5bf); the MASH's p register in sky130_fd_sc_hd flip-flops clocked by div, each line through a buf_1, in the spreading decks (tb/mash11_pd.sv gives the MASH's next value to them); `make lock-full CORNER=...`; the README's lock-full sentence names f69a228's run as one of earlier cells | margin_c2c_in 85.9 mV at ss at the smallest swing (0.169 V; 86.1 at mid-band), benches/dev.sh at 17501f7; p reaches the divider 0.33-0.52 ns after div at tt (scratch deck of the loop helper); count_ok 1 at every corner in CI run 14; `make lock-full` at tt and ss on the current cells: see the bench run-time record |
| Issue 10: cml23 drawn in Magic, back in the loop | layout/cml23.tcl (Magic in batch, the kit's generators, `make layout`); signoff/cml23.toml (kind analog, the locked limits): drc, lvs, pex, the fmax bench on the extracted cell (benches/cml23_fmax.sp, benches/cml23_fmax_post.py, tests/test_cml23_fmax.py), the fault cml23_spacing; cml23's layout key kept out of signoff/lavssc.toml (signoff/pending, extracted-cml23-in-lavssc) | `signoff run signoff/cml23.toml -j 2` at aa661c7 and again at 9e4af61 (the layout of 3b6445b): SIGNOFF OPEN, drc and lvs clean, 15,344 um2, 653.7 fF of wiring, the fault caught; cml23_fmax 3.4 / 0 / 3.2 GHz at tt / ss / ff, the ss miss (no divide by 3 at the smallest swing, on the schematic too) in signoff/pending; the blocks bench at tt on the extracted cell (`signoff sim` at 3b6445b): div_errors 0, div_fmax_ghz 3.487 to 2.671 GHz, the VCO 8 to 11 MHz lower (bench run-time record, "cml23 drawn: the blocks bench on the extracted cell"); at ss (`signoff sim` at 1bbcb8c) the blocks bench stopped in its divider part on the extracted cell (no third div edge at 1.05 x the VCO's top), so the configuration's benches keep cml23's schematic; the loop bench on the extracted cell not run to its end |
| R-16 no swing budget between the VCO and its loads | circuits/vco.spice: the tail 4.4 mA (ib x 220, was 3 mA), chosen by band-7 decks at ss (3.0 / 4.2 / 4.4 / 5.0 mA gave 0.169 / 0.283 / 0.300 / 0.350 V a side, Rp unchanged at 192 ohm) so that 0.67 of the smallest swing is 0.20 V at ss, the swing at which cml23 divides there; the coil's inductance left (the bands and six varactor groups would need re-planning); the VCO part prints vco_swing_min_v (project row vco_swing_min, at least 0.25 V), the largest swing and the pair's and tail's vds - vdsat there; the cml23 bench at the smallest swing and at 0.67 of it (R-19) | design runs `signoff sim signoff/lavssc.toml blocks --corner CORNER` at 27ea099 (branch wip-vco), every row of the blocks bench met: smallest swing 0.407 / 0.300 / 0.491 V a side at tt / ss / ff, largest 0.511 / 0.447 / 0.556 V, the pair 90 / 34 / 118 mV into triode at the largest swing's trough (printed, not judged), the tail 904 / 745 / 1043 mV of headroom; bands 2.268-2.569 / 2.253-2.589 / 2.272-2.532 GHz, kvco_lock 86.0-111.1 MHz/V, vco_pn_1m -115.3 / -115.0 / -123.5 dBc/Hz, rj 0.393 / 0.422 / 0.256 ps; CI run 20 (clean clone of 8d3c6e7): the README's results table |
| R-17 the drawn cml23 has no wiring budget | layout/cml23.tcl redrawn in five rows (tails, the clock pairs in one cluster a b b a, all that F drives in one row, PMOS and loads under the MIMs), coupling MIMs' top plate on the gate side; benches/cml23_wiring.py prints each net's extracted wiring and the area through the cml23 bench's post script; own rows cml23_wiring_clk (15 fF) and cml23_wiring_f (10 fF), stretch row cml23_area (4,000 um2) | not met: at 44b9a27 (the schematic of 2af2ade) 5,198 um2, ckp 42.8 fF (21.8 on ckn less the 21 fF that Magic extracts between each coupling MIM's own plates), F 15.8 fF (`signoff extract signoff/cml23.toml cml23`, drc and lvs clean with `signoff run signoff/cml23.toml --only lock,drc,lvs,pex,faults`); both rows in signoff/pending with six attempts; the layout fault remade and caught; the extraction is not in signoff/lavssc.toml (pending extracted-cml23-in-lavssc: on f9814a4 the blocks bench at ss missed div_errors) |
| R-18 the output buffer multiplies the duty error | circuits/cml2cmos.spice: the tank AC-coupled into an lvt pair on a saturated tail with resistor loads, AC-coupled self-biased inverters, weak cross-coupled inverters, the drivers; the buf part prints buf_duty_gain (own row, at most 1.2 in magnitude; the 45 / 55 % input made by a second harmonic on the tank, since the AC coupling blocks the old DC offset); bench bufmm (row buf_duty_mismatch, 48-52 %, ten samples at tt); the margin part prints the corrector's vc and its place in the range (row margin_dcc_vc_place, 25-75 %); the corrector's integrating capacitor 3.6 pF (1.8 pF held a limit cycle at ss near 50 %) | design runs on branch wip-buf: duty gain -0.114 at tt (benches/dev.sh tt, parts vco buf, at 5194b8b), -0.178 / +0.061 at ss / ff with the VCO figures of 3861947 typed in; bufmm 48.68-50.79 % over ten samples (`signoff sim signoff/lavssc.toml bufmm --corner tt_025C_1v80 --samples 10` at b60e095); vc place 37.1 / 40.1 / 35.6 % at tt / ss / ff; duty_trimmed 50.32 / 50.34, 50.54 / 50.53, 49.20 / 49.21 % at tt / ss / ff (45 / 55 % in) and 49.94-50.71 % over twenty tt mismatch runs (`signoff sim signoff/lavssc.toml dcc --at duty_in=45,55` at b773528); the divider's cml2cmos_hi kept (AC coupling moved div's edges by 42-47 ps with the swallow pattern); CI run 20 (clean clone of 8d3c6e7): the README's results table |
| R-19 cml23's bench holds modin | benches/cml23_fmax.sp and its post script: held divide by 2 and 3 at ten frequencies from 0.95 x fmin, and the chain (cml23, its cml2cmos_hi and the TSPC cells as mmd.spice wires them, modin from the first tspc23; moduli 16, 31, 17, 30) at three of them, both at the corner's smallest swing and at 0.67 of it, every edge judged, with a six-level swing search at fmin; fmax_held_ghz, fmax_chain_ghz, fmax_ghz (the lower, the row's figure), fmin_swing_v | the schematic with the drawn wiring as its wire loads meets cml23_fmax at every corner: 2.740 / 2.746 / 2.758 GHz at ss / tt / ff (the chain's list top), held to 3.04-3.06 GHz, dividing at fmin down to 0.090 / 0.079 / 0.147 V a side (`signoff sim` of a scratch configuration of the schematic at cd2262b and 2af2ade); the extraction (drawing 44b9a27) at ss first: held to 3.036 GHz, the chain to 2.436 GHz (one swallow too many at 2.74 GHz); with the faster modin loop (cml2cmos_hi one driver a side, tspc23's M flip-flop widened, 8527db7) met on the extraction at every corner in CI run 20 (clean clone of 8d3c6e7; cml23.toml SIGNOFF OPEN on the wiring rows alone): cml23_fmax 2.740 / 2.755 / 2.758 GHz at ss / tt / ff (the chain's list top), held 3.040 / 3.055 / 3.058 GHz, fmin_swing_v 0.090 / 0.122 / 0.147 V; met |
| R-20 the loop's static offset follows the modulus pattern | benches/parts/loop.py: zero_charge_err_ps is now the settled mean error with spread off, over the settling run's 20 settled cycles, less the mean charge over the pump's gain (a correction of 1 ps at most); the ten cycles' least-squares line printed as cycles_line_zero_err_ps and judging nothing; recorded cases in tests/cases/loop (the tt ten cycles with the MASH's start one cycle apart, generator tests/cases/loop/record.py) and their tests | on the ten cycles no fit range repeats within 1 ps (all ten: +13.97 / +1.35 ps; within 0.5 ns: +13.64 / +1.32; within 250 ps: +11.54 / +3.34), since each cycle's charge carries the vcp left by the ones before it; the settled figure has no MASH start to move (N = 24 from reset), so the 1 ps test holds by construction and no shifted settling run was made; +6.08 ps at tt (settling run alone at d2e9f82; +6.24 on the waveform twins of b3d5aaf), +4.42 ps at ss (`signoff sim signoff/lavssc.toml loop --corner ss_125C_1v71` at f3b4646); the pump bench at tt reads about +0.2 ps at the loop's vcp (pfd_zero_charge +3.37 / -0.63 / -2.11 ps at vcp 0.39 / 0.89 / 1.29 V): the 6 ps difference is not explained (edges at the PFD matched, no leakage seen); pending lavssc:spec:loop_static_offset; CI run 20 (clean clone of 8d3c6e7): the README's results table |
| R-21 CI's cost | the settling run's twins in the phase domain (behav/vco.spice gives phase in cycles, behav/mmd.spice makes div's edge where the phase reaches the modulus boundary, through the same transistor output stage); each deck's CPU recorded (cpu.log in every command bench's run folder) and benches/cpu_table.py tables a signoff run's CPU by bench and corner; .ci/run prints each configuration's table and its total CPU minutes at its end; the fault that moves a model row analysed (every model row is a locked blocks figure: splitting buf and margin off would cost the main run about 30 CPU minutes more than it saves) and left as it is; since the landing's CI at 7dd367f ran out of CI's 120 minutes, the blocks, loop and spur benches and the fault pump_mirror_slip run in `make long` (long/lavssc-long.toml), and the PFD deck is a bench of its own (pfd), which the reset fault reruns | the settling run at tt 24.45 to 19.34 minutes on the phase-domain twins (same preset and step: settled after 468 / 489 cycles, phase_err 7.28 / 6.82 ps, step_err_pct 2.41 / 2.51 %; docs/plots/twins_tt_025C_1v80.png); blocks bench 41.0 / 34.3 CPU minutes at tt / ss (LAVSSC_JOBS = 1, wip-cicost); the duty bench's 26 runs about 33 CPU minutes, bufmm 4.5; CI run 18's wall and CPU minutes: the bench run-time record; CI run 22 (clean clone of 36388bc): 54 minutes, 386.6 CPU minutes, red on two time-outs (raised at 984084b); CI run 23 (984084b): green, 55 minutes, 399.5 CPU minutes; open: the long benches back in CI (signoff/pending, miss-ci-scope) |
| Issue 27: up and dn without a pll port | rows ctrl_ports_wired (logic bench) and pfd_ld_window (pfd bench since the pump bench was split); the PFD's taps out as upl, dnl | ctrl_ports_wired 2, then 0; pfd_ld_window at least 0.704 ns (ff; design runs) |
| Issue 28: the band search's first count; where the trim holds | documents: the logic description (seq, band_cal, dcc_trim) and the datasheet's duty rows (benches/datasheet.py) | narrowed; no simulation asked |
