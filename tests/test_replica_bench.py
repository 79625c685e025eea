"""Tests of the replica weight bench and the VM records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from delmix import model, replica_bench
from delmix.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_weight_per_step_divides_by_the_code_magnitude():
    # 3-4-5 triangles in both the response and the code
    response = np.array([0.03 + 0.0j, 0.04j])
    assert replica_bench.weight_per_step(response, (3, 4)) == pytest.approx(0.01)
    assert replica_bench.weight_per_step(response, (-4, 3)) == pytest.approx(0.01)
    assert replica_bench.weight_per_step(2 * response, (3, 4)) == pytest.approx(0.02)


@pytest.mark.parametrize("response, code", [
    (np.array([0.01, 0.01]), (0, 0)),
    (np.array([0.01]), (1, 0)),
    (np.array([np.nan, 0.01]), (1, 0)),
])
def test_weight_per_step_refuses_bad_input(response, code):
    with pytest.raises(MeasureError):
        replica_bench.weight_per_step(response, code)


def test_level_difference_is_strong_over_weak():
    assert replica_bench.level_difference(0.099, 0.1) == pytest.approx(-0.01)
    assert replica_bench.level_difference(0.1, 0.099) == pytest.approx(0.1 / 0.099 - 1)
    with pytest.raises(MeasureError):
        replica_bench.level_difference(0.1, 0.0)


def test_half_axis_steps_name_each_half_axis():
    replica = model.ReplicaResponse(
        u={1: np.array([0.03, 0.04j]), -1: np.array([-0.06, 0.08j])},
        v={1: np.array([0.0, 0.01])}, droop=0.0)
    steps = replica_bench.half_axis_steps(replica)
    assert steps == pytest.approx({"a+": 0.05, "a-": 0.1, "b+": 0.01})


def test_fit_of_a_linear_replica_leaves_no_misfit():
    unit = 0.05 * np.exp(0.3j)
    u, v = np.array([unit, -1j * unit]), np.array([1j * unit, unit])
    runs = {(a, b): a * u + b * v for a, b in replica_bench.QUADRANT_CODES}
    replica, misfit = model.fit_replica(runs)
    assert misfit < 1e-9
    steps = replica_bench.half_axis_steps(replica)
    assert steps["a+"] == pytest.approx(np.linalg.norm(u))


def test_records_read_deck_figures_by_temperature():
    records = load("vm_records")
    output = (CASES / "nf_codes_sim.txt").read_text()
    assert records.deck_figures(output, "nf", "nf_db") == {-40.0: 14.346, 85.0: 14.614}
    assert records.deck_figures(output, "nf", "gain_db") == {}


def test_records_read_command_figures(tmp_path):
    records = load("vm_records")
    run = tmp_path / "spec" / "replica" / "tt_flo_1e9"
    run.mkdir(parents=True)
    (run / "command.log").write_text("replica: (18, 6) gives 52 mV a step\n"
                                     "misfit_pct = 0.125\nstep_apos_mv = 52.3\n")
    assert records.command_figures(tmp_path, "replica") == {"misfit_pct": 0.125,
                                                            "step_apos_mv": 52.3}
    assert records.command_figures(tmp_path / "missing", "replica") == {}


@pytest.mark.parametrize("cold, hot", [(14.2, 15.3), (15.3, 14.2)])
def test_nf_rows_judge_the_worse_temperature(cold, hot):
    records = load("vm_records")
    row, found = records.nf_row((19, 19), "ff", {-40.0: cold, 85.0: hot})
    assert found and row[-1] == "missed"
    row, found = records.nf_row((19, 19), "ff", {-40.0: cold - 1, 85.0: hot - 1})
    assert found and row[-1] == "met"


def test_nf_rows_fail_a_missing_temperature():
    records = load("vm_records")
    row, found = records.nf_row((16, 16), "tt", {-40.0: 13.0})
    assert not found and row[-1] == "not measured"


def test_fit_rows_mark_a_run_without_figures():
    records = load("vm_records")
    rows, complete = records.fit_rows([((1e9, 1), ({"misfit_pct": 0.2, "replica_dbm": -6},
                                                   "abc1234")),
                                       ((0.15e9, 1), ({}, "not run"))])
    assert not complete
    assert rows[1][3] == "0.200" and rows[1][-2] == "met"
    assert rows[2][-2] == "not measured"


def test_records_read_deck_figures_between_commas():
    records = load("vm_records")
    output = (CASES / "nf_codes_sim.txt").read_text()
    assert records.deck_figures(output, "swing", "swing_mv") == {-40.0: 145.68}
    assert records.deck_figures(output, "swing", "dump_offset_mv") == {-40.0: -3.6181}
