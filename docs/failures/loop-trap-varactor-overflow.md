# loop: trap integration collapsed on the varactor model

**What failed.** The whole transistor loop's settling run stopped with "Timestep too small" and a
run of "out of range for cosh" errors: at tt at 604 ns (trouble with node xpll.xpfd.enb, the
errors in the fixed MOS capacitor xpll.xvco.xfmp), and at ss at 88 ns (trouble with node
xpll.xvco.xvnb.p2, the varactor's internal node). Nothing after that point was simulated, so the
loop bench printed no figure and exited with an error at both corners.

**Runs.** CI run on a clean clone of commit 'Divider cells and MMD, behavioural twins, MASH through
d_cosim, the whole-loop bench, band drift part' (loop bench at tt_025C_1v80), and a design run of
the loop part at ss_125C_1v71 (/work/dev/lead/loop_ss). The ss deck was then rerun to 150 ns with
three settings: trap with xmu = 0.3 stopped at 2.9 ns, trap with reltol = 1e-4 earlier still, and
gear (order 2) passed 122 ns and more without an error.

**Cause.** The kit's accumulation varactor (sky130_fd_pr__cap_var_lvt) is a charge source,
q = f(log(cosh(v / 0.125 V))), on an internal node p2 whose only other element is a nonlinear
resistor. When a trapezoidal step rings on such a node, a Newton guess of hundreds of volts puts
the cosh out of range, and the step is cut until it collapses.

**Fix.** The loop deck integrates with gear (order 2), with the same largest step of 50 a VCO
cycle; the VCO and divider benches keep trap, where their shorter runs have not met it.

**Side effect seen.** Gear's numerical damping moves the simulated tank: in CI run 2 (commit
5c683a3) the first run at tt found the VCO at 2.4018 GHz with vctrl 0.7665 V, where trap had given
2.4085 GHz (CI run 1), so the preset moved to 0.7484 V instead of 0.6831 V. The first run measures
the VCO in the loop with the loop's own integration, so the preset follows; the VCO bench's band
figures stay on trap.

**Still open.** Gear is not enough. In CI run 2 (clean clone of commit 5c683a3) the ss settling
run, from the preset moved to 0.7738 V, stopped at 42.9 ns with the same cosh overflow in the
fixed MOS capacitor xpll.xvco.xfmp and the time step collapsed at the varactor group's internal
node xpll.xvco.xvpa.cg_int1, shortly after the PFD and pump were released. The VCO bench, with the
same devices, has run every band for about 0.8 us at every corner without it. What the loop adds
is the pump's switching on vctrl through R3 into the varactors' n-wells and the divider's and
buffer's loads on the tank. Next steps, in order: run the failing window with the varactor groups'
gate resistors and the n-well node given a small fixed capacitance to vss (so no node of the kit's
charge model is left with only nonlinear elements), and with the fixed MOS capacitors replaced by
their MIM equivalent, to find which device's model runs away; then fix the circuit, not the
integration.

**What was tried after CI run 2.** The failing ss deck of CI run 2 rerun to 60 ns in scratch
copies (/work/dev/lead/diag): with the fixed MOS capacitors replaced by ideal 1.45 pF capacitors,
with reltol 3e-3 and abstol 1e-10, and with the same netlist and settings but without ngspice's
hsa compatibility mode: all three passed 60 ns without an error, where the original stopped at
42.9 ns, and all three then ran 300 ns without one. The collapse follows small numerical
differences, so none of these is shown to be the fix; a full-length run of each is the next step.

**A likelier trigger, found last.** Three of the four stops fell on an edge of ref: both tt runs
at the 61st rising edge (603.89 and 603.93 ns, with trap and with gear, from presets 0.6831 and
0.7484 V), and the ss design run on a falling edge (87.89 ns). ref was one PWL period repeated
(r=0) with a delay, and ngspice reported a step of 1e-23 s there: a breakpoint of the repeated
source a hair from the time point, after which the varactor model's overflow follows. The loop
deck now writes every edge of ref out in one PWL, with no repetition. A run of the CI run 2 tt deck
with ref as a PULSE was started to show it (/work/dev/lead/pulse) but had reached only 117 ns
when this note was written; the next full settling run shows whether this was the trigger. The ff
settling run of CI run 2 then stopped at 604.13 ns, also on the 61st rising edge of ref
(td 4.133 ns + 600 ns): three corners, two integration methods, the same edge.
