"""Tests of the channel model"""

import math
from pathlib import Path

import numpy as np
import pytest

from delmix import cancel_bench, distortion_bench, model, model_bench
from delmix.measure import MeasureError
from delmix.model import CodeError

CASES = Path(__file__).parent / "cases"


# gain

def test_gain_of_a_current_mode_mixer():
    # 62 ohm in all and R_F of 2.5 kohm give 0.45 x 5 kohm / 62 ohm, 31.2 dB
    r_virtual = 1 / model.GAMMA
    gain = model.conversion_gain_db(11.0, 2500.0, r_virtual, 0.0)
    assert gain == pytest.approx(20 * math.log10(0.4502 * 5000 / 62), abs=0.01)
    assert gain == pytest.approx(31.2, abs=0.05)
    # twice the switch resistance costs the share of the loop it adds
    assert model.conversion_gain_db(22.0, 2500.0, r_virtual, 0.0) == \
        pytest.approx(gain - 20 * math.log10(73 / 62), abs=0.01)


def periodic_node(x, duty, steps=6000):
    """The switch, C_BB and a drain constant over the period, stepped in time.

    Units are RC and R.  Returns the drain per volt of source at each
    on-time step, the step, and the drain for a node mean of 1 V with no
    source.
    """
    period = x / duty
    step = period / steps
    on_steps = int(round(x / step))
    decay = math.exp(-step)
    # each node voltage as an affine map of (start, drain, source samples)
    start, drain = 1.0, 0.0
    source = np.zeros(on_steps)
    starts, drains, sources = [start], [drain], [source.copy()]
    for index in range(steps):
        if index < on_steps:
            start, drain = decay * start, decay * drain - (1 - decay)
            source = decay * source
            source[index] += 1 - decay
        else:
            drain -= step
        starts.append(start)
        drains.append(drain)
        sources.append(source.copy())
    weights = np.full(steps + 1, step)
    weights[[0, -1]] /= 2
    mean = (np.dot(weights, starts), np.dot(weights, drains),
            np.tensordot(weights, np.array(sources), axes=1))
    matrix = np.array([[starts[-1] - 1, drains[-1]], [mean[0] / period, mean[1] / period]])
    # rows: periodic start, mean at the virtual ground
    response = np.linalg.solve(matrix, -np.vstack([sources[-1], mean[2] / period]))
    held = np.linalg.solve(matrix, [0.0, 1.0])
    return response[1], step, -held[1]


@pytest.mark.parametrize("x", [0.3, 0.98, 3.0])
def test_drained_window_matches_a_stepped_period(x):
    duty = model.DUTY
    per_step, step, conductance = periodic_node(x, duty)
    theta = 2 * math.pi * duty
    times = (np.arange(len(per_step)) + 0.5) * step
    fundamental = abs(np.sum(per_step * np.exp(1j * theta * times / x)))
    power = np.sum(per_step ** 2) / step
    current = duty * abs((np.exp(1j * theta) - 1) / (1j * theta))
    window = model.drained_window(x, duty)
    assert window.conductance == pytest.approx(conductance, rel=2e-3)
    assert window.gain == pytest.approx(fundamental / current, rel=2e-3)
    assert window.folding == pytest.approx(x / duty * power / (4 * fundamental ** 2), rel=5e-3)


@pytest.mark.parametrize("x", [0.01, 0.98, 20.0])
def test_drained_window_noise_is_that_of_its_conductance(x):
    # a passive network: the source's noise over every harmonic is 4kT G
    window = model.drained_window(x)
    theta = 2 * math.pi * model.DUTY
    fundamental = window.gain * model.DUTY * abs((np.exp(1j * theta) - 1) / (1j * theta))
    assert window.folding == pytest.approx(window.conductance / (4 * fundamental ** 2),
                                           rel=1e-12)


def test_drained_window_of_the_current_mode_mixer_and_toward_sampling():
    window = model.drained_window(0.0)
    assert (window.conductance, window.gain) == (0.25, 1.0)
    assert window.folding == pytest.approx(math.pi ** 2 / 8, rel=1e-9)
    assert model.drained_window(1e-6).folding == pytest.approx(math.pi ** 2 / 8, rel=1e-5)
    # the drawn path at 0.15 GHz loses 0.36 dB, not the 3.9 dB of an undrained node
    assert 20 * math.log10(model.window_gain(0.98)) == pytest.approx(-0.36, abs=0.02)
    gains = [model.window_gain(x) for x in (0.1, 1.0, 3.0, 10.0)]
    assert gains == sorted(gains, reverse=True) and gains[-1] < 0.5
    foldings = [model.drained_window(x).folding for x in (0.1, 1.0, 3.0, 10.0)]
    assert foldings == sorted(foldings)


