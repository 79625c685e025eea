"""Canceller code choice"""

from dataclasses import dataclass, field
import itertools
import math

import numpy as np

CODE_LIMIT = 31
HALVES = (1, -1)
QUADRANTS = tuple(itertools.product(HALVES, HALVES))

# starting guess of k for the droop fit
DROOP_START = 0.0267
DROOP_ITERATIONS = 40

# loadings closer than this give the SI no slope
MIN_SLOPE_SPREAD = 6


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


def loading(code):
    a, b = check_code(code)
    return abs(a) + abs(b)


def sign(value):
    return -1 if value < 0 else 1


def _vector(value, name):
    vector = np.asarray(value, dtype=complex).reshape(-1)
    if vector.size != 2 or not np.all(np.isfinite(vector)):
        raise CodeError(f"{name} must hold two finite phasors (I and Q)")
    return vector


@dataclass
class ReplicaResponse:
    """Replica response R(a, b) = g(|a| + |b|) (|a| u_s(a) + |b| v_s(b)).

    u and v map a sign (+1 or -1) to the (I, Q) response per step of
    that half-axis of a and of b at full level; a half-axis that no run
    reached is absent.  The droop g(s) = 1 / (1 + k s) takes a complex k,
    because the VM node's held charge adds a term out of phase with the
    switch current.
    """

    u: dict
    v: dict
    droop: complex = DROOP_START

    def g(self, total):
        return 1.0 / (1.0 + self.droop * total)

    def knows(self, code):
        a, b = check_code(code)
        return (a == 0 or sign(a) in self.u) and (b == 0 or sign(b) in self.v)

    def quadrants(self):
        return [(sa, sb) for sa, sb in QUADRANTS if sa in self.u and sb in self.v]

    def at(self, code):
        a, b = check_code(code)
        if not self.knows((a, b)):
            raise CodeError(f"no replica response for the half-axes of code ({a}, {b})")
        total = np.zeros(2, dtype=complex)
        if a:
            total = total + abs(a) * self.u[sign(a)]
        if b:
            total = total + abs(b) * self.v[sign(b)]
        return self.g(abs(a) + abs(b)) * total


def _half_axes(codes):
    axes = []
    for a, b in codes:
        if a:
            axes.append(("u", sign(a)))
        if b:
            axes.append(("v", sign(b)))
    return sorted(set(axes))


def _design(codes, axes, droop):
    matrix = np.zeros((len(codes), len(axes)), dtype=complex)
    for row, (a, b) in enumerate(codes):
        g = 1.0 / (1.0 + droop * (abs(a) + abs(b)))
        for column, (axis, half) in enumerate(axes):
            value = a if axis == "u" else b
            if value and sign(value) == half:
                matrix[row, column] = g * abs(value)
    return matrix


def _projection(codes, axes, values, droop):
    """Least-squares half-axis responses at a given droop, and the misfit."""
    matrix = _design(codes, axes, droop)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution, (values - matrix @ solution).reshape(-1)


def fit_replica(runs, scale=1.0):
    """Fit the half-axis responses and the droop to replica-alone runs.

    runs maps a code to its measured (I, Q) phasors; scale takes the
    run's replica level to full level.  Every half-axis that the codes
    reach is solved, so the runs need one more code than they reach
    half-axes, and two loadings, for the droop.  Returns the response
    and the relative misfit of the runs.
    """
    codes = [check_code(code) for code in runs]
    values = np.array([_vector(runs[code], f"response at {code}") * scale for code in runs])
    axes = _half_axes(codes)
    if len(codes) < len(axes) + 1:
        raise CodeError(f"{len(codes)} replica runs cannot fit {len(axes)} half-axes and the droop")
    if len({abs(a) + abs(b) for a, b in codes}) < 2:
        raise CodeError("the replica runs share one loading, so the droop is unknown")
    if np.linalg.matrix_rank(_design(codes, axes, DROOP_START)) < len(axes):
        raise CodeError("the replica runs' codes do not span their half-axes")

    # Gauss-Newton on the real and imaginary parts of k, the rest by projection
    droop = complex(DROOP_START)
    for _ in range(DROOP_ITERATIONS):
        _, misfit = _projection(codes, axes, values, droop)
        step = 1e-6
        jacobian = np.column_stack([
            (_projection(codes, axes, values, droop + delta)[1] - misfit) / step
            for delta in (step, 1j * step)])
        real_jacobian = np.vstack([jacobian.real, jacobian.imag])
        real_misfit = np.concatenate([misfit.real, misfit.imag])
        change, *_ = np.linalg.lstsq(real_jacobian, -real_misfit, rcond=None)
        droop += complex(change[0], change[1])
        if abs(complex(change[0], change[1])) < 1e-9:
            break
    else:
        raise CodeError("the droop fit did not converge")
    if not np.isfinite(droop) or abs(droop) > 1.0:
        raise CodeError(f"the droop fit gave k = {droop:.4g}, outside any loading")

    solution, misfit = _projection(codes, axes, values, droop)
    response = ReplicaResponse(u={}, v={}, droop=droop)
    for (axis, half), row in zip(axes, solution):
        getattr(response, axis)[half] = row
    relative = float(np.linalg.norm(misfit) / np.linalg.norm(values))
    return response, relative


