# lavssc review table

One line for each finding of the design review of the plan (DR-1 to DR-10 in the design review
of the plan): the test or run that covers it, and its state. "Here" means the first step, the whole
loop on transistors at the typical corner, with the blocks and loop benches. "Logic and model"
means the next step of the specification (sequencer, band search, lock detector, registers, MASH
with spread, trim logic, and the model around them). Where a line says "at every corner", the
figures come from the blocks bench of CI run 2 (clean clone of commit 5c683a3) at tt, ss and ff,
as the README's table of results gives them.

| finding | test or run that covers it | state |
|---|---|---|
| DR-1 band plan: search error plus spread | blocks bench, VCO part: eight bands over vctrl 0.4-1.3 V at every corner (vco_fmin_ghz, vco_fmax_ghz, band_overlap_pct, Kvco range, tuning-curve plot) | covered here at every corner |
| DR-1 (second half) | model case with the target midway between two band centres and spread on, printing the vctrl excursion | comes with the logic and model |
| DR-2 ACQ has no way out | logic bench case with the model's band table shifted so the chosen band misses: ends in CAL_FAIL, no lock claimed | comes with the logic and model |
| DR-3 PFD and pump run in band search | blocks bench, cal part: vcp's offset from vdd/2 with cal = 1, en = 0 and div at 1.7 x ref (cal_vcp_offset_mv, within 10 mV); the pfd's en input and the pump's cal mode are built | covered here; the SVA rule (en = 0 whenever cal = 1) comes with the logic |
| DR-4 phase margin with the planned filter | lpf.spice holds R1 8.5 k, C1 150 p, C2 3.5 p; the varactors alone load vctrl with 1.2-1.8 pF, more than the whole 1.0 pF of C3, so no MIM is drawn for C3 and R3 is 4.0 k to keep the plan's 6 ns third pole (a design-failure note says why); the loop_bw and phase_margin rows | filter built here; rows come with the model (pending) |
| DR-5 Icp trim from Kvco counts | bias.spice makes ib_cp from vdd across res_high_po drawn like R1; blocks bench, bias part prints icp_r1_v at every corner | covered here at every corner |
| DR-6 five bias outputs for six consumers | bias.spice has six outputs; blocks bench, bias part prints each consumer's current at every corner | covered here at every corner |
| DR-7 lock detector and a leading divider | pfd.spice gives refd and divd through matched delays (bias part prints both); lock_det.sv and its logic-bench case | delays here; the detector comes with the logic |
| DR-8 chopped integrator | dcc.spice: chop swaps the integrator's input and output together and leaves the comparator unchopped (the second review's case 3 showed that chopping the comparator's inputs too makes the readings contradict; "Design review: cases of the second review of the plan", case 3, holds the runs); the dcc bench runs the RTL's steps | circuit first cut here, chopped readings shown at tt in scratch runs; the bench comes with the trim logic |
| DR-9 first TSPC cell at ss | blocks bench, divider part: moduli 16-31 and a MASH sequence at 1.05 x the VCO's measured top at that corner (div_errors) | covered here at every corner |
| DR-10 bench times | the bench run-time record (docs) holds each bench's time at each corner and CI's whole time | recorded here; the all-transistor settling run passes 25 minutes a corner, so the two-run form comes with the corners |