def test_window_and_gain_refuse_impossible_inputs():
    with pytest.raises(ValueError):
        model.window_gain(-0.1)
    for x, duty in ((float("nan"), 0.25), (1.0, 0.0), (1.0, 0.5)):
        with pytest.raises(ValueError):
            model.drained_window(x, duty)
    with pytest.raises(ValueError):
        model.conversion_gain_db(9.0, -2000.0, 2.0, 0.1)
    with pytest.raises(ValueError):
        model.conversion_gain_db(float("nan"), 2000.0, 2.0, 0.1)


def test_sampling_x_of_the_drawn_path():
    # 0.25 ns on-time into 59 ohm and 28.8 pF
    assert model.sampling_x(1e9, 9.0, 28.8e-12) == pytest.approx(0.25e-9 / (59 * 28.8e-12))


# noise and floor

def test_thermal_floor_in_5_mhz():
    assert model.thermal_floor_dbm(0.0) == pytest.approx(-107.0, abs=0.05)
    assert model.thermal_floor_dbm(12.0) == pytest.approx(-95.0, abs=0.05)
    assert model.thermal_floor_dbm(12.0, 10e6) == pytest.approx(-92.0, abs=0.05)
    with pytest.raises(ValueError):
        model.thermal_floor_dbm(float("nan"))


def test_phase_noise_integrates_to_minus_38_dbc_over_the_band():
    noise = model.PhaseNoise()
    assert 10 * math.log10(noise.integrated()) == pytest.approx(-38.0, abs=1e-9)
    offset = np.geomspace(noise.low_hz, noise.high_hz, 400001)
    numeric = np.trapezoid(noise.density(offset), offset)
    assert 10 * math.log10(numeric) == pytest.approx(-38.0, abs=1e-3)
    assert noise.density(noise.low_hz / 2) == 0


def test_phase_noise_falls_20_db_per_decade():
    noise = model.PhaseNoise()
    for offset in (1e3, 1e4, 1e5):
        ratio = noise.density(10 * offset) / noise.density(offset)
        assert 10 * math.log10(ratio) == pytest.approx(-20.0, abs=1e-9)


THERMAL_DBM = -92.0


def test_separate_los_raise_the_floor_by_30_db_at_least():
    raised = model.floor_dbm(THERMAL_DBM, 0.0, shared=False) - THERMAL_DBM
    assert raised >= 30
    # the SI keeps the whole -38 dBc: -56 dBm over -92 dBm
    assert raised == pytest.approx(36.0, abs=0.01)


def test_a_shared_lo_with_no_delay_raises_it_1_db_at_most():
    assert model.floor_dbm(THERMAL_DBM, 0.0) - THERMAL_DBM <= 1.0
    assert model.floor_dbm(THERMAL_DBM, 0.0) == THERMAL_DBM


def test_a_115_ns_delay_falls_between():
    shared = model.floor_dbm(THERMAL_DBM, 0.0)
    separate = model.floor_dbm(THERMAL_DBM, 0.0, shared=False)
    delayed = model.floor_dbm(THERMAL_DBM, model.LONG_DELAY)
    assert shared < delayed < separate
    assert 1.0 < delayed - THERMAL_DBM < 30.0


def test_the_kept_share_grows_as_the_square_of_a_short_delay():
    noise = model.PhaseNoise()
    assert noise.kept(2e-9) / noise.kept(1e-9) == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(ValueError):
        noise.kept(-1e-9)


def test_shared_clock_table_reproduced_within_1_db():
    # co-integrated transmitter and shared-LO phase-noise paper, Section III,
    # Table III: shared clock, 115 ns, -18 dBm SI, 3.3 dB over -88.5 dBm in 12 MHz
    noise = model.PhaseNoise(high_hz=12e6)
    raised = model.floor_dbm(-88.5, 115e-9, si_dbm=-18.0, noise=noise) + 88.5
    assert raised == pytest.approx(3.3, abs=1.0)


def test_the_lower_edge_decides_the_delayed_floor():
    # from 100 kHz a 115 ns path keeps about -7.3 dB of the phase noise
    noise = model.PhaseNoise(low_hz=1e5)
    kept = noise.kept(model.LONG_DELAY) / noise.integrated()
    assert 10 * math.log10(kept) == pytest.approx(-7.3, abs=0.1)
    wide = model.PhaseNoise()
    assert wide.kept(model.LONG_DELAY) < noise.kept(model.LONG_DELAY) / 100


