* mmd: multi-modulus divider of lavssc (a level above the leaves; benches .include it, signoff
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* never lists it as a cell). Vaucher chain: cml23 (p0) -> cml2cmos_hi (ib_div) -> tspc23 (p1) ->
* tspc23 (p2) -> tspc23 (p3); N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31).
* clkp/clkn: the VCO tank (common mode 0.65-0.76 V, 0.22-0.37 V peak a side by the VCO bench;
*   cml23 couples them in through its own capacitors, so any common mode works).
* div: the last cell's out (F3) through four inverters; its rising edge is the start of each
*   output period (one rising edge per period of N input periods).
* p timing: each cell reads its p bit once a period, inside the window that the chain's mod
*   signals open near the end of the period; on the tank's time grid the first read comes about
*   16 input periods after the tank edge that began the period, the last at the tank edge that
*   ends it. div rises one chain delay after that edge (F0 -> cml2cmos_hi -> three tspc23 -> buffer:
*   0.9-1.1 ns at tt and ss). So a period that starts at a rising edge of div takes the p bits
*   set after that edge, and p may change from 0 to 4.0 ns after div's rising edge for 2.4-2.8
*   GHz in: at 2.8 GHz the first read comes 16 x 0.357 - 1.1 = 4.6 ns after div rose, less about
*   0.15 ns of set-up. Before 0 the last read of the period that just ended may still be under way.
*   The MASH registers p on div's rising edge (about 0.1 ns through its bridge), well inside.
*   benches/parts/div.py drives p 0.4 ns after each rising edge of div (the MASH decks) and
*   4.0 ns after it (the window decks).
.subckt mmd vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div
* first cell, CML, on the tank; its modout (CML level) is not needed by anyone
Xc0 vdd vss ib_cml clkp clkn p0 m1 f0p f0n m0 cml23
* wire load: cml23 to cml2cmos_hi, both rails
Cw0p f0p vss 15f
* wire load
Cw0n f0n vss 15f
* CML to CMOS on F0: cml2cmos_hi, the cell for CML levels near vdd (cml2cmos's lvt pair ran in
* triode there: R-8)
Xcv vdd vss ib_div f0p f0n c1 c1b cml2cmos_hi
* wire load: cml2cmos_hi to the first tspc23
Cwc1 c1 vss 15f
* wire load: unused complement, its stub only
Cwc1b c1b vss 5f
Xt1 vdd vss c1 p1 m2 c2 m1 tspc23 $ cell 1, clocked by F0 in CMOS; p1
* wire load: modout of cell 1 back to cml23
Cwm1 m1 vss 15f
* wire load
Cwc2 c2 vss 15f
Xt2 vdd vss c2 p2 m3 c3 m2 tspc23 $ cell 2; p2
* wire load
Cwm2 m2 vss 10f
* wire load
Cwc3 c3 vss 15f
Xt3 vdd vss c3 p3 vdd f3 m3 tspc23 $ cell 3, modin tied high; p3
* wire load
Cwm3 m3 vss 10f
* wire load
Cwf3 f3 vss 5f
* div buffer: four inverters tapered by two (N 1, 2, 4, 8 um; PMOS twice), drive the PFD, its
* dummy flop and the lock detector's delay line through the wire (about 90 fF). The PFD's flops
* take a slow edge late: with the two-inverter buffer of before (N 1 then 2 um) div rose in 168 ps
* (20-80 %) against ref's 11 ps and reached the dn flop's q 65 ps later than ref reached the up
* flop's, so the loop locked with div 70 ps early (failure note "loop: CI run 6 ..."). With the
* taper, div rises in about 40 ps. The buffer also adds hold margin to the p3 read (p changes after
* div rises)
XNd1 f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first inverter: light load on the tspc23 output
XPd1 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS twice the NMOS
XNd2 f3c f3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inverter, fanout 2
XPd2 f3c f3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS twice the NMOS
XNd3 f3d f3c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third inverter, fanout 2
XPd3 f3d f3c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS twice the NMOS
XNd4 div f3d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver: 90 fF in about 40 ps
XPd4 div f3d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ driver PMOS, twice the NMOS
* wire load: div to the PFD and the logic
Cwdiv div vss 30f
* wire load: p lines from the logic
Cwp0 p0 vss 20f
* wire load
Cwp1 p1 vss 20f
* wire load
Cwp2 p2 vss 20f
* wire load
Cwp3 p3 vss 20f
.ends mmd
