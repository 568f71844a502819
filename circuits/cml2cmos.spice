* cml2cmos: the output path's buffer, tank to rail-to-rail CMOS
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each) and pd/ps
* from their perimeters; without them BSIM4 drops them.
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
* 1:1 copy into the pair's gate bias
XMPV vbp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pair's replica: lvt 1.33 um at 20 uA, the pair's 15 uA/um at balance, so its Vgs is the pair's
XMNV vbp vbp vr vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
* 17 k (16 um of 0.35 um high-po, about 1 k per um plus 1 k of ends) under it: the tail node sits
* 0.34 V up at 20 uA (0.37-0.41 V by the operating point at ff / tt / ss), over the tail's vdsat
* of 0.13-0.23 V; ib comes from a high-po beta multiplier, so the drop holds over the res corners
XRV vr vss vss sky130_fd_pr__res_high_po_0p35 l=16
* 200 fF MIM, 10 x 10 um: keeps the gates' common mode quiet at 2f
XCvb vbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- input coupling from the tank (R-18: the stage's bias is its own, not the tank's) ----
* 100 fF MIM, 7.07 x 7.07 um: about 5 times the pair's gate with its Miller share, so about 80 %
* of the tank's swing reaches the gate whatever the tank's common mode
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ inn side, as XCcp
* 21 k from the bias to each gate (20 um): corner with the coupling near 60 MHz, 40 times below
* the clock; at 2.4 GHz it is 8 times the gate's own reactance
XRbp gp vbp vss sky130_fd_pr__res_high_po_0p35 l=20
XRbn gn vbp vss sky130_fd_pr__res_high_po_0p35 l=20 $ inn side, as XRbp
* wire load
CWgp gp vss 3f
* wire load
CWgn gn vss 3f

* ---- stage 1: differential pair on a saturated tail, resistor loads ----
* tail: 15 units = 300 uA (280 uA at the operating point); 0.18-0.24 V of saturation margin at
* ss / tt / ff at balance: its current, and so the loads' common mode, stays put through the cycle
XMT t nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: lvt 10 um (gm 1.7-2.6 mS at balance); a differential pair's differential output is
* an odd function of its input, so its zero crossings are the tank's; its own offset reaches the
* next stage as a DC shift of each load, which the coupling there takes out
XM1 d1 gp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 d2 gn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ other half of the pair
* loads 3.2 k (2.2 um of high-po): the whole tail swings a side 0.9 V peak to peak, and the pole
* with about 20 fF lies near 2.5 x the clock; the pair stays out of deep triode at ss
XRL1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=2.2
XRL2 vdd d2 vss sky130_fd_pr__res_high_po_0p35 l=2.2 $ other load, as XRL1
* wire load
CWd1 d1 vss 5f
* wire load
CWd2 d2 vss 5f

* ---- stage 2: AC-coupled self-biased inverters ----
* Every threshold from here on is its signal's own average: no node's level follows the output's
* duty the way the first cut's stage 3 did (docs/failures/dcc-buffer-duty-gain.md)
* 50 fF MIM, 5 x 5 um: about 4 times the inverter's input
XC2a d1 ia sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2b d2 ibn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ other side, as XC2a
* inverters 2/5 um: P:N 2.5 for a mid-rail trip point; sized up from 1/2.5 um, which spread the
* output's duty over 49.8-52.1 % in ten mismatch samples at tt (49.4-50.7 % at this size)
XMN1a a1 ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1a a1 ia vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS 2.5 x the NMOS
XMN1b b1 ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ other side, as XMN1a
XMP1b b1 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ other side, as XMP1a
* 51 k from each output back to its input (50 um of high-po): the input's DC is the output's
* average, so a longer high time raises the input and shortens the next one (a duty error gain
* under 1); with the coupling it holds the bias within about 3 ns, and it loads the input less
* than the Miller-multiplied 51 k would lose at 2.4 GHz
XRFa ia a1 vss sky130_fd_pr__res_high_po_0p35 l=50
XRFb ibn b1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ other side, as XRFa
* wire load
CWa1 a1 vss 2f
* wire load
CWb1 b1 vss 2f

* ---- stage 3: inverters with a weak cross-coupled pair, then the drivers ----
* 3/7.5 um: fanout about 2.5 into the drivers
XMN2a a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2a a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ PMOS 2.5 x the NMOS
XMN2b b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other side, as XMN2a
XMP2b b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ other side, as XMP2a
* weak cross-coupled inverters between a2 and b2, 0.42/1 um (about a seventh of the level):
* they pull each side's edge toward the other's, so that the two sides' common error cancels
XMNXa b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXa b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS of the a2-to-b2 inverter
XMNXb a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ b2-to-a2 inverter, as XMNXa
XMPXb a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b2-to-a2 inverter, as XMPXa
* wire load
CWa2 a2 vss 2f
* wire load
CWb2 b2 vss 2f
* output drivers 3.5/8.5 um: the corrector's input (about 10 fF) and 20-50 fF of wire with edges
* near 40 ps
XMN3a out a2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP3a out a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ PMOS of the driver
XMN3b outb b2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ outb driver, as XMN3a
XMP3b outb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ outb driver, as XMP3a
.ends cml2cmos
