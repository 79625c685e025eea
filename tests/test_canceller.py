"""Tests of the canceller code choice."""

import math

import numpy as np
import pytest

from delmix import canceller
from delmix.canceller import CodeError


def channel(rotation=0.4):
    """A replica response per code step on the I and Q outputs."""
    unit = 0.01 * np.exp(1j * rotation)
    # I and Q outputs see a single-sideband tone 90 degrees apart
    u = np.array([unit, -1j * unit])
    v = np.array([1j * unit, unit])
    return canceller.ReplicaResponse(u=u, v=v)


def si_for(code, replica):
    return -replica.at(code)


@pytest.mark.parametrize("code", [(-22, 1), (18, -18), (3, 27), (-15, -16), (31, 0)])
def test_choose_code_finds_the_cancelling_code(code):
    replica = channel()
    chosen, depth = canceller.choose_code(si_for(code, replica), replica)
    assert chosen == code
    assert depth == math.inf


def test_choose_code_sign_of_b_matters():
    replica = channel()
    chosen, _ = canceller.choose_code(si_for((18, -18), replica), replica)
    assert chosen != (18, 18)


def test_quantization_limit_of_a_rounded_code():
    replica = channel(rotation=0.0)
    replica.per_unit = 0.0
    # an SI whose ideal code is (15.5, 15.5), with no droop
    target = -(15.5 * replica.u + 15.5 * replica.v)
    _, depth = canceller.choose_code(target, replica)
    # rounding error of half a step on each axis of a 22-step vector
    assert depth == pytest.approx(20 * math.log10(math.hypot(15.5, 15.5) / math.hypot(0.5, 0.5)),
                                  abs=0.1)


def test_fit_replica_recovers_the_steps():
    true = channel(rotation=1.1)
    runs = {(16, 8): true.at((16, 8)) * 0.1, (8, 16): true.at((8, 16)) * 0.1}
    fitted = canceller.fit_replica(runs, scale=10.0)
    assert np.allclose(fitted.u, true.u) and np.allclose(fitted.v, true.v)


def test_fit_replica_needs_codes_on_both_axes():
    true = channel()
    with pytest.raises(CodeError):
        canceller.fit_replica({(16, 8): true.at((16, 8)), (8, 4): true.at((8, 4))})
    with pytest.raises(CodeError):
        canceller.fit_replica({(16, 8): true.at((16, 8))})


def test_correct_code_removes_a_model_error():
    true = channel()
    model = canceller.ReplicaResponse(u=true.u * 1.04, v=true.v * 0.97)
    si = si_for((-20, 9), true)
    first, _ = canceller.choose_code(si, model)
    measured = si + true.at(first)
    second, _ = canceller.correct_code(first, measured, si, model)
    assert canceller.depth_db(si, si + true.at(second)) > canceller.depth_db(si, measured)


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
        canceller.choose_code([1.0, float("nan")], replica)
    with pytest.raises(CodeError):
        canceller.choose_code([1.0], replica)


def test_secant_step_recovers_a_mispredicted_slope():
    true = channel()
    true.per_unit = 0.0
    # the block runs saw the b axis 28% weak
    model = canceller.ReplicaResponse(u=true.u, v=true.v / 1.28, per_unit=0.0)
    si = si_for((0, -16), true)
    first, _ = canceller.choose_code(si, model)
    second, _ = canceller.correct_code(first, si + true.at(first), si, model)
    runs = {first: si + true.at(first), second: si + true.at(second)}
    third, _ = canceller.secant_code(runs, si, model)
    assert third == (0, -16)


def test_secant_step_needs_two_codes():
    replica = channel()
    with pytest.raises(CodeError):
        canceller.secant_code({(1, 2): np.array([1.0, 1.0j])}, np.array([1.0, 1.0j]), replica)
    with pytest.raises(CodeError):
        canceller.secant_code({(1, 2): np.array([1.0, 1.0j]), (1, 2.0): np.array([1.0, 1.0j])},
                              np.array([1.0, 1.0j]), replica)
