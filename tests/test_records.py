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
        f"flo={flo} vs={amplitude} step={step} settle={settle} phase0={first_phase} "
        "supply=1.71 port=0")
    # rf through 50 ohm into 12 ohm, rep idle
    source = 0.01 * np.cos(2 * math.pi * flo * time)
    ports = [source, source * 12 / 62, source * 12 / 62] + [np.zeros_like(time)] * 3
    np.savetxt(folder / "gain_port.dat",
               np.column_stack([item for wave in ports for item in (time, wave)]))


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


# the S4 record: the noise equivalent's gain against the transient's

def write_s4_runs(base, transient, equivalent):
    """Run folders of every corner, carrier and port; transient and equivalent
    are gains (as ratios) keyed by (port, carrier)."""
    outs = {}
    high = records.S4_CARRIERS[0][0]
    for corner in records.S4_CORNERS:
        for flo, _ in records.S4_CARRIERS:
            for port, _ in records.S4_PORTS:
                out = base / f"{corner}_{flo:g}_{port}"
                outs[(corner, flo, port)] = out
                for temperature in records.S4_TEMPERATURES:
                    write_gain_run(out / "spec" / "gain" / f"{corner}_temp_{temperature:g}",
                                   transient[(port, flo)], 0.0, 0.0)
        noise = outs[(corner, high, "rf")] / "spec" / "nf"
        for temperature in records.S4_TEMPERATURES:
            folder = noise / f"{corner}_temp_{temperature:g}"
            folder.mkdir(parents=True)
            (folder / "nf_0.params").write_text("sum_dc=0.6 vcm_dc=0.6")
            for run, (flo, _) in zip(("1", "2"), records.S4_CARRIERS):
                (folder / f"nf_{run}.params").write_text(
                    f"flo={flo} x=0.3 duty=0.25 total=4e-6 src_p=1e-6 src_n=1e-6 "
                    f"die={temperature} dtemp={16.85 - temperature}")
                frequency = np.geomspace(1e3, 10e6, 41)
                share = np.full_like(frequency, 1e-9)
                output = 3e-9 * np.sqrt(1 + 200e3 / frequency)
                np.savetxt(folder / f"nf_spectrum_{run}.dat", np.column_stack(
                    [frequency, output, frequency, share, frequency, share]))
                # eq_out for the wanted equivalent gain with a 200 ohm share of 50 ohm
                folding = records.post.folding_factor(0.3, 0.25)
                eq_out = equivalent[("rf", flo)] / math.sqrt(4 / folding)
                (folder / f"nf_gain_{run}.params").write_text(
                    f"flo={flo} rshare=200 rsource=50 eq_out={eq_out} "
                    f"rep_out={equivalent[('rep', flo)] / 2}")
    return outs


def test_s4_rows_compare_each_carrier_and_port_in_either_sign(tmp_path):
    low, high = records.S4_CARRIERS[1][0], records.S4_CARRIERS[0][0]
    outs = write_s4_runs(
        tmp_path, {("rf", high): 25.0, ("rf", low): 28.0, ("rep", high): 8.0, ("rep", low): 9.0},
        {("rf", high): 28.0, ("rf", low): 25.0, ("rep", high): 9.0, ("rep", low): 8.0})
    rows, differences = records.s4_rows(outs)
    assert len(rows) == 1 + len(records.S4_CORNERS) * 2 * 2 * 2
    assert differences[("rf", high)] == pytest.approx([20 * math.log10(28 / 25)] * 6, abs=0.02)
    assert differences[("rf", low)] == pytest.approx([-20 * math.log10(28 / 25)] * 6, abs=0.02)
    assert differences[("rep", high)] == pytest.approx([20 * math.log10(9 / 8)] * 6, abs=0.02)
    assert differences[("rep", low)] == pytest.approx([-20 * math.log10(9 / 8)] * 6, abs=0.02)
    first = dict(zip(rows[0], rows[1]))
    assert first["Port"] == "rf" and first["LO (GHz)"] == "1"
    assert first["Transient gain (dB)"] == "27.96"
    assert float(first["NF at the transient's gain (dB)"]) == pytest.approx(
        float(first["NF (dB)"]) + 20 * math.log10(28 / 25), abs=0.02)
    replica = [row for row in rows[1:] if row[0] == "rep"]
    assert replica and all(row[-1] == "" for row in replica)


