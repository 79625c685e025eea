"""Tests of the canceller code choice."""

import math
from pathlib import Path

import numpy as np
import pytest

from delmix import cancel_bench, canceller
from delmix.canceller import CodeError

CASES = Path(__file__).parent / "cases"


def rotate(vector, degrees, gain=1.0):
    return gain * vector * np.exp(1j * math.radians(degrees))


def channel(rotation=0.4, droop=0.02 + 0.004j):
    """Replica responses per step whose four half-axes all differ."""
    unit = 0.01 * np.exp(1j * rotation)
    # I and Q outputs see a single-sideband tone 90 degrees apart
    u = np.array([unit, -1j * unit])
    v = np.array([1j * unit, unit])
    return canceller.ReplicaResponse(
        u={1: u, -1: rotate(-u, -4, 1.032)},
        v={1: v, -1: rotate(-v, -3, 1.107)},
        droop=droop)


def symmetric(response):
    return canceller.ReplicaResponse(u={1: response.u[1], -1: -response.u[1]},
                                     v={1: response.v[1], -1: -response.v[1]},
                                     droop=response.droop)


def si_for(code, replica, slope=0.0):
    """An SI that code cancels exactly, growing by slope per unit of lighter loading."""
    at_code = -replica.at(code)
    total = canceller.loading(code)
    return canceller.SiResponse({
        load: at_code * (1 + slope * (total - load)) for load in (total, 32)})


# code choice on a table whose halves differ

@pytest.mark.parametrize("code", [(-22, 1), (18, -18), (3, 27), (-15, -16), (31, 0), (-8, -16)])
def test_choose_code_finds_the_cancelling_code(code):
    replica = channel()
    chosen, depth = canceller.choose_code(si_for(code, replica, slope=0.0025), replica)
    assert chosen == code
    assert depth == math.inf


@pytest.mark.parametrize("code", [(-9, -20), (12, -20), (-22, 3)])
def test_a_symmetric_table_misses_where_the_halves_differ(code):
    replica = channel()
    si = si_for(code, replica)
    chosen, _ = canceller.choose_code(si, symmetric(replica))
    assert chosen != code
    assert canceller.depth_db(si.at(chosen), si.at(chosen) + replica.at(chosen)) < 24


def test_choose_code_sign_of_b_matters():
    replica = channel()
    chosen, _ = canceller.choose_code(si_for((18, -18), replica), replica)
    assert chosen == (18, -18)


def test_choose_code_keeps_to_the_known_half_axes():
    replica = channel()
    del replica.u[-1]
    del replica.v[-1]
    chosen, depth = canceller.choose_code(si_for((-15, -16), channel()), replica)
    assert chosen[0] >= 0 and chosen[1] >= 0
    assert depth < 10


def test_quantization_limit_of_a_rounded_code():
    replica = channel(rotation=0.0, droop=0.0)
    # an SI whose ideal code is (15.5, 15.5)
    target = canceller.SiResponse({31: -(15.5 * replica.u[1] + 15.5 * replica.v[1])})
    _, depth = canceller.choose_code(target, replica)
    assert depth == pytest.approx(20 * math.log10(math.hypot(15.5, 15.5) / math.hypot(0.5, 0.5)),
                                  abs=0.1)


def test_the_si_loading_moves_the_code():
    replica = channel()
    code = (-18, -1)
    # the same SI at the code's loading, but read at mid code only
    flat = canceller.SiResponse({32: si_for(code, replica, slope=0.0025).at((16, 16))})
    chosen, _ = canceller.choose_code(flat, replica)
    assert chosen != code


# replica fit

def runs_at(replica, codes, scale=0.1):
    return {code: replica.at(code) * scale for code in codes}


@pytest.mark.parametrize("codes", [
    [(16, 8), (8, 16), (12, 4)],
    [(-18, -6), (-6, -18), (-12, -4)],
    [(16, -8), (8, -14), (16, 8), (-8, 16), (-12, -8)],
])
def test_fit_replica_recovers_the_half_axes_and_a_complex_droop(codes):
    true = channel()
    fitted, misfit = canceller.fit_replica(runs_at(true, codes), scale=10.0)
    assert misfit < 1e-9
    assert fitted.droop == pytest.approx(true.droop, abs=1e-7)
    for code in [(20, 2), (3, 25), (31, 31)]:
        quadrant = tuple(canceller.sign(value) for value in codes[0])
        code = (quadrant[0] * code[0], quadrant[1] * code[1])
        assert np.allclose(fitted.at(code), true.at(code), rtol=1e-7)


def test_fit_replica_learns_only_the_half_axes_it_saw():
    fitted, _ = canceller.fit_replica(runs_at(channel(), [(16, 8), (8, 16), (12, 4)]))
    assert fitted.quadrants() == [(1, 1)]
    assert not fitted.knows((-3, 5))
    with pytest.raises(CodeError):
        fitted.at((-3, 5))


def test_fit_replica_needs_a_second_loading_and_enough_codes():
    true = channel()
    with pytest.raises(CodeError):
        canceller.fit_replica(runs_at(true, [(16, 8), (8, 16), (12, 12)]))
    with pytest.raises(CodeError):
        canceller.fit_replica(runs_at(true, [(16, 8), (8, 10)]))
    with pytest.raises(CodeError):
        canceller.fit_replica(runs_at(true, [(16, 8), (8, 4), (12, 6)]))


