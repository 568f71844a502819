* tspc23: TSPC 2/3 cell of the divider chain (cells 1 to 3), two true-single-phase flip-flops on
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* the rising edge of clk with the cell's gates merged into their first stages:
*   F' = NOR(F, M AND p)   (out = F: toggles; M = 1 with p = 1 holds F low one more clk period)
*   M' = F AND modin       (modout = M: one clk period high, once per output cycle of this cell
*                           while modin is high)
* modin is the next cell's modout (the last cell's is tied high). It changes just after out rises
* (one flip-flop delay of the next cell) and is read at the following clk edge, one full clk
* period later; p is read only at the edge that ends the clk period in which M = 1, once per
* output cycle of the chain.
* Each flip-flop: stage 1 (p-stage, transparent while clk is low, computes NOT D as a complex
* gate), stage 2 (precharged high while clk is low, evaluates while high), stage 3 (n-latch,
* gives NOT D after the rising edge).
.subckt tspc23 vdd vss clk p modin out modout

* ---- F flip-flop: D_F = Fb AND (Mb OR pb) ----
* stage 1 pull-up (D_F = 0): Fb, or Mb and pb both low; then the clock switch. 2 um PMOS: the
* p-stage is the slowest of the three, it must pull n1 up within half a 1.45 GHz period at ss
XP1a u1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1b u2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Mb in series with pb, 2 um like XP1a
XP1c u1 pb u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pb in series with Mb, 2 um
XP1k n1f clk u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch of stage 1, 2 um
* stage 1 pull-down (D_F = 1): Fb and (Mb or pb); 1 um, NMOS is about twice as strong
XN1a n1f fb d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b d1 mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb pull-down, 1 um
XN1c d1 pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pb pull-down, 1 um
* stage 2: precharge PMOS 1 um; the two series NMOS 1.5 um discharge n2 in the first 100 ps
XP2 n2f clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2a n2f n1f e1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ n1 device of stage 2, 1.5 um (series)
XN2b e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device of stage 2, 1.5 um (series)
* stage 3: gives Fb; PMOS 2 um and series NMOS 1.5 um drive the inverter and the two stage-1 gates
XP3 fb n2f vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3a fb clk e2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device of stage 3, 1.5 um (series)
XN3b e2 n2f vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ n2 device of stage 3, 1.5 um (series)
* out inverter: 1/2 um drives the next cell's clock (8 gates, about 15 fF) and the wire
XNo out fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPo out fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS of the out inverter, twice the NMOS
* wire load
CWfb fb vss 5f
* wire load
CWn1f n1f vss 3f

* ---- M flip-flop: D_M = F AND modin ----
* stage 1: NAND with the clock switch in the pull-up; sizes as the F flip-flop
XP4a u3 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4b u3 modin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ modin pull-up of the NAND, 2 um like XP4a
XP4k n1m clk u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch of stage 1, 2 um
XN4a n1m out d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series NMOS, 1 um
XN4b d2 modin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series NMOS, 1 um
* stage 2: precharge 1 um; series NMOS 2.5 um (1.5 um in the F flip-flop): M's fall (Mb's rise)
* waits for n2m to discharge here, then for XP6, and it is in cml23's loop (modin's fall must be
* through before the edge two input periods after F rises)
XP5 n2m clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5a n2m n1m e3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ n1 device of stage 2, 2.5 um (series), see above
XN5b e3 clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clock device of stage 2, 2.5 um (series)
* stage 3: gives Mb; series NMOS 3 um and PMOS 5 um, since both of M's edges are in cml23's loop
* and Mb drives the 5/6 um modout inverter: c1 to modin 171 ps (rise) and 180-184 ps (fall) at ss,
* 2.74 GHz, against 176 / 208-212 ps with 2 um NMOS, a 3 um PMOS, 1.5 um in stage 2 and a 4 um
* modout NMOS (scratch copy of the cml23 bench's chain run, the drawn cml23's extraction; with
* stage 2 and the PMOS widened alone the rise went to 204 ps: Mb's fall carries the larger load)
XP6 mb n2m vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN6a mb clk e4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock device of stage 3, 3 um (series)
XN6b e4 n2m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ n2 device of stage 3, 3 um (series)
* modout inverter: 5/6 um; in cell 1 it drives cml23's modin (a switch gate, an inverter and the
* cell's own wiring, about 30 fF: 16 fF of it wiring in the extraction) and the wire (15 fF),
* inside the loop that must close in two input periods (cml23's header); 2/3 um took 28 ps more
* on the rise (chain run of the cml23 bench with the drawn cml23's wiring). The NMOS 5 um (was 4)
* for modin's fall, which was the later of the two edges (figures at stage 3 above)
XNm modout mb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPm modout mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS of the modout inverter, 6 um
* wire load
CWmb mb vss 5f

* ---- pb = NOT p ----
* minimum inverter: p changes once per output cycle at most
XNp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS of the pb inverter, twice the NMOS
.ends tspc23
