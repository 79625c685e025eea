"""Tests of the waveform and loop measurements."""

import math

import numpy as np
import pytest

from delmix import measure
from delmix.measure import MeasureError


def uneven_time(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


# phasor over whole periods

def test_phasor_recovers_amplitude_phase_and_drops_offset():
    frequency = 2.5e6
    time = uneven_time(1e-6, 20000)
    wave = 0.3 * np.cos(2 * math.pi * frequency * time + 0.7) + 0.6
    value = measure.phasor(time, wave, frequency, 0.05e-6, 2)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=2e-3)


def test_phasor_sign_of_phase():
    frequency = 1e6
    time = np.linspace(0, 2e-6, 4001)
    lead = measure.phasor(time, np.cos(2 * math.pi * frequency * time + 0.5), frequency, 0, 1)
    lag = measure.phasor(time, np.cos(2 * math.pi * frequency * time - 0.5), frequency, 0, 1)
    assert np.angle(lead) == pytest.approx(0.5, abs=1e-3)
    assert np.angle(lag) == pytest.approx(-0.5, abs=1e-3)


def test_phasor_rejects_part_periods_and_short_records():
    time = np.linspace(0, 1e-6, 1001)
    wave = np.cos(2 * math.pi * 2.5e6 * time)
    with pytest.raises(MeasureError):
        measure.phasor(time, wave, 2.5e6, 0, 1.5)
    with pytest.raises(MeasureError):
        measure.phasor(time, wave, 2.5e6, 0.5e-6, 2)


# tone over part of a period

def tone_record(amplitude=0.3, phase=0.7, offset=0.6, ripple=0.02):
    time = uneven_time(200e-9, 40000)
    wave = (amplitude * np.cos(2 * math.pi * 2.5e6 * time + phase) + offset
            + ripple * np.cos(2 * math.pi * 0.5e9 * time))
    return time, wave


def test_tone_fit_recovers_amplitude_phase_under_offset_and_ripple():
    time, wave = tone_record()
    value = measure.tone_fit(time, wave, 2.5e6, 100e-9, 200e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_tone_fit_catches_a_factor_of_two_and_the_sign_of_phase():
    time, wave = tone_record(amplitude=0.15, phase=-0.7)
    value = measure.tone_fit(time, wave, 2.5e6, 100e-9, 200e-9)
    assert abs(value) == pytest.approx(0.15, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.7, abs=1e-3)


def test_tone_fit_ignores_the_density_of_time_points():
    # time points crowd into one tenth of every LO period, as near the edges
    period = 2e-9
    base = np.arange(0, 200e-9, period)
    offsets = np.concatenate([np.linspace(0, 0.1, 20, endpoint=False), [0.55]]) * period
    time = (base[:, None] + offsets[None, :]).reshape(-1)
    pulse = np.tile(np.where(offsets < 0.1 * period, 0.05, 0.0), base.size)
    wave = 0.3 * np.cos(2 * math.pi * 2.5e6 * time) + pulse
    crowded = measure.tone_fit(time, wave, 2.5e6, 100e-9, 180e-9)

    # the same waveform on an even 1 ps grid
    even_time = np.linspace(0, time[-1], int(round(time[-1] / 1e-12)) + 1)
    even = measure.tone_fit(even_time, np.interp(even_time, time, wave), 2.5e6, 100e-9, 180e-9)
    assert abs(crowded - even) < 1e-5 * abs(even)


def test_tone_fit_separates_a_third_harmonic():
    time = uneven_time(300e-9, 60000)
    wave = (0.05 * np.cos(2 * math.pi * 2.5e6 * time + 0.4) + 0.6
            + 0.01 * np.cos(2 * math.pi * 7.5e6 * time - 1.1))
    plain = measure.tone_fit(time, wave, 2.5e6, 100e-9, 250e-9)
    value = measure.tone_fit(time, wave, 2.5e6, 100e-9, 250e-9, harmonics=(3,))
    assert abs(value) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-3)
    assert abs(plain - 0.05 * np.exp(0.4j)) > 1e-3


def test_tone_fit_rejects_garbled_harmonics():
    time, wave = tone_record()
    for harmonics in [(1,), (3, 3), (0,), (-2,)]:
        with pytest.raises(MeasureError):
            measure.tone_fit(time, wave, 2.5e6, 100e-9, 200e-9, harmonics=harmonics)


