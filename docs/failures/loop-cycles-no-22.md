# loop: the ten cycles at fraction 0.94 never divided by 22

**What failed.** The first design run of the ten transistor cycles at tt_025C_1v80 (commit 6519829)
printed cycles_moduli_seen = 3: its ten periods held 23, 24 and 25 and no 22, so count_ok could
not show the MMD's whole range (R-4 expects all of 22 to 25 at 0.94).

**Cause.** A MASH 1-1 cleared by reset and run at 0.94 gives no 22 in its first 3,000 cycles,
and at no fraction of the spread's 0.88 to 1 before its 26th cycle (the MASH's equations, counted
as benches/parts/div.py's mash11 counts them): a 22 needs the first stage's rare zero carry just
after a second-stage carry, which a cleared second accumulator takes many cycles to build.

**Fix.** The ten cycles run the MASH's first divider cycle at 0.4605 and 0.94 from the next on (a
flip-flop on div switches the fraction bits 10 ps after div's first rising edge): every ten
consecutive cycles that start in the first nine then hold all of 22 to 25. count_ok now also needs
all four moduli. Design run at tt (scratch, the ten cycles alone from the settling run's end): the
p pins read 23, 24, 25, 23, 24, 24, 24, 25, 22, ...; CI runs 3 and 4 saw all four at every corner.
