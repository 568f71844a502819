* mmd_behav: phase-domain twin of circuits/mmd.spice (cml23, cml2cmos, 3 x tspc23), same ports.
*
* One div rising edge per N VCO cycles, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16..31), read from the
* VCO twin's phase (behav/vco.spice: clkp - clkn is the phase in cycles, not a waveform; R-21):
*   e = (phase - R) mod 64, the VCO cycles since the last boundary R (kept in [-0.5, 63.5));
*   f3 rises where e reaches N and falls where e reaches 15 (high for 15 VCO cycles, low for the
*   last N - 15), each edge a tanh of width w cycles of the phase: f3's edges are functions of
*   the phase itself, exact however the time steps fall, and the step control resolves them on
*   the output stage's devices.
* XSPICE holds the state (a deck can hold only one Icarus d_cosim, which the MASH takes):
* - q3..q0, p latched where e first exceeds 7 (7 VCO cycles after f3's rising edge, as the
*   transistor MMD's cells take p; the p flops change p about 0.5 ns after div);
* - r5..r0, R mod 64, loaded with (R + N) mod 64 where e first exceeds N + 0.25, after f3's
*   rising edge has ended; e then drops by N to about 0.25, where f3 is held high by its second
*   term, so the load makes no edge. R and N reach the analog side through 0..1 V bridges
*   thresholded at 0.5, so every bit of R moves at the same time point.
* These are the only digital events: two a divider period (no counter follows the VCO's cycles),
* so that ngspice's time step follows the PFD's, pump's and output stage's edges.
* - div is f3 through the transistor MMD's own output stage (R-10): the four tapered inverters
*   of circuits/mmd.spice on kit devices, with its wire loads on f3, div and the p lines, so that
*   the PFD sees the same edge from the twin as from the transistor divider. The loop bench
*   prints div's 20-80 % rise time from both (twin_div_rise_ps, cycles_div_rise_ps).
* Bridges and gates have explicit delays (XSPICE's default is 1 ns).
* The twin draws no supply current except the two ib loads and its output stage.
.subckt mmd_behav vdd vss ib_cml ib_div clkp clkn p0 p1 p2 p3 div
+ w=0.02 vth={0.5*vdd}
* ib loads: 30 k from vdd stands for each consumer's diode-connected PMOS
Rib1 vdd ib_cml 30k
Rib2 vdd ib_div 30k
* the modulus bits, CMOS, threshold at half the supply
ap [p3 p2 p1 p0] [dp3 dp2 dp1 dp0] mmd_p_adc
.model mmd_p_adc adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p
* the state to analog 0..1 V levels, thresholded at 0.5 where used
aqa [q3 q2 q1 q0] [qa3 qa2 qa1 qa0] mmd_dac
ara [r5 r4 r3 r2 r1 r0] [ra5 ra4 ra3 ra2 ra1 ra0] mmd_dac
.model mmd_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p
* N = 16 + q, R = r5..r0
Bn nmod vss V = 16 + (v(qa3,vss) > 0.5 ? 8 : 0) + (v(qa2,vss) > 0.5 ? 4 : 0) + (v(qa1,vss) > 0.5 ? 2 : 0)
+ + (v(qa0,vss) > 0.5 ? 1 : 0)
Br rmod vss V = (v(ra5,vss) > 0.5 ? 32 : 0) + (v(ra4,vss) > 0.5 ? 16 : 0) + (v(ra3,vss) > 0.5 ? 8 : 0)
+ + (v(ra2,vss) > 0.5 ? 4 : 0) + (v(ra1,vss) > 0.5 ? 2 : 0) + (v(ra0,vss) > 0.5 ? 1 : 0)
* e: VCO cycles since the last boundary
Be e vss V = v(clkp,clkn) - v(rmod,vss) + 0.5 - 64*floor((v(clkp,clkn) - v(rmod,vss) + 0.5)/64) - 0.5
* the next R's bits, (R + N) mod 64, as 0/1 V levels
Bs5 s5 vss V = floor((v(rmod,vss) + v(nmod,vss))/32) - 2*floor((v(rmod,vss) + v(nmod,vss))/64)
Bs4 s4 vss V = floor((v(rmod,vss) + v(nmod,vss))/16) - 2*floor((v(rmod,vss) + v(nmod,vss))/32)
Bs3 s3 vss V = floor((v(rmod,vss) + v(nmod,vss))/8) - 2*floor((v(rmod,vss) + v(nmod,vss))/16)
Bs2 s2 vss V = floor((v(rmod,vss) + v(nmod,vss))/4) - 2*floor((v(rmod,vss) + v(nmod,vss))/8)
Bs1 s1 vss V = floor((v(rmod,vss) + v(nmod,vss))/2) - 2*floor((v(rmod,vss) + v(nmod,vss))/4)
Bs0 s0 vss V = floor(v(rmod,vss) + v(nmod,vss)) - 2*floor((v(rmod,vss) + v(nmod,vss))/2)
as [s5 s4 s3 s2 s1 s0] [ds5 ds4 ds3 ds2 ds1 ds0] mmd_half_adc
* the two events: e past 7 (take p), e past N + 0.25 (load R)
Blat ulat vss V = (v(e,vss) > 7 ? 1 : 0)
Bupd uupd vss V = (v(e,vss) > v(nmod,vss) + 0.25 ? 1 : 0)
aev [ulat uupd] [clat cupd] mmd_half_adc
.model mmd_half_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
al3 dp3 clat null null q3 null mmd_dff
al2 dp2 clat null null q2 null mmd_dff
al1 dp1 clat null null q1 null mmd_dff
al0 dp0 clat null null q0 null mmd_dff
ar5 ds5 cupd null null r5 null mmd_dff
ar4 ds4 cupd null null r4 null mmd_dff
ar3 ds3 cupd null null r3 null mmd_dff
ar2 ds2 cupd null null r2 null mmd_dff
ar1 ds1 cupd null null r1 null mmd_dff
ar0 ds0 cupd null null r0 null mmd_dff
.model mmd_dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
* f3: rises where e reaches N, falls where e reaches 15, at the supply's level
Bdiv divx vss V = v(vdd,vss)*max(0.5*(1 + tanh((v(e,vss) - v(nmod,vss))/{w})),
+ 0.5*(1 - tanh((v(e,vss) - 15)/{w})))
Rdiv divx f3 100
* pilot: a node that rises over the last 0.6 VCO cycle before f3's rising edge (a tanh of width
* 0.2 cycle centred 0.2 cycle ahead of it) into 100 ohm and 1 pF, loading nothing; the curvature
* of its charge makes the step control shorten the step before the edge, which it otherwise
* finds only by rejecting a step of up to the largest (standalone deck, tt, 200 ps largest
* step: div's period 0.28 ps rms off its count of VCO periods without it, 0.064 ps with it, as
* the waveform twin's 0.059 ps at 10 steps a VCO period)
Bpl pl0 vss V = tanh((v(e,vss) - v(nmod,vss) + 0.2)/0.2)
Rpl pl0 pl 100
Cpl pl vss 1p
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
