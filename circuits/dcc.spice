* dcc: duty-cycle corrector of the 2.4 GHz forwarded clock (architecture.md, dcc row; DR-8)
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
*
* in   rail-to-rail 2.4 GHz clock from the output path's cml2cmos
* out  corrected clock, in phase with in; outb its complement; each drives 100 fF plus wire
* ib   20 uA that the bias block sinks: drain and gate of the PMOS diode below
* t5..t0  offset trim, binary; 100000 (mid-code) adds no offset. A higher code raises
*      out's settled duty at chop = 0 (dcc_trim.sv's successive approximation); the step in
*      duty was 0.13 % at tt before the cut of four adjust stages and is not re-measured
* chop  swaps the integrator's input and output together, so the loop's sign never changes;
*      the integrator's own offset then moves the settled duty the other way
* cmp  CMOS, 1 when the averaged out is above the averaged outb, i.e. out's duty above 50 %
*      (plus the comparator's offset). It reads the averaged clocks ahead of the integrator's
*      input chopper, so its inputs are swapped against the integrator's whenever chop = 1:
*      the duty error left by the integrator's offset flips sign with chop and the
*      comparator's offset does not, so the logic's inverted chop = 1 reading cancels the
*      comparator's offset (DR-8). Both readings agree on the sign of the trim to apply.
*
* Signal path: in -> four duty-adjust inverters (x1, x2, x5, x6) with an inverter between each
* two -> buffer -> out (two inversions) and outb (three). Each adjust inverter is a main inverter in
* parallel with a controlled stack (a switch in series with a device whose gate is vc):
* raising vc strengthens the pull-down and weakens the pull-up, so the stage's output falls
* earlier and rises later. With one inversion between two stages their shifts add, and
* out's duty rises with vc.
* Loop: out and outb are averaged by two RC sections each into oa and ob; a gm-C integrator (a
* five-transistor OTA, lvt NMOS pair with a 10 uA tail mirrored from ib) integrates ob - oa onto
* 3.6 pF at vc. Settled, the averages of out and outb are equal, so the differential duty (out
* above outb) is 50 %; each output's own duty at vdd / 2 is off by half of the pair's
* complementarity error (docs/failures/dcc-output-drivers.md); with the finals' P:N and the
* cross-coupled pair each output lies within +0.2 to +0.4 % of 50 % at tt, -0.7 to +0.6 % at ss
* and -0.5 to -0.8 % at ff in the duty bench's runs (bench run-time record, section "Duty bench,
* issue 9 item 3").
* Start-up: started at vc = 0.9 V (.ic), the loop slews (10 uA into 3.6 pF: 2.8 mV/ns)
* and settles from a 50 % input within about 40 ns at tt and 50 ns at ss.
* Chopping: the OTA's two halves (pair device plus mirror device) swap roles as a whole: the
* input gates swap, and the mirror's diode and output sides swap, so every offset of the OTA
* (pair and mirror) flips sign while the loop's sign stays. The trim is a binary current DAC
* steered between the two halves' drains, inside the chopper, so it flips with them and can
* cancel their offset. The OTA's systematic offset (its output away from the diode's voltage)
* does not flip and stays: about -9 mV on oa - ob, 0.25 % of duty.

.subckt dcc vdd vss ib in t0 t1 t2 t3 t4 t5 chop out outb cmp

