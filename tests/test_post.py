"""Tests of the bench figures read from raw output."""

import math
from pathlib import Path

import numpy as np
import pytest

from delmix import measure, post
from delmix.measure import MeasureError


# noise folding of the switched-RC window

def test_folding_of_the_current_mode_mixer():
    # 25% duty: all harmonics over the fundamental, pi^2/8
    assert post.folding_factor(1e-6, 0.25) == pytest.approx(math.pi ** 2 / 8, rel=1e-5)


def test_folding_grows_towards_sampling():
    assert post.folding_factor(2.0, 0.25) > post.folding_factor(0.3, 0.25) > 1.0
    # the drawn path at 0.15 GHz, against a stepped period in the model's tests
    assert post.folding_factor(0.981, 0.25) == pytest.approx(1.2825, abs=2e-4)


@pytest.mark.parametrize("x, duty", [(0.0, 0.25), (-1.0, 0.25), (1.0, 0.0), (1.0, 0.6)])
def test_folding_rejects_impossible_windows(x, duty):
    with pytest.raises(MeasureError):
        post.folding_factor(x, duty)


# settings files

def test_read_params(tmp_path):
    path = tmp_path / "run.params"
    path.write_text("flo=1E+09 vs=0.01\n")
    assert post.read_params(path) == {"flo": 1e9, "vs": 0.01}


@pytest.mark.parametrize("text", ["", "flo", "flo=abc", "flo=1e9 vs"])
def test_read_params_rejects_garbled_settings(tmp_path, text):
    path = tmp_path / "run.params"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.read_params(path)


def test_need_names_what_is_missing():
    with pytest.raises(MeasureError, match="vs"):
        post.need({"flo": 1.0}, "flo", "vs")


# gain bench on a synthetic record

GAIN_SETTINGS = {"flo": 1e9, "vs": 0.01, "step": 30e-9, "settle": 10e-9}


def gain_levels_known(gain, delay_degrees, offset):
    amplitude = GAIN_SETTINGS["vs"] / 2
    return {phase: gain * amplitude * math.cos(math.radians(phase - delay_degrees)) + offset
            for phase in (0, 90, 180, 270)}


def settling(time, changes, tau, ringing=0.0):
    """Output that moves by each (time, change) with one time constant."""
    value = np.zeros_like(time)
    for start, change in changes:
        elapsed = np.clip(time - start, 0, None)
        shape = 1 - np.exp(-elapsed / tau) * np.cos(ringing * elapsed)
        value += change * np.where(time > start, shape, 0.0)
    return value


def write_gain_record(folder, gain, delay_degrees, offset, tau=15e-9, ringing=0.0,
                      settings=GAIN_SETTINGS, impedance=12 - 3j, port=0):
    flo, step, settle = settings["flo"], settings["step"], settings["settle"]
    stop = settle + 4 * step
    time = np.linspace(0, stop, int(round(stop / 5e-12)) + 1)
    levels = gain_levels_known(gain, delay_degrees, offset)
    # the tone and the running offset both start at time zero
    changes, previous = [], 0.0
    for index, phase in enumerate((0, 90, 180, 270)):
        changes.append((settle + index * step if index else 0.0, levels[phase] - previous))
        previous = levels[phase]
    level = settling(time, changes, tau, ringing)
    ripple = 0.02 * np.sin(2 * math.pi * 4 * flo * time)
    out_p = 0.6 + (level + ripple) / 2
    out_n = 0.6 - (level + ripple) / 2
    idd = np.full_like(time, 0.013)
    vcm = np.full_like(time, 0.6)
    columns = [time, out_p, time, out_n, time, idd, time, vcm]
    np.savetxt(folder / "gain.dat", np.column_stack(columns))
    settings_text = " ".join(f"{key}={value}" for key, value in settings.items())
    (folder / "gain.params").write_text(f"{settings_text} phase0=0 supply=1.8 port={port}")

    # the driven port's 50 ohm source into the impedance, the other port idle
    tone = np.exp(2j * math.pi * flo * time)
    current = 0.01 / (50 + impedance)
    driven = [0.01 * tone, 0.01 * tone - 50 * current * tone, impedance * current * tone]
    idle = [np.zeros_like(time)] * 3
    ports = (driven + idle) if port == 0 else (idle + driven)
    np.savetxt(folder / "gain_port.dat",
               np.column_stack([item for wave in ports for item in (time, np.real(wave))]))


