* cml2cmos_hi: CML levels near vdd (cml23's outputs) to rail-to-rail CMOS, out in phase with inp,
* outb with inn. The divider's cell after cml23 (ib_div; 1.2-1.45 GHz, input vdd - 0.04 to
* vdd - 0.40 V, which carries the divider's swallow pattern); cml2cmos itself stays the output
* buffer on the tank (common mode 0.65-0.76 V), which needs its lvt pair.
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* The stages of cml2cmos, but stage 1 differs and stage 3 is one driver a side. With cml2cmos's lvt 4 um pair and 6 um PMOS
* diodes, a pair device carrying the whole tail with its gate at cml23's high level (vdd - 0.04 V
* to vdd) had its source at 0.59-0.76 V and its drain only 0.07-0.12 V above: 130-200 mV into
* triode (R-8; docs/failures/div-cml2cmos-input-triode.md). Here the pair is a thick-oxide
* nfet_g5v0d10v5 (its larger Vgs, about 1.3 V, puts its source 0.3 V lower) and the PMOS diodes
* are 12 um (a smaller Vsg puts its drain about 0.15 V higher): 95 / 77 / 86 mV of saturation
* margin with the gate at vdd (stage-1 operating points at ss / tt / ff), and the tail 110-400 mV;
* the margin part: 86.0 / 66.4 / 74.4 mV at ss / tt / ff (design runs of 463fa14).
* The tail runs at 240 uA (cml2cmos: 200 uA) to win back the speed the weaker pair and the
* wider diodes cost (a first cut with 24 um diodes and 200 uA was 30 ps slower and miscounted at
* 1.1 x the ss VCO's top). F0 to c1: 271-275 ps on F0's rise, 261-272 ps on its fall, at ss in the
* cml23 bench's chain at 2.74 GHz on the drawn cml23's extraction (a scratch copy of that chain
* run; 310-313 / 328-337 ps with the cut before this one, an inverter more a side). Of the rise:
* F0 to the da/db crossing 69 ps, to the oa/ob crossing 100, to c1 106.
* DC-coupled all the way, so that an edge's delay does not depend on the pattern before it (a
* first cut AC-coupled into self-biased inverters moved div's edges by 47 ps with p0:
* docs/failures/div-cml2cmos-isi.md).
* Stage 1: an NMOS pair (240 uA tail from ib) into PMOS diode loads.
* Stage 2: each side's current is copied twice: a PMOS copy of side A pulls node oa up and an
*   NMOS copy of side B (through a PMOS copy and an NMOS diode) pulls it down; ob is the mirror
*   image. oa flips where the two currents cross, that is at the input's differential zero
*   crossing, with no trip point to match to a common mode.
* Stage 3: one driver a side, out from ob and outb from oa, each with 20 k back to its input
*   (it holds oa and ob off the rails).
.subckt cml2cmos_hi vdd vss ib inp inn out outb

* ---- bias ----
* ib diode: 2/1 um, Vsg near 0.75 V at 20 uA, long for matching
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy into the NMOS reference diode
XMPM nbd ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS reference: one 2/0.5 unit at 20 uA, as the tail's unit
XMNB nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load
CWnb nbd vss 10f

* ---- stage 1: input pair into PMOS diodes ----
* tail: 12 units = 240 uA; at 0.31-0.6 V it keeps 85-400 mV above its vdsat (ss-ff)
XMT t nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: thick-oxide 8/0.5 (the kit's shortest): its Vth and weaker drive give a Vgs of
* about 1.3 V at 240 uA, so with the gate at vdd its source sits under 0.6 V, far enough under the
* drain; a thin-oxide pair (lvt 4 um, or regular 2-3 um with 24 um diodes) kept its source within
* 0.1-0.25 V of the drain. 8 um steers the tail with cml23's 0.34-0.38 V swing (with 6 um c1
* missed edges); its gate on F0 is about 15 fF
XM1 da inp t vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 db inn t vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ other half of the input pair
* PMOS diodes: 12 um (2 fingers of 6), 0.6 of the current density of cml2cmos's 6 um: Vsg about
* 0.15 V lower, da and db at 0.8-0.9 V with the full tail (18 um gained 40-55 mV more but slowed
* F0 to c1 by about 25 ps)
XPDa da da vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPDb db db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ other diode, matched to XPDa
* wire load
CWda da vss 5f
* wire load
CWdb db vss 5f

* ---- stage 2: current copies into oa and ob ----
* PMOS copies 1:1 (12 um, as the diodes): up-current of oa from side A, of ob from side B
XPUa oa da vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPUb ob db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ ob side, matched to XPUa
* PMOS copies 1:1 (12 um) into the NMOS diodes: side B's current for oa's pull-down, side A's for ob's
XPCa na da vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPCb nb db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ ob side, matched to XPCa
* NMOS diodes and copies 1:1: 3 um, about 0.25-0.3 V of overdrive at 200-240 uA
XNDa na na vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNDb nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other NMOS diode, matched
XNUa oa nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 copy of nb into oa
XNUb ob na vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 copy of na into ob
* wire load
CWna na vss 5f
* wire load
CWnb2 nb vss 5f
* wire load
CWoa oa vss 5f
* wire load
CWob ob vss 5f

* ---- stage 3: one driver a side, out = NOT ob, outb = NOT oa ----
* (The cut before this one put an inverter, 1.5/3 um, ahead of each driver: oa to c1 took 163 ps
* of the 312 ps from F0's rise to c1's at ss, 2.74 GHz, and the loop of cml23's header missed its
* two input periods on the extraction: failure note "div: cml2cmos_hi's extra inverter made
* cml23's modin loop too slow".) ob falls as inp rises, so one inverter on ob gives out in phase.
* out driver 3/8 um (8 um as 2 fingers of 4): drives c1 (tspc23's clock gates, about 20 fF, and
* 15 fF of wire) straight from ob; its gate, about 16 fF, is the most of ob's load. The PMOS at
* 2.7 x the NMOS puts its trip point above mid-swing, so c1 rises early on ob's fall: c1's rise
* clocks tspc23 and is the one in the loop (3.5/7 um: 8 ps later); c1's fall comes later, which
* tspc23 does not mind
XMN2a out ob vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2a out ob vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS of the out driver, 2.7 x the NMOS, see above
* outb driver, as the out driver: ob and oa see the same load, so they cross where the currents do
XMN2b outb oa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2b outb oa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS of the outb driver, as XMP2a
* 20 k from each driver's output back to its input (0.35 um res_high_po, 19.1 um): it sets where
* ob and oa stop (64-76 uA against the copies at ss, from the levels in the chain run above) instead of letting them creep into the rails for
* as long as a level lasts, so the next edge does not depend on how long that was (without it an
* edge after F0's swallowed period came 27 ps late at ss). Negative feedback: no hysteresis, and
* with equal copies ob sits at the driver's own trip point.
XRFa ob out vss sky130_fd_pr__res_high_po_0p35 l=19.1
XRFb oa outb vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ oa side, as XRFa
.ends cml2cmos_hi
