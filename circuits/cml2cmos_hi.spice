* cml2cmos_hi: CML levels near vdd (cml23's outputs) to rail-to-rail CMOS, out in phase with inp,
* outb with inn. The divider's cell after cml23 (ib_div; 1.2-1.45 GHz, input vdd - 0.04 to
* vdd - 0.40 V, which carries the divider's swallow pattern); cml2cmos itself stays the output
* buffer on the tank (common mode 0.65-0.76 V), which needs its lvt pair.
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* The same three stages as cml2cmos; stage 1 differs. With cml2cmos's lvt 4 um pair and 6 um PMOS
* diodes, a pair device carrying the whole tail with its gate at cml23's high level (vdd - 0.04 V
* to vdd) had its source at 0.59-0.76 V and its drain only 0.07-0.12 V above: 130-200 mV into
* triode (R-8; docs/failures/div-cml2cmos-input-triode.md). Here the pair is a thick-oxide
* nfet_g5v0d10v5 (its larger Vgs, about 1.3 V, puts its source 0.3 V lower) and the PMOS diodes
* are 12 um (a smaller Vsg puts its drain about 0.15 V higher): 95 / 77 / 86 mV of saturation
* margin with the gate at vdd (stage-1 operating points at ss / tt / ff), and the tail 110-400 mV;
* the margin part: 86.0 / 66.4 / 74.4 mV at ss / tt / ff (design runs of 463fa14).
* The tail runs at 240 uA (cml2cmos: 200 uA) to win back the speed the weaker pair and the
* wider diodes cost: F0 to c1 takes 307/339 ps (rise/fall) at ss against cml2cmos's 281/302 ps in
* the same mmd deck at 2.70 GHz, and the divider still counts right at 1.1 x the ss VCO's top
* (a first cut with 24 um diodes and 200 uA took 338/371 ps and did not).
* DC-coupled all the way, so that an edge's delay does not depend on the pattern before it (a
* first cut AC-coupled into self-biased inverters moved div's edges by 47 ps with p0:
* docs/failures/div-cml2cmos-isi.md).
* Stage 1: an NMOS pair (240 uA tail from ib) into PMOS diode loads.
* Stage 2: each side's current is copied twice: a PMOS copy of side A pulls node oa up and an
*   NMOS copy of side B (through a PMOS copy and an NMOS diode) pulls it down; ob is the mirror
*   image. oa flips where the two currents cross, that is at the input's differential zero
*   crossing, with no trip point to match to a common mode.
* Stage 3: an inverter on each side with 20 k back to its input (it holds oa and ob off the
*   rails), then the output drivers.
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

* ---- stage 3: inverters ----
* first inverter 1.5/3 um: about 8 fF on oa, which the 200 uA swing in under 100 ps
XMN1a oa1 oa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1a oa1 oa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS of inverter 1, twice the NMOS for a mid-rail trip point
XMN1b ob1 ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ob side, as XMN1a
XMP1b ob1 ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ob side, as XMP1a
* 20 k from each first inverter's output back to its input (0.35 um res_high_po, 19.1 um): it
* sets where oa and ob stop (about 90 uA against the copies) instead of letting them creep into
* the rails for as long as a level lasts, so the next edge does not depend on how long that was
* (without it an edge after F0's swallowed period came 27 ps late at ss). Negative feedback: no
* hysteresis, and with equal copies oa sits at the inverter's own trip point, so the duty cycle
* is kept.
XRFa oa oa1 vss sky130_fd_pr__res_high_po_0p35 l=19.1
XRFb ob ob1 vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ ob side, as XRFa
* output driver 3.5/7 um (fanout about 2.3): drives 15-50 fF of wire plus the next block's
* clock input (tspc23: about 20 fF) with edges near 40 ps; in the divider it is inside cml23's loop
XMN2a out oa1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP2a out oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ PMOS of the driver, twice the NMOS
XMN2b outb ob1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ outb driver, as XMN2a
XMP2b outb ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ outb driver, as XMP2a
* wire load
CWoa1 oa1 vss 3f
* wire load
CWob1 ob1 vss 3f
.ends cml2cmos_hi
