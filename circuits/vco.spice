* vco: NMOS cross-coupled LC VCO, long-channel PMOS tail into the coil's centre tap
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* Ports: vdd vss ib vctrl b0 b1 b2 ct outp outn
*   ib     20 uA sunk by the bias block: drain and gate of the diode PMOS, mirrored x150 to the tail
*   vctrl  varactor control, 0.4-1.3 V (the pump's range); f rises with vctrl (Kvco > 0)
*   b2:b0  band code, CMOS; code 0 = no bank MIM switched in = highest band; b0 LSB
*   ct     tail current out, to the centre tap of the coil model (coil.spice, outside this cell)
*   outp/outn tank nodes, DC at the tank common mode (about the pair's Vgs), driving cml23 and
*          cml2cmos directly
* Tank: 2 nH differential coil; about 2.0-2.5 pF differential of capacitance in total.
* The fixed capacitance is split between MIM (+12 % at the cap-high ss corner, -12 % at ff) and
* accumulation MOS capacitors (-12 % at ss from the thicker oxide, +13 % at ff), about one part
* MIM to one part MOS as seen from each tank node, so the top band does not drop at ss nor the
* bottom band rise at ff: the bands stay within about 1 % of their tt place at every corner.
.subckt vco vdd vss ib vctrl b0 b1 b2 ct outp outn

* ---- tail: 20 uA x 150 = 3 mA ------------------------------------------------------------------
* diode: 2 units of W 4 / L 0.5 at 10 uA each; L 0.5 (3.3x minimum) for low 1/f noise and high
* output resistance
Xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* RC filter between diode and tail gate: 120 k (res_high_po 0.35 x 120 um) with 4 pF and the
* tail's own 4.5 pF of gate: 1.0 us measured, corner about 160 kHz, keeps the diode's and the bias
* block's noise (x150 in current) off the tail
Xrf ib pg vss sky130_fd_pr__res_high_po_0p35 l=120
* 4 pF MIM (2 x 1000 um2) from tail gate to vdd: the filter's C; it also holds Vsg across vdd steps
Xcf pg vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=2
* tail: 300 units of the diode's unit (150 x its 2 units) -> 3 mA; same L 0.5 so the ratio holds;
* W 1200 um total keeps Vov near 0.3 V, saturated with vdd - ct = 0.95 V at ss 1.71 V
Xpt ct pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=300

* ---- cross-coupled NMOS pair, sources at vss -----------------------------------------------------
* W 80 um (40 fingers of 2 um), L 0.15: gm about 15 mS each at 1.5 mA, over twice the 6.6 mS
* that the tank needs (Rp about 300 ohm differential, Q about 9.5 with the capacitors' loss); 24 um
* ran in strong inversion at 7 mS and barely started (docs/failures/vco-pair-gm.md)
Xm1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2
Xm2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2

* ---- fine tuning: accumulation varactors in four groups ------------------------------------------
* Each group: tank - MIM Cc (0.8 pF, 20 x 20 um) - gate node g - varactor gate (c0); the varactor's
* n-well (c1) on vctrl, so C falls as vctrl rises (Kvco > 0) and the well's junction loads vctrl,
* not the tank.  The gate node is held at a bias Vb through 10 k (res_high_po 0.35 x 9.1 um):
* loads the tank by about 1 % of its Q per group, and settles the gate's DC with a 28-35 ns time
* constant after start-up or a vctrl step (200 k took a microsecond; failure notes "vco: the AC-coupled
* varactor gates drifted ..." and "loop: the preset starts the loop while the VCO's varactor gates ...").
* Why AC coupling: a gate tied to the tank (DC about 0.85 V) puts the whole C-V step near
* vctrl = 0.6 V and leaves 1.0-1.3 V flat; the four biases 0.62 / 0.95 / 1.28 / 1.61 V (at
* vdd 1.8 V) place four overlapping steps 0.33 V apart, so Kvco stays within about +/-20 % of
* its mean over 0.4-1.3 V in each band.  The top group is largest because at ss (1.71 V, varactor threshold +0.11 V) the
* steps move down in vctrl.
* Unit W 2 / L 0.25: Q about 20-40 near accumulation (short gate, few squares of n-well); larger
* units reach Q 4-8 in this model and would pull the tank's Q down.
Xccpa outp gp_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccna outn gn_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpa gp_a vba vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbna gn_a vba vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 55 units a side: the low group, edge of the range
Xvpa gp_a vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=55
Xvna gn_a vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=55
Xccpb outp gp_b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnb outn gn_b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpb gp_b vbb vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnb gn_b vbb vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 50 units a side
Xvpb gp_b vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50
Xvnb gn_b vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50
Xccpc outp gp_c sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnc outn gn_c sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpc gp_c vbc vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnc gn_c vbc vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 50 units a side
Xvpc gp_c vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50
Xvnc gn_c vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50
Xccpd outp gp_d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnd outn gn_d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpd gp_d vbd vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnd gn_d vbd vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 65 units a side: the top group, largest (see above)
Xvpd gp_d vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=65
Xvnd gn_d vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=65

* bias ladder for the varactor gates: 24 k from vdd to vss (75 uA), taps at 0.344 / 0.528 /
* 0.711 / 0.894 of vdd.  A ratio of vdd keeps the curves fixed relative to vdd/2, where the band
* search counts (the pump's cal mode holds vcp at vdd/2).  Low impedance (5-6 k a tap), no tap
* capacitors, so the taps settle in about 10 ns.  res_high_po 0.69: R = 0.53 k + 0.47 k/um x l
* (measured at tt).
* 8.27 k bottom segment
Xl0 vba vss vss sky130_fd_pr__res_high_po_0p69 l=16.45
* 4.4 k for 0.33 V between taps
Xl1 vbb vba vss sky130_fd_pr__res_high_po_0p69 l=8.23
Xl2 vbc vbb vss sky130_fd_pr__res_high_po_0p69 l=8.23
Xl3 vbd vbc vss sky130_fd_pr__res_high_po_0p69 l=8.23
* 2.53 k top segment
Xl4 vdd vbd vss sky130_fd_pr__res_high_po_0p69 l=4.27

* ---- fixed capacitance ---------------------------------------------------------------------------
* MIM across the tank: 0.80 pF differential (2 x 196 um2), sets the top band with the MOS part
Xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=18.7 m=2
* accumulation MOS capacitors, gate on the tank, n-well at vss: tank DC about 0.7 V keeps them
* near accumulation; 585 units of W 1 / L 0.18 (Q about 40 tt, 23 ss: the highest-Q unit in this
* model), about 1.45 pF a side. Their -12 % at ss / +13 % at ff cancels the MIM's +12 % / -12 %
* (docs/failures/vco-mim-fixed-cap-corners.md).
Xfmp outp vss vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=585
Xfmn outn vss vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=585

* ---- 3-bit binary MIM bank ------------------------------------------------------------------------
* Each unit: tank - MIM - a - NMOS switch - c - MIM - tank.  Bit on: switch on, a and c pulled to 0
* through 40 k; bit off: a and c pulled to vdd through 40 k (switch Vgs = -vdd, junctions reverse
* biased, so the tank's swing on a/c can neither turn the switch on nor forward-bias a junction).
* Unit MIM 110 fF (7.25 x 7.25 um): 55 fF differential, about 27 MHz a step.  Unit switch W 12 um,
* L 0.15: Ron about 35 ohm, unit Q about 40 at 2.4 GHz.  40 k (res_high_po 0.35 x 39.3 um) loads
* the tank by about 1 % of its Q.  Bit k uses 2^k units (m = 2^k).
* inverters bk -> bkb for the pull resistors (static, minimum size)
Xi0n b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi0p b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi1n b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2n b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0 (LSB), 1 unit
Xc0a outp a0 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=1
Xc0b outn c0 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=1
Xs0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3
Xr0a a0 b0b vss sky130_fd_pr__res_high_po_0p35 l=39.3
Xr0b c0 b0b vss sky130_fd_pr__res_high_po_0p35 l=39.3
* bit 1, 2 units
Xc1a outp a1 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=2
Xc1b outn c1 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=2
Xs1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3 m=2
Xr1a a1 b1b vss sky130_fd_pr__res_high_po_0p35 l=39.3
Xr1b c1 b1b vss sky130_fd_pr__res_high_po_0p35 l=39.3
* bit 2 (MSB), 4 units
Xc2a outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=4
Xc2b outn c2 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25 m=4
Xs2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.7 ps=18.3 m=4
Xr2a a2 b2b vss sky130_fd_pr__res_high_po_0p35 l=39.3
Xr2b c2 b2b vss sky130_fd_pr__res_high_po_0p35 l=39.3

* ---- wire loads on the cell's own nets --------------------------------------------------------------
* wire load: tank nodes across the pair, varactors and bank (about 100 um of wide metal each)
Cwp outp vss 30f
* wire load
Cwn outn vss 30f
* wire load: ct strap from the tail to the coil's centre tap
Cwct ct vss 20f
* wire load: vctrl inside the cell, to the varactor wells
Cwv vctrl vss 10f
.ends vco
