* Test input of tests/test_logic.py, written here: subckt pll's ports as they stood before issue
* 27 (no upl, dnl), each on one instance line; up and dn are internal nets only.
.subckt pll vdd vss ref en cal pd b0 b1 b2 icp0 icp1 p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 chop
+ div refd divd vcp vctrl clk_out clk_outb cmp
Xpfd vdd vss en ref div up upb dn dnb refd divd pfd
Xcp vdd vss up upb dn dnb cal ib icp0 icp1 vcp cp
Xvco vdd vss ib vctrl b0 b1 b2 ct tp tn vco
Xmmd vdd vss ib ib tp tn p0 p1 p2 p3 div mmd
Xbias vdd vss pd ib ib ib ib ib ib bias
Xdcc vdd vss ib bo t0 t1 t2 t3 t4 t5 chop clk_out clk_outb cmp dcc
Cw up vss 10f
.ends pll
