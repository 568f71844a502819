* A small netlist in the form of signoff extract's (Magic's capacitors Cw.. between net pairs), for
* tests/test_cml23_wiring.py: written by hand, its sums known. Not a drawing of cml23.
* cml23, extracted by Magic
.subckt cml23 vdd vss ib clkp clkn p modin outp outn modout
X0 s1 ckn t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 h1 ckp t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 s2 ckp t2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 h2 ckn t2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 s3 ckn t3 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 h3 ckp t3 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 s4 ckp t4 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 h4 ckn t4 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 ckp clkp sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X9 ckn clkn sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X10 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.14
X11 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.14
Cw0 ckp clkp 1.2e-14
Cw1 ckp vss 2.5e-15
Cw2 ckp ckn 1f
Cw3 ckn clkn 11.5f
Cw4 ckn vss 3e-15
Cw5 clkp vss 4.0e-15
Cw6 clkn VSS 4.5e-15
Cw7 s1 h1 0.5f
Cw8 s1 vss 6f
Cw9 outp outn 3e-15
Cw10 outp vss 5e-15
Cw11 outn
+ vss 4e-15
Cw12 s2 vss 1e-15
.ends cml23