def test_fit_replica_reports_a_misfit():
    true = channel()
    runs = runs_at(true, [(16, 8), (8, 16), (12, 4), (4, 12)])
    runs[(4, 12)] = runs[(4, 12)] * 1.01
    _, misfit = canceller.fit_replica(runs)
    assert 1e-4 < misfit < 1e-2


def test_fit_replica_rejects_garbled_runs():
    true = channel()
    runs = runs_at(true, [(16, 8), (8, 16), (12, 4)])
    runs[(12, 4)] = np.array([1.0, float("nan")])
    with pytest.raises(CodeError):
        canceller.fit_replica(runs)


# SI by loading

def test_si_response_interpolates_and_extrapolates_by_loading():
    si = canceller.SiResponse({32: np.array([1.0, 1j]), 22: np.array([1.1, 1.1j])})
    assert np.allclose(si.at((-13, 14)), [1.05, 1.05j])
    assert np.allclose(si.at((12, 0)), [1.2, 1.2j])
    assert np.allclose(si.at((31, 11)), [0.9, 0.9j])


def test_si_response_at_one_loading_is_flat():
    si = canceller.SiResponse({32: np.array([1.0, 1j])})
    assert np.allclose(si.at((3, 1)), [1.0, 1j])
    with pytest.raises(CodeError):
        canceller.SiResponse().at((1, 1))


def test_si_response_takes_no_slope_from_close_loadings():
    si = canceller.SiResponse({32: np.array([1.0, 1j]), 31: np.array([0.995, 0.995j])})
    assert np.allclose(si.at((12, 11)), [0.995, 0.995j])
    assert np.allclose(si.at((16, 16)), [1.0, 1j])
    spread = canceller.SiResponse({32: np.array([1.0, 1j]), 26: np.array([0.97, 0.97j])})
    assert np.allclose(spread.at((10, 10)), [0.94, 0.94j])


# full-level correction

def test_correct_code_removes_a_model_error():
    true = channel()
    model = canceller.ReplicaResponse(u={1: true.u[1] * 1.04, -1: true.u[-1]},
                                      v={1: true.v[1] * 0.97, -1: true.v[-1]},
                                      droop=true.droop)
    si = si_for((20, 9), true)
    first, _ = canceller.choose_code(si, model)
    measured = si.at(first) + true.at(first)
    second, _ = canceller.correct_code(first, measured, si, model)
    assert canceller.depth_db(si.at(second), si.at(second) + true.at(second)) > \
        canceller.depth_db(si.at(first), measured) + 6


def test_correct_code_carries_the_compression_of_the_si():
    true = channel()
    si = si_for((-18, -1), true)
    # the SI at full level is 1% smaller than the low-level runs say
    full = canceller.SiResponse({load: value * 0.99 for load, value in si.loads.items()})
    first, _ = canceller.choose_code(si, true)
    second, _ = canceller.correct_code(first, full.at(first) + true.at(first), si, true)
    assert canceller.depth_db(si.at(second), full.at(second) + true.at(second)) >= \
        canceller.depth_db(si.at(first), full.at(first) + true.at(first))


# first-pass codes

@pytest.mark.parametrize("guess", [(22, 1), (-18, -1), (15, -16), (-3, 27), (0, 5), (31, 31)])
def test_replica_codes_span_the_quadrant_with_two_loadings(guess):
    codes = canceller.replica_codes(guess)
    assert len(codes) == 3
    first, second, third = codes
    assert canceller.loading(first) == canceller.loading(second)
    assert abs(canceller.loading(third) - canceller.loading(first)) == 8
    quadrant = (canceller.sign(guess[0]), canceller.sign(guess[1]))
    for a, b in codes:
        assert a * quadrant[0] >= 0 and b * quadrant[1] >= 0
    assert first[0] != 0 and second[1] != 0
    canceller.fit_replica(runs_at(channel(), codes))


# depth and codes

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_depth_takes_the_worse_output_in_either_order(order):
    reference = np.array([1.0, 1.0])
    residual = np.array([0.01, 0.1])[list(order)]
    assert canceller.depth_db(reference, residual) == pytest.approx(20.0)


@pytest.mark.parametrize("code", [(1.5, 2), (40, 0), (0, -32), "ab", (1,), (True, 2)])
def test_garbled_codes_are_rejected(code):
    with pytest.raises(CodeError):
        canceller.check_code(code)


def test_garbled_responses_are_rejected():
    replica = channel()
    with pytest.raises(CodeError):
        canceller.choose_code(np.array([1.0, float("nan")]), replica)
    with pytest.raises(CodeError):
        canceller.choose_code(np.array([1.0]), replica)


# simulator logs

def test_a_log_that_warns_of_a_missing_node_fails():
    text = (CASES / "nodeset_missing_node.log").read_text()
    with pytest.raises(cancel_bench.MeasureError):
        cancel_bench.check_log(text, "full_1")


def test_a_clean_log_passes():
    cancel_bench.check_log((CASES / "cancel_clean.log").read_text(), "full_1")