def test_tone_fit_rejects_short_windows_and_bad_input():
    time, wave = tone_record()
    with pytest.raises(MeasureError):
        measure.tone_fit(time, wave, 2.5e6, 100e-9, 100.0001e-9)
    with pytest.raises(MeasureError):
        measure.tone_fit(time, wave, 2.5e6, 100e-9, 300e-9)
    with pytest.raises(MeasureError):
        measure.tone_fit(time, wave, 0.0, 100e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.tone_fit(time[::-1], wave, 2.5e6, 100e-9, 200e-9)



# tone from a record that is still settling

def settling_record(amplitude=0.11, phase=0.7, decay=-0.09, tau=16e-9, second=0.0,
                    harmonic=0.0, length=120e-9):
    time = uneven_time(length, int(length / 2e-12))
    wave = (amplitude * np.cos(2 * math.pi * 2.5e6 * time + phase) + 0.6
            + decay * np.exp(-time / tau) + second * np.exp(-time / 40e-9)
            + harmonic * np.cos(2 * math.pi * 5e6 * time - 0.3)
            + 0.02 * np.cos(2 * math.pi * 0.5e9 * time))
    return time, wave


def test_settling_fit_recovers_the_tone_under_a_decay_and_ripple():
    time, wave = settling_record()
    value, taus, rms = measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 90e-9, 2e-9)
    assert abs(value) == pytest.approx(0.11, rel=2e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=2e-4)
    assert taus[0] == pytest.approx(16e-9, rel=1e-2)
    assert rms < 1e-5
    # the plain fit over the same window is fooled by the decay
    plain = measure.tone_fit(time, wave, 2.5e6, 30e-9, 90e-9)
    assert abs(plain - 0.11 * np.exp(0.7j)) > 0.01


def test_settling_fit_catches_a_factor_of_two_and_the_sign_of_phase():
    time, wave = settling_record(amplitude=0.055, phase=-0.7, decay=0.05)
    value, _, _ = measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 90e-9, 2e-9)
    assert abs(value) == pytest.approx(0.055, rel=2e-4)
    assert np.angle(value) == pytest.approx(-0.7, abs=2e-4)


def test_settling_fit_takes_two_decays_and_a_harmonic():
    time, wave = settling_record(amplitude=0.02, decay=-0.01, second=0.004, harmonic=0.001,
                                 length=300e-9)
    value, taus, _ = measure.settling_tone_fit(time, wave, 2.5e6, 20e-9, 300e-9, 2e-9,
                                               harmonics=(2,), decays=2)
    assert abs(value - 0.02 * np.exp(0.7j)) < 1e-3 * 0.02
    assert sorted(taus) == pytest.approx([16e-9, 40e-9], rel=2e-2)
    one, _, _ = measure.settling_tone_fit(time, wave, 2.5e6, 20e-9, 300e-9, 2e-9)
    assert abs(one - 0.02 * np.exp(0.7j)) > 1e-2 * 0.02


def test_settling_fit_refuses_short_windows_and_bad_input():
    time, wave = settling_record()
    with pytest.raises(MeasureError):
        measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 40e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 200e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 90e-9, 2e-9, decays=3)
    with pytest.raises(MeasureError):
        measure.settling_tone_fit(time, wave, 2.5e6, 30e-9, 90e-9, 2e-9, harmonics=(1,))
    garbled = wave.copy()
    garbled[30000] = np.nan
    with pytest.raises(MeasureError):
        measure.settling_tone_fit(time, garbled, 2.5e6, 30e-9, 90e-9, 2e-9)

def test_average_over_window():
    time = np.linspace(0, 4, 401)
    assert measure.average(time, time, 1, 3) == pytest.approx(2.0)


# period means and the settling tail

def test_period_means_remove_the_ripple():
    time = uneven_time(20e-9, 8000)
    wave = 0.1 + 0.02 * np.sin(2 * math.pi * 4e9 * time)
    centres, means = measure.period_means(time, wave, 3.3e-9, 20e-9, 1e-9)
    # whole periods counted back from the end
    assert len(centres) == 16
    assert centres[-1] == pytest.approx(19.5e-9)
    assert np.allclose(means, 0.1, atol=1e-5)


def test_period_means_need_a_whole_period():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.period_means(time, time, 0.2e-9, 0.9e-9, 1e-9)


def tail_segments(levels, tau, starts, length=25e-9, skip=8e-9, previous=0.0):
    segments = []
    for level, start in zip(levels, starts):
        centres = start + skip + 0.5e-9 + 1e-9 * np.arange(int((length - skip) / 1e-9))
        means = level + (previous - level) * np.exp(-(centres - start) / tau)
        segments.append((start, centres, means))
        previous = level
    return segments


