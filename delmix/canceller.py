"""Canceller code choice from block simulations.

The channel's baseband response to the SI and to the replica is kept
as one complex phasor per output (I and Q).  With code (a, b) the
replica adds

    R(a, b) = g(|a| + |b|) (a u + b v)

where u and v are the responses per code step along each axis and
g(s) = 1 / (1 + k s) is the droop of the VM node voltage when s unit
resistors load it through the replica source and a VM switch.
"""

from dataclasses import dataclass
import itertools
import math

import numpy as np

CODE_LIMIT = 31

# 1/weight grows by this share of its unloaded value per unit resistor on a
# VM node; fitted to VM block runs at tt (replica alone, abs(a) + abs(b)
# from 24 to 62), where the node's held charge makes the replica's source
# look like about 110 ohm rather than the 62 ohm of source and switch
DROOP_PER_UNIT = 0.0267


class CodeError(ValueError):
    """A code or response table that the model cannot use."""


def check_code(code):
    """Return a valid (a, b) code as a tuple of ints."""
    try:
        a, b = code
    except (TypeError, ValueError) as error:
        raise CodeError(f"a code is a pair (a, b), got {code!r}") from error
    for value in (a, b):
        if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.integer)) \
                or int(value) != value:
            raise CodeError(f"code values are integers, got {code!r}")
        if abs(value) > CODE_LIMIT:
            raise CodeError(f"code {code!r} exceeds +-{CODE_LIMIT}")
    return int(a), int(b)


def droop(code, per_unit=DROOP_PER_UNIT):
    """Weight of the replica at code, against an unloaded VM node."""
    a, b = check_code(code)
    return 1.0 / (1.0 + per_unit * (abs(a) + abs(b)))


def _vector(value, name):
    vector = np.asarray(value, dtype=complex).reshape(-1)
    if vector.size != 2 or not np.all(np.isfinite(vector)):
        raise CodeError(f"{name} must hold two finite phasors (I and Q)")
    return vector


@dataclass
class ReplicaResponse:
    """Per-step replica responses u and v at droop 1, full level."""

    u: np.ndarray
    v: np.ndarray
    per_unit: float = DROOP_PER_UNIT

    def at(self, code):
        a, b = check_code(code)
        return droop((a, b), self.per_unit) * (a * self.u + b * self.v)


def fit_replica(runs, scale=1.0, per_unit=DROOP_PER_UNIT):
    """Solve u and v from replica-alone runs at two or more codes.

    runs maps a code to its measured (I, Q) phasors; scale takes the
    run's replica level to full level.
    """
    if len(runs) < 2:
        raise CodeError("the replica fit needs runs at two codes at least")
    rows = []
    values = []
    for code, response in runs.items():
        a, b = check_code(code)
        g = droop((a, b), per_unit)
        rows.append([g * a, g * b])
        values.append(_vector(response, f"response at {code}") * scale)
    matrix = np.array(rows, dtype=float)
    if np.linalg.matrix_rank(matrix) < 2:
        raise CodeError("the replica runs' codes do not span both axes")
    solution, *_ = np.linalg.lstsq(matrix.astype(complex), np.array(values), rcond=None)
    return ReplicaResponse(u=solution[0], v=solution[1], per_unit=per_unit)


def _solve_continuous(target, replica, start=(0.0, 0.0)):
    """Real (a, b) minimising |target + droop (a u + b v)|, droop iterated."""
    basis = np.column_stack([replica.u, replica.v])
    real_basis = np.vstack([basis.real, basis.imag])
    real_target = np.concatenate([target.real, target.imag])
    a, b = start
    for _ in range(20):
        g = 1.0 / (1.0 + replica.per_unit * (abs(a) + abs(b)))
        solution, *_ = np.linalg.lstsq(g * real_basis, -real_target, rcond=None)
        a, b = float(solution[0]), float(solution[1])
    return a, b


def residual(target, replica, code):
    return _vector(target, "target") + replica.at(code)


def depth_db(reference, remainder):
    """Cancellation of the worse output, in dB, against the SI alone."""
    reference = _vector(reference, "reference")
    remainder = _vector(remainder, "residual")
    depths = []
    for si, left in zip(reference, remainder):
        if abs(si) == 0:
            raise CodeError("the SI response is zero on one output")
        if abs(left) == 0:
            return math.inf
        depths.append(20 * math.log10(abs(si) / abs(left)))
    return min(depths)


def choose_code(target, replica, reference=None, reach=2):
    """Integer code that the model predicts leaves the least residual.

    The rounded solution and its neighbours within reach are compared
    by the predicted depth of the worse output.
    """
    target = _vector(target, "target")
    reference = target if reference is None else _vector(reference, "reference")
    a, b = _solve_continuous(target, replica)
    best = None
    for da, db in itertools.product(range(-reach, reach + 1), repeat=2):
        code = (round(a) + da, round(b) + db)
        if max(abs(code[0]), abs(code[1])) > CODE_LIMIT:
            continue
        depth = depth_db(reference, residual(target, replica, code))
        if best is None or depth > best[1]:
            best = (code, depth)
    if best is None:
        raise CodeError(f"the SI needs a code beyond +-{CODE_LIMIT}: ({a:.1f}, {b:.1f})")
    return best


def correct_code(code, measured, reference, replica, reach=1):
    """Second pass: re-estimate the SI from the full-level residual.

    The full-level run at code measured the SI plus the replica at that
    code, so removing the model's replica part leaves the SI as the
    channel sees it at full level.  The new code cancels that.
    """
    code = check_code(code)
    seen = _vector(measured, "measured residual") - replica.at(code)
    return choose_code(seen, replica, reference=reference, reach=reach)


def secant_code(runs, reference, replica, reach=1):
    """Code from two or more full-level runs, past the model's slope.

    runs maps measured codes to their residuals.  The model's per-step
    responses are corrected by a Broyden update along the step between the
    last two codes, so a slope that the block runs mispredicted is taken
    from the transistors themselves.
    """
    if len(runs) < 2:
        raise CodeError("the secant step needs two full-level runs")
    (first, first_residual), (last, last_residual) = list(runs.items())[-2:]
    first, last = check_code(first), check_code(last)
    step = np.array(last, dtype=float) - np.array(first, dtype=float)
    if not step.any():
        raise CodeError("the last two runs share one code")
    change = _vector(last_residual, "residual") - _vector(first_residual, "residual")
    slope = np.column_stack([replica.u, replica.v]) * droop(last, replica.per_unit)
    slope = slope + np.outer(change - slope @ step, step) / (step @ step)
    local = ReplicaResponse(u=slope[:, 0], v=slope[:, 1], per_unit=0.0)
    # the SI as the last run saw it, under the corrected slope
    seen = _vector(last_residual, "residual") - local.at(last)
    return choose_code(seen, local, reference=reference, reach=reach)
