"""Channel model"""

from dataclasses import dataclass, field
import itertools
import math
from pathlib import Path

import numpy as np

# Gain

DUTY = 0.25
SOURCE_OHM = 50.0
# baseband current of the I path per RF ampere: the fundamental of the
# difference of two opposite 25% pulse trains, halved by the product
MIXER_FUNDAMENTAL = 2 * math.sin(math.pi * DUTY) / math.pi
# share of one virtual ground's resistance that the mixer shows at rf
GAMMA = 2 / math.pi ** 2


@dataclass(frozen=True)
class Window:
    """Baseband equivalent of one switch of the mixer into its held node.

    conductance is the node's baseband conductance times R_s + R_sw,
    gain the fundamental's conversion over that of a current-mode switch,
    and folding the source noise over every harmonic against that at the
    fundamental, for the differential output.
    """
    conductance: float
    gain: float
    folding: float


def drained_window(x, duty=DUTY):
    """The switch into C_BB while the TIA drains the node at baseband.

    x = Ton / ((R_s + R_sw) C_BB).  The TIA holds the node's mean over a
    period at its virtual ground and draws a current that is constant over
    the period, so the node starts each on-time below its mean by what
    the drain took.  The drain current is then the source voltage over the
    on-time weighted by (1 + beta exp(-(Ton - t) / RC)), beta = Toff /
    (RC (1 - exp(-x))).  Times below are in units of RC, resistances in
    units of R_s + R_sw.
    """
    if not math.isfinite(x) or x < 0 or not 0 < duty < 0.5:
        raise ValueError(f"window out of range: x {x}, duty {duty}")
    theta = 2 * math.pi * duty
    current = duty * (np.exp(1j * theta) - 1) / (1j * theta)
    if x == 0:
        return Window(duty, 1.0, float(duty / (4 * abs(current) ** 2)))
    period = x / duty
    on, off = x, period - x
    charged = -math.expm1(-x)
    remaining = 1 - charged

    # periodic state with the node's mean at the virtual ground
    lead = charged + off
    quadratic = lead * lead / charged + on - charged - off * off / 2
    beta = off / charged

    # weight of the source over the on-time: its fundamental and its power
    fundamental = (on / quadratic) * ((np.exp(1j * theta) - 1) / (1j * theta)
                                      + beta * (np.exp(1j * theta) - remaining) / (x + 1j * theta))
    power = (on + 2 * off + off * off * (1 + remaining) / (2 * charged)) / quadratic ** 2
    return Window(period / quadratic, float(abs(fundamental / current)),
                  float(period * power / (4 * abs(fundamental) ** 2)))


def window_gain(x, duty=DUTY):
    """Fundamental of the drained window over that of a current-mode switch."""
    return drained_window(x, duty).gain


def sampling_x(lo_hz, r_switch, c_node, r_source=SOURCE_OHM, duty=DUTY):
    return duty / lo_hz / ((r_source + r_switch) * c_node)


def rf_current(r_switch, r_virtual, r_source=SOURCE_OHM):
    """RF current per volt of source EMF, I_RF = V_s / (R_s + R_sw + gamma R_B)."""
    return 1.0 / (r_source + r_switch + GAMMA * r_virtual)


