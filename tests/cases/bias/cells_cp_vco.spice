* bias tests: a cell netlist that holds the pump and the VCO (bodies left out), and names that
* only start like other leaves (cml23x, dccb), which must not count as cml23 or dcc
.subckt cp vdd vss up upb dn dnb cal ib icp0 icp1 vcp
.ends cp
  .SUBCKT vco vdd vss ib vctrl b0 b1 b2 ct outp outn
.ends
.subckt cml23x a b
.ends
.subckt dccb a b
.ends
