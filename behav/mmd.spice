* mmd_behav: behavioural twin of circuits/mmd.spice (cml23, cml2cmos, 3 x tspc23), same ports.
*
* One div rising edge per N VCO cycles, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16..31).
* XSPICE gates (a deck can hold only one Icarus d_cosim, which the MASH takes):
* - c4..c0, a 5-bit ripple counter of the VCO's rising crossings, is loaded with 17 at f3's
*   rising edge, so after k more rising crossings it holds 17 + k (mod 32);
* - p is latched when c4 c3 first both read 1 (c = 24, the 7th VCO rising edge after f3's
*   rising edge): p may change until then (2.9 ns at 2.4 GHz; the p flops change it about 0.5 ns after div);
* - at the falling crossing where c = 0 p3 p2 p1 p0 (k = 15 + p = N - 1), arm rises 50 ps late
*   (clkp - clkn is then well below zero); the next rising crossing is f3's edge and loads 17;
* - f3 = vdd (arm s + hold - arm s hold), s = the VCO clock through a tanh of width w, hold = c4:
*   f3 rises at the VCO's Nth rising crossing itself, with no bridge quantisation, stays high
*   for 15 VCO cycles and falls for the last N - 15. rdiv cdiv (1 ps) make f3 a state that
*   the step control sees. f3 stands for the last tspc23's output.
* - div is f3 through the transistor MMD's own output stage (R-10): the four tapered inverters
*   of circuits/mmd.spice on kit devices, with its wire loads on f3, div and the p lines, so that
*   the PFD sees the same edge from the twin as from the transistor divider. The loop bench
*   prints div's 20-80 % rise time from both (twin_div_rise_ps, cycles_div_rise_ps).
* Bridges and gates have explicit delays (XSPICE's default is 1 ns).
* The twin draws no supply current except the two ib loads and its output stage.
.subckt mmd_behav vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div
+ w=0.1 vth={0.5*vdd} tarm=50p
* ib loads: 30 k from vdd stands for each consumer's diode-connected PMOS
Rib1 vdd ib_cml 30k
Rib2 vdd ib_div 30k
* the VCO clock to logic: rising crossing of clkp - clkn, 1 ps bridge
aclk [%vd(clkp clkn)] [ck] mmd_clk_adc
.model mmd_clk_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
* the modulus bits, CMOS, threshold at half the supply
ap [p3 p2 p1 p0] [dp3 dp2 dp1 dp0] mmd_p_adc
.model mmd_p_adc adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p
aone one mmd_one
.model mmd_one d_pullup
* ripple counter: bit 0 toggles on the VCO's rising crossing, bit i on bit i-1 falling;
* ld (arm AND clock) sets it to 17 = 10001 while high; starts at 17
ac0 one ck ld null c0 nc0 mmd_tff1
ac1 one nc0 null ld c1 nc1 mmd_tff0
ac2 one nc1 null ld c2 nc2 mmd_tff0
ac3 one nc2 null ld c3 nc3 mmd_tff0
ac4 one nc3 ld null c4 nc4 mmd_tff1
.model mmd_tff0 d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model mmd_tff1 d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1
* p latched at c = 24 (c4 and c3 first both high)
alat [c4 c3] clat mmd_and
al3 dp3 clat null null q3 null mmd_dff
al2 dp2 clat null null q2 null mmd_dff
al1 dp1 clat null null q1 null mmd_dff
al0 dp0 clat null null q0 null mmd_dff
.model mmd_dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
* match: c = 0 q3 q2 q1 q0
ax3 [c3 q3] m3 mmd_xnor
ax2 [c2 q2] m2 mmd_xnor
ax1 [c1 q1] m1 mmd_xnor
ax0 [c0 q0] m0 mmd_xnor
am [nc4 m3 m2 m1 m0] match mmd_and
* arm: match sampled at the VCO's falling crossing, tarm late
ainv ck nck mmd_inv
aarm match nck null null arm null mmd_armff
.model mmd_armff d_dff clk_delay={tarm} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
* load: arm and the clock high (f3's rising edge), until the falling crossing clears arm
ald [arm ck] ld mmd_and
.model mmd_and d_and rise_delay=1p fall_delay=1p
.model mmd_xnor d_xnor rise_delay=1p fall_delay=1p
.model mmd_inv d_inverter rise_delay=1p fall_delay=1p
* arm and hold (= c4) as 0..1 V levels, 20 ps ramps
aout [arm c4] [arma hold] mmd_dac
.model mmd_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
* s: the VCO's clock as a 0..1 level, rising at clkp = clkn
Bs s vss V = 0.5*(1 + tanh(v(clkp,clkn)/{w}))
* f3 = arm AND s, OR hold, at the supply's level
Bdiv divx vss V = v(vdd,vss)*(v(arma)*v(s,vss) + v(hold) - v(arma)*v(s,vss)*v(hold))
Rdiv divx f3 100
Cdiv f3 vss 5f
* wire load: as circuits/mmd.spice's Cwf3 (with cdiv, 10 fF as before)
Cwf3 f3 vss 5f
* div buffer: circuits/mmd.spice's four inverters, device for device (N 1, 2, 4, 8 um; PMOS twice)
XNd1 f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as mmd.spice XNd1
XPd1 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPd1
XNd2 f3c f3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNd2
XPd2 f3c f3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPd2
XNd3 f3d f3c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNd3
XPd3 f3d f3c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XPd3
XNd4 div f3d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XNd4
XPd4 div f3d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XPd4
* wire load: div to the PFD and the logic (as mmd.spice's Cwdiv)
Cwdiv div vss 30f
* wire load: p lines from the logic (as mmd.spice's Cwp0..Cwp3)
Cwp0 p0 vss 20f
* wire load
Cwp1 p1 vss 20f
* wire load
Cwp2 p2 vss 20f
* wire load
Cwp3 p3 vss 20f
.ends mmd_behav