def test_channel_floor_of_a_12_db_channel():
    floor = model.channel_floor(12.0)
    assert floor.short_dbm == pytest.approx(-95.0, abs=0.05)
    # the 115 ns SI keeps about -70.5 dBc, -88.5 dBm, over -95 dBm
    assert floor.long_dbm == pytest.approx(model.add_dbm(-95.0, -88.5), abs=0.2)
    assert floor.worst_dbm == floor.long_dbm


@pytest.mark.parametrize("short, long, worst", [(-90.0, -85.0, -85.0), (-85.0, -90.0, -85.0)])
def test_the_floor_is_the_worse_path_in_either_order(short, long, worst):
    assert model.Floor(short_dbm=short, long_dbm=long).worst_dbm == worst


def test_phase_noise_band_must_not_be_empty():
    with pytest.raises(ValueError):
        model.PhaseNoise(high_hz=100.0)


# quantization

def test_quantization_limit_of_the_plan():
    assert model.quantization_limit_db(22) == pytest.approx(29.86, abs=0.01)
    assert model.quantization_limit_db(16) == pytest.approx(27.09, abs=0.01)
    with pytest.raises(ValueError):
        model.quantization_limit_db(0.5)


@pytest.mark.parametrize("magnitude", [16, 22, 27])
def test_quantization_limit_against_a_search_over_si_phases(magnitude):
    phases = np.linspace(0.0, 2 * math.pi, 20001)
    magnitudes = np.linspace(magnitude - 0.5, magnitude + 0.5, 101)
    ideal = magnitudes[:, None] * np.exp(1j * phases)[None, :]
    error = np.abs(ideal - (np.round(ideal.real) + 1j * np.round(ideal.imag)))
    with np.errstate(divide="ignore"):
        depth = 20 * np.log10(np.abs(ideal) / error)
    limit = 20 * np.log10(np.abs(ideal) / math.sqrt(0.5))
    assert np.isclose(limit[50, 0], model.quantization_limit_db(magnitude))
    # every rounded code meets the limit of its magnitude, and some nearly touch it
    margin = depth - limit
    assert margin.min() >= -1e-9
    assert margin.min() < 0.1
    # at the magnitude itself the worst phase lies within half a dB above it
    worst = depth[50].min()
    assert model.quantization_limit_db(magnitude) <= worst < \
        model.quantization_limit_db(magnitude) + 0.6


def test_rounding_depth_of_known_codes():
    assert model.rounding_depth_db(complex(15.5, 15.5)) == \
        pytest.approx(20 * math.log10(math.hypot(15.5, 15.5) / math.sqrt(0.5)))
    assert model.rounding_depth_db(complex(20, -3)) == math.inf
    assert model.rounding_depth_db(complex(-20.5, 0)) == pytest.approx(
        20 * math.log10(20.5 / 0.5))


# code tables

def test_a_code_table_reads_back():
    table = model.read_code_table(CASES / "code_table.txt")
    assert list(table) == [(16, 8), (8, 16), (-12, 4)]
    assert np.allclose(table[(8, 16)], [0.0311 - 0.0642j, 0.0642 + 0.0311j])


def test_a_code_table_survives_writing(tmp_path):
    table = model.code_table([(3, -4), (-31, 0)], [0.1 - 0.2j, -1.5], [2j, 0.25 + 0j])
    model.write_code_table(tmp_path / "table.txt", table)
    again = model.read_code_table(tmp_path / "table.txt")
    assert again.keys() == table.keys()
    for code in table:
        assert np.array_equal(again[code], table[code])


@pytest.mark.parametrize("case, words", [
    ("code_table_wrong_length.txt", "wrong length"),
    ("code_table_not_a_number.txt", "not a number"),
    ("code_table_beyond_31.txt", "exceeds"),
    ("code_table_unequal.txt", "unequal I and Q entries"),
])
def test_a_garbled_code_table_is_refused_by_name(case, words):
    with pytest.raises(CodeError, match=words):
        model.read_code_table(CASES / case)


@pytest.mark.parametrize("codes, i_entries, q_entries, words", [
    ([(1, 2), (3, 4)], [1, 2], [1], "unequal I and Q entries"),
    ([(1, 2), (3, 4)], [1], [1], "wrong length"),
    ([(1, 2, 3)], [1], [1], "pair"),
    ([(1, 2)], ["x"], [1], "not a number"),
    ([(1, 2)], [1], [None], "not a number"),
    ([(32, 2)], [1], [1], "exceeds"),
    ([(1, 2)], [float("inf")], [1], "not finite"),
    ([(1, 2), (1, 2)], [1, 1], [1, 1], "twice"),
    ([], [], [], "no codes"),
])
def test_code_table_names_what_is_wrong(codes, i_entries, q_entries, words):
    with pytest.raises(CodeError, match=words):
        model.code_table(codes, i_entries, q_entries)