@pytest.mark.parametrize("gain, delay", [(25.0, 60.0), (12.5, 200.0), (50.0, -30.0)])
def test_gain_bench_figures(tmp_path, gain, delay):
    write_gain_record(tmp_path, gain, delay, 0.004)
    figures = post.gain(tmp_path)
    # a factor of 2 in the gain is 6 dB
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)
    assert figures["power_mw"] == pytest.approx(1.8 * 13.0, rel=1e-3)


@pytest.mark.parametrize("port", [0, 1])
@pytest.mark.parametrize("impedance", [12 - 3j, 24 + 6j])
def test_gain_bench_input_impedance_of_the_driven_port(tmp_path, port, impedance):
    write_gain_record(tmp_path, 25.0, 60.0, 0.004, impedance=impedance, port=port)
    figures = post.gain(tmp_path)
    # a factor of 2 or a capacitive part read as inductive would move these
    assert figures["zin_re_ohm"] == pytest.approx(impedance.real, abs=0.05)
    assert figures["zin_im_ohm"] == pytest.approx(impedance.imag, abs=0.05)


def test_gain_bench_impedance_needs_its_port_record(tmp_path):
    write_gain_record(tmp_path, 25.0, 60.0, 0.004)
    (tmp_path / "gain_port.dat").unlink()
    with pytest.raises(MeasureError):
        post.gain(tmp_path)
    write_gain_record(tmp_path, 25.0, 60.0, 0.004)
    np.savetxt(tmp_path / "gain_port.dat", np.loadtxt(tmp_path / "gain_port.dat")[:, :8])
    with pytest.raises(MeasureError):
        post.gain(tmp_path)
    write_gain_record(tmp_path, 25.0, 60.0, 0.004, port=2)
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_gain_bench_fits_each_level_with_its_sign(tmp_path):
    write_gain_record(tmp_path, 25.0, 60.0, -0.08)
    _, _, levels = post.gain_levels(tmp_path)
    known = gain_levels_known(25.0, 60.0, -0.08)
    # swapped outputs or phase steps taken in the wrong order would move these
    for phase, level in levels.items():
        assert level == pytest.approx(known[phase], abs=2e-4)


def test_gain_bench_reads_a_long_step_without_a_tail(tmp_path):
    settings = dict(GAIN_SETTINGS, step=200e-9)
    write_gain_record(tmp_path, 25.0, 60.0, 0.004, tau=5e-9, settings=settings)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(25.0), abs=0.01)


def test_gain_bench_refuses_steps_far_from_settled(tmp_path, capsys):
    write_gain_record(tmp_path, 25.0, 60.0, 0.004, tau=45e-9)
    with pytest.raises(MeasureError, match="far from settled"):
        post.gain(tmp_path)
    assert "last periods alone" in capsys.readouterr().err


