* refrx: reference clock receiver of lavssc (R-10)
* Junctions (R-2): every MOS gives ad/as from its diffusion (W x 0.29 um) and pd/ps from its
* perimeter; without them BSIM4 drops them.
* The pad side (in) is coupled through a MIM capacitor into an inverter biased at its own trip
* point by a replica, so any common mode of the source works; then the stages that the MMD's div
* takes: one inverter as the last tspc23 cell's out inverter, and the div buffer's four inverters
* tapered by two into the same load (circuits/mmd.spice), so that the PFD sees ref's and div's
* edges alike.
.subckt refrx vdd vss in out
* coupling capacitor, about 1 pF (22 x 22 um): its bottom plate (metal 3) on the pad side, where its
* parasitic adds to the pad's load; 1 pF against the gate node's 15 fF passes 98 % of the swing
XCc in g sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* bias: g held at the input inverter's trip point through a high-resistance poly line from a
* replica of that inverter with its input on its output (vb sits at the trip point at every corner).
* Taken from the input inverter's own output instead, g settled to that output's mean, not to the
* trip point, with the line's 190 ns: ref's delay drifted 9 ps over the first 37 cycles at ss
* (failure note "refrx: ref's delay drifted after the start"). About 190 k (0.35 um wide, 200 um
* long) against 1 pF: 190 ns, twenty periods, so g's droop over a half period stays near 25 mV
XRf g vb vss sky130_fd_pr__res_high_po_0p35 l=200
* replica: half the input inverter's widths at its length, so its trip point is the input
* inverter's while it draws half the class-A current (about 40 uA at tt)
XNb vb vb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica NMOS, half of XN1
XPb vb vb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica PMOS, half of XP1
* holds vb against the line's current and the replica's noise: a MOS capacitor to vss
XCb vss vb vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 fF (NMOS in inversion at vb)
* input inverter, biased at its trip point: small, so its gates load g lightly and its class-A
* current at the trip point flows only while an edge passes
XN1 s1 g vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input NMOS
XP1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS twice the NMOS: trip point near vdd/2
* second inverter: the size of the tspc23 out inverter that drives the div buffer (N 1, P 2 um)
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as tspc23's out inverter: squares the input stage's edge
XP2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS twice the NMOS
* load on s2 as on the MMD's f3: the last tspc23 cell's own M flop gates (N 1, P 2 um) besides the
* buffer; a dummy inverter with its output open
XNx s2x s2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy: f3's M-flop gate load
XPx s2x s2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, PMOS of it
* the div buffer's four inverters (circuits/mmd.spice), the same sizes, so that out's edges are div's
XN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the div buffer's first inverter
XP3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS twice the NMOS
XN4 s4 s3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second, fanout 2
XP4 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS twice the NMOS
XN5 s5 s4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third, fanout 2
XP5 s5 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS twice the NMOS
XN6 out s5 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, as div's: the PFD's ref side and 60 fF of wire
XP6 out s5 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ driver PMOS, twice the NMOS
* wire loads on the cell's own nets (floorplan guess)
* wire load
Cws1 s1 vss 5f
* wire load
Cws2 s2 vss 5f
.ends refrx
