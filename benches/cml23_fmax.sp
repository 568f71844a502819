cml23 fmax: the drawn cell alone on the tank, dividing by 2 and by 3, stepped upward in frequency
* What it measures and how it is judged: the post script's head (benches/cml23_fmax_post.py).

* ---- the tank, as the blocks bench's div part drives it (Norton form, benches/parts/div.py) ----
* Rp, the smallest swing and its common mode at each corner are the vco part's (vco_rp_ohm,
* vco_swing_min_v, vco_swing_cm_v), as the README's block figures give them (CI run 8, commit
* 0356fd8) and benches/dcc.sp takes them. A deck is told its corner by its supply alone (1.80,
* 1.71, 1.89 V); any other supply leaves rp at 0 and the deck stops on the tank's 0-ohm resistors.
.param is_tt = {abs(vdd - 1.80) < 0.005}
.param is_ss = {abs(vdd - 1.71) < 0.005}
.param is_ff = {abs(vdd - 1.89) < 0.005}
.param rp = {is_tt * 226.8 + is_ss * 191.5 + is_ff * 261.2}
.param vs = {is_tt * 0.2615 + is_ss * 0.1689 + is_ff * 0.33}
.param cm = {is_tt * 0.7327 + is_ss * 0.7814 + is_ff * 0.6779}
* the input frequency (stepped by the control block) and the modulus: mod3 = 1 holds p and
* modin high (divide by 3), 0 holds them low (divide by 2)
.param fin = 2.2e9
.param mod3 = 0
.param l_tank = 2e-9
* the loads' differential capacitance taken out of the tank's C (as div.py: about 120 fF a side)
.param c_loads = 60f
.param c_tank = {1 / ((2 * 3.14159265358979 * fin) ** 2 * l_tank) - c_loads}
* the pair's current into the tank: 2 Vs / Rp peak gives a single-ended peak Vs
.param i_amp = {2 * vs / max(rp, 1)}

Vss vss 0 0
Vdd vdd 0 {vdd}
* the bias block's 20 uA lines, ideal sinks
Iib1 ib_cml vss 20u
Iib2 ib_div vss 20u
Iib3 ib_buf vss 20u
Vct ct vss {cm}
Ltp clkp ct {l_tank / 3}
Ltn ct clkn {l_tank / 3}
Kt Ltp Ltn 0.5
Ctk clkp clkn {c_tank}
Rtp clkp ct {rp / 2}
Rtn ct clkn {rp / 2}
Itk clkn clkp sin(0 {i_amp} {fin} 0 0 0)
* wire load: tank to the divider and the output buffer, each side (as pll.spice)
Cwtp clkp vss 50f
Cwtn clkn vss 50f
* the output path's buffer on the same tank nodes, with its loads (as div.py)
Vddb vddb 0 {vdd}
Xbuf vddb vss ib_buf clkp clkn bo bob cml2cmos
Cwbo bo vss 20f
Cwbob bob vss 10f
Cdcc bo vss 25f

* ---- the cell under test, its modulus inputs held, its load as mmd.spice draws it ----
Vp p vss {mod3 * vdd}
Vm modin vss {mod3 * vdd}
Xdut vdd vss ib_cml clkp clkn p modin f0p f0n m0 cml23
* wire load: F to the converter (mmd.spice Cw0p, Cw0n)
Cw0p f0p vss 15f
Cw0n f0n vss 15f
* the divider's converter and the first TSPC cell that it clocks (mmd.spice Xcv, Xt1), the
* latter held at divide by 2 with its own loads
Xcv vdd vss ib_div f0p f0n c1 c1b cml2cmos_hi
Cwc1 c1 vss 15f
Cwc1b c1b vss 5f
Xt1 vdd vss c1 vss vss c2 m1 tspc23
Cwm1 m1 vss 15f
Cwc2 c2 vss 15f

.include $ROOT/circuits/cml2cmos.spice
.include $ROOT/circuits/cml2cmos_hi.spice
.include $ROOT/circuits/tspc23.spice

.option method=trap
.control
set num_threads=1
* a fixed list of input frequencies, upward; at each, 60 input periods a modulus (the post script
* judges the last 40), 50 steps a period
foreach f 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9 4.2e9
  foreach n 2 3
    alterparam fin = $f
    if $n = 3
      alterparam mod3 = 1
    else
      alterparam mod3 = 0
    end
    reset
    let tstep = 1 / ($f * 50)
    let tstop = 60 / $f
    tran $&tstep $&tstop 0
    wrdata fmax_{$f}_{$n}.txt v(f0p) v(f0n) v(c1)
    destroy all
  end
end
echo "fmax_runs = 22"
.endc
.end
