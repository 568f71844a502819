# pfd: reset delay outside 200-300 ps at ss (fixed)

**What fails.** The up/dn overlap with ref and div coincident (pfd_reset_ps, with the real pump as
load) is 259 ps at tt and 203 ps at ff but 342 ps at ss_125C_1v71, above the 300 ps budget.

**Cause.** The overlap is the delay of about eight static gates (clock to q, the reset NAND, two
delay stages, the reset NAND3, q's NOR). Their delay moves by a factor of 1.7 between ss (125 C,
1.71 V) and ff (-40 C, 1.89 V), while the budget's window is a factor of 1.5. A resistor-capacitor
delay from res_high_po and MIM moves as much (both are high at ss and low at ff). With a
factor of 1.7 no single choice holds both ends: the design keeps ff at 200 ps (no dead zone) and
lets ss run long.

**What would fix it.** A delay stage starved by a current that rises at ss (a bias current would
need a pin on the pfd, which the contract does not have), or a budget of 200-350 ps. The model
takes the overlap from the bench at each corner, so the spur and noise rows see the real figure.

**Run.** benches/parts/bias.py deck bias_pfd at ss_125C_1v71, tt_025C_1v80, ff_n40C_1v89
(/work/dev/bias/run_{ss,tt,ff}/bias_pfd/bias_pfd.sp).

**Fix.** (Attempts in the notes on the reset delay after the NAND, near its threshold, and with
the mirrored source next to the charge node.) The reset now starts from the flops' slave nodes
through two series PMOS switches and is timed by a charge current mirrored from (vdd - Vsg)/R of a
res_high_po (pfd_rdly in circuits/pfd.spice): the path outside the delay cancels between up/dn's
rise and fall, and the current's share rises when hot. Pump bench (`signoff sim`) on commit
964f308: pfd_reset_ps 240.9 / 267.1 / 242.5 at tt_025C_1v80 / ss_125C_1v71 / ff_n40C_1v89
(span 1.11:1).