def test_a_missing_code_table_fails():
    with pytest.raises(CodeError):
        model.read_code_table(CASES / "no_such_table.txt")


# compression

@pytest.mark.parametrize("gain", [0.99 - 0.002j, 1.004 + 0.01j])
def test_compression_recovers_a_known_gain(gain):
    low = np.array([0.011 - 0.002j, 0.002 + 0.011j])
    assert model.compression(low, low * 10 * gain, 10.0) == pytest.approx(gain, abs=1e-12)
    assert model.compression_db(gain) == pytest.approx(20 * math.log10(abs(gain)))


@pytest.mark.parametrize("below_db, share", [(6.0, 1 - 10 ** -0.6), (20.0, 0.99)])
def test_full_level_compression_of_a_third_order_term(below_db, share):
    # 1% at full level leaves share of it between the two levels
    between = 1 - 0.01 * share
    assert model.full_level_compression(between, below_db) == pytest.approx(0.99)
    assert model.full_level_compression(1 + 0.002j * share, below_db) == pytest.approx(1 + 0.002j)
    with pytest.raises(ValueError):
        model.full_level_compression(0.99, 0.0)


def test_compression_weights_the_larger_output():
    low = np.array([1.0, 0.01])
    full = np.array([0.98, 0.0102])
    assert model.compression(low, full, 1.0) == pytest.approx(0.98, abs=1e-4)
    with pytest.raises(CodeError):
        model.compression(np.array([1.0, 0.0]), full, 1.0)
    with pytest.raises(CodeError):
        model.compression(np.array([1.0]), full, 1.0)


def test_a_scaled_replica_scales_every_half_axis():
    replica = channel()
    scaled = replica.scaled(0.98j)
    for code in [(20, 3), (-5, 17), (-31, -31), (4, -9)]:
        assert np.allclose(scaled.at(code), 0.98j * replica.at(code))


def rotate(vector, degrees, gain=1.0):
    return gain * vector * np.exp(1j * math.radians(degrees))


def channel(rotation=0.4, droop=0.02 + 0.004j):
    """Replica responses per step whose four half-axes all differ."""
    unit = 0.01 * np.exp(1j * rotation)
    # I and Q outputs see a single-sideband tone 90 degrees apart
    u = np.array([unit, -1j * unit])
    v = np.array([1j * unit, unit])
    return model.ReplicaResponse(
        u={1: u, -1: rotate(-u, -4, 1.032)},
        v={1: v, -1: rotate(-v, -3, 1.107)},
        droop=droop)


def symmetric(response):
    return model.ReplicaResponse(u={1: response.u[1], -1: -response.u[1]},
                                     v={1: response.v[1], -1: -response.v[1]},
                                     droop=response.droop)


def si_for(code, replica, slope=0.0):
    """An SI that code cancels exactly, growing by slope per unit of lighter loading."""
    at_code = -replica.at(code)
    total = model.loading(code)
    return model.SiResponse({
        load: at_code * (1 + slope * (total - load)) for load in (total, 32)})


# code choice on a table whose halves differ

@pytest.mark.parametrize("code", [(-22, 1), (18, -18), (3, 27), (-15, -16), (31, 0), (-8, -16)])
def test_choose_code_finds_the_cancelling_code(code):
    replica = channel()
    chosen, depth = model.choose_code(si_for(code, replica, slope=0.0025), replica)
    assert chosen == code
    assert depth == math.inf


@pytest.mark.parametrize("code", [(-9, -20), (12, -20), (-22, 3)])
def test_a_symmetric_table_misses_where_the_halves_differ(code):
    replica = channel()
    si = si_for(code, replica)
    chosen, _ = model.choose_code(si, symmetric(replica))
    assert chosen != code
    assert model.depth_db(si.at(chosen), si.at(chosen) + replica.at(chosen)) < 24


def test_choose_code_sign_of_b_matters():
    replica = channel()
    chosen, _ = model.choose_code(si_for((18, -18), replica), replica)
    assert chosen == (18, -18)


def test_choose_code_keeps_to_the_known_half_axes():
    replica = channel()
    del replica.u[-1]
    del replica.v[-1]
    chosen, depth = model.choose_code(si_for((-15, -16), channel()), replica)
    assert chosen[0] >= 0 and chosen[1] >= 0
    assert depth < 10


def test_quantization_limit_of_a_rounded_code():
    replica = channel(rotation=0.0, droop=0.0)
    # an SI whose ideal code is (15.5, 15.5)
    target = model.SiResponse({31: -(15.5 * replica.u[1] + 15.5 * replica.v[1])})
    _, depth = model.choose_code(target, replica)
    assert depth == pytest.approx(20 * math.log10(math.hypot(15.5, 15.5) / math.hypot(0.5, 0.5)),
                                  abs=0.1)