def test_gain_bench_refuses_a_ringing_response(tmp_path):
    write_gain_record(tmp_path, 25.0, 60.0, 0.004, tau=15e-9, ringing=2 * math.pi * 30e6)
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_gain_bench_refuses_outputs_away_from_vcm(tmp_path):
    write_gain_record(tmp_path, 25.0, 60.0, 0.0)
    data = np.loadtxt(tmp_path / "gain.dat")
    data[:, 7] = 0.7
    np.savetxt(tmp_path / "gain.dat", data)
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_gain_bench_needs_its_settings(tmp_path):
    write_gain_record(tmp_path, 25.0, 60.0, 0.0)
    (tmp_path / "gain.params").write_text("flo=1e9 vs=0.01")
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "columns", "text", "short"])
def test_gain_bench_fails_a_missing_or_garbled_record(tmp_path, damage):
    write_gain_record(tmp_path, 25.0, 60.0, 0.0)
    record = tmp_path / "gain.dat"
    if damage == "missing":
        record.unlink()
    elif damage == "columns":
        np.savetxt(record, np.loadtxt(record)[:, :6])
    elif damage == "text":
        record.write_text(record.read_text().replace("e-", "x-", 1))
    else:
        # a run that stopped early lacks the last step
        data = np.loadtxt(record)
        np.savetxt(record, data[: len(data) // 2])
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


# start-up bench on synthetic records

def write_startup_runs(folder, settle_by_run, final_scale=1.0, output_level=0.6):
    time = np.linspace(0, 56e-6, 28001)
    for run, (start, tau) in settle_by_run.items():
        bias = 0.1 * final_scale * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        out = np.full_like(time, output_level)
        columns = [time, bias] + [item for _ in range(4) for item in (time, out)]
        np.savetxt(folder / f"startup_{run}.dat", np.column_stack(columns))
    (folder / "startup.params").write_text("supply=1.8 rs_ref=0.1 vcm_ref=0.6")


def startup_runs(slow_run):
    runs = {1: (0.2e-6, 0.1e-6), 2: (49e-6, 0.1e-6), 3: (0.0, 0.1e-6), 4: (0.0, 0.1e-6)}
    start, _ = runs[slow_run]
    runs[slow_run] = (start, 0.3e-6)
    return runs


@pytest.mark.parametrize("slow_run", [1, 3])
def test_startup_takes_the_worst_run_in_either_place(tmp_path, slow_run):
    write_startup_runs(tmp_path, startup_runs(slow_run))
    start = {1: 0.2e-6, 3: 0.0}[slow_run]
    expected = (start + 0.3e-6 * math.log(50)) * 1e6
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(expected, rel=1e-2)


def test_startup_judges_from_the_end_of_the_slow_ramp(tmp_path):
    runs = {1: (0.0, 0.05e-6), 2: (49.5e-6, 0.4e-6), 3: (0.0, 0.05e-6), 4: (0.0, 0.05e-6)}
    write_startup_runs(tmp_path, runs)
    # the 50 us ramp is timed from its end, 0.5 us before it started moving
    expected = (0.4e-6 * math.log(50) - 0.5e-6) * 1e6
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(expected, rel=1e-2)


def test_startup_fails_a_wrong_bias(tmp_path):
    write_startup_runs(tmp_path, startup_runs(1), final_scale=1.3)
    assert post.startup(tmp_path)["settle_us"] == post.NOT_SETTLED_US


def test_startup_fails_a_latched_output(tmp_path):
    write_startup_runs(tmp_path, startup_runs(1), output_level=1.75)
    assert post.startup(tmp_path)["settle_us"] == post.NOT_SETTLED_US


def test_startup_fails_a_zero_reference(tmp_path):
    write_startup_runs(tmp_path, startup_runs(1))
    (tmp_path / "startup.params").write_text("supply=1.8 rs_ref=0 vcm_ref=0.6")
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_fails_a_missing_run(tmp_path):
    write_startup_runs(tmp_path, startup_runs(1))
    (tmp_path / "startup_3.dat").unlink()
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


# noise figure from the two LO frequencies

def write_noise_runs(folder, totals, sum_dc=0.6, outputs=(8.0, 6.0), source=16.85,
                     corners=(200e3, 300e3)):
    (folder / "nf_0.params").write_text(f"sum_dc={sum_dc} vcm_dc=0.6")
    for run, flo, total, output, corner in zip(("1", "2"), (1e9, 0.15e9), totals, outputs,
                                               corners):
        # spot output noise of a white factor of 4 with a flicker corner
        frequency = np.geomspace(1e3, 10e6, 41)
        share = np.full_like(frequency, 1e-9)
        factor = 4 * (1 + corner / frequency)
        output_noise = np.sqrt(factor * 2 * share ** 2 / post.folding_factor(0.3, 0.25))
        np.savetxt(folder / f"nf_spectrum_{run}.dat", np.column_stack(
            [frequency, output_noise, frequency, share, frequency, share]))
        (folder / f"nf_{run}.params").write_text(
            f"flo={flo} x=0.3 duty=0.25 total={total} src_p=1e-6 src_n=1e-6 die=85 "
            f"dtemp={source - 85}")
        (folder / f"nf_gain_{run}.params").write_text(
            f"flo={flo} rshare=200 rsource=50 eq_out={output} rep_out={output / 4}")


# the current-mode mixer: 0.45 I_RF R_F at the output per volt of source EMF
def test_equivalent_gain_of_the_current_mode_mixer():
    feedback, path = 2000.0, 62.0
    # each branch: the EMF over R_path/d into the virtual ground, R_F to the output
    eq_out = 2 * feedback * 0.25 / path
    expected = 20 * math.log10(2 * 0.45 * feedback / path)
    assert post.equivalent_gain_db(eq_out, 200.0, 50.0, 1e-6, 0.25) == pytest.approx(
        expected, abs=0.02)


def test_equivalent_gain_falls_with_folding_and_refuses_no_output():
    current = post.equivalent_gain_db(10.0, 200.0, 50.0, 1e-6, 0.25)
    windowed = post.equivalent_gain_db(10.0, 200.0, 50.0, 2.0, 0.25)
    assert windowed == pytest.approx(current - 10 * math.log10(
        post.folding_factor(2.0, 0.25) / post.folding_factor(1e-6, 0.25)), abs=1e-9)
    assert post.equivalent_gain_db(20.0, 200.0, 50.0, 0.3, 0.25) == pytest.approx(
        post.equivalent_gain_db(10.0, 200.0, 50.0, 0.3, 0.25) + 20 * math.log10(2), abs=1e-9)
    for eq_out, rshare in ((0.0, 200.0), (10.0, 0.0), (-1.0, 200.0)):
        with pytest.raises(MeasureError):
            post.equivalent_gain_db(eq_out, rshare, 50.0, 0.3, 0.25)


@pytest.mark.parametrize("totals", [(4e-6, 8e-6), (8e-6, 4e-6)])
def test_noise_figure_takes_the_worse_carrier_in_either_order(tmp_path, totals):
    write_noise_runs(tmp_path, totals)
    folding = post.folding_factor(0.3, 0.25)
    expected = 10 * math.log10((8e-6) ** 2 * folding / 2e-12)
    assert post.noise_figure(tmp_path)["nf_db"] == pytest.approx(expected, abs=1e-6)


def test_noise_figure_prints_each_carrier_equivalent_gain(tmp_path):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    figures = post.noise_figure(tmp_path)
    assert figures["eq_gain_1000mhz_db"] == pytest.approx(
        post.equivalent_gain_db(8.0, 200, 50, 0.3, 0.25), abs=1e-9)
    assert figures["eq_gain_150mhz_db"] == pytest.approx(
        figures["eq_gain_1000mhz_db"] - 20 * math.log10(8 / 6), abs=1e-9)
    assert figures["eq_rep_gain_1000mhz_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)
    assert figures["eq_rep_gain_150mhz_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert figures["nf_150mhz_db"] == figures["nf_db"]
    assert figures["nf_1000mhz_db"] == pytest.approx(figures["nf_db"] - 20 * math.log10(2),
                                                     abs=1e-9)


@pytest.mark.parametrize("corners", [(200e3, 300e3), (300e3, 200e3)])
def test_noise_figure_reads_each_carrier_flicker_corner(tmp_path, corners):
    write_noise_runs(tmp_path, (4e-6, 8e-6), corners=corners)
    figures = post.noise_figure(tmp_path)
    # the quietest point of the band, at 3.98 MHz, still holds some flicker
    expected = [corner / (2 * (1 + corner / 3.981e6) - 1) / 1e3 for corner in corners]
    assert figures["flicker_corner_1000mhz_khz"] == pytest.approx(expected[0], rel=0.02)
    assert figures["flicker_corner_150mhz_khz"] == pytest.approx(expected[1], rel=0.02)


@pytest.mark.parametrize("damage", ["missing", "columns", "zero"])
def test_noise_figure_needs_the_spectra(tmp_path, damage):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    record = tmp_path / "nf_spectrum_2.dat"
    if damage == "missing":
        record.unlink()
    elif damage == "columns":
        np.savetxt(record, np.loadtxt(record)[:, :4])
    else:
        data = np.loadtxt(record)
        data[5, 1] = 0.0
        np.savetxt(record, data)
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)


def test_noise_figure_needs_the_gain_runs(tmp_path):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    (tmp_path / "nf_gain_2.params").unlink()
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    (tmp_path / "nf_gain_1.params").write_text("flo=0.15e9 rshare=200 rsource=50 eq_out=8")
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)
    (tmp_path / "nf_gain_1.params").write_text("flo=1e9 rshare=200 rsource=50 eq_out=nan?")
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)
    (tmp_path / "nf_gain_1.params").write_text("flo=1e9 rshare=200 rsource=50 eq_out=8 rep_out=0")
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)


