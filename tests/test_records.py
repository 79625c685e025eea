"""Tests of the recorded runs' arithmetic."""

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from delmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


r8_sweep = load("r8_sweep")
records = load("records")


def write_gain_run(folder, gain, delay_degrees, first_phase, offset=0.003, tau=15e-9):
    folder.mkdir(parents=True)
    flo, amplitude, step, settle = 1e9, 0.01, 30e-9, 10e-9
    time = np.linspace(0, settle + 4 * step, 26001)
    # each phase step settles with one time constant, from time zero for the first
    level = np.zeros_like(time)
    previous = 0.0
    for index in range(4):
        start = settle + index * step if index else 0.0
        target = gain * amplitude / 2 * math.cos(
            math.radians(first_phase + 90 * index - delay_degrees)) + offset
        elapsed = np.clip(time - start, 0, None)
        level += (target - previous) * np.where(time > start, 1 - np.exp(-elapsed / tau), 0.0)
        previous = target
    columns = [time, 0.6 + level / 2, time, 0.6 - level / 2,
               time, np.full_like(time, 0.013), time, np.full_like(time, 0.6)]
    np.savetxt(folder / "gain.dat", np.column_stack(columns))
    (folder / "gain.params").write_text(
        f"flo={flo} vs={amplitude} step={step} settle={settle} phase0={first_phase} supply=1.71")


@pytest.mark.parametrize("delay", [0.0, 33.0, 200.0])
def test_sweep_projects_the_gain_on_sixteen_phases(tmp_path, delay):
    folders = {}
    for first in r8_sweep.FIRST_PHASES:
        folders[first] = tmp_path / f"run_{first:g}"
        write_gain_run(folders[first], 25.0, delay, first)
    projected, four_phase = r8_sweep.sweep(folders)
    assert len(projected) == 16
    for phase, value in projected.items():
        assert value == pytest.approx(25.0 * math.cos(math.radians(phase - delay)), abs=0.05)
    for value in four_phase.values():
        assert value == pytest.approx(20 * math.log10(25.0), abs=0.02)


def test_sweep_refuses_overlapping_runs(tmp_path):
    folders = {}
    for index, first in enumerate((0.0, 90.0)):
        folders[first] = tmp_path / f"run_{index}"
        write_gain_run(folders[first], 25.0, 10.0, first)
    with pytest.raises(MeasureError):
        r8_sweep.sweep(folders)


def test_sweep_needs_each_run(tmp_path):
    folder = tmp_path / "run"
    write_gain_run(folder, 25.0, 10.0, 0.0)
    (folder / "gain.dat").write_text("0 0.6\n")
    with pytest.raises(MeasureError):
        r8_sweep.sweep({0.0: folder})


def test_table_rows_read_the_sign_off_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Worst | Status |\n|---|---|---|\n| gain | 27.1 | met |\n"
                     "| nf | 16.2 | unmet |\n")
    rows = records.table_rows(table)
    assert rows == [["Row", "Worst", "Status"], ["gain", "27.1", "met"], ["nf", "16.2", "unmet"]]
    lines = records.list_table(rows)
    assert "   * - nf" in lines and "     - unmet" in lines


def test_table_rows_refuse_an_empty_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("no table here\n")
    with pytest.raises(ValueError):
        records.table_rows(table)
    with pytest.raises(OSError):
        records.table_rows(tmp_path / "missing.md")


# refits of a cancel run's record over other windows

settling_study = load("settling_study")


def test_settling_study_reads_its_windows():
    start, stop, harmonics, decays = settling_study.parse_window("30:130")
    assert (start, stop) == pytest.approx((30e-9, 130e-9)) and (harmonics, decays) == ((), 1)
    start, stop, harmonics, decays = settling_study.parse_window("40:240:2+3:2")
    assert (start, stop) == pytest.approx((40e-9, 240e-9))
    assert (harmonics, decays) == ((2, 3), 2)
    for text in ["30", "30:x", "130:30", "30:130:2:1:5", "30:130:a"]:
        with pytest.raises(MeasureError):
            settling_study.parse_window(text)


def test_settling_study_refits_a_record(tmp_path):
    time = np.linspace(0, 150e-9, 150001)
    tone = 0.1 * np.cos(2 * math.pi * 2.5e6 * time - 0.5) - 0.05 * np.exp(-time / 15e-9)
    quadrature = 0.1 * np.cos(2 * math.pi * 2.5e6 * time + 1.0)
    columns = []
    for value in (0.6 + tone / 2, 0.6 - tone / 2, 0.6 + quadrature / 2, 0.6 - quadrature / 2,
                  np.full_like(time, 0.6)):
        columns += [time, value]
    record = tmp_path / "run.dat"
    np.savetxt(record, np.column_stack(columns))
    table = settling_study.measure.read_columns(record, settling_study.RECORD_COLUMNS)
    line = settling_study.refit(table, settling_study.parse_window("30:130"))
    assert line.startswith("I 100.000 mV at -28.65 deg")
    assert "Q 100.000 mV at 57.30 deg" in line