@pytest.mark.parametrize("tau", [4e-9, 15e-9, 40e-9])
def test_tail_fit_recovers_the_levels_and_time_constant(tau):
    levels = [-0.18, -0.14, 0.026, -0.017]
    segments = tail_segments(levels, tau, [0, 25e-9, 50e-9, 75e-9])
    fitted, found, rms = measure.tail_fit(segments)
    assert found == pytest.approx(tau, rel=1e-3)
    assert np.allclose(fitted, levels, atol=1e-6)
    assert rms < 1e-6


def test_tail_fit_of_flat_segments_gives_their_means():
    segments = [(0.0, np.arange(5.0), np.full(5, 0.1)), (5.0, np.arange(5.0) + 5, np.full(5, -0.2))]
    fitted, tau, rms = measure.tail_fit(segments)
    assert list(fitted) == pytest.approx([0.1, -0.2])
    assert tau == 0.0 and rms == 0.0


def test_tail_fit_refuses_a_ramp_and_short_segments():
    centres = 1e-9 * np.arange(10.0)
    with pytest.raises(MeasureError):
        measure.tail_fit([(0.0, centres, 1e3 * centres)])
    with pytest.raises(MeasureError):
        measure.tail_fit([(0.0, centres[:2], centres[:2])])
    with pytest.raises(MeasureError):
        measure.tail_fit([])


# four-phase gain

def four_phase_levels(gain, amplitude, delay_degrees, offset):
    return {
        phase: gain * amplitude * math.cos(math.radians(phase - delay_degrees)) + offset
        for phase in (0, 90, 180, 270)
    }


def test_four_phase_gain_with_delay_and_offset():
    levels = four_phase_levels(25.0, 0.005, 60.0, 0.013)
    assert measure.four_phase_gain_db(levels, 0.005) == pytest.approx(
        20 * math.log10(25.0), abs=0.1)


def test_four_phase_gain_catches_a_factor_of_two():
    levels = four_phase_levels(25.0, 0.005, 10.0, 0.0)
    assert measure.four_phase_gain_db(levels, 0.01) == pytest.approx(
        20 * math.log10(12.5), abs=0.1)


def test_four_phase_gain_needs_every_phase():
    levels = four_phase_levels(25.0, 0.005, 10.0, 0.0)
    del levels[270]
    with pytest.raises(MeasureError):
        measure.four_phase_gain_db(levels, 0.005)
    with pytest.raises(MeasureError):
        measure.four_phase_gain_db({0: "x", 90: 1, 180: 1, 270: 1}, 0.005)


# settle time

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    wave = 50e-6 * (1 - np.exp(-(time - 1e-6).clip(0) / 0.2e-6))
    settle = measure.settle_time(time, wave, 50e-6, 0.02, 0.0)
    assert settle == pytest.approx(1e-6 + 0.2e-6 * math.log(50), rel=1e-3)


def test_settle_time_from_a_later_reference():
    time = np.linspace(0, 10e-6, 20001)
    wave = 50e-6 * (1 - np.exp(-(time - 1e-6).clip(0) / 0.2e-6))
    settle = measure.settle_time(time, wave, 50e-6, 0.02, 1e-6)
    assert settle == pytest.approx(0.2e-6 * math.log(50), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.full_like(time, 1.0)
    wave[(time > 4e-6) & (time < 5e-6)] = 1.1
    assert measure.settle_time(time, wave, 1.0, 0.02, 0.0) == pytest.approx(5e-6, abs=2e-9)


def test_settle_time_never_settled_is_infinite():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settle_time(time, np.zeros_like(time), 1.0, 0.02, 0.0) == math.inf


def test_settle_time_rejects_zero_final():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0.0, 0.02, 0.0)


# double-injection loop gain

def probe_runs(amplifier, transfer, feedback_impedance, output_impedance):
    """Probe readings of a unilateral loop solved by hand."""
    forward = amplifier * transfer
    ratio = output_impedance / feedback_impedance
    v_out = -(forward + ratio) / (forward + 1 + ratio)
    v_fb = v_out + 1
    current = 1 / (1 + (forward + 1) / ratio)
    return (v_out, v_fb), current


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_loop_gain_matches_the_return_ratio():
    frequency = np.logspace(3, 10, 300)
    amplifier = two_pole(frequency, 1000, 1e5, 1e8)
    readings, current = probe_runs(amplifier, 0.5, 2000.0, 300.0)
    expected = amplifier * 0.5 * 2000 / 2300
    assert np.allclose(measure.loop_gain(readings, current), expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    dc_gain, pole1, pole2 = 400.0, 1e5, 2e7
    frequency = np.logspace(3, 10, 2000)
    gain = two_pole(frequency, dc_gain, pole1, pole2)
    # exact crossing from |T|^2 = 1
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.2)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(3, 9, 100)
    gain = two_pole(frequency, 0.5, 1e5, 1e7)
    assert measure.phase_margin(frequency, gain) == 0.0


