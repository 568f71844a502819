* pll: the whole lavssc loop on transistors, the level above the leaves (not a cell).
* A deck includes the leaves (signoff's cell netlist), circuits/coil.spice, circuits/mmd.spice
* and this file; the MASH (rtl/mash11.sv) runs outside, through d_cosim, on div -> p3..p0.
*
* Ports:
*   vdd vss        supply
*   ref            100 MHz reference, CMOS, from the pad: AC-coupled into the receiver (refrx), so
*                  any common mode works; a bench's source idles at its mean before the first edge
*   en cal pd      preset controls: en = 1 lets the PFD run (released on a ref edge), cal = 1
*                  holds vcp at vdd/2 (band search), pd = 1 powers the bias down
*   b0 b1 b2       VCO band code (b2:b0, code 0 = highest band)
*   icp0 icp1      pump current code (icp1:icp0 = 01: 190 uA)
*   p0 p1 p2 p3    MMD modulus, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, from the MASH
*   t0..t5 chop    duty corrector trim (100000 = mid-code) and chop
*   div            MMD output (the MASH's clock and the PFD's feedback input)
*   refd divd      ref and div through the PFD's matched 1.5 ns delays (lock detector)
*   upl dnl        the PFD's up and dn through its small buffers (lock detector; the pump's up
*                  and dn stay inside)
*   vcp vctrl      filter input and VCO control (observed; the bench's .ic presets them)
*   clk_out clk_outb  the forwarded clock, out of the duty corrector
*   cmp            the duty corrector's comparator, to the logic
* Inside: Vicp is a 0 V current probe between the pump and the filter (the loop bench reads
* the pump's charge through it); the tank nodes are tp and tn.
* benches/parts/loop.py swaps blocks for their twins (behav/) by instance name: Xvco,
* Xcoil and the tank's wire loads Cwtp, Cwtn (vco_behav, no coil, no tank) and Xmmd (mmd_behav);
* it leaves the output path (Xbuf, Xdcc and their loads) out of the settling run; keep those names.
* Wire loads follow the floorplan guess: pump next to the PFD, filter beside the VCO, divider
* and output buffer on the tank's two sides, bias in the middle of the row.
.subckt pll vdd vss ref en cal pd b0 b1 b2 icp0 icp1 p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 chop
+ div refd divd upl dnl vcp vctrl clk_out clk_outb cmp

* ---- bias: one 20 uA line for each consumer -------------------------------------------------
Xbias vdd vss pd ib_cp ib_vco ib_cml ib_div ib_buf ib_dcc bias
* wire load: bias lines run about 200-400 um to their consumers
Cwib1 ib_cp vss 20f
* wire load
Cwib2 ib_vco vss 20f
* wire load
Cwib3 ib_cml vss 30f
* wire load
Cwib4 ib_div vss 30f
* wire load
Cwib5 ib_buf vss 30f
* wire load: the corrector sits at the far end of the output path
Cwib6 ib_dcc vss 40f

* ---- reference receiver, PFD and pump --------------------------------------------------------
* ref (the pin) through the receiver (R-10): its output stage is the div buffer's, into the same
* load as div, so that the PFD sees ref's and div's edges alike
Xrx vdd vss ref refi refrx
* wire load: receiver to the PFD, 60 fF as div's two 30 fF (mmd.spice and below), so that the
* receiver's driver sees div's load and the two edges match
Cwrefi refi vss 60f
Xpfd vdd vss en refi div up upb dn dnb refd divd upl dnl pfd
* wire load: up/dn pairs, PFD abutting the pump
Cwpc_up up vss 10f
* wire load
Cwpc_upb upb vss 10f
* wire load
Cwpc_dn dn vss 10f
* wire load
Cwpc_dnb dnb vss 10f
Xcp vdd vss up upb dn dnb cal ib_cp icp0 icp1 vcp_cp cp
* current probe: the pump's output current into the filter (0 V)
Vicp vcp_cp vcp 0
* wire load: vcp, pump to filter (50 fF by the plan)
Cwvcp vcp vss 50f
* wire load: ref, pad to the receiver; refd/divd to the logic
Cwref ref vss 30f
* wire load
Cwrefd refd vss 20f
* wire load
Cwdivd divd vss 20f
* wire load: upl/dnl to the logic, beside refd/divd
Cwupl upl vss 20f
* wire load
Cwdnl dnl vss 20f

* ---- filter and VCO -------------------------------------------------------------------------
Xlpf vss vcp vctrl lpf
* wire load: vctrl, filter beside the VCO (C3 is drawn net of the varactors, not of this)
Cwvctrl vctrl vss 20f
Xvco vdd vss ib_vco vctrl b0 b1 b2 ct tp tn vco
Xcoil vss tp tn ct coil
* wire load: tank to the divider and the output buffer, each side (50 fF by the plan)
Cwtp tp vss 50f
* wire load
Cwtn tn vss 50f

* ---- divider --------------------------------------------------------------------------------
Xmmd vdd vss ib_cml ib_div tp tn p0 p1 p2 p3 div mmd
* wire load: div to the PFD and the logic
Cwdiv div vss 30f

* ---- output path: buffer, duty corrector, loads ---------------------------------------------
Xbuf vdd vss ib_buf tp tn bo bob cml2cmos
* wire load: buffer to corrector
Cwbo bo vss 20f
* wire load: bob is not used by the corrector; its stub
Cwbob bob vss 10f
Xdcc vdd vss ib_dcc bo t0 t1 t2 t3 t4 t5 chop clk_out clk_outb cmp dcc
* load: the forwarded-clock driver's input, 100 fF on each output (architecture: dcc row)
Clout clk_out vss 100f
* load
Cloutb clk_outb vss 100f
* wire load: cmp to the logic
Cwcmp cmp vss 20f
.ends pll