def conversion_gain_db(r_switch, r_feedback, r_virtual, x, r_source=SOURCE_OHM):
    """Differential I output over the available voltage V_s / 2.

    0.45 I_RF flows into 2 R_F, and the window of C_BB scales it.
    """
    for name, value in (("R_sw", r_switch), ("R_F", r_feedback), ("R_B", r_virtual)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive resistance, got {value}")
    current = rf_current(r_switch, r_virtual, r_source)
    return 20 * math.log10(MIXER_FUNDAMENTAL * 2 * r_feedback * current * window_gain(x))


# Noise

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
FLOOR_BANDWIDTH = 5e6


def thermal_floor_dbm(nf_db, bandwidth=FLOOR_BANDWIDTH):
    """kTB F, input-referred, in dBm."""
    if not math.isfinite(nf_db) or nf_db < 0:
        raise ValueError(f"noise figure {nf_db} dB is not a noise figure")
    if bandwidth <= 0:
        raise ValueError("the bandwidth must be positive")
    return 10 * math.log10(BOLTZMANN * REFERENCE_KELVIN * bandwidth / 1e-3) + nf_db


# LO phase noise

# Lower edge of the phase-noise band.  The -38 dBc falls at 20 dB per decade,
# so most of it sits near this edge, where an SI delay decorrelates almost
# nothing, and the edge alone decides the floor of a delayed SI.  300 Hz
# reproduces the shared-clock, 115 ns row of the co-integrated transmitter
# and shared-LO phase-noise paper (Section III, Table III).
PHASE_NOISE_LOW_HZ = 300.0
PHASE_NOISE_DBC = -38.0
# points of the offset grid, log-spaced, for the delayed share
PHASE_NOISE_POINTS = 20001

SI_DBM = -18.0
LONG_DELAY = 115e-9


@dataclass(frozen=True)
class PhaseNoise:
    """An LO phase noise L(f) = A / f^2 from low_hz to high_hz."""

    integrated_dbc: float = PHASE_NOISE_DBC
    high_hz: float = FLOOR_BANDWIDTH
    low_hz: float = PHASE_NOISE_LOW_HZ

    def __post_init__(self):
        if not 0 < self.low_hz < self.high_hz:
            raise ValueError(f"phase-noise band {self.low_hz:g} to {self.high_hz:g} Hz is empty")

    @property
    def level(self):
        """A, so that L(f) integrates to integrated_dbc over the band."""
        power = 10 ** (self.integrated_dbc / 10)
        return power / (1 / self.low_hz - 1 / self.high_hz)

    def density(self, offset):
        offset = np.asarray(offset, dtype=float)
        inside = (offset >= self.low_hz) & (offset <= self.high_hz)
        return np.where(inside, self.level / np.maximum(offset, self.low_hz) ** 2, 0.0)

    def integrated(self, low=None, high=None):
        """Phase noise over [low, high] within the band, as a power ratio."""
        low = self.low_hz if low is None else max(low, self.low_hz)
        high = self.high_hz if high is None else min(high, self.high_hz)
        if high <= low:
            return 0.0
        return self.level * (1 / low - 1 / high)

    def kept(self, delay, shared=True):
        """Share of the carrier that the downconverted SI keeps as phase noise.

        With one LO the SI delayed by tau keeps 4 sin^2(pi f tau) of the
        phase noise at offset f, and the replica, which passes the same
        LO, keeps none.  Separate LOs keep all of it.
        """
        if not shared:
            return self.integrated()
        if delay < 0 or not math.isfinite(delay):
            raise ValueError(f"SI delay {delay} s is not a delay")
        if delay == 0:
            return 0.0
        offset = np.geomspace(self.low_hz, self.high_hz, PHASE_NOISE_POINTS)
        decorrelated = 4 * np.sin(math.pi * offset * delay) ** 2
        return float(np.trapezoid(decorrelated * self.density(offset), offset))


def add_dbm(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def floor_dbm(thermal_dbm, delay, si_dbm=SI_DBM, shared=True, noise=PhaseNoise()):
    """Thermal floor plus the phase noise that the SI keeps, residual tone excluded.

    The canceller removes the SI's tone but none of its phase noise, so
    the kept share applies to the whole SI, whatever the depth.
    """
    kept = noise.kept(delay, shared)
    if kept == 0:
        return thermal_dbm
    return add_dbm(thermal_dbm, si_dbm + 10 * math.log10(kept))


@dataclass(frozen=True)
class Floor:
    short_dbm: float
    long_dbm: float

    @property
    def worst_dbm(self):
        return max(self.short_dbm, self.long_dbm)


def channel_floor(nf_db, si_dbm=SI_DBM, bandwidth=FLOOR_BANDWIDTH):
    """The floor in the bandwidth for a short SI path and for a 115 ns one."""
    thermal = thermal_floor_dbm(nf_db, bandwidth)
    noise = PhaseNoise(high_hz=bandwidth)
    return Floor(short_dbm=floor_dbm(thermal, 0.0, si_dbm, noise=noise),
                 long_dbm=floor_dbm(thermal, LONG_DELAY, si_dbm, noise=noise))


# Code quantization

# largest error of a rounded complex code, half a step on each axis
ROUNDING_ERROR = math.sqrt(0.5)


def quantization_limit_db(magnitude):
    """Depth of a rounded complex code of this magnitude at the worst SI phase."""
    if not math.isfinite(magnitude) or magnitude <= ROUNDING_ERROR:
        raise ValueError(f"code magnitude {magnitude} leaves no depth to round")
    return 20 * math.log10(magnitude / ROUNDING_ERROR)


def rounding_depth_db(ideal):
    """Depth of the nearest integer code to an ideal complex code a + jb."""
    ideal = complex(ideal)
    rounded = complex(round(ideal.real), round(ideal.imag))
    error = abs(ideal - rounded)
    if error == 0:
        return math.inf
    return 20 * math.log10(abs(ideal) / error)


# Distortion

def compression(low, full, scale):
    """Complex gain of a full-level response over a low-level one.

    low and full are the (I, Q) phasors of one code at two levels and
    scale the ratio of the levels.  The two outputs are averaged,
    weighted by their size.
    """
    low = _vector(low, "low-level response") * scale
    full = _vector(full, "full-level response")
    if np.any(low == 0):
        raise CodeError("the low-level response is zero on one output")
    return complex(np.vdot(low, full) / np.vdot(low, low))


def full_level_compression(gain, below_db):
    """Full-level gain from the gain between full level and below_db under it.

    A third-order compression grows with the square of the amplitude, so
    the lower level keeps 10^(-below_db / 10) of it.
    """
    if below_db <= 0:
        raise ValueError(f"the lower level must lie below full level, got {below_db} dB")
    return 1 + (complex(gain) - 1) / (1 - 10 ** (-below_db / 10))


def compression_db(gain):
    return 20 * math.log10(abs(gain))


# Codes and the canceller's choice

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


def code_table(codes, i_entries, q_entries):
    """Replica runs {code: (I, Q)} from a column of codes and one per output."""
    codes, i_entries, q_entries = list(codes), list(i_entries), list(q_entries)
    if not codes:
        raise CodeError("code table: no codes")
    if len(i_entries) != len(q_entries):
        raise CodeError(f"code table: unequal I and Q entries, {len(i_entries)} I "
                        f"and {len(q_entries)} Q")
    if len(i_entries) != len(codes):
        raise CodeError(f"code table: wrong length, {len(codes)} codes and "
                        f"{len(i_entries)} entries of I and Q")
    table = {}
    for row, (code, i_entry, q_entry) in enumerate(zip(codes, i_entries, q_entries), 1):
        try:
            code = check_code(code)
        except CodeError as error:
            raise CodeError(f"code table row {row}: {error}") from error
        values = []
        for name, entry in (("I", i_entry), ("Q", q_entry)):
            if isinstance(entry, (bool, str, bytes)):
                raise CodeError(f"code table row {row}: {name} entry {entry!r} is not a number")
            try:
                value = complex(entry)
            except (TypeError, ValueError) as error:
                raise CodeError(
                    f"code table row {row}: {name} entry {entry!r} is not a number") from error
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise CodeError(f"code table row {row}: {name} entry {entry!r} is not finite")
            values.append(value)
        if code in table:
            raise CodeError(f"code table row {row}: code {code} appears twice")
        table[code] = np.array(values)
    return table


def read_code_table(path):
    """Replica runs from a text table of lines 'a b I Q', I and Q complex."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CodeError(f"{path}: {error}") from error
    codes, i_entries, q_entries = [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) < 3 or len(fields) > 4:
            raise CodeError(f"{path} line {number}: wrong length, {len(fields)} fields "
                            "where a, b, I and Q belong")
        try:
            codes.append(tuple(_integer(field) for field in fields[:2]))
            i_entries.append(complex(fields[2]))
            if len(fields) == 4:
                q_entries.append(complex(fields[3]))
        except ValueError as error:
            raise CodeError(f"{path} line {number}: not a number, {error}") from error
    try:
        return code_table(codes, i_entries, q_entries)
    except CodeError as error:
        raise CodeError(f"{path}: {error}") from error


def write_code_table(path, table):
    lines = [f"{a} {b} {complex(i)!r} {complex(q)!r}".replace("(", "").replace(")", "")
             for (a, b), (i, q) in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _integer(text):
    value = float(text)
    if value != int(value):
        raise ValueError(f"{text!r} is not a whole code")
    return int(value)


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

    def scaled(self, gain):
        """The same response with every half-axis multiplied by gain."""
        return ReplicaResponse(u={half: gain * value for half, value in self.u.items()},
                               v={half: gain * value for half, value in self.v.items()},
                               droop=self.droop)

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


def fit_replica(runs, scale=1.0, droop=None):
    """Fit the half-axis responses and the droop to replica-alone runs.

    runs maps a code to its measured (I, Q) phasors; scale takes the
    run's replica level to full level.  Every half-axis that the codes
    reach is solved.  With droop None the droop is fitted too, so the runs
    need one more code than they reach half-axes, and two loadings; a
    given droop is held, and the runs need only as many codes as
    half-axes.  Returns the response and the relative misfit of the runs.
    """
    codes = [check_code(code) for code in runs]
    values = np.array([_vector(runs[code], f"response at {code}") * scale for code in runs])
    axes = _half_axes(codes)
    if droop is not None:
        droop = complex(droop)
        if not np.isfinite(droop) or abs(droop) > 1.0:
            raise CodeError(f"a held droop of k = {droop:.4g} is outside any loading")
        if np.linalg.matrix_rank(_design(codes, axes, droop)) < len(axes):
            raise CodeError("the replica runs' codes do not span their half-axes")
        return _response(codes, axes, values, droop)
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
    return _response(codes, axes, values, droop)


def _response(codes, axes, values, droop):
    """The half-axis responses at a droop, and the runs' relative misfit."""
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

    Two codes of the loading of code span both axes of the quadrant.
    """
    a, b = check_code(code)
    sa, sb = sign(a), sign(b)
    total = max(abs(a) + abs(b), 12)
    total = min(total, 2 * CODE_LIMIT - 4)
    codes = []
    for share in (1 - spread, spread):
        first = min(CODE_LIMIT, max(total - CODE_LIMIT, round(share * total)))
        codes.append((sa * first, sb * (total - first)))
    return [check_code(item) for item in codes]
