# dcc: an lvt pair alone did not lift the integrator's tail

The first attempt at the row margin_dcc_int (the note "dcc: the integrator's tail sat in triode
under a regular 2/2 pair" has the cause).

**What was tried.** Xm1/Xm2 as nfet_01v8_lvt W 2 / L 2, everything else as it was (20 uA tail
from nb, W 5 / L 2 mirror loads).

**What failed.** The margin part's three dcc decks at ss (scratch run with the ss VCO's tank,
0.759 V and 0.222 V, on the working tree of 8ca643d with only that change): the tail node rose
only from 0.07 to 0.113 V, the tail stayed at -59 mV, and the pair's diode side fell to +28 to
+32 mV. The diode side da sits at vdd less the load's Vsg, 1.27 V at ss (W 5 / L 2 at 9 uA), so
the stack vdd = Vsg(load) + Vds(pair) + Vds(tail) is short at 1.71 V on two counts: the pair's
Vgs and the load's Vsg. tt and ff were not run for this cut.

**Fix.** Lower the current density in all three devices and keep gm: the second note's fix.