def test_noise_figure_needs_the_sources_at_290_kelvin(tmp_path):
    for source in (85.0, 26.85, -40.0):
        write_noise_runs(tmp_path, (4e-6, 8e-6), source=source)
        with pytest.raises(MeasureError):
            post.noise_figure(tmp_path)
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    (tmp_path / "nf_2.params").write_text(
        "flo=1.5e8 x=0.3 duty=0.25 total=8e-6 src_p=1e-6 src_n=1e-6")
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)


def test_noise_figure_needs_the_source_noise(tmp_path):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    (tmp_path / "nf_2.params").write_text("flo=1e9 x=0.3 duty=0.25 total=1e-5")
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)


# stability bench on synthetic probe records

def loop_readings(dc_gain, pole1, pole2, frequency):
    s = 1j * frequency
    forward = dc_gain / ((1 + s / pole1) * (1 + s / pole2))
    ratio = 0.2
    v_out = -(forward + ratio) / (forward + 1 + ratio)
    current = 1 / (1 + (forward + 1) / ratio)
    return v_out, v_out + 1, current


def write_probe_files(folder, state, mode, readings, frequency, out_dc=0.6):
    (folder / f"stability_s{state}_m{mode}.params").write_text(
        f"out_p={out_dc} out_n={out_dc} vcm=0.6")
    v_out, v_fb, current = readings
    other = -1 if mode == 0 else 1
    columns = []
    for value in (v_out, other * v_out, v_fb, other * v_fb):
        columns += [frequency, value.real, value.imag]
    np.savetxt(folder / f"stability_s{state}_m{mode}_v.dat", np.column_stack(columns))
    columns = []
    for value in (current, other * current):
        columns += [frequency, value.real, value.imag]
    np.savetxt(folder / f"stability_s{state}_m{mode}_i.dat", np.column_stack(columns))


