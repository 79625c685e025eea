"""Tests of the level test of a cancel run."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from delmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("level_study", ROOT / "tools" / "level_study.py")
level_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(level_study)

DECK = """* delmix cancellation run full_1
vsi si_source 0 sin(0 0.08 502500000.0 0 0 45.0)
vrep rep_source 0 sin(0 0.32 502500000.0 0 0 0)
vrep_step rep_drive rep_source sin(0 0.0 502500000.0 0.0 0 0)
.options reltol=0.0001
wrdata full_1.dat v(out_i_p)
"""


def amplitudes(deck):
    return {match.group(0).split()[0]: float(match.group(2))
            for match in level_study.SOURCE.finditer(deck)}


@pytest.mark.parametrize("below", [5.0, 10.0])
def test_lowered_deck_scales_the_si_and_the_replica(below):
    deck = level_study.lowered_deck(DECK, below, "level")
    found = amplitudes(deck)
    # a factor taken as power, or one source left at full level, would be far off
    assert found["vsi"] == pytest.approx(0.08 * 10 ** (-below / 20), rel=1e-12)
    assert found["vrep"] == pytest.approx(0.32 * 10 ** (-below / 20), rel=1e-12)
    assert "sin(0 0.0 502500000.0 0.0 0 0)" in deck
    assert "wrdata level.dat" in deck and "full_1" not in deck


def test_lowered_deck_refuses_a_deck_without_both_sources():
    with pytest.raises(MeasureError):
        level_study.lowered_deck(DECK.replace("vsi si_source", "* vsi si_source"), 5.0, "x")
    with pytest.raises(MeasureError):
        level_study.lowered_deck(DECK.replace("full_1", "other"), 5.0, "x")


def test_level_depth_against_the_scaled_si():
    reference = np.array([1.0 + 0.5j, -0.5 + 1.0j])
    full = reference * 0.01
    assert level_study.level_depth(reference, full, 0.0) == pytest.approx(40.0, abs=1e-9)
    # a residual that scales with the level keeps its depth
    lowered = full * 10 ** (-10 / 20)
    assert level_study.level_depth(reference, lowered, 10.0) == pytest.approx(40.0, abs=1e-9)
    # a residual that does not scale loses the 10 dB
    assert level_study.level_depth(reference, full, 10.0) == pytest.approx(30.0, abs=1e-9)


def test_level_depth_takes_the_worse_output_in_either_order():
    reference = np.array([1.0, 1.0])
    for remainder in (np.array([0.01, 0.1]), np.array([0.1, 0.01])):
        assert level_study.level_depth(reference, remainder, 0.0) == pytest.approx(20.0, abs=1e-9)
    assert math.isfinite(level_study.level_depth(reference, np.array([0.1, 0.1]), 5.0))


def test_reference_and_residual_need_their_records(tmp_path):
    with pytest.raises(MeasureError):
        level_study.si_reference(tmp_path)
    (tmp_path / "full_1.dat").write_text("0 0.6 0 0.6\n")
    with pytest.raises(MeasureError):
        level_study.residual(tmp_path, "full_1")


def test_lowered_deck_sets_the_reltol_where_given():
    assert ".options reltol=0.0001" in level_study.lowered_deck(DECK, 0.0, "level")
    deck = level_study.lowered_deck(DECK, 0.0, "level", reltol=2.5e-5)
    assert ".options reltol=2.5e-05" in deck and "reltol=0.0001" not in deck
    assert amplitudes(deck)["vsi"] == pytest.approx(0.08, rel=1e-12)
    with pytest.raises(MeasureError):
        level_study.lowered_deck(DECK.replace(".options reltol=0.0001\n", ""), 0.0, "x",
                                 reltol=2.5e-5)
