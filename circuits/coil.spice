* coil: centre-tapped differential spiral, pi model (a model outside the cells, never drawn here)
* Ports: vss p n ct.  L differential 2 nH; Q = {coil_q} at 2.4 GHz (corner header: 11 tt, 10 ss, 12 ff).
* The two halves p-ct and ct-n are coupled (k = 0.5, usual for a symmetric octagonal centre-tapped
* spiral): L_diff = 2 Lh (1 + k) = 2 nH, while the common mode seen from ct is only Lh (1 - k) / 2 =
* 0.17 nH, so the tail's second harmonic at ct meets a small inductance as in a real coil; two
* uncoupled 1 nH halves would give the same differential L but a 0.5 nH common mode.
* Loss: series R in each half, Rh = w0 L_diff / (2 Q) at 2.4 GHz (1.37 ohm at Q = 11), so that the
* differential Q is coil_q; substrate capacitance is a pure 120 fF at each end (no extra loss, so the
* coil's Q stays exactly coil_q at 2.4 GHz).
.subckt coil vss p n ct
.param lh = {2e-9 / (2 * 1.5)}
.param rh = {2 * 3.14159265 * 2.4e9 * 2e-9 / (2 * coil_q)}
* half p-ct: 0.667 nH, coupled to the other half below
Lp p xp {lh}
Rp xp ct {rh}
* half ct-n
Ln ct xn {lh}
Rn xn n {rh}
* mutual coupling of the two halves of one spiral
Kpn Lp Ln 0.5
* oxide capacitance of the spiral to substrate, lumped at each end (120 fF >= 100 fF of the plan)
Csp p vss 120f
Csn n vss 120f
* centre-tap trace to substrate
Csct ct vss 40f
.ends coil
