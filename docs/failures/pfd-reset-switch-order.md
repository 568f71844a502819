# pfd: reset overlap shorter when ref comes first

**What failed.** With one pair of series switches (su above sd) the pump bench's linearity grew
from 4.21 / 3.07 / 3.80 % (the inverter-chain PFD, design runs of 725ab73) to 4.77 / 5.01 /
3.37 % at tt / ss / ff; the mid-level charges at ff were +6.3 fC at +50 ps and -17.3 fC at
-50 ps around -7.0 fC at 0, steeper on the side where ref leads.

**Cause.** Whichever flop is set first closes its switch alone. Ref first: the middle node stays
at vdd with the source's drain and both dump into x when sd falls. Div first: the middle node
is emptied into x, which the discharge path still holds at 0. The overlap was 209.3 ps with ref
50 ps ahead and 236.5 ps with div 50 ps ahead (240 ps coincident, tt), and the pump's net charge
in the overlap (about -24 fC/ns here, the sink's excess) turned that into a kink at zero.

**Fix.** The pair in both orders (XSa-XSb su-sd, XSc-XSd sd-su, half width each): one middle
node held, one emptied, whichever comes first. Overlap at tt: 222.6 ps (div 50 ps ahead), 222.8
(ref 50 ps ahead), 219.6 / 219.5 at 200 ps either way, 240.9 coincident.

**Run.** Pump bench (`signoff sim ... pump`) on commit 20a9d9f at tt_025C_1v80,
ss_125C_1v71 and ff_n40C_1v89; the overlaps from a scratch copy of its PFD deck (b) with div
offset, build/scr/of_tt in /work/dev/pfd.
