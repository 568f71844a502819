"""Margin part: which tank sine drives its decks (design review R-15)."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from parts import margin  # noqa: E402
from spice import BenchError  # noqa: E402

# Figures of the shape the VCO part prints; the swings are R-15's at ss (mid-band 0.213 V,
# smallest 0.169 V), the common modes made distinct so that a swap shows.
VCO_SS = {"vco_cm_v": 0.812, "vco_amp_v": 0.213,
          "vco_swing_min_v": 0.169, "vco_swing_cm_v": 0.845, "vco_rp_ohm": 620.0}


class _Ctx:
    vdd = 1.71
    corner = "ss_125C_1v71"


def _sine(deck, name):
    m = re.search(rf"^{name} \S+ vss sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$", deck, re.M)
    assert m, f"no sine {name} in the deck"
    return float(m.group(1)), float(m.group(2))


def test_divider_deck_takes_the_smallest_swing():
    cm, amp, src = margin._tank(_Ctx, {"vco": VCO_SS})
    assert (cm, amp) == (0.845, 0.169)
    assert "vco_swing_min_v" in src


def test_smallest_swing_is_the_divider_parts_source():
    # the divider part drives its tank from the same two figures (div.tank_of)
    from parts import div
    tank, _, _ = div.tank_of({"vco": {**VCO_SS, "vco_fmin_ghz": 2.3, "vco_fmax_ghz": 2.5}})
    cm, amp, _ = margin._tank(_Ctx, {"vco": VCO_SS})
    assert (tank["cm"], tank["amp"]) == (cm, amp)


def test_corrector_decks_keep_the_mid_band_swing():
    cm, amp, _ = margin._tank_dcc(_Ctx, {"vco": VCO_SS})
    assert (cm, amp) == (0.812, 0.213)


def test_decks_carry_their_sines():
    jobs = {j[0]: j[1] for j in margin.jobs(_Ctx, {"vco": VCO_SS})}
    for name in ("Vcp", "Vcn"):
        assert _sine(jobs["margin_c2c"], name) == (0.845, 0.169)
        assert _sine(jobs["margin_dcc_50"], name) == (0.812, 0.213)


def test_no_vco_part_takes_the_defaults_and_says_so():
    cm, amp, src = margin._tank(_Ctx, {})
    assert (cm, amp) == (margin.CM_DEF, margin.AMP_DEF)
    assert src.startswith("default")


@pytest.mark.parametrize("drop", ["vco_swing_min_v", "vco_swing_cm_v"])
def test_vco_part_without_the_smallest_swing_stops(drop):
    vco = {k: v for k, v in VCO_SS.items() if k != drop}
    with pytest.raises(BenchError, match=drop):
        margin._tank(_Ctx, {"vco": vco})


@pytest.mark.parametrize("amp,cm", [(0.0, 0.8), (-0.1, 0.8), (0.9, 0.8), (float("nan"), 0.8)])
def test_no_tank_swings_so(amp, cm):
    with pytest.raises(BenchError):
        margin._tank(_Ctx, {"vco": {**VCO_SS, "vco_swing_min_v": amp, "vco_swing_cm_v": cm}})