def test_stability_separates_the_modes_and_takes_the_worse_state(tmp_path):
    frequency = np.logspace(3, 10, 1400)
    # the loop seen by each run: (dc gain, poles); the second pole sets the margin
    loops = {(0, 0): (300, 1e5, 2e8), (1, 0): (300, 1e5, 5e7),
             (0, 1): (100, 1e5, 1e7), (1, 1): (100, 1e5, 3e7)}
    for (state, mode), loop in loops.items():
        write_probe_files(tmp_path, state, mode, loop_readings(*loop, frequency), frequency)
    figures = post.stability(tmp_path)
    expected = {}
    for (state, mode), (dc_gain, pole1, pole2) in loops.items():
        gain = dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
        expected.setdefault(mode, []).append(measure.phase_margin(frequency, gain / 1.2))
    assert figures["pm_deg"] == pytest.approx(min(expected[0]), abs=0.1)
    assert figures["cm_pm_deg"] == pytest.approx(min(expected[1]), abs=0.1)
    assert figures["pm_deg"] > figures["cm_pm_deg"] + 5


def test_stability_fails_a_missing_run(tmp_path):
    frequency = np.logspace(3, 10, 100)
    write_probe_files(tmp_path, 0, 0, loop_readings(300, 1e5, 2e8, frequency), frequency)
    with pytest.raises(MeasureError):
        post.stability(tmp_path)


def test_noise_figure_refuses_a_wrong_operating_point(tmp_path):
    write_noise_runs(tmp_path, (4e-6, 8e-6), sum_dc=0.97)
    with pytest.raises(MeasureError):
        post.noise_figure(tmp_path)


def test_stability_refuses_an_operating_point_away_from_vcm(tmp_path):
    frequency = np.logspace(3, 10, 100)
    for state in (0, 1):
        for mode in (0, 1):
            write_probe_files(tmp_path, state, mode, loop_readings(300, 1e5, 2e8, frequency),
                              frequency, out_dc=0.6 if state == 0 else 0.03)
    with pytest.raises(MeasureError):
        post.stability(tmp_path)


# ngspice log of a run

def write_log(folder, text):
    (folder / "run.log").write_text(text)


def test_log_without_warnings_passes(tmp_path):
    write_log(tmp_path, "Note: Simulation executed from .control section\n")
    post.check_log(tmp_path)


