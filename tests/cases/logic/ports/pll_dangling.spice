* Test input of tests/test_logic.py, written here: subckt pll with ports upl and dnl, upl on a
* wire load alone (it reaches no instance), dnl from the PFD.
.subckt pll vdd vss ref en cal pd b0 b1 b2 icp0 icp1 p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 chop
+ div refd divd upl dnl vcp vctrl clk_out clk_outb cmp
Xpfd vdd vss en ref div up upb dn dnb refd divd ul dnl pfd
Xcp vdd vss up upb dn dnb cal ib icp0 icp1 vcp cp
Xvco vdd vss ib vctrl b0 b1 b2 ct tp tn vco
Xmmd vdd vss ib ib tp tn p0 p1 p2 p3 div mmd
Xbias vdd vss pd ib ib ib ib ib ib bias
Xdcc vdd vss ib bo t0 t1 t2 t3 t4 t5 chop clk_out clk_outb cmp dcc
* a wire load on upl, no instance
Cwupl upl vss 20f
.ends pll