def test_the_si_loading_moves_the_code():
    replica = channel()
    code = (-18, -1)
    # the same SI at the code's loading, but read at mid code only
    flat = model.SiResponse({32: si_for(code, replica, slope=0.0025).at((16, 16))})
    chosen, _ = model.choose_code(flat, replica)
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
    fitted, misfit = model.fit_replica(runs_at(true, codes), scale=10.0)
    assert misfit < 1e-9
    assert fitted.droop == pytest.approx(true.droop, abs=1e-7)
    for code in [(20, 2), (3, 25), (31, 31)]:
        quadrant = tuple(model.sign(value) for value in codes[0])
        code = (quadrant[0] * code[0], quadrant[1] * code[1])
        assert np.allclose(fitted.at(code), true.at(code), rtol=1e-7)


def test_fit_replica_learns_only_the_half_axes_it_saw():
    fitted, _ = model.fit_replica(runs_at(channel(), [(16, 8), (8, 16), (12, 4)]))
    assert fitted.quadrants() == [(1, 1)]
    assert not fitted.knows((-3, 5))
    with pytest.raises(CodeError):
        fitted.at((-3, 5))


def test_fit_replica_needs_a_second_loading_and_enough_codes():
    true = channel()
    with pytest.raises(CodeError):
        model.fit_replica(runs_at(true, [(16, 8), (8, 16), (12, 12)]))
    with pytest.raises(CodeError):
        model.fit_replica(runs_at(true, [(16, 8), (8, 10)]))
    with pytest.raises(CodeError):
        model.fit_replica(runs_at(true, [(16, 8), (8, 4), (12, 6)]))


def test_fit_replica_reports_a_misfit():
    true = channel()
    runs = runs_at(true, [(16, 8), (8, 16), (12, 4), (4, 12)])
    runs[(4, 12)] = runs[(4, 12)] * 1.01
    _, misfit = model.fit_replica(runs)
    assert 1e-4 < misfit < 1e-2


def test_fit_replica_rejects_garbled_runs():
    true = channel()
    runs = runs_at(true, [(16, 8), (8, 16), (12, 4)])
    runs[(12, 4)] = np.array([1.0, float("nan")])
    with pytest.raises(CodeError):
        model.fit_replica(runs)


def test_fit_replica_holds_a_given_droop():
    true = channel()
    codes = [(18, 6), (6, 18)]
    held, misfit = model.fit_replica(runs_at(true, codes), scale=10.0, droop=0.0)
    assert held.droop == 0
    assert misfit < 1e-9
    # exact at the runs' own loading, and off by the droop elsewhere
    assert np.allclose(held.at((12, 12)), true.at((12, 12)), rtol=1e-9)
    assert not np.allclose(held.at((12, 4)), true.at((12, 4)), rtol=1e-2)
    with pytest.raises(CodeError):
        model.fit_replica(runs_at(true, codes), droop=2.0)
    with pytest.raises(CodeError):
        model.fit_replica(runs_at(true, [(18, 6), (9, 3)]), droop=0.0)


class LinearBench(cancel_bench.Bench):
    """A bench whose runs return a linear channel's SI and replica phasors."""

    def __init__(self, si, replica):
        super().__init__("/nonexistent", "header", "netlist", 0.0)
        self.si = si
        self.replica = replica
        self.names = []

    def run(self, name, code, si_dbm=None, replica_dbm=None, full=False, tolerance=None,
            guess=False):
        self.names.append(name)
        self.ibias.append(1.0)
        total = np.zeros(2, dtype=complex)
        if si_dbm is not None:
            total = total + self.si * 10 ** ((si_dbm - cancel_bench.SI_DBM) / 20)
        if replica_dbm is not None:
            total = total + self.replica.at(code) * 10 ** ((replica_dbm - self.replica_dbm) / 20)
        return total