@dataclass
class SiResponse:
    """SI response (I, Q) at full level, by DAC loading abs(a) + abs(b)."""

    loads: dict = field(default_factory=dict)

    def at(self, code):
        return self.at_load(loading(code))

    def at_load(self, total):
        if not self.loads:
            raise CodeError("no SI response")
        points = sorted(self.loads)
        nearest = sorted(points, key=lambda point: (abs(point - total), point))
        # Codes of one loading differ by up to 0.5% in the SI that they pass,
        # so a slope from two close loadings would be mostly that spread.
        if len(points) == 1 or abs(nearest[1] - nearest[0]) < MIN_SLOPE_SPREAD:
            return _vector(self.loads[nearest[0]], "SI response")
        # straight line through the two nearest loadings, also outside them
        low, high = sorted(nearest[:2])
        share = (total - low) / (high - low)
        return (1 - share) * _vector(self.loads[low], "SI response") \
            + share * _vector(self.loads[high], "SI response")

    def shifted(self, code, seen):
        """The same loading slope through the SI seen at code."""
        offset = _vector(seen, "seen SI") - self.at(code)
        return SiResponse({load: _vector(value, "SI response") + offset
                           for load, value in self.loads.items()})


def as_si(value):
    if isinstance(value, SiResponse):
        return value
    return SiResponse({0: _vector(value, "SI response")})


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


def solve(si, replica, quadrant, iterations=30):
    """Real code magnitudes in one quadrant that cancel the SI best.

    Returns the magnitudes (x, y) kept at zero or above, and the
    unconstrained pair, whose negative part says that the SI wants the
    neighbouring quadrant.
    """
    si = as_si(si)
    sa, sb = quadrant
    basis = np.column_stack([replica.u[sa], replica.v[sb]])
    x = y = 0.0
    free = (0.0, 0.0)
    for _ in range(iterations):
        g = replica.g(x + y)
        target = si.at_load(x + y)
        real_basis = np.vstack([(g * basis).real, (g * basis).imag])
        real_target = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(real_basis, -real_target, rcond=None)
        free = (float(solution[0]), float(solution[1]))
        x, y = free
        if x < 0 or y < 0:
            # one axis only, the other held at zero
            column = 0 if x >= y else 1
            single, *_ = np.linalg.lstsq(real_basis[:, [column]], -real_target, rcond=None)
            value = max(0.0, float(single[0]))
            x, y = (value, 0.0) if column == 0 else (0.0, value)
    return (x, y), free


def choose_code(si, replica, reference=None, reach=2):
    """Integer code that the model predicts leaves the least residual.

    Every quadrant whose half-axes the replica knows is solved, and the
    rounded solution and its neighbours within reach are compared by
    the predicted depth of the worse output, against the reference SI
    (by default the SI itself) at each code's loading.
    """
    si = as_si(si)
    reference = si if reference is None else as_si(reference)
    best = None
    for quadrant in replica.quadrants():
        (x, y), _ = solve(si, replica, quadrant)
        centre = (quadrant[0] * round(x), quadrant[1] * round(y))
        for da, db in itertools.product(range(-reach, reach + 1), repeat=2):
            code = (centre[0] + da, centre[1] + db)
            if max(abs(code[0]), abs(code[1])) > CODE_LIMIT or not replica.knows(code):
                continue
            depth = depth_db(reference.at(code), si.at(code) + replica.at(code))
            if best is None or depth > best[1]:
                best = (code, depth)
    if best is None:
        raise CodeError("no code within +-31 on the known half-axes")
    return best


def correct_code(code, measured, si, replica, reach=1):
    """Second pass: re-estimate the SI from the full-level residual.

    The full-level run at code measured the SI plus the replica there,
    so removing the model's replica part leaves the SI as the channel
    sees it at full level.  The new code cancels that, with the SI's
    loading slope of the first pass.
    """
    code = check_code(code)
    si = as_si(si)
    seen = _vector(measured, "measured residual") - replica.at(code)
    return choose_code(si.shifted(code, seen), replica, reference=si, reach=reach)


def replica_codes(code, spread=0.25):
    """First-pass replica codes in the quadrant of code.

    Two codes of the same loading span both axes of the quadrant, and a
    third at a loading 8 lower (8 higher for a small code) gives the
    droop.
    """
    a, b = check_code(code)
    sa, sb = sign(a), sign(b)
    total = max(abs(a) + abs(b), 12)
    total = min(total, 2 * CODE_LIMIT - 4)
    codes = []
    for share in (1 - spread, spread):
        first = min(CODE_LIMIT, max(total - CODE_LIMIT, round(share * total)))
        codes.append((sa * first, sb * (total - first)))
    other = total - 8 if total >= 20 else total + 8
    ratio = abs(a) / (abs(a) + abs(b)) if abs(a) + abs(b) else 0.5
    first = min(CODE_LIMIT, max(other - CODE_LIMIT, round(ratio * other)))
    codes.append((sa * first, sb * (other - first)))
    return [check_code(item) for item in codes]
