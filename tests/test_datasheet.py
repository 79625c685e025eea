"""Tests of the datasheet's arithmetic."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from delmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.mark.parametrize("static, slope", [(16.0, 18.0), (20.0, 9.0)])
def test_power_line_of_a_known_driver_power(static, slope):
    carrier = {flo: {"power_mw": static + slope * flo / 1e9} for flo in (0.15e9, 0.5e9, 1e9)}
    found_static, found_slope = datasheet.power_line(carrier)
    # a slope taken per Hz, or static and slope swapped, would be far off
    assert found_static == pytest.approx(static, abs=1e-9)
    assert found_slope == pytest.approx(slope, abs=1e-9)


def test_spot_figure_between_points():
    frequency = np.array([1e5, 1e6])
    factor = np.array([100.0, 10.0])
    spectra = {"run": (frequency, factor)}
    assert datasheet.spot_db(spectra, "run", 1e5) == pytest.approx(20.0, abs=1e-9)
    # log-log between the points: the factor falls by a decade per decade
    assert datasheet.spot_db(spectra, "run", math.sqrt(1e11)) == pytest.approx(15.0, abs=1e-9)


def test_only_folder_needs_exactly_one_run(tmp_path):
    bench = tmp_path / "spec" / "gain"
    with pytest.raises(MeasureError):
        datasheet.only_folder(tmp_path, "gain")
    (bench / "tt_flo_1e9_temp_27.0").mkdir(parents=True)
    assert datasheet.only_folder(tmp_path, "gain").name == "tt_flo_1e9_temp_27.0"
    (bench / "tt_flo_1e9_temp_85.0").mkdir()
    with pytest.raises(MeasureError):
        datasheet.only_folder(tmp_path, "gain")


def test_every_carrier_has_its_noise_run():
    runs = datasheet.plan()
    for flo in datasheet.CARRIERS:
        name = f"{flo / 1e6:g}mhz"
        assert runs[f"rf_{name}"][0] == ("gain",)
        assert runs[f"nf_{name}"][0] == ("nf",)
        # the gain bench's slow steps must not reach the nf bench
        assert "step" not in runs[f"nf_{name}"][2]
    assert runs["rf_150mhz"][2]["step"] == datasheet.SLOW_STEP
    assert "step" not in runs["rf_1000mhz"][2]


def test_printed_figures_of_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text(
        "model: R_sw 8.85 ohm\nr_switch_ohm = 8.85107\nr_virtual_ohm = 1.79439\n")
    figures = datasheet.printed_figures(tmp_path)
    assert figures == {"r_switch_ohm": 8.85107, "r_virtual_ohm": 1.79439}


@pytest.mark.parametrize("text", ["", "model: nothing printed\n", "r_switch_ohm = ohm?\n"])
def test_printed_figures_fail_a_garbled_or_empty_log(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        datasheet.printed_figures(tmp_path)
    with pytest.raises(MeasureError):
        datasheet.printed_figures(tmp_path / "missing")


def test_flicker_corners_key_every_run_by_corner_temperature_and_lo():
    noise = {("ff", 85.0): {"flicker_corner_1000mhz_khz": 341.0, "flicker_corner_150mhz_khz": 339.0}}
    carrier = {1e9: {"flicker_corner_1000mhz_khz": 196.0},
               0.3e9: {"flicker_corner_300mhz_khz": 195.0}}
    corners = datasheet.flicker_corners(carrier, noise)
    assert corners == {("ff", 85.0, 1e9): 341.0, ("ff", 85.0, 0.15e9): 339.0,
                       ("tt", 27.0, 1e9): 196.0, ("tt", 27.0, 0.3e9): 195.0}