def test_s4_asks_for_each_corner_carrier_and_port(tmp_path, monkeypatch):
    calls = []

    def simulate(config, benches, corner, out, conditions, schematic=True):
        calls.append((benches, corner, out.name, conditions, schematic))
        return out, "commit 0000000\n"

    monkeypatch.setattr(records, "simulate", simulate)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    name, lines, complete = records.s4(2)
    assert name == "s4_transient.rst" and not complete
    assert len(calls) == 12 and not any(call[4] for call in calls)
    by_name = {call[2]: call for call in calls}
    assert by_name["tt_1000mhz_rf"][:2] == (("gain", "nf"), "tt")
    assert by_name["tt_1000mhz_rf"][3] == {}
    assert by_name["ss_150mhz_rep"][0] == ("gain",)
    assert by_name["ss_150mhz_rep"][3] == {"flo": 0.15e9, "step": 80e-9, "port": 1}
    assert by_name["ff_1000mhz_rep"][3] == {"port": 1}
    assert by_name["ff_150mhz_rf"][3] == {"flo": 0.15e9, "step": 80e-9}


def test_worst_noise_row_in_either_order():
    header = ["Port", "NF at the transient's gain (dB)"]
    rows = [["rf", "12.10"], ["rep", ""], ["rf", "12.86"]]
    assert records.worst_noise_row([header] + rows) == ["rf", "12.86"]
    assert records.worst_noise_row([header] + rows[::-1]) == ["rf", "12.86"]


def test_s4_rows_fail_a_missing_run(tmp_path):
    gains = {(port, flo): 25.0 for flo, _ in records.S4_CARRIERS for port in ("rf", "rep")}
    outs = write_s4_runs(tmp_path, gains, gains)
    high = records.S4_CARRIERS[0][0]
    shutil.rmtree(outs[("ss", high, "rep")] / "spec" / "gain" / "ss_temp_85")
    with pytest.raises(KeyError):
        records.s4_rows(outs)
    outs = write_s4_runs(tmp_path / "again", gains, gains)
    (outs[("tt", high, "rf")] / "spec" / "nf" / "tt_temp_-40" / "nf_gain_2.params").unlink()
    with pytest.raises(MeasureError):
        records.s4_rows(outs)


# rows that the specification sets at some corners only

CROSSED_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def crossed_row(about, limit, worst, where, status):
    return [about, limit, worst, "mW", where, worst, worst, status]


def test_corner_bound_rows_come_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nabout = "Power"\ncorners = ["tt"]\n'
                      '[[spec]]\nname = "gain"\nabout = "Gain"\n')
    assert records.corner_bound_rows(limits) == {"Power": ["tt"]}
    bound = records.corner_bound_rows()
    assert bound["Power at 1 GHz LO, drivers included"] == ["tt"]
    assert all(about != "DSB noise figure, stretch" for about in bound)


def test_corner_bound_rows_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        records.corner_bound_rows(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = power\n")
    with pytest.raises(ValueError):
        records.corner_bound_rows(garbled)
    no_rows = tmp_path / "empty.toml"
    no_rows.write_text('include = "x"\n')
    with pytest.raises(KeyError):
        records.corner_bound_rows(no_rows)


def test_only_missed_corner_bound_rows_are_listed():
    bound = {"Power": ["tt"]}
    first = [CROSSED_HEADER,
             crossed_row("Power", "at most 40", "41.1", "ff_low temp=85", "missed on the schematic"),
             crossed_row("Gain", "at least 22", "12.0", "ff_low temp=85", "missed on the schematic")]
    second = [CROSSED_HEADER,
              crossed_row("Power", "at most 40", "39.0", "ss_high temp=-40", "met on the schematic")]
    for tables in ([first, second], [second, first]):
        lines = records.outside_corner_lines(tables, bound)
        listed = [line for line in lines if line.startswith("* ")]
        assert listed == ["* Power read 41.1 mW at ff_low temp=85, against a limit of at most "
                          "40 mW that the specification sets at tt only."]
    assert records.outside_corner_lines([second], bound) == []
    with pytest.raises(KeyError):
        records.outside_corner_lines([[["Row", "Worst"], ["Power", "41.1"]]], bound)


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
