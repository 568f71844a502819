* vco: NMOS cross-coupled LC VCO, long-channel PMOS tail into the coil's centre tap
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* Ports: vdd vss ib vctrl b0 b1 b2 ct outp outn
*   ib     20 uA sunk by the bias block: drain and gate of the diode PMOS, mirrored x220 to the tail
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

* ---- tail: 20 uA x 220 = 4.4 mA ----------------------------------------------------------------
* diode: 2 units of W 4 / L 0.5 at 10 uA each; L 0.5 (3.3x minimum) for low 1/f noise and high
* output resistance
Xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* RC filter between diode and tail gate: 120 k (res_high_po 0.35 x 120 um) with 4 pF and the
* tail's own gate (4.5 pF at 300 units, so about 6.6 pF at 440): 1.0 us measured with the 3 mA
* tail, about 1.3 us by that scaling (corner about 120 kHz), keeps the diode's and the bias
* block's noise (x220 in current) off the tail
Xrf ib pg vss sky130_fd_pr__res_high_po_0p35 l=120
* 4 pF MIM (2 x 1000 um2) from tail gate to vdd: the filter's C; it also holds Vsg across vdd steps
Xcf pg vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=2
* tail: 440 units of the diode's unit (220 x its 2 units) -> 4.4 mA; same L 0.5 so the ratio
* holds. 4.4 mA sets the smallest swing (ss, band 7, vctrl 0.4 V) to 0.30 V a side, so that 0.67 of
* it is the 0.20 V at which cml23 divides right at ss (design review R-16). Band-7 decks at ss:
* 0.169 / 0.283 / 0.300 / 0.350 V at 3.0 / 4.2 / 4.4 / 5.0 mA (the pair switches the tail only
* partly at 3 mA, so the swing grows faster than the current); the tank's Rp did not move (192 ohm).
* More current buys little: at ff the swing is largest (band 0, 0.54-0.56 V at 4.4 mA) and the
* pair already runs about 0.1 V into triode at its drain's trough (0.13-0.15 V at 5 mA, where the
* swing grows only 0.59/0.55; failure note "vco: the tank swung 0.169 V a side at ss"). The coil's other lever (a larger L for a larger Rp at no power)
* would re-plan the bands and the six varactor groups; the current costs 2.5 mW at tt.
* W 1760 um total at the same density keeps vdsat at 0.16-0.22 V: vds - vdsat 0.70 V or more at
* ss (1.71 V, ct about 0.78 V) and about 1.05 V at ff where the swing is largest
Xpt ct pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=440

