# flow: setup misses at the slow corner in mash11 and band_cal's decision

**What failed.** The flow bench routes lavssc_ctrl clean and meets hold at both corners, but setup
at the slow corner (ss_100C_1v60, max RC) misses by up to 1.24 ns on 32 endpoints: mash11's
acc2, p and c2_d and ssc_tri's top bits of frac (worst -1.24 ns, u_mash.p[0], against the
spread's bound of 8.09 ns), and band_cal's decision registers best_cnt, best_code, best_err, fast
and fail (worst -0.21 ns against ref_clk's 10 ns). The fast corner has 0.39 ns of setup slack.

**Cause.** Both are one-cycle paths of the RTL that the slow library cannot carry.
- mash11: p's next code needs the carry of acc2 plus the 24-bit sum of acc1 and frac, so two
  24-bit additions in series, then the carries' sum and the spread select: 19 cells, 8.8 ns from
  the clock pin at 1.60 V and 100 C. div_clk's 5.88 ns (170 MHz in band search) does not bind it:
  the SDC gives these paths 8.09 ns, a period of 22 VCO cycles at 2.72 GHz, since the accumulators
  take an adder's result only while spreading (the SDC, section "the spread's data paths", says
  why). They need about 9.3 ns, so they would miss even at N = 22 with the VCO locked at 2.4 GHz
  (9.17 ns).
- band_cal: in DECIDE, err = |10 x got - 2394|, err < best_err and the selects into best_*, all
  from got, loaded one reference cycle before: a multiply by ten, two subtractions and a select, a
  16-bit compare; 9.75 ns of logic at the slow corner.
Without the 5 % derate the MASH path still missed by 0.74 ns (attempt 3 below).

**What was tried in the flow.**
1. The platform's ADDER_MAP_FILE (the kit's full adders in ripple): the MASH path arrived at
   12.5 ns before placement, -7.0 ns against 5.88 ns. Without it Yosys builds Kogge-Stone carries:
   -3.3 ns against 5.88 ns before placement. The map is off (flow/config.mk).
2. SWAP_ARITH_OPERATORS (OpenROAD swaps adder forms by timing): it needs the flow's hierarchical
   mode, and ABC9 aborts (return code 134) on every operator module on this machine.
3. The spread's bound of 8.09 ns in the SDC: -1.18 ns after routing (typical-library mapping,
   nominal RC), 40 endpoints, band_cal at -0.33 ns.
4. Mapping with the slow library and ABC aimed at 5.88 ns: MASH -1.24 ns (max RC), band_cal
   -0.21 ns, 32 endpoints, total negative slack -11.5 ns against -15.6. Kept.
5. Not kept (a run folder only): the kit's 3- and 4-input OR and NOR cells (about 1 ns each at the
   slow corner) as dont_use: MASH -1.07 to -0.80 ns before placement, band_cal +0.04 to -0.23 ns.
6. Not kept (a scratch copy of rtl/mash11.sv): both carries from one three-operand sum
   (acc1 + frac + acc2, whose bits 25:24 are c1 + c2; bit-exact): -1.34 ns before placement.

**Fix (the RTL's; done, see "The RTL's repair" below).**
- mash11: pipeline the second stage as a pipelined MASH 1-1 does (acc2 adds the registered first
  residue, c1 delayed one cycle so that the carries still cancel; the same sequence one cycle
  later): each 24-bit addition then has a period alone.
- band_cal: err and hi from got in a state of their own, registered, between WAITING and DECIDE
  (one reference cycle a count, 40 ns on a search of 8.4 us).
Until then the row flow_setup was unmet, with its figure (-1.24 ns at the slow corner).

**Runs.** `nice -n 19 signoff sim signoff/lavssc.toml flow` at commit 4b6fb88 (benches/flow.py,
two OpenROAD threads, 16.1 minutes): setup -1.2392 / +0.3868 ns and hold 0.2805 / 0.0936 ns at
slow / fast, 0 router violations, from reports/sky130hd/lavssc_ctrl/base/6_corners.rpt; the same
figures from the bench in a run folder of its own at commit ab22abc (the routed layout's checksum
equal). The endpoint count and total negative slack: OpenSTA on that run's 6_final.odb with its
two corner SPEFs. Attempts 1 to 3, 5 and 6 ran flow/run.sh to the floorplan or to the end from the
working tree before commit ab22abc, timed by OpenSTA at the slow corner.

**The RTL's repair (issue 11, item 1).**
7. Commit 901e96a: mash11's second stage pipelined (acc2 adds the registered acc1, c1 delayed a
   cycle, c1_d held at 1 with spread off so that the pipeline's fill is N = 24; the sequence is
   the unpipelined one a divider cycle later, the noise transfer (1 - z^-1)^2 unchanged), and
   band_cal's error and side registered in a state of their own (ERROR) before DECIDE. Timed
   after the flow's floorplan repair (OpenSTA, slow library, no wires): the MASH +0.93 ns against
   8.09 ns, band_cal off the worst list; two new worst paths came forward: the triangle's top
   crossing into ssc_tri's frac through its depth clamp (a 24-bit compare and a select on the
   crossing, 4.47 ns against the crossing's 5.0 ns, +0.23 ns, the "top bits of frac" above), and
   prdata from paddr through the read select (-0.07 ns). Run stopped at placement (its fixes
   were clear) to start the next.
8. Commit 95892a6: the top's depth clamp moved before its flop in the reference domain (the
   crossing now a flop's output into frac's select alone), and ssc_tri's ramp decisions (down,
   last) registered a cycle ahead, so that a step of frac is one addition and a select (Icarus:
   equal to the module before, cycle by cycle, over 200,000 cycles). Met: after routing, setup
   +0.1191 ns at slow (prdata[19], paddr to prdata within the APB budget of 4 ns) and +0.3945 ns
   at fast, hold 0.2527 / 0.0778 ns at slow / fast, 0 router violations. OpenSTA on that run's
   6_final.odb with its slow SPEF: the MASH's worst +0.34 ns (u_mash.acc1[22]), its p +0.61 ns,
   ssc_tri's frac +1.05 ns, band_cal's best_cnt +1.62 ns and err +1.92 ns; total negative slack 0.
   Nothing of the SDC was eased: the spread's bound (8.09 ns) and the crossing's (5.0 ns) are as
   before, with the new registers (c1_d, down, last) named among the spread's data registers,
   whose reason holds for them (each loads a constant with spread off or held).

**Runs of the repair.** `nice -n 19 signoff sim signoff/lavssc.toml flow --out /tmp/flow/flow2`
at commit 95892a6: setup_slack_ns 0.1191, hold_slack_ns 0.0778, route_violations 0, flow_minutes
16.6 (two OpenROAD threads), 2,408 cells after synthesis, 2,585 placed. Attempt 7's figures: the
same bench at 901e96a, stopped after the floorplan, timed by OpenSTA on its 2_floorplan.odb.