@pytest.mark.parametrize("size, runs", [(1.0, 2), (0.8, 3)])
def test_first_pass_finds_the_code_of_a_linear_channel(tmp_path, size, runs):
    # the nominal table's half-axes, scaled, with a droop; a replica smaller
    # than the table's points the guess to a lighter loading, and a third
    # replica run at the model's code then fits the droop
    nominal = cancel_bench.NOMINAL
    replica = model.ReplicaResponse(u={h: size * x for h, x in nominal.u.items()},
                                    v={h: size * x for h, x in nominal.v.items()},
                                    droop=0.002 + 0.001j)
    target = (-20, 4)
    # an SI 0.3% larger than the replica at the target leaves 50.5 dB
    bench = LinearBench(-1.003 * replica.at(target), replica)
    bench.folder = tmp_path
    si, fitted = cancel_bench.first_pass(bench)
    replica_runs = [name for name in bench.names if name.startswith("replica_")]
    assert len(replica_runs) == runs
    assert bench.names[0] == "si_mid" and bench.names[-1] == "si_load"
    code, predicted = model.choose_code(si, fitted)
    assert code == target
    figures = cancel_bench.cancel(bench)
    assert (figures["code_a"], figures["code_b"]) == target
    assert figures["cancel_db"] == pytest.approx(-20 * math.log10(0.003 / 1.003), abs=0.01)
    if runs == 3:
        # the fitted droop leaves the linear channel exact
        assert fitted.droop == pytest.approx(replica.droop, abs=1e-9)
        assert figures["model_error_db"] < 0.01
    else:
        # two units of loading with the droop held at zero move the prediction
        assert 0.1 < figures["model_error_db"] < 10


# SI by loading

def test_si_response_interpolates_and_extrapolates_by_loading():
    si = model.SiResponse({32: np.array([1.0, 1j]), 22: np.array([1.1, 1.1j])})
    assert np.allclose(si.at((-13, 14)), [1.05, 1.05j])
    assert np.allclose(si.at((12, 0)), [1.2, 1.2j])
    assert np.allclose(si.at((31, 11)), [0.9, 0.9j])


def test_si_response_at_one_loading_is_flat():
    si = model.SiResponse({32: np.array([1.0, 1j])})
    assert np.allclose(si.at((3, 1)), [1.0, 1j])
    with pytest.raises(CodeError):
        model.SiResponse().at((1, 1))


def test_si_response_takes_no_slope_from_close_loadings():
    si = model.SiResponse({32: np.array([1.0, 1j]), 31: np.array([0.995, 0.995j])})
    assert np.allclose(si.at((12, 11)), [0.995, 0.995j])
    assert np.allclose(si.at((16, 16)), [1.0, 1j])
    spread = model.SiResponse({32: np.array([1.0, 1j]), 26: np.array([0.97, 0.97j])})
    assert np.allclose(spread.at((10, 10)), [0.94, 0.94j])


# full-level correction

def test_correct_code_removes_a_model_error():
    true = channel()
    wrong = model.ReplicaResponse(u={1: true.u[1] * 1.04, -1: true.u[-1]},
                                  v={1: true.v[1] * 0.97, -1: true.v[-1]},
                                  droop=true.droop)
    si = si_for((20, 9), true)
    first, _ = model.choose_code(si, wrong)
    measured = si.at(first) + true.at(first)
    second, _ = model.correct_code(first, measured, si, wrong)
    assert model.depth_db(si.at(second), si.at(second) + true.at(second)) > \
        model.depth_db(si.at(first), measured) + 6


def test_correct_code_carries_the_compression_of_the_si():
    true = channel()
    si = si_for((-18, -1), true)
    # the SI at full level is 1% smaller than the low-level runs say
    full = model.SiResponse({load: value * 0.99 for load, value in si.loads.items()})
    first, _ = model.choose_code(si, true)
    second, _ = model.correct_code(first, full.at(first) + true.at(first), si, true)
    assert model.depth_db(si.at(second), full.at(second) + true.at(second)) >= \
        model.depth_db(si.at(first), full.at(first) + true.at(first))


# first-pass codes

@pytest.mark.parametrize("guess", [(22, 1), (-18, -1), (15, -16), (-3, 27), (0, 5), (31, 31)])
def test_replica_codes_span_the_quadrant_at_one_loading(guess):
    codes = model.replica_codes(guess)
    assert len(codes) == 2
    first, second = codes
    assert model.loading(first) == model.loading(second)
    assert model.loading(first) == min(max(model.loading(guess), 12), 58)
    quadrant = (model.sign(guess[0]), model.sign(guess[1]))
    for a, b in codes:
        assert a * quadrant[0] >= 0 and b * quadrant[1] >= 0
    assert first[0] != 0 and second[1] != 0
    model.fit_replica(runs_at(channel(), codes), droop=0.0)


# depth and codes

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_depth_takes_the_worse_output_in_either_order(order):
    reference = np.array([1.0, 1.0])
    residual = np.array([0.01, 0.1])[list(order)]
    assert model.depth_db(reference, residual) == pytest.approx(20.0)


@pytest.mark.parametrize("code", [(1.5, 2), (40, 0), (0, -32), "ab", (1,), (True, 2)])
def test_garbled_codes_are_rejected(code):
    with pytest.raises(CodeError):
        model.check_code(code)


