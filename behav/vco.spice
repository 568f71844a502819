* vco_behav: phase-domain twin of circuits/vco.spice (with its coil), same ports.
*
* f(band, vctrl) is a cubic per band about vmid, fitted to the corner's VCO bench:
*   f = a0 + a1 x + a2 x^2 + a3 x^3,  x = clamp(vctrl, vlo, vhi) - vmid     (GHz, V)
* continued outside vlo..vhi along the slope at the end, so the loop never sees a turned-over
* polynomial. fK_0..fK_3 are band K's a0..a3 (band code b2:b0, code 0 = highest band).
* The defaults are the plan's band table (architecture.md: 2.26-2.54 GHz at tt, 27 MHz apart,
* 100 MHz/V); benches/parts/loop.py passes the fit of the corner's table instead.
* Phase domain (design review R-21): the twin gives its phase, not its waveform. The phase is
* integrated as a node voltage in cycles (phase = integral of f dt, 0 at t = 0), and outp - outn
* is that phase: outp = phase, outn = 0. Its one load is the twin MMD (behav/mmd.spice), which
* reads the phase and makes div's edge where the phase reaches the modulus boundary. No 2.4 GHz
* waveform is computed, so ngspice's time step follows the PFD's, pump's and divider stage's
* edges. The twin never drives a transistor tank load (the output path is out of the settling
* run). cvar is the varactors' load on vctrl.
* No coil goes with the twin: ct sits at cm through rct, as the tank's centre tap would.
* The twin draws no supply current except the ib load (its power is not the VCO's).
.subckt vco_behav vdd vss ib vctrl b0 b1 b2 ct outp outn
+ vmid=0.85 vlo=0.4 vhi=1.3 cm=1.1 cvar=0.5p
+ f0_0=2.4950 f0_1=0.1 f0_2=0 f0_3=0
+ f1_0=2.4680 f1_1=0.1 f1_2=0 f1_3=0
+ f2_0=2.4410 f2_1=0.1 f2_2=0 f2_3=0
+ f3_0=2.4140 f3_1=0.1 f3_2=0 f3_3=0
+ f4_0=2.3870 f4_1=0.1 f4_2=0 f4_3=0
+ f5_0=2.3600 f5_1=0.1 f5_2=0 f5_3=0
+ f6_0=2.3330 f6_1=0.1 f6_2=0 f6_3=0
+ f7_0=2.3060 f7_1=0.1 f7_2=0 f7_3=0
* ib: 30 k from vdd stands for the diode-connected PMOS (20 uA drops about 0.6 V, as a diode would)
Rib vdd ib 30k
* the varactors' small-signal load on vctrl
Cvar vctrl vss {cvar}
* band code from the three CMOS band bits, threshold at half the supply
Bcode code vss V = (v(b0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(b1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(b2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
* the selected band's coefficients a0..a3
Ba0 a0 vss V = (v(code,vss)<0.5 ? {f0_0} : v(code,vss)<1.5 ? {f1_0} : v(code,vss)<2.5 ? {f2_0} : v(code,vss)<3.5 ? {f3_0}
+ : v(code,vss)<4.5 ? {f4_0} : v(code,vss)<5.5 ? {f5_0} : v(code,vss)<6.5 ? {f6_0} : {f7_0})
Ba1 a1 vss V = (v(code,vss)<0.5 ? {f0_1} : v(code,vss)<1.5 ? {f1_1} : v(code,vss)<2.5 ? {f2_1} : v(code,vss)<3.5 ? {f3_1}
+ : v(code,vss)<4.5 ? {f4_1} : v(code,vss)<5.5 ? {f5_1} : v(code,vss)<6.5 ? {f6_1} : {f7_1})
Ba2 a2 vss V = (v(code,vss)<0.5 ? {f0_2} : v(code,vss)<1.5 ? {f1_2} : v(code,vss)<2.5 ? {f2_2} : v(code,vss)<3.5 ? {f3_2}
+ : v(code,vss)<4.5 ? {f4_2} : v(code,vss)<5.5 ? {f5_2} : v(code,vss)<6.5 ? {f6_2} : {f7_2})
Ba3 a3 vss V = (v(code,vss)<0.5 ? {f0_3} : v(code,vss)<1.5 ? {f1_3} : v(code,vss)<2.5 ? {f2_3} : v(code,vss)<3.5 ? {f3_3}
+ : v(code,vss)<4.5 ? {f4_3} : v(code,vss)<5.5 ? {f5_3} : v(code,vss)<6.5 ? {f6_3} : {f7_3})
* x: clamped control voltage about vmid; d: how far vctrl lies outside vlo..vhi
Bx x vss V = min(max(v(vctrl,vss), {vlo}), {vhi}) - {vmid}
Bd d vss V = v(vctrl,vss) - min(max(v(vctrl,vss), {vlo}), {vhi})
* frequency in GHz: the cubic, plus its end slope times d
Bf fghz vss V = v(a0,vss) + v(x,vss)*(v(a1,vss) + v(x,vss)*(v(a2,vss) + v(x,vss)*v(a3,vss)))
+ + v(d,vss)*(v(a1,vss) + v(x,vss)*(2*v(a2,vss) + 3*v(x,vss)*v(a3,vss)))
* phase in cycles: 1 F integrates f (in Hz, as amperes); off at the operating point (time = 0);
* 1 Tohm gives the node a DC path and leaks 1e-20 of the signal
Bph vss ph I = (time > 0 ? 1e9*v(fghz,vss) : 0)
Cph ph vss 1
Rph ph vss 1e12
* the twin's output: its phase in cycles between outp and outn
Bp outp vss V = v(ph,vss)
Bn outn vss V = 0
* the centre tap at the tank's common mode
Bct ctx vss V = {cm}
Rct ctx ct 1k
.ends vco_behav
