# spur: div's offset missed by 24 ps under mismatch

**What failed.** The spur bench's mismatch samples at tt (`signoff sim signoff/lavssc.toml spur
--corner tt_025C_1v80` at commit 012f778, which ran the ten samples of ref_spur_mismatch too):
samples 2 and 5 stopped with "offset +0 ps measured as +23.6 ps" and "-24.0 ps at the PFD's
inputs"; the other eight gave -109.7 to -130.7 dBc, and the nominal run -133.4 dBc.

**Cause.** div's source was aligned by the pump bench's paths deck (ref's receiver and div's
path into a PFD held reset), run beside the lock deck. Under mismatch each ngspice run draws every
device's deviation from the sample's seed in the order of its netlist, so the paths deck's
receiver and divider path were other draws than the lock deck's: the receiver's trip point,
against its AC-coupled input's slow edge, moved ref's arrival by some 24 ps between the two.

**Fix.** The aligning deck is the lock deck's own netlist with en held low (the PFD reset) and the
two sources together: the same device lines in the same order, so the same draws
(tests/test_spur.py checks the two netlists' device lines). Sample 5 then measured -0.39 and
+9.42 ps at the PFD's inputs for offsets 0 and +10 ps, its zero-charge offset -8.71 ps, and
-113.1 dBc (the same header rerun at commit 34d6f7f).

**Left.** The VCO decks (band search and Kvco) and the filter's .ac deck are other netlists and so
other draws of the same sample: Kvco and the filter's transfer are each that sample's, not the
lock deck's own devices. Only the pump's ripple depends on the aligning deck matching.