def test_garbled_responses_are_rejected():
    replica = channel()
    with pytest.raises(CodeError):
        model.choose_code(np.array([1.0, float("nan")]), replica)
    with pytest.raises(CodeError):
        model.choose_code(np.array([1.0]), replica)


# simulator logs

def test_a_log_that_warns_of_a_missing_node_fails():
    text = (CASES / "nodeset_missing_node.log").read_text()
    with pytest.raises(cancel_bench.MeasureError):
        cancel_bench.check_log(text, "full_1")


def test_a_clean_log_passes():
    cancel_bench.check_log((CASES / "cancel_clean.log").read_text(), "full_1")


# two-level compression run

class SyntheticBench(cancel_bench.Bench):
    """A bench whose runs return a replica tone that compresses at full level."""

    def __init__(self, gain):
        super().__init__("/nonexistent", "header", "netlist", 0.0)
        self.gain = gain
        self.runs = []

    def simulate(self, name, code, stop, tolerance, si_dbm=None, replica_dbm=None,
                 step=(0.0, 0.0)):
        self.runs.append((name, code, stop, tolerance, replica_dbm, step))
        time = np.arange(0.0, stop + 1e-12, 5e-12)
        low = cancel_bench.available_to_amplitude(replica_dbm)
        tone = np.where(time < step[1], low, (low + step[0]) * self.gain)
        # I output in phase, Q output 90 degrees behind
        angle = 2 * math.pi * cancel_bench.OFFSET_HZ * time
        table = {"scale": time, "vcm": np.full_like(time, 0.6)}
        for path, shift in (("i", 0.0), ("q", -math.pi / 2)):
            differential = np.real(tone * np.exp(1j * (angle + shift)))
            table[f"out_{path}_p"] = 0.6 + differential / 2
            table[f"out_{path}_n"] = 0.6 - differential / 2
        return table


@pytest.mark.parametrize("gain", [0.97 * np.exp(0.02j), 1.01 * np.exp(-0.01j)])
def test_two_level_run_measures_the_compression(gain):
    bench = SyntheticBench(gain)
    figures = distortion_bench.distortion(bench, (2, -2))
    assert figures["compression_db"] == pytest.approx(
        model.compression_db(model.full_level_compression(gain, 6.0)), abs=2e-3)
    low, full = bench.two_level("compression", (2, -2), -6.0, 6.0)
    assert model.compression(low, full, 1.0) == pytest.approx(gain, abs=2e-4)
    name, code, stop, tolerance, replica_dbm, (added, delay) = bench.runs[0]
    assert replica_dbm == pytest.approx(-12.0)
    # the step lands on a whole tone period, the full-level window after it
    frequency = bench.lo_hz + cancel_bench.OFFSET_HZ
    assert delay * frequency == pytest.approx(round(delay * frequency), abs=1e-9)
    assert delay > bench.settings.settle + bench.settings.low_window
    assert stop - bench.settings.low_window >= delay + bench.settings.settle


@pytest.mark.parametrize("lo_hz", [0.15e9, 0.5e9, 1e9])
def test_short_windows_hold_whole_lo_periods(lo_hz):
    settings = cancel_bench.SETTINGS
    for window in (settings.guess_window, settings.low_window):
        assert window * lo_hz == pytest.approx(round(window * lo_hz), abs=1e-6)
    assert settings.window(False, guess=True) == settings.guess_window
    assert settings.window(True) == settings.full_window


def test_guess_run_is_shorter_than_a_model_run():
    bench = SyntheticBench(1.0)
    bench.run("si_mid", (16, 16), replica_dbm=-26.0, guess=True)
    bench.run("replica_12_4", (12, 4), replica_dbm=-26.0)
    (_, _, guess_stop, guess_tol, _, _), (_, _, stop, _, _, _) = bench.runs
    assert guess_stop == pytest.approx(bench.settings.settle + bench.settings.guess_window)
    assert stop == pytest.approx(bench.settings.settle + bench.settings.low_window)
    assert guess_tol == bench.settings.low_reltol


# model bench

def write_block(folder, r_switch=9.0, r_feedback=2000.0, r_virtual=2.0, node=40e-12,
                frequencies=(model_bench.BASEBAND_HZ, model_bench.LOW_LO_HZ,
                             model_bench.GAIN_LO_HZ)):
    """Block run records of an I path with known figures, for a unit current into rf."""
    (folder / "block_0.params").write_text("out_p=0.601 out_n=0.601 vcm=0.6\n")
    for run, frequency in enumerate(frequencies, 1):
        if run == 1:
            sum_p = 1000.0 + r_virtual / 2
            sum_n = 1000.0 - r_virtual / 2
            out_p, out_n = 1000.0 + r_feedback / 2, 1000.0 - r_feedback / 2
        else:
            sum_p = 1 / (2j * math.pi * frequency * node)
            sum_n, out_p, out_n = 0.0, 0.0, 0.0
        values = [sum_p + r_switch, sum_p, sum_n, out_p, out_n]
        rows = []
        for point in (frequency, 1.01 * frequency):
            row = []
            for value in values:
                row += [point, complex(value).real, complex(value).imag]
            rows.append(" ".join(f"{item:.12e}" for item in row))
        (folder / f"block_{run}.dat").write_text("\n".join(rows) + "\n")