def two_crossings(first_margin, second_margin):
    """A loop gain that falls through unity twice, flat in phase at each."""
    frequency = np.logspace(3, 8, 6)
    magnitude = np.array([10.0, 2.0, 0.5, 0.5, 2.0, 0.5])
    first, second = first_margin - 180, second_margin - 180
    phase = np.radians([0.0, first, first, (first + second) / 2, second, second])
    return frequency, magnitude * np.exp(1j * phase)


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    assert measure.phase_margin(*two_crossings(40.0, 70.0)) == pytest.approx(40.0)
    assert measure.phase_margin(*two_crossings(70.0, 40.0)) == pytest.approx(40.0)


def test_phase_margin_rejects_broken_input():
    with pytest.raises(MeasureError):
        measure.phase_margin([1.0, 2.0], [1.0 + 0j, float("nan")])
    with pytest.raises(MeasureError):
        measure.phase_margin([1.0], [1.0 + 0j])


# same mismatch draw

def test_same_draw_accepts_equal_runs():
    assert measure.same_draw([1.02, 1.02, 1.02 * (1 + 2e-5)]) < 1e-4


@pytest.mark.parametrize("values", [[1.0, 1.001], [1.001, 1.0]])
def test_same_draw_rejects_a_fresh_draw_in_either_order(values):
    with pytest.raises(MeasureError):
        measure.same_draw(values)


def test_same_draw_needs_two_runs():
    with pytest.raises(MeasureError):
        measure.same_draw([1.0])


# wrdata files

def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 3\n1e-9 2 1e-9 4\n")
    table = measure.read_columns(path, ["a", "b"])
    assert table["b"][1] == 4 and table["scale"][1] == 1e-9


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "0 nan 0 1\n1 1 1 1\n"])
def test_read_columns_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])


def test_read_columns_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.dat", ["a"])


# common mode of the output pairs

def pair_table(level_i, level_q):
    time = np.linspace(0, 1e-6, 101)
    return {"scale": time, "vcm": np.full_like(time, 0.6),
            "out_i_p": np.full_like(time, level_i + 0.01), "out_i_n": np.full_like(time, level_i - 0.01),
            "out_q_p": np.full_like(time, level_q), "out_q_n": np.full_like(time, level_q)}


def test_common_mode_at_vcm_passes():
    assert measure.check_common_mode(pair_table(0.62, 0.58), ("out_i", "out_q"), 0, 1e-6) == \
        pytest.approx(0.6)


@pytest.mark.parametrize("levels", [(0.6, 0.03), (0.03, 0.6)])
def test_common_mode_away_from_vcm_fails_on_either_pair(levels):
    with pytest.raises(MeasureError):
        measure.check_common_mode(pair_table(*levels), ("out_i", "out_q"), 0, 1e-6)


@pytest.mark.parametrize("pair", ["out_i", "out_q"])
def test_common_mode_fails_on_one_excursion_that_the_average_hides(pair):
    table = pair_table(0.6, 0.6)
    # 60 mV low for a tenth of the window, then 7 mV high: the average sits at vcm
    for side in ("p", "n"):
        table[f"{pair}_{side}"][10:20] -= 0.06
        table[f"{pair}_{side}"][20:] += 0.0073
    assert abs(measure.average(table["scale"], (table[f"{pair}_p"] + table[f"{pair}_n"]) / 2,
                               0, 1e-6) - 0.6) < 0.01
    with pytest.raises(MeasureError):
        measure.check_common_mode(table, ("out_i", "out_q"), 0, 1e-6)


def test_common_mode_follows_a_moving_vcm():
    table = pair_table(0.6, 0.6)
    ramp = np.linspace(-0.04, 0.04, table["scale"].size)
    table["vcm"] = table["vcm"] + ramp
    for name in ("out_i_p", "out_i_n", "out_q_p", "out_q_n"):
        table[name] = table[name] + ramp
    assert measure.check_common_mode(table, ("out_i", "out_q"), 0, 1e-6) == pytest.approx(0.6)