@pytest.mark.parametrize("line", [
    "Warning : Nodeset on non-existent node - xdut.xrx_i.xamp.x_p, ignored",
    "Warning : IC on non-existent node - xdut.sum_i_p, ignored",
    "WARNING : nodeset on NON-EXISTENT node - tail, ignored",
])
def test_log_with_an_ignored_guess_fails(tmp_path, line):
    write_log(tmp_path, f"Circuit: * deck\n{line}\nNo. of Data Rows : 1\n")
    with pytest.raises(MeasureError, match="non-existent"):
        post.check_log(tmp_path)


@pytest.mark.parametrize("text", [None, "", "\n\n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    if text is not None:
        write_log(tmp_path, text)
    with pytest.raises(MeasureError):
        post.check_log(tmp_path)


def test_main_fails_a_bench_whose_log_names_a_missing_node(tmp_path, capsys):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    write_log(tmp_path, "Note: done\n")
    assert post.main(["post", "nf", str(tmp_path)]) == 0
    assert "nf_db = " in capsys.readouterr().out
    write_log(tmp_path, "Warning : Nodeset on non-existent node - x_p, ignored\n")
    assert post.main(["post", "nf", str(tmp_path)]) == 1
    assert "nf_db" not in capsys.readouterr().out


def test_main_fails_without_a_log(tmp_path):
    write_noise_runs(tmp_path, (4e-6, 8e-6))
    assert post.main(["post", "nf", str(tmp_path)]) == 1


# virtual-ground bench on synthetic AC points

def write_vground_runs(folder, gains, zt_by_run, out_dc=0.6):
    frequency = np.array([1e3, 1.2505e6, 2.5e6])
    for number, (run, gain) in enumerate(zip(("mid", "zero"), gains)):
        (folder / f"vground_{number}.params").write_text(
            f"out_p={out_dc} out_n={out_dc} vcm=0.6")
        # unit current into sum_p: out_p - out_n = 2 Zt, sum_p - sum_n = (out_p - out_n) / -A
        output = np.array([2 * 1990.0, 2 * 1980.0, 2 * zt_by_run[run] * np.exp(-0.2j)])
        virtual_ground = -output / gain
        out_p, out_n = output / 2, -output / 2
        sum_p, sum_n = virtual_ground / 2, -virtual_ground / 2
        columns = []
        for value in (out_p, out_n, sum_p, sum_n):
            columns += [frequency, value.real, value.imag]
        np.savetxt(folder / f"vground_{number}.dat", np.column_stack(columns))


@pytest.mark.parametrize("zt_mid, zt_zero", [(1897.0, 1960.0), (1960.0, 1897.0)])
def test_vground_reads_both_codes_in_either_order(tmp_path, zt_mid, zt_zero):
    write_vground_runs(tmp_path, (1000.0, 30.0), {"mid": zt_mid, "zero": zt_zero})
    figures = post.vground(tmp_path)
    assert figures["zt_mid_ohm"] == pytest.approx(zt_mid, rel=1e-6)
    assert figures["zt_zero_ohm"] == pytest.approx(zt_zero, rel=1e-6)
    # the gain is taken at mid code, never from the other run
    assert figures["ota_gain_db"] == pytest.approx(60.0, abs=1e-6)


def test_vground_refuses_a_wrong_operating_point(tmp_path):
    write_vground_runs(tmp_path, (1000.0, 1000.0), {"mid": 1900.0, "zero": 1950.0}, out_dc=0.03)
    with pytest.raises(MeasureError):
        post.vground(tmp_path)


def test_vground_fails_a_missing_run(tmp_path):
    write_vground_runs(tmp_path, (1000.0, 1000.0), {"mid": 1900.0, "zero": 1950.0})
    (tmp_path / "vground_1.dat").unlink()
    with pytest.raises(MeasureError):
        post.vground(tmp_path)


def test_vground_fails_a_sweep_at_the_wrong_frequency(tmp_path):
    write_vground_runs(tmp_path, (1000.0, 1000.0), {"mid": 1900.0, "zero": 1950.0})
    data = np.loadtxt(tmp_path / "vground_0.dat")
    data[-1, 0::3] = 2.0e6
    np.savetxt(tmp_path / "vground_0.dat", data)
    with pytest.raises(MeasureError):
        post.vground(tmp_path)
