# cml23 layout: the guard ring erased the n-well and left the NMOS bodies untied

**What failed.** The first drawing of layout/cml23.tcl (commit 0d9033a, before its DRC passed)
failed LVS with the five PMOS bodies on wells of their own with no tap (and Magic's nwell.4 and
LU.3 in DRC), then, with the well mended, with every NMOS body on a net `untied_substrate`
apart from vss.

**Run.** `make layout` then `signoff run signoff/cml23.toml --only drc,lvs` in /work/dev/lay.

**Cause.** Three in a row. (1) The kit's `sky130::guard_ring` ends by painting the substrate type
over everything it encloses; drawn after the PMOS group's n-well, it erased the well, and the
n-tap strip became a p-tap. (2) The substrate type that it paints (psub) is extracted by Magic as
a region apart from the substrate under the generated NMOS, so the ring tied a region that held
no device. (3) The ring's sides carry local interconnect only (no metal1): the via pads drawn on
them for vss touched no contact.

**Fix.** The ring is drawn before the well and the taps; the psub it paints is erased at once, so
that ring, tap row and every NMOS share the one substrate; an mcon sits under each via pad on the
ring. DRC and LVS then pass (commit 0d9033a).
