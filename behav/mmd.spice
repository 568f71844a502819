* mmd_behav: behavioural twin of circuits/mmd.spice (cml23, cml2cmos, 3 x tspc23), same ports.
*
* One div rising edge per N VCO cycles, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16..31).
* XSPICE gates (a deck can hold only one Icarus d_cosim, which the MASH takes):
* - c4..c0, a 5-bit ripple counter of the VCO's rising crossings, is loaded with 17 at div's
*   rising edge, so after k more rising crossings it holds 17 + k (mod 32);
* - p is latched when c4 c3 first both read 1 (c = 24, the 7th VCO rising edge after div's
*   rising edge): p may change until then (2.9 ns at 2.4 GHz; the MASH changes it ~0.1 ns after);
* - at the falling crossing where c = 0 p3 p2 p1 p0 (k = 15 + p = N - 1), arm rises 50 ps late
*   (clkp - clkn is then well below zero); the next rising crossing is div's edge and loads 17;
* - div = vdd (arm s + hold - arm s hold), s = the VCO clock through a tanh of width w, hold = c4:
*   div rises at the VCO's Nth rising crossing itself, with no bridge quantisation, stays high
*   for 15 VCO cycles and falls for the last N - 15. rdiv cdiv (1 ps) make div a state that
*   the step control sees.
* Bridges and gates have explicit delays (XSPICE's default is 1 ns).
* The twin draws no supply current except the two ib loads.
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
* load: arm and the clock high (div's rising edge), until the falling crossing clears arm
ald [arm ck] ld mmd_and
.model mmd_and d_and rise_delay=1p fall_delay=1p
.model mmd_xnor d_xnor rise_delay=1p fall_delay=1p
.model mmd_inv d_inverter rise_delay=1p fall_delay=1p
* arm and hold (= c4) as 0..1 V levels, 20 ps ramps
aout [arm c4] [arma hold] mmd_dac
.model mmd_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
* s: the VCO's clock as a 0..1 level, rising at clkp = clkn
Bs s vss V = 0.5*(1 + tanh(v(clkp,clkn)/{w}))
* div = arm AND s, OR hold, at the supply's level
Bdiv divx vss V = v(vdd,vss)*(v(arma)*v(s,vss) + v(hold) - v(arma)*v(s,vss)*v(hold))
Rdiv divx div 100
Cdiv div vss 10f
.ends mmd_behav
