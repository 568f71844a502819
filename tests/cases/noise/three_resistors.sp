* generator of three_resistors.txt (tests/test_noise_budget.py): ngspice 45, `ngspice -b three_resistors.sp`
* a 1 k / 2 k divider into 1 k through a 0 V ammeter; the noise current through it, as 1 V per A
V1 a 0 dc 1 ac 1
R1 a b 1k
R2 b 0 2k
Vm b c 0
R3 c 0 1k
H1 hout 0 Vm 1
.control
set wr_vecnames
set wr_singlescale
noise v(hout) V1 dec 1 1e5 1e6 1
setplot noise1
wrdata three_resistors.txt all
.endc
.end
