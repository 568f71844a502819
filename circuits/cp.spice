* cp: current-steering charge pump with a unity-gain replica buffer on the dump node.
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
*   vdd vss   supply
*   up upb    from the pfd: up = 1 steers the source current into vcp (else into the dump node)
*   dn dnb    from the pfd: dn = 1 steers the sink current out of vcp (else out of the dump node)
*   cal       1 = both currents into the dump node, and the buffer drives vcp from a vdd/2 tap
*             through a wide pass gate inside its loop (forcing impedance under 100 ohm, DR-3); 0 = run
*   ib        20 uA that the bias sinks: drain and gate of the diode-connected PMOS MP0 here
*   icp1 icp0 pump current: 00 140 uA, 01 190 uA, 10 240 uA, 11 290 uA (10 uA units:
*             14 always, 5 with icp0, 10 with icp1)
*   vcp       output into the loop filter
* Units: PMOS W = 10, L = 1 carries 10 uA (about 1 uA a square: Vdsat near 0.13 V); MP0 is two
* units. Every source leg is a mirror unit under a cascode (wide-swing, gate vpc; W = 5, L = 0.25; NMOS cascodes W = 2, L = 0.5: the W/L of the old 10 / 0.5 and 4 / 1 at half the drain area on ps and ns). The sink's
* reference is a source leg of two units run into a wide-swing NMOS cascode mirror (NMOS unit
* W = 4, L = 1, 10 uA), so the sink copies the source leg as the source legs see it: up and dn
* match over vcp 0.4-1.3 V. Code groups switch their cascode gates (off = gate to the rail).
.subckt cp vdd vss up upb dn dnb cal ib icp0 icp1 vcp

* ---------------- control ----------------
Xi0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ icp0b, static: minimum
Xi0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ icp0b, static: minimum
Xi1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ icp1b, static: minimum
Xi1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ icp1b, static: minimum
Xicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ calb: drives four gate inputs
Xicn calb cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ calb

