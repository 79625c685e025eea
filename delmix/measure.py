"""Waveform and small-signal measurements."""

import math
import warnings

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from its input."""


def _load(path, width, rows=2):
    """Load a numeric table of the given number of columns."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < rows or data.shape[1] != width:
        raise MeasureError(
            f"{path}: expected {width} columns and {rows} rows at least, "
            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def read_columns(path, columns):
    """Read an ngspice wrdata file into a dict of arrays.

    wrdata writes a scale column before every vector, so a file of n
    vectors has 2n columns.  The names are given by the caller in the
    order of the wrdata command.
    """
    data = _load(path, 2 * len(columns))
    table = {"scale": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def read_complex_columns(path, columns):
    """Read a wrdata file of complex AC vectors (scale, real, imag each)."""
    data = _load(path, 3 * len(columns))
    table = {"frequency": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return table


def _window(time, value, start, stop):
    """Samples in [start, stop] with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the record "
            f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.interp(window_time, time, value)
    return window_time, window_value


def average(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    window_time, window_value = _window(time, value, start, stop)
    return np.trapezoid(window_value, window_time) / (stop - start)


def phasor(time, value, frequency, start, periods):
    """Complex amplitude of the tone at frequency over whole periods.

    Returns X with value(t) ~ Re(X exp(j 2 pi f t)), taken from start
    over an integer number of periods, so a DC offset drops out.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError("phasor needs a whole number of periods")
    stop = start + periods / frequency
    window_time, window_value = _window(time, value, start, stop)
    kernel = np.exp(-2j * math.pi * frequency * window_time)
    return 2 * np.trapezoid(window_value * kernel, window_time) / (stop - start)


def _tone_orders(frequency, harmonics):
    """The orders 1 and the harmonics of a tone fit, checked."""
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    orders = [1] + [int(order) for order in harmonics]
    if any(order < 2 for order in orders[1:]) or len(set(orders)) != len(orders):
        raise MeasureError(f"harmonic orders must be distinct integers above 1, got {harmonics!r}")
    return orders


def _golden_log(error, low, high, steps):
    """Time constant that minimises error(log tau) between two log bounds."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def tone_fit(time, value, frequency, start, stop, harmonics=()):
    """Complex amplitude of the tone at frequency from a part of a period.

    Fits value(t) ~ c + Re(X exp(j 2 pi f t)) over [start, stop] in the
    least-squares sense, integrated over time so that the dense time
    points near the LO edges carry no extra weight.  Each harmonic order
    in harmonics gets a term of its own, so that a distorted tone does not
    leak into X over a window of part of its period.  Returns X.
    """
    orders = _tone_orders(frequency, harmonics)
    window_time, window_value = _window(time, value, start, stop)

    # project the interpolated waveform on an even 1 ps grid, because a
    # trapezoid over the sparse steps between LO edges misweights the ripple
    grid = np.linspace(start, stop, max(2001, int(round((stop - start) / 1e-12)) + 1))
    window_value = np.interp(grid, window_time, window_value)
    window_time = grid
    rows = [np.ones_like(window_time)]
    for order in orders:
        angle = 2 * math.pi * order * frequency * window_time
        rows += [np.cos(angle), -np.sin(angle)]
    basis = np.vstack(rows)
    gram = np.trapezoid(basis[:, None, :] * basis[None, :, :], window_time, axis=2)
    projection = np.trapezoid(basis * window_value, window_time, axis=1)
    # a window of well under a tenth of a period cannot tell the tone from the offset
    if np.linalg.cond(gram) > 1e8:
        raise MeasureError(f"window {start:g} to {stop:g} s too short for a tone at {frequency:g} Hz")
    solution = np.linalg.solve(gram, projection)
    return complex(solution[1], solution[2])



# time constants that a settling tone fit searches, and its grid
SETTLING_TAU_RANGE = (2e-9, 200e-9)
SETTLING_GRID = 41
# a fit whose basis is this ill-conditioned cannot tell its terms apart
SETTLING_CONDITION = 1e3


def _period_basis(starts, stops, frequency, orders, taus, origin):
    """Each term of the settling tone model, averaged over each period."""
    width = stops - starts
    columns = [np.ones_like(starts)]
    for order in orders:
        omega = 2 * math.pi * order * frequency
        # means of cos(omega t) and -sin(omega t)
        columns.append((np.sin(omega * stops) - np.sin(omega * starts)) / (omega * width))
        columns.append((np.cos(omega * stops) - np.cos(omega * starts)) / (omega * width))
    for tau in taus:
        columns.append(tau * (np.exp(-(starts - origin) / tau)
                              - np.exp(-(stops - origin) / tau)) / width)
    return np.column_stack(columns)


def settling_tone_fit(time, value, frequency, start, stop, period, harmonics=(), decays=1):
    """Complex amplitude of a tone whose record is still settling.

    The waveform is averaged over each whole period (the LO period) from
    start to stop, so the LO ripple drops out, and the period means are
    fitted with c + sum_k Re(X_k exp(j 2 pi k f t)) + sum_i d_i
    exp(-(t - start) / tau_i), every term averaged over the same periods.
    k runs over 1 and the harmonic orders.  The decays' time constants are
    searched on a log grid and refined one at a time.  Returns X_1, the
    time constants and the rms misfit of the period means.
    """
    orders = _tone_orders(frequency, harmonics)
    if decays not in (0, 1, 2):
        raise MeasureError(f"a settling fit takes 0, 1 or 2 decays, got {decays!r}")
    centres, means = period_means(time, value, start, stop, period)
    if not np.all(np.isfinite(means)):
        raise MeasureError("the record holds non-finite values")
    starts, stops = centres - period / 2, centres + period / 2
    terms = 1 + 2 * len(orders) + decays
    if len(means) < terms + 2:
        raise MeasureError(f"{len(means)} periods cannot fit {terms} terms")

    def solve(taus):
        basis = _period_basis(starts, stops, frequency, orders, taus, start)
        solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return solution, float(np.sum((basis @ solution - means) ** 2)), basis

    taus = []
    if decays:
        grid = np.geomspace(*SETTLING_TAU_RANGE, SETTLING_GRID)
        if decays == 1:
            candidates = [(tau,) for tau in grid]
        else:
            candidates = [(fast, slow) for fast in grid for slow in grid if slow > 1.3 * fast]
        taus = list(min(candidates, key=lambda pair: solve(pair)[1]))
        # refine each log time constant in turn
        step = math.log(grid[1] / grid[0])
        for _ in range(3):
            for index in range(len(taus)):
                def error(logarithm):
                    trial = list(taus)
                    trial[index] = math.exp(logarithm)
                    return solve(trial)[1]
                centre = math.log(taus[index])
                taus[index] = _golden_log(error, centre - step, centre + step, 30)
    solution, residual, basis = solve(taus)
    # the condition of the basis with its columns scaled to unit length
    scaled = basis / np.linalg.norm(basis, axis=0)
    if np.linalg.cond(scaled) > SETTLING_CONDITION:
        raise MeasureError(f"window {start:g} to {stop:g} s too short to tell the tone "
                           f"at {frequency:g} Hz from its offset and settling")
    return complex(solution[1], solution[2]), tuple(taus), math.sqrt(residual / len(means))


# outputs whose common mode strays further from vcm are not in the running state
COMMON_MODE_LIMIT = 0.05


def check_common_mode(table, pairs, start, stop, limit=COMMON_MODE_LIMIT):
    """Fail a record whose output pairs leave vcm at any sample of [start, stop].

    Returns the average of vcm over the window.
    """
    missing = [name for name in ["scale", "vcm"] + [f"{pair}_{side}" for pair in pairs
                                                    for side in ("p", "n")] if name not in table]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    time = table["scale"]
    _, reference = _window(time, table["vcm"], start, stop)
    for pair in pairs:
        _, level = _window(time, (table[f"{pair}_p"] + table[f"{pair}_n"]) / 2, start, stop)
        error = level - reference
        worst = int(np.argmax(np.abs(error)))
        if abs(error[worst]) > limit:
            raise MeasureError(f"{pair} common mode {level[worst]:.3f} V against vcm "
                               f"{reference[worst]:.3f} V within {start:g} to {stop:g} s")
    return average(time, table["vcm"], start, stop)


def four_phase_gain_db(levels, amplitude):
    """Gain from output levels at tone phases 0, 90, 180 and 270 degrees.

    The level at phase p is G A cos(p - theta) + offset, so the
    differences of opposite phases remove the offset, and their vector
    sum removes the unknown delay theta.
    """
    try:
        d0, d90, d180, d270 = (float(levels[key]) for key in (0, 90, 180, 270))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"four phase levels are incomplete: {error}") from error
    if amplitude <= 0:
        raise MeasureError("the available amplitude must be positive")
    magnitude = abs(complex(d0 - d180, d90 - d270)) / (2 * amplitude)
    if magnitude <= 0:
        raise MeasureError("no response at any phase")
    return 20 * math.log10(magnitude)


def settle_time(time, value, final, tolerance, reference):
    """Time from reference until value stays within tolerance of final.

    tolerance is relative to |final|.  Returns math.inf when the value
    is outside the band at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays")
    if final == 0 or not math.isfinite(final):
        raise MeasureError("the final value must be finite and non-zero")
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0:
        return max(0.0, time[0] - reference)
    last = outside[-1]
    if last == time.size - 1:
        return math.inf
    # interpolate the last crossing into the band
    t0, t1 = time[last], time[last + 1]
    e0 = abs(value[last] - final) - band
    e1 = abs(value[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(0.0, crossing - reference)


def loop_gain(voltage_run, current_run):
    """Loop gain from the two probe runs of a double injection.

    voltage_run: (v_out, v_fb) with the probe's voltage source driven.
    current_run: i, the probe current from out to fb with the current
    source (unit amplitude, into out) driven.
    """
    v_out, v_fb = (np.asarray(item, dtype=complex) for item in voltage_run)
    current = np.asarray(current_run, dtype=complex)
    if np.any(v_fb == 0) or np.any(current == 0):
        raise MeasureError("a probe run gave a zero reading")
    voltage_gain = -v_out / v_fb
    current_gain = (1 - current) / current
    return (voltage_gain * current_gain - 1) / (2 + voltage_gain + current_gain)


def phase_margin(frequency, gain):
    """Least phase margin over the unity-gain crossings of a loop gain.

    The loop gain is positive and real at low frequency for negative
    feedback.  A loop with no crossing returns 0, a failing value.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("frequency and gain must be equal 1-D arrays")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain has non-finite points")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # phase wraps by whole turns, keep its low-frequency value near zero
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    margins = []
    for index in range(frequency.size - 1):
        m0, m1 = magnitude_db[index], magnitude_db[index + 1]
        if m0 >= 0 > m1:
            share = m0 / (m0 - m1)
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180 + math.degrees(crossing_phase))
    if not margins:
        return 0.0
    return min(margins)


def same_draw(values, relative=1e-4):
    """Check that readings from runs of one mismatch sample agree."""
    values = [float(item) for item in values]
    if len(values) < 2:
        raise MeasureError("the same-draw check needs at least two runs")
    reference = values[0]
    if reference == 0:
        raise MeasureError("the same-draw reading is zero")
    worst = max(abs(item - reference) / abs(reference) for item in values)
    if worst > relative:
        raise MeasureError(
            f"runs disagree by {worst:.2e} (limit {relative:.0e}): "
            "not one mismatch draw")
    return worst


def period_means(time, value, start, stop, period):
    """Mean of a waveform over each whole period from start to stop.

    The periods are counted back from stop.  Returns their centre times
    and means, oldest first.
    """
    if period <= 0:
        raise MeasureError("the period must be positive")
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole period of {period:g} s in {start:g} to {stop:g} s")
    ends = stop - period * np.arange(count - 1, -1, -1)
    means = np.array([average(time, value, end - period, end) for end in ends])
    return ends - period / 2, means


# settling time constants that a tail fit may find
TAIL_TAU_RANGE = (0.5e-9, 200e-9)
# a segment whose period means spread less than this has no tail to fit
TAIL_SETTLED = 1e-6


def tail_fit(segments):
    """Settled levels of step responses that share one time constant.

    Each segment is (step time, centre times, period means), modelled as
    level + b exp(-(t - step) / tau) with one tau for every segment.
    Returns the levels, tau (0 when every segment is already flat) and
    the rms residual of the fit.
    """
    if not segments:
        raise MeasureError("no segments to fit")
    for _, centres, means in segments:
        if len(centres) < 3 or len(centres) != len(means):
            raise MeasureError("a tail fit needs three period means a segment at least")
    if all(np.ptp(means) < TAIL_SETTLED for _, _, means in segments):
        return np.array([np.mean(means) for _, _, means in segments]), 0.0, 0.0

    def solve(tau):
        levels, residual = [], 0.0
        for step, centres, means in segments:
            basis = np.column_stack([np.ones_like(centres), np.exp(-(centres - step) / tau)])
            coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
            levels.append(coefficients[0])
            residual += float(np.sum((basis @ coefficients - means) ** 2))
        return levels, residual

    # search tau on a log grid, then refine by golden section
    low, high = TAIL_TAU_RANGE
    grid = np.geomspace(low, high, 81)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"no settling time constant within {low:g} to {high:g} s")
    tau = _golden_log(lambda logarithm: solve(math.exp(logarithm))[1],
                      math.log(grid[best - 1]), math.log(grid[best + 1]), 40)
    levels, residual = solve(tau)
    count = sum(len(centres) for _, centres, _ in segments)
    return np.array(levels), tau, math.sqrt(residual / count)


def flicker_corner(frequency, factor, low, high):
    """Flicker corner of a spot noise factor.

    The white value is the least factor in [low, high].  The corner is
    where the factor, followed down from that point, reaches twice the
    white value, interpolated in log frequency and log factor.
    """
    frequency = np.asarray(frequency, dtype=float)
    factor = np.asarray(factor, dtype=float)
    if frequency.shape != factor.shape or frequency.size < 3:
        raise MeasureError("a flicker corner needs a spectrum of three points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(factor))):
        raise MeasureError("non-finite spot noise")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(factor <= 0):
        raise MeasureError("the spectrum needs rising positive frequencies and factors")
    band = np.flatnonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))
    if band.size == 0 or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"cover the band {low:g} to {high:g} Hz")
    quietest = band[np.argmin(factor[band])]
    target = 2 * factor[quietest]

    # walk down from the quietest point
    for index in range(quietest, 0, -1):
        if factor[index - 1] >= target:
            upper, lower = index, index - 1
            share = (math.log(target / factor[upper])
                     / math.log(factor[lower] / factor[upper]))
            logarithm = (math.log(frequency[upper])
                         + share * (math.log(frequency[lower]) - math.log(frequency[upper])))
            return math.exp(logarithm)
    raise MeasureError(f"the spot noise does not double below {frequency[quietest]:g} Hz "
                       f"down to {frequency[0]:g} Hz")


def input_impedance(time, source, middle, pin, resistance, frequency, start, periods):
    """Impedance at a pin fed from a source through a series resistance.

    The current is the drop across the resistance, (source - middle) /
    resistance, into the pin, and the impedance is the pin's voltage
    over that current at the fundamental, over whole periods from start.
    """
    if resistance <= 0:
        raise MeasureError(f"series resistance {resistance:g} ohm")
    current = phasor(time, (np.asarray(source) - np.asarray(middle)) / resistance,
                     frequency, start, periods)
    if abs(current) == 0:
        raise MeasureError("no current into the pin")
    return phasor(time, pin, frequency, start, periods) / current