*** bias: 20 uA diode from ib, mirrored into one NMOS reference (2.5 uA per um of width at L = 1)
*** and, for the integrator's tail alone, a second one at a quarter of that density
* 20 uA diode; L = 1 for a mirror that holds over vds
Xpib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA copy into the NMOS reference diode
Xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS reference diode, 20 uA; gate nb feeds every NMOS source below
Xnnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA copy for the integrator's tail reference (half of the 20 uA diode's width)
Xpnt nt ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail reference diode, 10 uA at a low density (W/L 16, 0.6 uA a square) for a vdsat of
* 0.1-0.15 V, under the 0.22-0.28 V that the pair leaves the tail (R-8)
Xnnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2.5 uA copy for the trim DAC's reference (32 LSB of 78 nA)
Xptr tr ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim reference diode: 32 units of w=1 l=4 (long: the DAC's unit match); m copies the unit,
* mult scales the kit's mismatch to the copies' area
Xntr tr tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** duty-adjust stages: main inverter P:N 3.25:1 (a 50 % input settles near vc = 0.87 V at tt);
*** the stacks (PMOS 6 um, NMOS 3.5 um) set the gain and the range: in the duty bench the first
*** output buffer's 27 / 72 % at ss settled at vc 1.19 / 0.43 V; the buffer that keeps the duty
*** (R-18) hands it 49.6-51.8 % and vc settles at 0.84-0.86 V at tt and ss (duty bench, 45 / 55 %
*** tank). The NMOS stacks were 2.2 um: a 28 % input at ss railed vc at 1.6 V with out at 43 %
* stage 1, main inverter: keeps x1 swinging at any vc
Xp1m x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
Xn1m x1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 1, controlled pull-up: switch plus a PMOS whose gate is vc (weaker as vc rises)
Xp1s x1 in p1c vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1c p1c vc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 1, controlled pull-down: switch plus an NMOS whose gate is vc (stronger as vc rises)
Xn1s x1 in n1c vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn1c n1c vc vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* wire load: short local net
C1w x1 vss 2f
* inverter between the stages, so that their shifts add: P:N 3:1 for equal delays
Xp1i x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn1i x1b x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load: short local net
C1bw x1b vss 2f
* stage 2, the same as stage 1 on x1b
Xp2m x2 x1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
Xn2m x2 x1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2s x2 x1b p2c vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2c p2c vc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2s x2 x1b n2c vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn2c n2c vc vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* wire load: short local net
C2w x2 vss 2f
* second pair of adjust stages, as the first (an inverter, stage 3, an inverter, stage 4): the
* range doubled for the first buffer's 27 / 72 % at ss (R-8); with the buffer of R-18 the range
* is wider than it needs, and the stages stay: their gain sets the loop's time constant, on which
* dcc_trim's WAIT and the finals' P:N were sized
Xp2i x2b x2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn2i x2b x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load: short local net
C2bw x2b vss 2f
* stage 3, the same as stage 1 on x2b
Xp3m x5 x2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
Xn3m x5 x2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3s x5 x2b p3c vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp3c p3c vc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn3s x5 x2b n3c vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn3c n3c vc vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* wire load: short local net
C5w x5 vss 2f
* inverter between stages 3 and 4
Xp5i x5b x5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn5i x5b x5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load: short local net
C5bw x5b vss 2f
* stage 4, the same as stage 2 on x5b
Xp4m x6 x5b vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
Xn4m x6 x5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4s x6 x5b p4c vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp4c p4c vc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn4s x6 x5b n4c vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn4c n4c vc vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* wire load: short local net
C6w x6 vss 2f

*** output drivers: out = in through two inversions after x3 (a1, final), outb through three
*** (b0, b1, final); P:N 3:1 (b0 2.75:1) so that each stage keeps the duty; a cross-coupled
*** pair between a1 and b1, as strong as level 1, makes b1 the complement of a1 so that b0's
*** own duty error stays out of outb
* buffer: restores x2's slow edges
Xp3 x3 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xn3 x3 x6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire load: short local net
C3w x3 vss 2f
* branch b's extra inversion, small: it drives only b1's gate
Xpb0 b0 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
Xnb0 b0 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 1: fan-out about 3 into the finals
Xpa1 a1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xna1 a1 x3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb1 b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnb1 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair on a1, b1, as strong as level 1: a fifth of that left out and outb
* 48.54 / 48.84 % at ff against 48.94 / 49.25 % (50 % in)
Xpx1a b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnx1a b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpx1b a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnx1b a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads: short local nets
Cb0w b0 vss 2f
Ca1w a1 vss 2f
Cb1w b1 vss 2f
* final drivers: 110 fF in about 90 ps (10-90 %) at tt; P:N 3.08:1 centres out's duty between
* the corners (at 50 % in: P 15 gave 49.9 % at tt and 48.9 % at ff, P 16.5 51.0 % and 49.8 %;
* in the duty bench P 15.75 gave 50.58-50.71 % at tt, 51.03 % at ss and 49.38 % at ff, farther
* outputs, and P 15.4 50.31-50.41, 49.31-50.61 and 49.17-49.26 %)
Xpoa out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=0.15 ad=4.466 as=4.466 pd=31.38 ps=31.38
Xnoa out a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpob outb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=0.15 ad=4.466 as=4.466 pd=31.38 ps=31.38
Xnob outb b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wire load: the output's run to the pad drivers
Cow out vss 10f
* wire load: the same for outb
Cobw outb vss 10f

*** averaging filters, two RC sections a side (2.5 k / 100 fF, then 5 k / 50 fF, with the pair's
*** gates and the comparator's section on oa): their delays add to about 1 ns, so the loop can
*** close near 10 ns; the ripple at 2.4 GHz left on oa and ob is about 0.1 V peak to peak,
*** symmetric about the average, so the pair's zero crossing stays (with 5 k / 10 k the loop
*** rang at ss with a 50 % input)
* 2.5 k in high-po poly (about 1 k per um at 0.35 um)
Xrfa out fa vss sky130_fd_pr__res_high_po_0p35 l=2.5
* 100 fF MIM, 7.07 x 7.07 um
Xcfa fa vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* second section, 5 k
Xrfa2 fa oa vss sky130_fd_pr__res_high_po_0p35 l=5
* 50 fF MIM, 5 x 5 um
Xcfa2 oa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the same for outb
Xrfb outb fb vss sky130_fd_pr__res_high_po_0p35 l=2.5
Xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xrfb2 fb ob vss sky130_fd_pr__res_high_po_0p35 l=5
Xcfb2 ob vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the comparator's own third section, 80 k / 25 fF (2 ns): it takes the ripple down to a few mV
* so that cmp does not toggle at the clock's rate near balance; its 25 fF adds little to oa, ob
Xrca oa oc vss sky130_fd_pr__res_high_po_0p35 l=80
Xcca oc vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
Xrcb ob obc vss sky130_fd_pr__res_high_po_0p35 l=80
Xccb obc vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54

*** control inverters for chop and the trim bits
* minimum inverters: they drive only switch gates
Xpch chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnch chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpt5 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnt5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** gm-C integrator: five-transistor OTA, halves A (Xm1, Xm3, drain da) and B (Xm2, Xm4, db)
*** chop = 0: g1 = ob, g2 = oa; da is the mirror's diode, db drives vc: vc integrates ob - oa
*** chop = 1: g1 = oa, g2 = ob; db is the diode, da drives vc: the same sign, offsets flipped
* input chopper, minimum transmission gates: they pass near-DC voltages into gates
Xnc1 g1 chopb ob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc1 g1 chop ob vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc2 g2 chopb oa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc2 g2 chop oa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc3 g1 chop oa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc3 g1 chopb oa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc4 g2 chop ob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc4 g2 chopb ob vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair, lvt 1.5/1: the W/L of the earlier 3/2 (gm 45-66 uS at 5 uA, ss-ff) at a quarter
* of its gate area, 14 fF on each filter node instead of about 50 fF (it added to the filter's
* delay). lvt and 5 uA keep its Vgs near 0.6 V, so the tail keeps 0.22-0.28 V at the vdd / 2
* input (the regular 2/2 pair at 10 uA needed 0.78 V and left the tail 0.07 V, in triode: R-8,
* docs/failures/dcc-int-tail-triode.md); a 1/1.5 pair with a 32/1 tail lowered the least
* margin at tt from 113 to 72 mV
Xm1 da g1 tl vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xm2 db g2 tl vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail, 10 uA, 1:1 with the diode Xnnt
Xmt tl nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror devices, 7.5 uA each (5 of the pair, 2.5 of the trim DAC); w=8 l=0.5: 4 um2 of gate
* (the earlier 10/2 had 20 um2, whose pole at the mirror's gate made the loop ring), and a low
* vdsat, so that the output side stays saturated with vc at 1.19 V at ss (2.5/0.5 left it
* -116 mV there)
Xm3 da gm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm4 db gm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output chopper: transmission gates that close the diode (to gm) and the output (to vc);
* w=1: they carry 7.5 uA with a few mV of drop
Xnd1 gm chopb da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd1 gm chop da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xno1 vc chopb db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo1 vc chop db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnd2 gm chop db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd2 gm chopb db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xno2 vc chop da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo2 vc chopb da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrating capacitor, 3.6 pF MIM (42.4 x 42.4 um): with the buffer that keeps the duty (R-18)
* the corrector works near a 50 % input, where the four stages' gain is highest, and at ss 1.8 pF
* held vc in a limit cycle of 17.8 mV peak to peak, period 12.8 ns (failure note "dcc: the
* corrector's loop oscillates at ss near a 50 % input"); 2.7 pF still rang for about 80 ns. At
* 3.6 pF vc comes within 0.5 mV of its final value 40 ns (tt) and 50 ns (ss, ff) after a start
* from 0.9 V (scratch decks, the buffer on the tank, 55 % in), inside dcc_trim's WAIT of 6
* reference cycles (2 of them the cmp synchroniser's)
Xci vc vss sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4

*** trim DAC: cell k (weight 2^k LSB, LSB = 78 nA) sinks from da when t_k = 1, else from db;
*** one fixed LSB always sinks from db, so the two halves differ by (2 code - 64) LSB: zero
*** at 100000. At chop = 0, current sunk from da (the diode side) is mirrored into vc; the
*** loop cancels it with oa above ob, so a higher code raises out's settled duty; +/-5 uA
* unit sources: the reference's unit (w=1 l=4), repeated 2^k times, so that narrow-width effects
* do not bend the binary weights (a w=0.5 .. 16 ladder missed by 25 %)
Xs5 s5 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs4 s4 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3 s3 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2 s2 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1 s1 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs0 s0 tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf sf tr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering switches, minimum size (they carry 78 nA to 2.5 uA)
Xw5a da t5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw5b db t5b s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw4a da t4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw4b db t4b s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw3a da t3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw3b db t3b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw2a da t2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw2b db t2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw1a da t1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw1b db t1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw0a da t0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw0b db t0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fixed LSB's switch, always on: matches the others' drop
Xwfb db vdd sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** comparator: oa against ob, two stages, 10 uA; cmp = 1 when oa > ob
* input pair, l=1 for a few mV of offset
Xq1 c0 oc tq vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2 c1 obc tq vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 5 uA
Xqt tq nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, 2.5 uA a side
Xq3 c0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq4 c1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage: twice the load's size against a 5 uA sink, so no systematic offset
Xq5 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq6 c2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter to CMOS levels for the logic
Xq7 cmp c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq8 cmp c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcc
