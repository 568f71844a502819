cml23 fmax: the cell on the tank, held at divide by 2 and 3 and closing modin in the divider chain
* What it measures and how it is judged: the post script's head (benches/cml23_fmax_post.py).
* One circuit: the tank, the output buffer on it, and the divider's chain as circuits/mmd.spice
* wires it (cml23 -> cml2cmos_hi -> three tspc23; the div buffer's input as a load), in which
* cml23's modin is either the first tspc23's modout (chain = 1) or held (chain = 0): held runs
* hold p0 and modin low, then high, so that cml23 divides by 2, then by 3, loaded as in the chain.

* ---- the corner's tank: the vco part's figures (vco_rp_ohm, vco_swing_min_v, vco_swing_cm_v,
* vco_fmin_ghz) ----
* The figures at tt / ss / ff are those of the VCO of the swing budget (R-16; circuits/vco.spice
* at commit 156ef9e of branch wip-vco, its tail 4.4 mA), from the vco part alone on that commit
* (`benches/dev.sh CORNER ... python3 benches/bench.py part vco`; at ff from the same run's band
* decks, the part having stopped at its varactor-load check), as written to the project's brief
* of VCO figures: the smallest swing a side (band 7, vctrl 0.4 V), Rp and the common mode there.
* A deck is told its corner by its supply alone (1.80, 1.71, 1.89 V); any other supply leaves rp
* at 0 and the deck stops on the tank's 0-ohm resistors.
.param is_tt = {abs(vdd - 1.80) < 0.005}
.param is_ss = {abs(vdd - 1.71) < 0.005}
.param is_ff = {abs(vdd - 1.89) < 0.005}
.param rp = {is_tt * 228 + is_ss * 192 + is_ff * 262}
.param vs = {is_tt * 0.407 + is_ss * 0.300 + is_ff * 0.491}
.param cm = {is_tt * 0.710 + is_ss * 0.781 + is_ff * 0.651}
.param fmin = {is_tt * 2.268e9 + is_ss * 2.253e9 + is_ff * 2.272e9}
.csparam fmin = {fmin}
.csparam vsmin = {vs}
.csparam vddc = {vdd}
* the input frequency and the swing, set by the control block: fin = fr x fmin + fk x 0.1 GHz,
* the tank swings sw x vs a side
.param fr = 0.95
.param fk = 0
.param fin = {fr * fmin + fk * 1e8}
.csparam fin = {fin}
.param sw = 1
.param chain = 0
.param l_tank = 2e-9
* the loads' differential capacitance taken out of the tank's C (as benches/parts/div.py)
.param c_loads = 60f
.param c_tank = {1 / ((2 * 3.14159265358979 * fin) ** 2 * l_tank) - c_loads}
* the pair's current into the tank: 2 A / Rp peak gives a single-ended peak A = sw x vs
.param i_amp = {2 * sw * vs / max(rp, 1)}
* held: p0 and modin low (divide by 2) until 40 input periods, then high (divide by 3)
.param t_mod3 = {40 / fin}
* the chain's changes of modulus (below)
.param t1 = {100 / fin}
.param t2 = {230 / fin}
.param t3 = {320 / fin}
.param te = 30p

Vss vss 0 0
Vdd vdd 0 {vdd}
* the bias block's 20 uA lines, ideal sinks
Iib1 ib_cml vss 20u
Iib2 ib_div vss 20u
Iib3 ib_buf vss 20u

* ---- the tank (Norton form, as benches/parts/div.py): 2 nH in two coupled halves, centre tap at
* the common mode, the C that resonates at fin less the loads', Rp in two halves, the pair's
* current ----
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
* the output path's buffer on the same nodes, with its loads (as div.py)
Vddb vddb 0 {vdd}
Xbuf vddb vss ib_buf clkp clkn bo bob cml2cmos
Cwbo bo vss 20f
Cwbob bob vss 10f
Cdcc bo vss 25f

* ---- the divider's chain, as circuits/mmd.spice wires it (its wire loads too) ----
* cml23's modin: in the chain (chain = 1) the first tspc23's modout through 1 ohm; held (chain =
* 0) the source Vmh through 1 ohm, the modout left on its wire
.param r_chain = {chain * 1 + (1 - chain) * 1e9}
.param r_held = {chain * 1e9 + (1 - chain) * 1}
Xc0 vdd vss ib_cml clkp clkn p0 modin f0p f0n m0 cml23
Rmc m1 modin {r_chain}
Rmh vmh modin {r_held}
Vmh vmh vss pwl(0 0 {t_mod3} 0 {t_mod3 + te} {vdd})
* wire load: cml23 to cml2cmos_hi (mmd.spice Cw0p, Cw0n)
Cw0p f0p vss 15f
Cw0n f0n vss 15f
Xcv vdd vss ib_div f0p f0n c1 c1b cml2cmos_hi
Cwc1 c1 vss 15f
Cwc1b c1b vss 5f
Xt1 vdd vss c1 p1 m2 c2 m1 tspc23
Cwm1 m1 vss 15f
Cwc2 c2 vss 15f
Xt2 vdd vss c2 p2 m3 c3 m2 tspc23
Cwm2 m2 vss 10f
Cwc3 c3 vss 15f
Xt3 vdd vss c3 p3 vdd f3 m3 tspc23
Cwm3 m3 vss 10f
* wire load of f3 and the gates of mmd.spice's div buffer's first inverter (1 + 2 um)
Cwf3 f3 vss 8f
* p3..p0: held (chain = 0) p0 low until 40 input periods, then high, p3..p1 low (the run ends
* at 100 input periods); the chain: 0000 (16) from 0, 1111 (31) from 100, 0001 (17) from 230,
* 1110 (30) from 320 input periods (each change flips every bit)
.param ta0 = {chain * t1 + (1 - chain) * t_mod3}
.param v30 = {chain * 0 + (1 - chain) * vdd}
Vp0 p0 vss pwl(0 0 {ta0} 0 {ta0 + te} {vdd} {t3} {vdd} {t3 + te} {v30})
Vp1 p1 vss pwl(0 0 {t1} 0 {t1 + te} {vdd} {t2} {vdd} {t2 + te} 0 {t3} 0 {t3 + te} {vdd})
Vp2 p2 vss pwl(0 0 {t1} 0 {t1 + te} {vdd} {t2} {vdd} {t2 + te} 0 {t3} 0 {t3 + te} {vdd})
Vp3 p3 vss pwl(0 0 {t1} 0 {t1 + te} {vdd} {t2} {vdd} {t2 + te} 0 {t3} 0 {t3 + te} {vdd})

.include $ROOT/circuits/cml2cmos.spice
.include $ROOT/circuits/cml2cmos_hi.spice
.include $ROOT/circuits/tspc23.spice

.option method=trap
.control
set num_threads=1
* where the DC methods fail (the chain at ff), ngspice's fallback transient operating point is
* 10 ns at 10 ps steps, not its default 10 us at 100 ns, which ran past 20 minutes (failure note
* "loop: the ff operating point fell back to a 10 us transient")
optran 1 1 1 10p 10n 0
set wr_singlescale
* 50 steps an input period. Held: ten frequencies 0.95 x fmin + k x 0.1 GHz (k = 0..9: past
* 1.05 x the VCO's top and the row's 2.7 GHz at every corner), each at the smallest swing (sw = 1)
* and at 0.67 of it, 100 input periods a run. The chain: k = 0, 3, 6 at both swings (to 2.74-2.75
* GHz, past the row's 2.7), 446 input periods a run (four moduli). The swing search at fmin, held:
* 0.67, 0.57, 0.48, 0.41, 0.35 and 0.30 of the smallest swing (0.67 x 0.85^j), 100 input periods
* a run. 32 runs; plan.txt lists each: file, fin, sw, input periods.
echo "# vdd $&vddc smallest swing $&vsmin" > plan.txt
echo "# run fin_hz sw periods" >> plan.txt
alterparam fr = 0.95
foreach k 0 1 2 3 4 5 6 7 8 9
  foreach s 1 0.67
    alterparam fk = $k
    alterparam sw = $s
    alterparam chain = 0
    reset
    let tstep = 1 / (fin * 50)
    let tstop = 100 / fin
    tran $&tstep $&tstop 0
    let fa = v(f0p) - v(f0n)
    let ta = v(clkp) - v(clkn)
    wrdata held_{$k}_{$s}.txt fa ta
    echo "held_{$k}_{$s}.txt $&fin $s 100" >> plan.txt
    destroy all
  end
end
foreach k 0 3 6
  foreach s 1 0.67
    alterparam fk = $k
    alterparam sw = $s
    alterparam chain = 1
    reset
    let tstep = 1 / (fin * 50)
    let tstop = 446 / fin
    tran $&tstep $&tstop 0
    let fb = v(f0p) - v(f0n)
    let tb = v(clkp) - v(clkn)
    wrdata chain_{$k}_{$s}.txt fb v(f3) tb
    echo "chain_{$k}_{$s}.txt $&fin $s 446" >> plan.txt
    destroy all
  end
end
alterparam fr = 1
alterparam fk = 0
foreach s 0.67 0.57 0.48 0.41 0.35 0.30
  alterparam sw = $s
  alterparam chain = 0
  reset
  let tstep = 1 / (fin * 50)
  let tstop = 100 / fin
  tran $&tstep $&tstop 0
  let fa = v(f0p) - v(f0n)
  let ta = v(clkp) - v(clkn)
  wrdata search_{$s}.txt fa ta
  echo "search_{$s}.txt $&fin $s 100" >> plan.txt
  destroy all
end
echo "fmax_runs = 32"
.endc
.end
