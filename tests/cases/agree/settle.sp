* lavssc settle at tt_025C_1v80
* a settling deck's lines that benches/parts/agree.py reads (tests/test_agree.py; written by hand
* in the form benches/parts/loop.py writes them): the band bits (band 3), the preset, the first stop
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 0
.ic v(vcp)=0.791300 v(vctrl)=0.791300
.control
let tper = 1.000000000e-08
let tn = 6.500000000000e-08
.endc