* ---- cross-coupled NMOS pair, sources at vss -----------------------------------------------------
* W 80 um (40 fingers of 2 um), L 0.15: gm about 15 mS each at 1.5 mA (more at 2.2 mA), over twice the 6.6 mS
* that the tank needs (Rp about 300 ohm differential, Q about 9.5 with the capacitors' loss); 24 um
* ran in strong inversion at 7 mS and barely started (docs/failures/vco-pair-gm.md)
Xm1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2
Xm2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2

* ---- fine tuning: accumulation varactors in six groups -------------------------------------------
* Each group: tank - MIM Cc (0.8 pF, 20 x 20 um) - gate node g - varactor gate (c0); the varactor's
* n-well (c1) on vctrl, so C falls as vctrl rises (Kvco > 0) and the well's capacitance loads vctrl,
* not the tank.  The gate node is held at a bias Vb through 10 k (res_high_po 0.35 x 9.1 um):
* loads the tank by about 1 % of its Q per group, and settles the gate's DC with a 28-35 ns time
* constant after start-up or a vctrl step (200 k took a microsecond; failure notes "vco: the AC-coupled
* varactor gates drifted ..." and "loop: the preset starts the loop while the VCO's varactor gates ...").
* Why AC coupling: a gate tied to the tank (DC about 0.85 V) puts the whole C-V step near
* vctrl = 0.6 V and leaves 1.0-1.3 V flat; each group's bias places its own step in vctrl.
* Where the steps sit: a group's C falls fastest at vctrl = Vb - Vs, Vs the gate-to-well voltage of
* the kit's C-V mid-step (about 0.27 V tt, 0.16 V ff, 0.38 V ss: the ff and ss corners move the
* model's vt1 and vt2 by -/+0.112 V; the model's C-V has no temperature term).  Vb is a ratio of vdd,
* so at ff (1.89 V) and ss (1.71 V) the steps move by another +/-5 % of Vb: in all, the steps lie
* 0.14-0.19 V higher in vctrl at ff and as much lower at ss than at tt.  Four groups whose steps
* spanned 0.35-1.34 V at tt left the bottom 0.1 V of the range on one step's lower half at ff
* (68 MHz/V) and the top on one step's upper half at ss (76 MHz/V) (failure note "vco: Kvco fell at
* the ends of vctrl at ff and ss").  The six biases 0.152 / 0.363 / 0.518 / 0.698 / 0.884 / 1.0 of
* vdd put the steps at about 0.00 / 0.38 / 0.66 / 0.99 / 1.32 / 1.53 V of vctrl at tt, -0.12 to
* 1.33 V at ss and 0.13 to 1.73 V at ff, so two or three steps overlap at every vctrl of 0.4-1.3 V at
* every corner.  At ss the tank's swing is smallest and each step sharpest: steps 0.25-0.33 V apart
* keep the ripple there within about 10 %.  Group sizes: chosen by a search on the kit's C-V model
* (each step widened by the gate node's swing, the series Cc, f ~ C^-1/2 over the eight bands and the
* three corners) for the flattest Kvco inside 2.34-2.46 GHz, then checked by the VCO bench; the end
* groups (a at the bottom, f at the top) are larger because only one neighbour shares their edge.
* Unit W 2 / L 0.25: Q about 20-40 near accumulation (short gate, few squares of n-well); larger
* units reach Q 4-8 in this model and would pull the tank's Q down.
Xccpa outp gp_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccna outn gn_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpa gp_a vba vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbna gn_a vba vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 62 units a side: the bottom group (step near vctrl 0.13 V at ff: its upper half holds 0.4-0.5 V there)
Xvpa gp_a vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=62
Xvna gn_a vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=62
Xccpb outp gp_b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnb outn gn_b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpb gp_b vbb vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnb gn_b vbb vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 44 units a side
Xvpb gp_b vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=44
Xvnb gn_b vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=44
Xccpc outp gp_c sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnc outn gn_c sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpc gp_c vbc vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnc gn_c vbc vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 37 units a side: only 0.155 vdd above b, so smaller
Xvpc gp_c vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=37
Xvnc gn_c vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=37
Xccpd outp gp_d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnd outn gn_d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpd gp_d vbd vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnd gn_d vbd vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 57 units a side: the step that holds mid-range at ss and the top of the range at tt
Xvpd gp_d vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=57
Xvnd gn_d vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=57
Xccpe outp gp_e sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccne outn gn_e sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpe gp_e vbe vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbne gn_e vbe vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 27 units a side: between d and f, both large
Xvpe gp_e vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=27
Xvne gn_e vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=27
* top group: gate resistors to vdd itself (the ladder's top)
Xccpf outp gp_f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccnf outn gn_f sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xrbpf gp_f vdd vss sky130_fd_pr__res_high_po_0p35 l=9.09
Xrbnf gn_f vdd vss sky130_fd_pr__res_high_po_0p35 l=9.09
* 50 units a side: the top group (step near vctrl 1.33 V at ss: its lower half holds 1.2-1.3 V there)
Xvpf gp_f vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50
Xvnf gn_f vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=50

* bias ladder for the varactor gates: 24 k from vdd to vss (75 uA), taps at 0.152 / 0.363 / 0.518 /
* 0.698 / 0.884 of vdd (0.27 / 0.65 / 0.93 / 1.26 / 1.59 V at 1.8 V).  A ratio of vdd keeps the
* curves fixed relative to vdd/2, where the band search counts (the pump's cal mode holds vcp at
* vdd/2).  Low impedance (6 k or less a tap), no tap capacitors, so the taps settle in about 10 ns.
* res_high_po 0.69: R = 0.53 k + 0.47 k/um x l (measured at tt).
* 3.65 k bottom segment (0.152 of 24 k)
Xl0 vba vss vss sky130_fd_pr__res_high_po_0p69 l=6.634
* 5.06 k (0.211 of 24 k)
Xl1 vbb vba vss sky130_fd_pr__res_high_po_0p69 l=9.647
* 3.72 k (0.155 of 24 k)
Xl2 vbc vbb vss sky130_fd_pr__res_high_po_0p69 l=6.787
* 4.32 k (0.180 of 24 k)
Xl3 vbd vbc vss sky130_fd_pr__res_high_po_0p69 l=8.064
* 4.46 k (0.186 of 24 k)
Xl4 vbe vbd vss sky130_fd_pr__res_high_po_0p69 l=8.370
* 2.78 k top segment (0.116 of 24 k)
Xl5 vdd vbe vss sky130_fd_pr__res_high_po_0p69 l=4.796

* ---- fixed capacitance ---------------------------------------------------------------------------
* MIM across the tank: 0.75 pF differential (2 x 188 um2), sets the top band with the MOS part;
* 0.03 pF less than with four varactor groups: the six groups add about 0.13 pF a side at tt,
* taken half from this MIM and half from the MOS capacitors below, so the bands keep their place
* and the MIM/MOS split its corner compensation
Xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=17.93 m=2
* accumulation MOS capacitors, gate on the tank, n-well at vss: tank DC about 0.7 V keeps them
* near accumulation; 556 units of W 1 / L 0.18 (Q about 40 tt, 23 ss: the highest-Q unit in this
* model), about 1.38 pF a side (29 fewer than with four varactor groups, see the MIM above).
* Their -12 % at ss / +13 % at ff cancels the MIM's +12 % / -12 %
* (docs/failures/vco-mim-fixed-cap-corners.md).
Xfmp outp vss vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=556
Xfmn outn vss vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=556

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