* switch drivers, one gate each so the four paths match:
*   gpv = NAND(up, calb)  PMOS source switch into vcp, on (low) when up and not cal
*   gpd = NOR(upb, cal)   PMOS source switch into dump, on (low) when upb or cal
*   gkv = NOR(dnb, cal)   NMOS sink switch from vcp, on (high) when dn and not cal
*   gkd = NAND(dn, calb)  NMOS sink switch from dump, on (high) when dnb or cal
* NAND: PMOS 2 / NMOS 2 in series; NOR: PMOS 4 in series / NMOS 1: about 40 ps into a switch gate.
* gkv's NOR is trimmed (pfd_dead_zone, docs/failures): the sink's share of a zero-offset cycle is set
* by gkv's rising edge (its vcp switch taking the current from the dump switch) and by how gkv's
* falling edge and gkd's falling edge cross the switch threshold, which moves with vcp. A 2 um pull-down
* matches gkv's fall to gkd's (the NAND's), which halves the change from vcp 0.4 to 1.3 V; a 3.9 um
* pull-up then centres the zero-offset charge. Retrimmed on the PFD with the charge-current reset and
* the smaller cascodes and the faster-falling flop output: 4.4 um centres the zero-offset charges (the
* most positive, ss and ff at 1.3 V, against the most negative, tt at 0.4 V)
Xa1 gpv up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
Xa2 gpv calb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
Xa3 gpv up a3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, two in series
Xa4 a3 calb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, two in series
Xb1 b1 upb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR pull-up, two in series
Xb2 gpd cal b1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR pull-up, two in series
Xb3 gpd upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
Xb4 gpd cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
Xc1 c1 dnb vdd vdd sky130_fd_pr__pfet_01v8 W=4.4 L=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ NOR pull-up, two in series: trimmed (4.4 um), centres the zero-offset charge
Xc2 gkv cal c1 vdd sky130_fd_pr__pfet_01v8 W=4.4 L=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ NOR pull-up, as Xc1
Xc3 gkv dnb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-down: gkv falls as fast as gkd
Xc4 gkv cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
Xd1 gkd dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
Xd2 gkd calb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
Xd3 gkd dn d3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, two in series
Xd4 d3 calb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-down, two in series

* ---------------- references ----------------
* MP0: the ib diode, two PMOS units (20 uA)
* MP0 is 6 % narrower than two units: its Vsd (1.2 V) exceeds the legs' (0.2 V), and this trims
* Icp to 190 uA at tt
XMP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=9.42 L=1 m=2 ad=2.732 as=2.732 pd=19.42 ps=19.42 $ the 20 uA input
* vpc: a PMOS diode at 10 uA, W/L about 1/4.5 of a unit, so the cascode leaves each mirror unit
* about 0.15 V of Vsd (saturated, yet headroom for vcp = 1.3 V at 1.71 V)
XPB1 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ wide-swing cascode bias diode
XPB2 vpc nb0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit: 10 uA for the vpc diode
XCvpc vdd vpc vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.5 pF to vdd (PMOS in inversion): holds vpc against the cascodes' gate kick when the switches turn (21 mV at ss, 1.3 V, without it)
* nb0: a plain (uncascoded) NMOS copy of ib for XPB2. Taking XPB2's gate from nr instead would
* close a loop (nr needs vpc, vpc needs nr) with a stable zero-current state
XPB4 nb0 ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one PMOS unit: 10 uA
XNB4 nb0 nb0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit, diode
* the sink's reference: a source leg of two units, always on, into the NMOS wide-swing mirror
XPR1 pr1 ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two mirror units, 20 uA
XPR2 nr vpc pr1 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two cascode units
XNR2 nr vnc nr1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS cascode, two units
XNR1 nr1 nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS mirror reference, gate at nr
* vnc: an NMOS diode at 10 uA, W/L about 1/6 of a unit, so the sink mirror units keep about 0.2 V
XPB3 vnc ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one PMOS unit: 10 uA for the vnc diode
XNB3 vnc vnc vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ wide-swing cascode bias diode
XCvnc vss vnc vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.5 pF to vss (NMOS in inversion): as XCvpc, for vnc

* ---------------- code switches on the cascode gates ----------------
* group B (icp0, 5 units) and group C (icp1, 10 units): on = vpc/vnc, off = rail
XgBp1 vpcb icp0b vpc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vpc when icp0 = 1
XgBn1 vpcb icp0 vpc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vpc when icp0 = 1
XgBp2 vpcb icp0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vpcb to vdd: group B off
XgBn3 vncb icp0 vnc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vnc when icp0 = 1
XgBp3 vncb icp0b vnc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vnc when icp0 = 1
XgBn4 vncb icp0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vncb to vss: group B off
XgCp1 vpcc icp1b vpc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vpc when icp1 = 1
XgCn1 vpcc icp1 vpc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vpc when icp1 = 1
XgCp2 vpcc icp1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vpcc to vdd: group C off
XgCn3 vncc icp1 vnc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vnc when icp1 = 1
XgCp3 vncc icp1b vnc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass vnc when icp1 = 1
XgCn4 vncc icp1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vncc to vss: group C off

* ---------------- source: 14 + 5 + 10 units into node ps ----------------
* cascodes at W = 5, L = 0.25 (the W/L of a 10 / 0.5 unit, half a mirror unit's Vdsat, at half the drain
* area): node ps follows vcp while the vcp switch conducts, and its charge is taken from the pulse;
* the smaller drains cut the bend of charge against offset (cp_linearity: 6.4 to 4.5 % at ss, 1.3 V)
XSA1 sa ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ group A mirror: 140 uA
XSA2 ps vpc sa vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ group A cascode
XSB1 sb ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ group B mirror: 50 uA
XSB2 ps vpcb sb vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ group B cascode, gate switched
XSC1 sc ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ group C mirror: 100 uA
XSC2 ps vpcc sc vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ group C cascode, gate switched
* ---------------- sink: 14 + 5 + 10 units from node ns ----------------
XKA1 ka nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ group A mirror: 140 uA
XKA2 ns vnc ka vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group A cascode
XKB1 kb nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ group B mirror: 50 uA
XKB2 ns vncb kb vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group B cascode, gate switched
XKC1 kc nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ group C mirror: 100 uA
XKC2 ns vncc kc vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group C cascode, gate switched

* ---------------- steering switches ----------------
* PMOS W = 8, NMOS W = 4 (the dump side identical to the vcp side, so that steering splits at the gates'
* crossing). Not 30 mV switches: with its source near vcp a switch runs with a few hundred mV across
* it (ps 0.1-0.75 V above vcp, ns 0.05-0.55 V below, at tt), inside the legs' headroom at 0.4-1.3 V
XWU1 vcp gpv ps vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source into vcp
XWU2 dump gpd ps vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source into dump
XWD1 vcp gkv ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink from vcp
XWD2 dump gkd ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink from dump

* ---------------- replica buffer: two-stage op-amp follower, output dump ----------------
* input: vcp (run) or the vdd/2 tap (cal), through pass gates into the op-amp's + input
XmA1 inp calb vcp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ + input from vcp when cal = 0
XmA2 inp cal vcp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ + input from vcp when cal = 0
XmB1 inp cal tap vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ + input from the tap when cal = 1
XmB2 inp calb tap vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ + input from the tap when cal = 1
* - input: the buffer's output (run), or vcp past the cal pass gate (cal), so that the pass gate
* sits inside the loop and the forcing impedance at vcp stays well under its own resistance
XmC1 inm calb dump vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ - input from dump when cal = 0
XmC2 inm cal dump vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ - input from dump when cal = 0
XmD1 inm cal vcp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ - input from vcp when cal = 1
XmD2 inm calb vcp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ - input from vcp when cal = 1
* vdd/2 tap: two equal res_high_po halves, 400 k in all (4.5 uA)
XRT1 vdd tap vss sky130_fd_pr__res_high_po_0p35 l=215 $ upper half, 200 k
XRT2 tap vss vss sky130_fd_pr__res_high_po_0p35 l=215 $ lower half, 200 k (matched)
* first stage, rail to rail (R-6): vcp spans 0.4-1.3 V and no one pair covers it at 1.71 V (an LVT
* NMOS needs about 0.54 V of Vgs at 10 uA, so its tail collapses below vcp 0.5-0.6 V). Two pairs,
* each into its own mirror:
*   LVT NMOS pair (half its tail or more from vcp 0.55 V) with a PMOS mirror, output current into gp;
*   regular-Vt PMOS pair (half its tail or more up to vcp 0.75 V) with an NMOS mirror, into gn.
* gp and gn move together through the floating class-AB control, so both act in the same sense.
* dump - vcp at rest: within 0.8 mV from vcp 0.4 to 1.3 V at tt, ss and ff (operating points)
XBT bt nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS tail: two NMOS units, 20 uA
XBA ba inm bt vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ - input: unity-gain feedback
XBB gp inp bt vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ + input (the output stage inverts)
* the mirror is one finger of XBOP at about XBOP's idle current a finger: ba sits where gp idles,
* so the two halves see the same Vsd and the follower has no systematic offset
XBLA ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror diode, 10 uA, as one XBOP finger
XBLB gp ba vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror output, as XBLA
XBU1 bu1 ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS tail: two mirror units, 20 uA
XBU2 bu vpc bu1 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail cascode, as a source leg
XBPA bq inm bu bu sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ - input; regular Vt: its Vsg (about 1.0 V at tt) keeps its drains 0.3 V above gn at vcp 0.4 V (an LVT pair sat in triode there)
XBPB gn inp bu bu sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ + input
* the mirror is one finger of XBON at about its idle current a finger, as XBLA is of XBOP
XBNA bq bq vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, as one XBON finger
XBNB gn bq vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, as XBNA
* output stage (R-6): class AB, push-pull, with a floating class-AB control (XAPC, XANC) between the
* two output gates gp and gn. The control carries 20 uA from a cascoded PMOS source into gp to a
* cascoded NMOS sink at gn: the same mirror and cascode units as the pump's own legs, so the two
* match as up and dn do and the first stage need not make up their difference (no offset).
* Translinear loops: Vsg(XBOP) + Vsg(XAPC) = Vsg(XARP1) + Vsg(XARP2) and likewise for the NMOS side;
* the replicas are one sixth of the output devices at 10 uA, so each output device idles near 60 uA
* (66-69 uA at tt, 51-56 at ss, 80-89 at ff).
* Sourcing: gp falls, gn follows it down through XANC, XBON turns off; sinking: the reverse.
XAP1 aq1 ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two mirror units, 20 uA into gp
XAP2 gp vpc aq1 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two cascode units, as a source leg
XAN1 aq2 nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two mirror units, 20 uA out of gn
XAN2 gn vnc aq2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two cascode units, as a sink leg
XAPC gn vbp gp gp sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating control, PMOS half: 10 uA at rest
XANC gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating control, NMOS half: 10 uA at rest
* vbp: two PMOS diodes from vdd (a sixth of XBOP, then XAPC's copy) at 10 uA
XARP1 ar1 ar1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ replica of one XBOP finger
XARP2 vbp vbp ar1 ar1 sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XAPC (body at source, as XAPC)
XARP3 vbp nr vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit: 10 uA
* vbn: two NMOS diodes from vss (a sixth of XBON, then XANC's copy) at 10 uA
XARN3 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one PMOS unit: 10 uA
XARN2 vbn vbn ar2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XANC
XARN1 ar2 ar2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of one XBON finger
* output devices: each sources or sinks over 430 uA (1.5 x the top Icp) with dump at 0.4-1.3 V at ss
XBOP dump gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ pull-up, about 60 uA at rest
XBON dump gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down, about 60 uA at rest
* dump reservoir (R-6): a 0.4 ns one-sided pulse at the top code (356 uA at ff: about 140 fC with
* the switches' edges) moves dump by 12-14 mV, within the 20 mV hold; the buffer restores it
XCD dump vss sky130_fd_pr__cap_mim_m3_1 W=55 L=55 m=2 $ 12 pF
* Miller compensation into both output gates, each with a nulling resistor; unity gain near
* 15 MHz (gm1 / 3 pF), under a third of the output pole (gm of both output devices over 12 pF)
XCC1 gp cz1 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF to the PMOS gate
XRZ1 cz1 dump vss sky130_fd_pr__res_high_po_0p35 l=1.1 $ about 1.5 k nulling resistor
XCC2 gn cz2 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF to the NMOS gate
XRZ2 cz2 dump vss sky130_fd_pr__res_high_po_0p35 l=1.1 $ about 1.5 k nulling resistor

* ---------------- cal: the buffer drives vcp ----------------
* the pass gate is inside the buffer's loop (feedback from vcp in cal); its own resistance (a few
* hundred ohm at vdd/2) with C2 makes a pole near 100 MHz, above the buffer's unity gain
XTN dump cal vcp vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide: low resistance at vdd/2
XTP dump calb vcp vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide: low resistance at vdd/2

* wire loads on the cell's own nets (floorplan guess)
* wire load
Cw_ps ps vss 20f
* wire load
Cw_ns ns vss 20f
* wire load
Cw_dump dump vss 30f
* wire load
Cw_nr nr vss 20f
.ends cp
