* pfd_cp_behav: behavioural twin of circuits/pfd.spice and circuits/cp.spice together.
* Ports: the pfd's (en ref div, refd divd) and the pump's (cal ib icp0 icp1 vcp) less up/dn.
*
* Tri-state PFD of two XSPICE flip-flops on ref's and div's rising edges; both reset 250 ps
* (trst) after both are up, so each comparison gives up and dn pulses of at least 250 ps:
* no dead zone. en = 0 holds both flops reset at once; en is retimed by a flop on ref's rising
* edge (as circuits/pfd.spice does, DR-3), so the release comes at a ref edge and the first
* edges compared are the next div edge and the next ref edge after it.
* Ideal pump: icp per code icp1:icp0 (00 140, 01 190, 10 240, 11 290 uA), into vcp while up,
* out of vcp while dn; the currents fall to zero within 0.1 V of the rails (the pump's
* compliance), so vcp cannot leave the supply. cal = 1 stops both currents and holds vcp at
* vdd/2 through rcal (100 ohm). refd and divd are ref and div through 1.5 ns (tdel), full
* swing. The bridges and gates have explicit delays (XSPICE's default is 1 ns).
* The twin draws no supply current except the ib load.
.subckt pfd_cp_behav vdd vss en ref div cal ib icp0 icp1 vcp refd divd
+ i00=140u i01=190u i10=240u i11=290u trst=250p tdel=1.5n rcal=100 vth={0.5*vdd}
* ib load: 30 k from vdd stands for the pump's diode-connected PMOS
Rib vdd ib 30k
* CMOS inputs to logic, threshold at half the supply, 1 ps
ain [ref div en] [dref ddiv den] pfdcp_adc
.model pfdcp_adc adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p
aone one pfdcp_one
.model pfdcp_one d_pullup
* the two flip-flops: D = 1, clock = ref or div, reset = rst; 5 ps clock-to-output
aup one dref null drst dup null pfdcp_ff
adn one ddiv null drst ddn null pfdcp_ff
.model pfdcp_ff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0
* en retimed on ref's rising edge, cleared at once when en = 0
anen den dnen pfdcp_inv
.model pfdcp_inv d_inverter rise_delay=1p fall_delay=1p
aens one dref null dnen dens null pfdcp_ff
aensb dens dnens pfdcp_inv
* reset: both up, after trst (the PFD's reset delay); en = 0 holds it
aboth [dup ddn] dboth pfdcp_and
.model pfdcp_and d_and rise_delay={trst} fall_delay=5p
arst [dboth dnens] drst pfdcp_or
.model pfdcp_or d_or rise_delay=1p fall_delay=1p
* up and dn as 0..1 V levels with 20 ps ramps (the pump's switching)
aud [dup ddn] [upa dna] pfdcp_dac01
.model pfdcp_dac01 dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
* the pump: code-selected current, compliance within 0.1 V of the rails, off in cal
Bicp icp vss V = (v(icp1,vss) > {vth} ? (v(icp0,vss) > {vth} ? {i11} : {i10})
+ : (v(icp0,vss) > {vth} ? {i01} : {i00}))
Bcal calon vss V = (v(cal,vss) > {vth} ? 1 : 0)
Bpump vss vcp I = (1 - v(calon,vss))*v(icp,vss)*(v(upa,vss)*min(1, max(0, 10*(v(vdd,vcp) - 0.1)))
+ - v(dna,vss)*min(1, max(0, 10*(v(vcp,vss) - 0.1))))
+ + v(calon,vss)*(0.5*v(vdd,vss) - v(vcp,vss))/{rcal}
* refd and divd: 1.5 ns delays, full swing
adelr dref drefd pfdcp_del
adeld ddiv ddivd pfdcp_del
.model pfdcp_del d_buffer rise_delay={tdel} fall_delay={tdel}
aodel [drefd ddivd] [refd divd] pfdcp_dacvdd
.model pfdcp_dacvdd dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p
.ends pfd_cp_behav