def test_block_figures_of_a_known_path(tmp_path):
    write_block(tmp_path, r_switch=9.0, r_feedback=2000.0, r_virtual=2.0, node=40e-12)
    block = model_bench.block_figures(tmp_path)
    assert block["r_switch"] == pytest.approx(9.0)
    assert block["r_feedback"] == pytest.approx(2000.0)
    assert block["r_virtual"] == pytest.approx(2.0)
    assert block["ota_gain_db"] == pytest.approx(60.0)
    assert block["capacitance"][model_bench.GAIN_LO_HZ] == pytest.approx(40e-12)
    figures = model_bench.figures(block, 12.0)
    x = model.sampling_x(1e9, 9.0, 40e-12)
    assert figures["gain_db"] == pytest.approx(model.conversion_gain_db(9.0, 2000.0, 2.0, x))
    assert figures["low_carrier_gain_db"] < figures["gain_db"]
    assert figures["floor_dbm"] == pytest.approx(model.channel_floor(12.0).long_dbm)
    assert figures["floor_short_dbm"] == pytest.approx(-95.0, abs=0.05)


def test_block_figures_refuse_a_wrong_frequency(tmp_path):
    write_block(tmp_path, frequencies=(1e3, 0.5e9, 1e9))
    with pytest.raises(MeasureError, match="not"):
        model_bench.block_figures(tmp_path)


def test_block_figures_refuse_an_inductive_virtual_ground(tmp_path):
    write_block(tmp_path, node=-40e-12)
    with pytest.raises(MeasureError, match="capacitive"):
        model_bench.block_figures(tmp_path)


def test_block_figures_refuse_a_missing_or_latched_run(tmp_path):
    write_block(tmp_path)
    (tmp_path / "block_2.dat").unlink()
    with pytest.raises(MeasureError):
        model_bench.block_figures(tmp_path)
    write_block(tmp_path)
    (tmp_path / "block_0.params").write_text("out_p=0.05 out_n=0.05 vcm=0.6\n")
    with pytest.raises(MeasureError, match="running"):
        model_bench.block_figures(tmp_path)


def test_noise_deck_puts_the_header_and_netlist_first():
    deck = model_bench.noise_deck("/corner/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".include /corner/header.spice", ".include /run/cells.spice"]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(Path(item).is_absolute() for item in includes)
    assert str(model_bench.ROOT / "cells" / "delmix.spice") in includes
    assert str(model_bench.ROOT / "benches" / "board.spice") in includes
    assert "noise v(out_i_p,out_i_n)" in deck


def test_noise_deck_resolves_a_quoted_include():
    deck = model_bench.noise_deck("h", "n", '* title\n.include "board.spice"\n.control\n.endc\n')
    assert f".include {model_bench.ROOT / 'benches' / 'board.spice'}" in deck.splitlines()


def test_noise_deck_refuses_a_deck_without_title_or_control():
    with pytest.raises(MeasureError, match="title"):
        model_bench.noise_deck("h", "n", ".include x\n.control\n.endc\n")
    with pytest.raises(MeasureError, match="control"):
        model_bench.noise_deck("h", "n", "* title\n.include x\n.end\n")


@pytest.mark.parametrize("figures", [{"floor_dbm": float("nan"), "nf_db": 13.2},
                                     {"nf_db": 13.2, "floor_dbm": float("inf")}])
def test_a_figure_that_is_not_finite_fails_the_bench(figures, capsys):
    assert cancel_bench.write_figures("model", figures) == 1
    assert "floor_dbm" in capsys.readouterr().err


def test_finite_figures_print_as_name_and_value(capsys):
    assert cancel_bench.write_figures("model", {"floor_dbm": -87.36, "nf_db": 13.239}) == 0
    assert capsys.readouterr().out.splitlines() == ["floor_dbm = -87.36", "nf_db = 13.239"]


def test_command_benches_refuse_a_missing_environment(monkeypatch, capsys):
    from delmix import replica_bench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    for label, bench in (("cancel", cancel_bench), ("distortion", distortion_bench),
                         ("replica", replica_bench)):
        assert bench.main() == 1
        assert capsys.readouterr().err.startswith(f"{label}: ")
