# cml2cmos: AC coupling moved div's edges with the swallow pattern

**What failed.** The first cut of cml2cmos (CML preamp, 70 fF MIM coupling into inverters
self-biased by 20 k, a cross-coupled keeper, output inverters) divided right, but with moduli
alternating 16/31/17/30 the periods came out 16.01/30.98/16.89/30.11 input periods: div's rising
edge moved by 0.11 input period (42 ps) with p0.

**Run.** benches/parts/div.py window deck at tt_025C_1v80, fin 2.6 GHz, tank common mode 1.15 V,
0.5 V peak, p changed 1.0-4.0 ns after div (scratch run /work/dev/div/run_tt); the stage delays
of the boundary edges were read from the same deck (F0 to c1: 265 ps normally, 218 ps after a
swallowed input period).

**Cause.** The coupling capacitor and the feedback resistor high-pass F0 with about 0.25 ns of time
constant (the 20 k is divided by the inverter's Miller gain): after F0's low stretched by the
swallow, the inverter's input had drifted toward its trip point and the next edge came early.
A pattern-dependent delay of div is an error at the PFD that follows the MASH's p0, so it adds
phase noise and spurs in the loop, though it counts right.

**Fix.** cml2cmos is DC-coupled: an NMOS pair into PMOS diodes, each side's current copied to pull
a node up (PMOS copy) and the other side's to pull it down (NMOS copy), then inverters. The node
flips at the input's differential zero crossing at any common mode, with no coupling capacitor.
In the same deck the period error fell from 0.11 to 0.03 input periods (17.04/29.97); what is
left comes from cml23's level after a long low and from the clock load of tspc23 (a few ps each).