def test_common_mode_outside_the_window_is_not_judged():
    table = pair_table(0.6, 0.6)
    table["out_i_p"][:10] = 0.0
    measure.check_common_mode(table, ("out_i", "out_q"), 0.2e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.check_common_mode(table, ("out_i", "out_q"), 0, 1e-6)


def test_common_mode_needs_every_column():
    table = pair_table(0.6, 0.6)
    del table["out_q_n"]
    with pytest.raises(MeasureError):
        measure.check_common_mode(table, ("out_i", "out_q"), 0, 1e-6)


# flicker corner of a spot noise factor

def spot_factor(frequency, white, corner, top=0.0):
    """White factor with a 1/f part, rising above the band when top > 0."""
    return white * (1 + corner / frequency + top * (frequency / 5e6) ** 2)


@pytest.mark.parametrize("corner", [150e3, 300e3])
def test_flicker_corner_of_a_known_spectrum(corner):
    frequency = np.geomspace(1e3, 10e6, 41)
    found = measure.flicker_corner(frequency, spot_factor(frequency, 5.0, corner), 100e3, 5e6)
    # the quietest point, the last below 5 MHz, still holds some flicker
    last = frequency[frequency <= 5e6][-1]
    expected = corner / (2 * (1 + corner / last) - 1)
    # twice the corner or half of it would be far outside this
    assert found == pytest.approx(expected, rel=0.02)


def test_flicker_corner_takes_the_quietest_point_in_the_band():
    frequency = np.geomspace(1e3, 10e6, 41)
    factor = spot_factor(frequency, 5.0, 200e3, top=0.5)
    band = (frequency >= 100e3) & (frequency <= 5e6)
    quiet = factor[band].min()
    assert quiet < factor[band][-1]
    expected = 200e3 / (2 * quiet / 5.0 - 1)
    found = measure.flicker_corner(frequency, factor, 100e3, 5e6)
    assert found == pytest.approx(expected, rel=0.05)
    assert found < 200e3


def test_flicker_corner_is_independent_of_the_white_level():
    frequency = np.geomspace(1e3, 10e6, 41)
    low = measure.flicker_corner(frequency, spot_factor(frequency, 2.0, 250e3), 100e3, 5e6)
    high = measure.flicker_corner(frequency, spot_factor(frequency, 8.0, 250e3), 100e3, 5e6)
    assert low == pytest.approx(high, rel=1e-9)


def test_flicker_corner_rejects_bad_spectra():
    frequency = np.geomspace(1e3, 10e6, 41)
    factor = spot_factor(frequency, 5.0, 200e3)
    with pytest.raises(MeasureError):
        measure.flicker_corner(frequency[::-1], factor[::-1], 100e3, 5e6)
    with pytest.raises(MeasureError):
        measure.flicker_corner(frequency[21:], factor[21:], 100e3, 5e6)
    with pytest.raises(MeasureError):
        measure.flicker_corner(frequency, np.where(frequency > 1e6, np.nan, factor), 100e3, 5e6)
    with pytest.raises(MeasureError):
        measure.flicker_corner(frequency, -factor, 100e3, 5e6)
    with pytest.raises(MeasureError, match="does not double"):
        measure.flicker_corner(frequency, spot_factor(frequency, 5.0, 0.5e3), 100e3, 5e6)
    with pytest.raises(MeasureError):
        measure.flicker_corner(frequency[:2], factor[:2], 100e3, 5e6)


# input impedance behind a series resistance

@pytest.mark.parametrize("impedance", [12 - 4j, 30 + 8j])
def test_input_impedance_of_a_known_load(impedance):
    frequency = 1e9
    time = uneven_time(20e-9, 40000)
    tone = np.exp(2j * math.pi * frequency * time)
    current = 0.01 / (50 + impedance)
    source = np.real(0.01 * tone) + 0.6
    middle = np.real((0.01 - 50 * current) * tone) + 0.6
    pin = np.real(impedance * current * tone) + 0.6
    found = measure.input_impedance(time, source, middle, pin, 50.0, frequency, 5e-9, 10)
    assert found.real == pytest.approx(impedance.real, abs=0.05)
    assert found.imag == pytest.approx(impedance.imag, abs=0.05)


def test_input_impedance_rejects_no_current_or_resistance():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.cos(2 * math.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        measure.input_impedance(time, wave, wave, wave, 50.0, 1e9, 5e-9, 10)
    with pytest.raises(MeasureError):
        measure.input_impedance(time, wave, 0 * wave, wave, 0.0, 1e9, 5e-9, 10)
