* cml2cmos: CML (or VCO tank) levels to rail-to-rail CMOS, out in phase with inp, outb with inn.
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* The output path's buffer on the tank itself (ib_buf; 2.4 GHz, common mode 0.65-0.76 V, 0.22-0.37
* V peak a side by the VCO bench). The divider's cell after cml23 is cml2cmos_hi: at cml23's high
* level (vdd - 0.04 V) this cell's lvt pair ran 118-198 mV into triode (R-8). Works from a 0.65 V to a 1.7 V
* input common mode: at the tank's low common mode the tail leaves saturation but the pair still
* steers it, and the output's duty cycle stays 50.3-52.1 % from a 50 % input (scratch decks at
* tt/ss/ff, 35 fF on out). A 45 / 55 % input still comes out at about 42 / 62 % at tt and 34 / 66 %
* at ss: stage 3 trips on oa alone, whose average follows the duty through its 20 k
* (docs/failures/dcc-buffer-duty-gain.md).
* DC-coupled all the way, so that an edge's delay does not depend on the pattern before it (a
* first cut AC-coupled into self-biased inverters moved div's edges by 47 ps with p0:
* docs/failures/div-cml2cmos-isi.md).
* Stage 1: an NMOS lvt pair (200 uA tail from ib) into PMOS diode loads; it switches fully from
*   0.12 V peak a side.
* Stage 2: each side's current is copied twice: a PMOS copy of side A pulls node oa up and an
*   NMOS copy of side B (through a PMOS copy and an NMOS diode) pulls it down; ob is the mirror
*   image. oa flips where the two currents cross, that is at the input's differential zero
*   crossing, with no trip point to match to a common mode.
* Stage 3: an inverter on each side with 20 k back to its input (it holds oa and ob off the
*   rails), two small inverters, then the output drivers.
.subckt cml2cmos vdd vss ib inp inn out outb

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
* tail: 10 units = 200 uA; saturated above a 1.0 V input common mode, in its linear region (less
* current, still steered) at the tank's 0.65-0.76 V
XMT t nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: lvt 4 um, switches fully with 0.12 V peak; lvt keeps it conducting at 0.65 V in
XM1 da inp t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 db inn t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ other half of the input pair
* PMOS diodes: 6 um, about 0.35 V of overdrive at 200 uA, pole near 6 GHz with their three copies
XPDa da da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDb db db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ other diode, matched to XPDa
* wire load
CWda da vss 5f
* wire load
CWdb db vss 5f

* ---- stage 2: current copies into oa and ob ----
* PMOS copies 1:1 (6 um): up-current of oa from side A, of ob from side B
XPUa oa da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPUb ob db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ob side, matched to XPUa
* PMOS copies 1:1 into the NMOS diodes: side B's current for oa's pull-down, side A's for ob's
XPCa na da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPCb nb db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ob side, matched to XPCa
* NMOS diodes and copies 1:1: 3 um, about 0.25 V of overdrive at 200 uA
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
* two small inverters between the first inverter and the driver (1/2 um, then 2/4 um): the first
* inverter, which sits in the 20 k loop, then drives about 5 fF instead of the driver's 17 fF, so
* that oa1 swings fully at ss from the tank's smallest swing with a 45 / 55 % input; with the
* driver on oa1 the output at ss gave runt pulses (0 to 0.79 V) there
XMN3a oa2 oa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3a oa2 oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS twice the NMOS
XMN4a oa3 oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4a oa3 oa2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS twice the NMOS
XMN3b ob2 ob1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ob side, as XMN3a
XMP3b ob2 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ob side, as XMP3a
XMN4b ob3 ob2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ob side, as XMN4a
XMP4b ob3 ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ob side, as XMP4a
* wire loads: short local nets
CWoa2 oa2 vss 2f
CWob2 ob2 vss 2f
CWoa3 oa3 vss 2f
CWob3 ob3 vss 2f
* output driver 3.5/7 um (fanout about 2.3): drives 15-50 fF of wire plus the next block's
* clock input (tspc23: about 20 fF) with edges near 40 ps; in the divider it is inside cml23's loop
XMN2a out oa3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP2a out oa3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ PMOS of the driver, twice the NMOS
XMN2b outb ob3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ outb driver, as XMN2a
XMP2b outb ob3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ outb driver, as XMP2a
* wire load
CWoa1 oa1 vss 3f
* wire load
CWob1 ob1 vss 3f
.ends cml2cmos
