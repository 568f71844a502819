# div: cml2cmos_hi's extra inverter made cml23's modin loop too slow on the extraction

**What failed.** The cml23 bench on the drawn cml23's extraction (`signoff sim signoff/cml23.toml
cml23 --corner ss_125C_1v71`, CI run 18 and the drawing helper's runs at 44b9a27) read
fmax_chain_ghz 2.44 at ss: at 2.74 GHz the divider's chain gave periods of 32 at modulus 31 and 18
at modulus 17, one swallow too many in every period of div (both swings). tt and ff met the row.

**Run.** A scratch copy of the bench's chain run alone at ss, 2.740 GHz, swings 1 and 0.67, on the
extraction (`signoff extract signoff/cml23.toml cml23`), at f5d265f; the loop's crossings read
from the run (clock differential zero, F differential zero, c1, modin and mpb at vdd / 2). From
the clock edge after which F rises: modin's rise reached mpb 663-670 ps later, 59-67 ps before
the edge that reads it, two input periods (730 ps) after; modin's fall reached mpb 688-729 ps
later, 1-41 ps before. F to c1 (cml2cmos_hi) 310-326 ps, c1 to modin 176 ps on the rise and
208-212 ps on the fall, modin to mpb 78-80 / 69-70 ps.

**Cause.** The fall was late: the second swallow comes when mpb is not back high by the second
edge after F rises. cml2cmos_hi spent 163 ps of its 312 from oa's node to c1 through an inverter
(1.5/3 um, with the 20 k feedback) and then the 3.5/7 um driver, on oa's slow ramp; and tspc23's
M flip-flop makes M's fall wait for n2m to discharge (1.5 um series pair) and then for a 3 um PMOS
on Mb before the modout NMOS (4 um) pulls modin down, 32 ps more than the rise.

**Fix.** cml2cmos_hi: one driver a side, out = NOT ob (ob falls as inp rises), 3/8 um with its
trip point above mid-swing so that c1's rise comes early, the 20 k from each driver's output back
to its input; F to c1 271-275 ps. tspc23's M flip-flop: stage 2 series NMOS 2.5 um, stage 3 PMOS
5 um and series NMOS 3 um, modout NMOS 5 um; c1 to modin 171 ps (rise), 180-184 ps (fall). In the
same scratch run the loop closed 102-111 ps (rise) and 71-114 ps (fall) before the reading edge
and every modulus counted right. (Widening only tspc23's stage 2, its PMOS and the modout NMOS
brought the fall to 169 ps but the rise to 204 ps: Mb's fall then carried the larger load; the
3 um series NMOS took it back.)