# cancel records written from run folders

CANCEL_CASES = ROOT / "tests" / "cases" / "records"
DONE = records.CancelRun("tt", 27, 1.8, 0.5e9, 45.0)
GARBLED = records.CancelRun("tt", 27, 1.8, 0.5e9, 90.0)
MISSING = records.CancelRun("tt", 27, 1.8, 0.5e9, 135.0)
FAILED = records.CancelRun("tt", 27, 1.8, 0.5e9, 180.0)


def outputs(*runs):
    return {run.name: (CANCEL_CASES / run.name / "sim.txt").read_text()
            if (CANCEL_CASES / run.name / "sim.txt").exists() else "no earlier run"
            for run in runs}


def test_cancel_run_names_its_conditions():
    assert DONE.name == "tt_27C_0.5GHz_45deg"
    assert DONE.conditions() == {"temp": 27, "vdd": 1.8, "flo": 0.5e9, "si_phase": 45.0}
    assert len(records.R9) == 8 and len(records.CARRIERS) == 8
    assert {run.si_phase for run in records.CARRIERS} == set(records.DIAGONALS)


def test_cancel_figures_of_a_finished_run():
    figures = records.read_figures(CANCEL_CASES / DONE.name)
    assert figures["cancel_db"] == "31.2" and figures["predicted_db"] == "34.7"
    assert (figures["first_code_a"], figures["code_b"]) == ("21", "19")
    rows = records.cancel_summary([DONE], outputs(DONE), CANCEL_CASES)
    assert rows[1] == ["tt", "27", "1.8", "0.5", "45", "31.2", "31.2", "34.7", "3.5",
                       "(21, 19)", "(21, 19)", "1110", "101000"]


def test_cancel_section_lists_a_miss_with_its_causes():
    lines, complete = records.cancel_lines("r9", [DONE], outputs(DONE), CANCEL_CASES)
    text = "\n".join(lines)
    assert complete
    assert "Run on commit abc1234 with the extracted I path" in text
    assert "measured 31.2 dB against a prediction of 34.7 dB, a miss of 3.5 dB" in text
    assert "   cancel: replica fit misfit 3.70e-02, droop k 0.0410" in text
    assert "   * - ``full_1``\n     - 60000\n     - 5000\n     - 210000\n     - 800" in text
    order = [text.index(f"* - ``{name}``") for name in ("si_mid", "replica_16_8", "full_1")]
    assert order == sorted(order)
    assert "   * - all\n     - 101000\n     - 5310\n     - 352000\n     - 1111" in text
    assert "did not finish" not in text
    assert ("more than 2 dB in 1 of the 1 runs that printed figures:\n\n* tt 27 C 1.8 V, 0.5 GHz, SI at 45 degrees "
            "(3.5 dB)\n" in text)


@pytest.mark.parametrize("run, state, reason", [
    (GARBLED, "did not finish", "its log ends before the figures"),
    (MISSING, "did not finish", "no run folder"),
    (FAILED, "failed", "cancel: no code within +-31 on the known half-axes"),
])
def test_cancel_record_without_figures_is_no_pass(run, state, reason):
    rows = records.cancel_summary([run, DONE], outputs(run, DONE), CANCEL_CASES)
    assert rows[1][5] == state and rows[2][5] == "31.2"
    lines, complete = records.cancel_lines("r9", [DONE, run], outputs(DONE, run), CANCEL_CASES)
    assert not complete
    assert f"* {records.run_title(run)}: {state} ({reason})" in lines
    if run is FAILED:
        assert "   cancel: replica fit misfit 5.11e-02, droop k 0.5306+0.1825j" in "\n".join(lines)


def test_cancel_record_without_its_run_did_not_finish():
    lines, complete = records.cancel_lines("carriers", [DONE, MISSING], outputs(DONE),
                                           CANCEL_CASES)
    assert not complete
    assert f"* {records.run_title(MISSING)}: did not finish (no run folder)" in lines


def test_cancel_record_with_an_unread_count_is_not_complete(tmp_path):
    shutil.copytree(CANCEL_CASES / DONE.name, tmp_path / DONE.name)
    for log in (tmp_path / DONE.name).glob("spec/cancel/*/full_1.log"):
        log.write_text("Accepted timepoints = 60000\n")
    lines, complete = records.cancel_lines("r9", [DONE], outputs(DONE), tmp_path)
    assert not complete
    assert any("could not be read" in line for line in lines)
