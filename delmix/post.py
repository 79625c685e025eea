"""Figures from the testbenches' raw output.

Each bench deck writes its waveforms with wrdata and its settings to a
.params file in its run folder; the functions here read them and print
figures as "name = value".  Run as python3 -m delmix.post BENCH [DIR].
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from delmix import measure, model
from delmix.measure import MeasureError

# gain record: phases of the tone steps and the fit of their settling
GAIN_PHASES = (0, 90, 180, 270)
# leave out the LO start and the fast modes after each phase step
GAIN_SKIP = 10e-9
# largest fit residual and largest move of a level by the fit, over the tone's output
GAIN_FIT_RMS = 0.01
GAIN_FIT_MOVE = 0.5
# periods at the end of the record that the power averages over
POWER_WINDOW_PERIODS = 10


def read_params(path):
    """Read the key=value settings that a deck echoed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    params = {}
    for item in text.split():
        key, sep, value = item.partition("=")
        if not sep:
            raise MeasureError(f"{path}: unreadable setting {item!r}")
        try:
            params[key] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: {key} is not a number") from error
    if not params:
        raise MeasureError(f"{path}: no settings")
    return params


# ngspice ignores a .nodeset or .ic on a missing node with only this warning
IGNORED_NODE = re.compile(r"non-existent node\s*-?\s*(\S*)", re.IGNORECASE)


def check_log(folder):
    """Fail a run whose ngspice log shows an ignored operating-point guess."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not text.strip():
        raise MeasureError(f"{path}: empty log")
    ignored = [match.group(1).rstrip(",") for match in IGNORED_NODE.finditer(text)]
    if ignored:
        raise MeasureError(f"{path}: guesses on non-existent nodes: {', '.join(ignored)}")


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"settings missing: {', '.join(missing)}")
    return [params[name] for name in names]


def gain_levels(folder):
    """Differential output level at each tone phase step of a gain run.

    Each step's level is the settled level of an exponential tail, with
    one time constant for all steps, fitted to the means of whole LO
    periods from GAIN_SKIP after the step to its end.  Returns the run's
    settings, its record and the levels keyed by the phase of each step
    relative to the run's first phase, in degrees.
    """
    params = read_params(folder / "gain.params")
    flo, vs, step, settle = need(params, "flo", "vs", "step", "settle")
    if flo <= 0 or vs <= 0 or step <= GAIN_SKIP or settle < 0:
        raise MeasureError(f"impossible settings: flo {flo:g}, vs {vs:g}, step {step:g}, "
                           f"settle {settle:g}")
    table = measure.read_columns(folder / "gain.dat", ["out_p", "out_n", "idd", "vcm"])
    time = table["scale"]
    differential = table["out_p"] - table["out_n"]
    # the tone runs from time zero, so the first step also carries the LO start
    segments, last_means = [], []
    for index in range(len(GAIN_PHASES)):
        begin = settle + index * step if index else 0.0
        stop = settle + (index + 1) * step
        measure.check_common_mode(table, ("out",), begin + GAIN_SKIP, stop)
        centres, means = measure.period_means(time, differential, begin + GAIN_SKIP, stop, 1 / flo)
        segments.append((begin, centres, means))
        last_means.append(means[-1])
    fitted, tau, rms = measure.tail_fit(segments)
    levels = dict(zip(GAIN_PHASES, fitted))
    # check the fit against the tone's output amplitude
    tone = abs(complex(levels[0] - levels[180], levels[90] - levels[270])) / 2
    if tone <= 0:
        raise MeasureError("no response at any phase")
    move = max(abs(level - last) for level, last in zip(fitted, last_means))
    unfitted = measure.four_phase_gain_db(dict(zip(GAIN_PHASES, last_means)), vs / 2)
    print(f"gain: tau {tau * 1e9:.2f} ns, fit rms {rms / tone:.2%} and largest move "
          f"{move / tone:.1%} of the tone's {tone * 1e3:.1f} mV, levels "
          + ", ".join(f"{level * 1e3:.2f}" for level in fitted)
          + f" mV, last periods alone {unfitted:.2f} dB", file=sys.stderr)
    if rms > GAIN_FIT_RMS * tone:
        raise MeasureError(f"the steps do not settle as one exponential: fit rms "
                           f"{rms / tone:.2%} of the tone, limit {GAIN_FIT_RMS:.0%}")
    if move > GAIN_FIT_MOVE * tone:
        raise MeasureError(f"the steps are far from settled: the fit moves a level by "
                           f"{move / tone:.0%} of the tone, limit {GAIN_FIT_MOVE:.0%}")
    return params, table, levels


# series resistance of the board's source, as board.spice draws it
BOARD_SOURCE_OHM = 50.0
# the driven port's source, the node behind its 50 ohm, and its pin
PORT_COLUMNS = {0: ("rf_source", "rf_middle", "rf"), 1: ("rep_source", "rep_middle", "rep")}


def gain(folder):
    params, table, levels = gain_levels(folder)
    flo, vs, step, settle, supply, port = need(
        params, "flo", "vs", "step", "settle", "supply", "port")
    if port not in PORT_COLUMNS:
        raise MeasureError(f"port {port:g} is neither rf (0) nor rep (1)")
    figures = {"gain_db": measure.four_phase_gain_db(levels, vs / 2)}
    stop = settle + len(GAIN_PHASES) * step
    start = stop - POWER_WINDOW_PERIODS / flo

    # average the supply over whole LO periods at the end of the record
    power = measure.average(table["scale"], table["idd"], start, stop)
    figures["power_mw"] = 1e3 * supply * power

    # input impedance of the driven port at the LO, over the same periods
    ports = measure.read_columns(folder / "gain_port.dat",
                                 [name for names in PORT_COLUMNS.values() for name in names])
    source, middle, pin = (ports[name] for name in PORT_COLUMNS[int(port)])
    impedance = measure.input_impedance(ports["scale"], source, middle, pin, BOARD_SOURCE_OHM,
                                        flo, start, POWER_WINDOW_PERIODS)
    figures["zin_re_ohm"] = impedance.real
    figures["zin_im_ohm"] = impedance.imag
    return figures


def check_running(path, label):
    """Fail an operating point whose outputs are away from vcm."""
    out_p, out_n, vcm = need(read_params(path), "out_p", "out_n", "vcm")
    if abs((out_p + out_n) / 2 - vcm) > measure.COMMON_MODE_LIMIT:
        raise MeasureError(f"{label}: outputs at {out_p:.3f} and {out_n:.3f} V, "
                           f"vcm {vcm:.3f} V: not the running operating point")


# stability runs: LO state and mode, as the deck numbers them
LO_STATES = {0: "every switch open", 1: "stopped in lo0"}
MODES = {0: "differential", 1: "common mode"}


def stability(folder):
    figures = {}
    for mode, figure in ((0, "pm_deg"), (1, "cm_pm_deg")):
        margins = []
        for state, label in LO_STATES.items():
            stem = folder / f"stability_s{state}_m{mode}"
            check_running(f"{stem}.params", f"LO {label}")
            volts = measure.read_complex_columns(
                f"{stem}_v.dat", ["out_p", "out_n", "fb_p", "fb_n"])
            amps = measure.read_complex_columns(f"{stem}_i.dat", ["i_p", "i_n"])
            sign = -1 if mode == 0 else 1
            out = (volts["out_p"] + sign * volts["out_n"]) / 2
            feedback = (volts["fb_p"] + sign * volts["fb_n"]) / 2
            current = (amps["i_p"] + sign * amps["i_n"]) / 2
            gain = measure.loop_gain((out, feedback), current)
            margin = measure.phase_margin(volts["frequency"], gain)
            print(f"stability: {MODES[mode]}, LO {label}: {margin:.1f} deg", file=sys.stderr)
            margins.append(margin)
        figures[figure] = min(margins)
    return figures


# start-up runs and the time each is judged from
STARTUP_RUNS = {1: 0.0, 2: 50e-6, 3: 0.0, 4: 0.0}
BIAS_SETTLE = 0.02
BIAS_WRONG = 0.10
OUTPUT_SETTLE = 0.02
OUTPUT_FROM_VCM = 0.05
# printed when a run never settles, or settles to a wrong bias or a latched TIA
NOT_SETTLED_US = 1000.0


def startup(folder):
    params = read_params(folder / "startup.params")
    reference, vcm = need(params, "rs_ref", "vcm_ref")
    if reference <= 0 or vcm <= 0:
        raise MeasureError("the reference operating point is in its zero state")
    worst = 0.0
    for run, start in STARTUP_RUNS.items():
        table = measure.read_columns(
            folder / f"startup_{run}.dat", ["rs", "out_i_p", "out_i_n", "out_q_p", "out_q_n"])
        time = table["scale"]
        final = table["rs"][-1]
        if abs(final - reference) > BIAS_WRONG * reference:
            print(f"startup: run {run} ends with the bias at {final / reference:.3f} "
                  "of its design value", file=sys.stderr)
            return {"settle_us": NOT_SETTLED_US}
        settle = measure.settle_time(time, table["rs"], reference, BIAS_SETTLE, start)
        for name in ("out_i_p", "out_i_n", "out_q_p", "out_q_n"):
            level = table[name][-1]
            if abs(level - vcm) > OUTPUT_FROM_VCM:
                print(f"startup: run {run} ends with {name} at {level:.3f} V, "
                      f"vcm {vcm:.3f} V", file=sys.stderr)
                return {"settle_us": NOT_SETTLED_US}
            settle = max(settle, measure.settle_time(
                time, table[name], level, OUTPUT_SETTLE, start))
        print(f"startup: run {run} settles in {settle * 1e6:.3f} us", file=sys.stderr)
        worst = max(worst, settle)
    if not math.isfinite(worst):
        return {"settle_us": NOT_SETTLED_US}
    return {"settle_us": worst * 1e6}


# vground runs as the deck numbers them, and the tone of the transimpedance
VGROUND_RUNS = {0: "mid", 1: "zero"}
VGROUND_SIGNAL = 2.5e6


def vground(folder):
    figures = {}
    for number, run in VGROUND_RUNS.items():
        check_running(folder / f"vground_{number}.params", f"code {run}")
        table = measure.read_complex_columns(
            folder / f"vground_{number}.dat", ["out_p", "out_n", "sum_p", "sum_n"])
        frequency = table["frequency"]
        if frequency[0] >= VGROUND_SIGNAL / 100 \
                or not math.isclose(frequency[-1], VGROUND_SIGNAL, rel_tol=1e-6):
            raise MeasureError(f"code {run}: expected points at low frequency and "
                               f"{VGROUND_SIGNAL:g} Hz, found {frequency}")
        output = table["out_p"] - table["out_n"]
        virtual_ground = table["sum_p"] - table["sum_n"]
        # a unit current into sum_p and out of sum_n gives 2 R_F across the outputs
        zt = abs(output[-1]) / 2
        print(f"vground: code {run}, |Zt| {zt:.1f} ohm at {VGROUND_SIGNAL / 1e6:g} MHz, "
              f"virtual ground {abs(virtual_ground[0]) / 2:.2f} ohm at {frequency[0]:g} Hz",
              file=sys.stderr)
        figures[f"zt_{run}_ohm"] = zt
        if run == "mid":
            if abs(virtual_ground[0]) == 0:
                raise MeasureError("no signal at the virtual ground")
            figures["ota_gain_db"] = 20 * math.log10(abs(output[0] / virtual_ground[0]))
    return figures


def folding_factor(x, duty):
    """Source noise in all harmonics over that at the LO fundamental.

    The window is that of a 25% switch into a node that the TIA drains at
    baseband (model.drained_window); x = Ton / (R C), and x -> 0 is the
    current-mode mixer.
    """
    if x <= 0:
        raise MeasureError(f"window out of range: x {x}, duty {duty}")
    try:
        return model.drained_window(x, duty).folding
    except ValueError as error:
        raise MeasureError(str(error)) from error


def equivalent_gain_db(eq_out, rshare, rsource, x, duty):
    """Conversion gain that the linear equivalent implies, in dB from the
    available source voltage to the differential I output.

    eq_out is the output for source EMFs of +1 and -1 V in the two I
    branches' source shares rshare.  Those shares carry the source's noise
    over every harmonic, and folding_factor gives the fundamental's part,
    so the gain per sideband is eq_out / 2 * sqrt(rshare / (rsource *
    folding)), and a zero-offset tone against half its EMF sees twice that.
    """
    if eq_out <= 0 or rshare <= 0 or rsource <= 0:
        raise MeasureError(f"no equivalent gain: output {eq_out:g}, source share "
                           f"{rshare:g} ohm, source {rsource:g} ohm")
    sideband = eq_out / 2 * math.sqrt(rshare / (rsource * folding_factor(x, duty)))
    return 20 * math.log10(2 * sideband)


# LO frequencies of the noise runs, as the deck numbers its settings files
NF_RUNS = ("1", "2")


# the noise figure's source temperature, 290 K
SOURCE_CELSIUS = 16.85

# the linear equivalent is only valid with the virtual grounds at vcm
NF_SUM_FROM_VCM = 0.05


# band of the noise figure, in which the spot noise takes its white value
NF_BAND = (100e3, 5e6)


def spot_noise(folder, run, folding):
    """Spot noise factor of one noise run: its frequencies and factors.

    The output noise over the source's share at the LO fundamental, which
    is the share of both I-branch sources over the folding factor.
    """
    table = measure.read_columns(folder / f"nf_spectrum_{run}.dat",
                                 ["total", "source_p", "source_n"])
    source = table["source_p"] ** 2 + table["source_n"] ** 2
    if np.any(source <= 0) or np.any(table["total"] <= 0):
        raise MeasureError(f"run {run}: a spot frequency without output or source noise")
    return table["scale"], table["total"] ** 2 * folding / source


def noise_figure(folder):
    operating = read_params(folder / "nf_0.params")
    sum_dc, vcm_dc = need(operating, "sum_dc", "vcm_dc")
    if abs(sum_dc - vcm_dc) > NF_SUM_FROM_VCM:
        raise MeasureError(f"virtual ground at {sum_dc:.3f} V, vcm {vcm_dc:.3f} V: "
                           "the operating point is not the running one")
    worst = None
    per_carrier = {}
    for run in NF_RUNS:
        params = read_params(folder / f"nf_{run}.params")
        flo, x, duty, total, source_p, source_n, die, offset = need(
            params, "flo", "x", "duty", "total", "src_p", "src_n", "die", "dtemp")
        if abs(die + offset - SOURCE_CELSIUS) > 0.01:
            raise MeasureError(f"run {run}: sources at {die + offset:.2f} C, not "
                               f"{SOURCE_CELSIUS} C, with the die at {die:.2f} C")
        source = source_p ** 2 + source_n ** 2
        if total <= 0 or source <= 0:
            raise MeasureError(f"run {run}: no noise from the output or the source")
        reference = source / folding_factor(x, duty)
        figure = 10 * math.log10(total ** 2 / reference)
        print(f"nf: {flo / 1e9:g} GHz LO, x {x:.3f}, folding {folding_factor(x, duty):.3f}, "
              f"NF {figure:.2f} dB", file=sys.stderr)
        worst = figure if worst is None else max(worst, figure)
        per_carrier[f"nf_{flo / 1e6:g}mhz_db"] = figure
        frequency, factor = spot_noise(folder, run, folding_factor(x, duty))
        corner = measure.flicker_corner(frequency, factor, *NF_BAND)
        print(f"nf: {flo / 1e9:g} GHz LO, flicker corner {corner / 1e3:.0f} kHz", file=sys.stderr)
        per_carrier[f"flicker_corner_{flo / 1e6:g}mhz_khz"] = corner / 1e3
        gain_params = read_params(folder / f"nf_gain_{run}.params")
        gain_flo, rshare, rsource, eq_out, rep_out = need(
            gain_params, "flo", "rshare", "rsource", "eq_out", "rep_out")
        if gain_flo != flo:
            raise MeasureError(f"run {run}: gain run at {gain_flo:g} Hz, noise run at {flo:g} Hz")
        per_carrier[f"eq_gain_{flo / 1e6:g}mhz_db"] = equivalent_gain_db(
            eq_out, rshare, rsource, x, duty)
        # the replica's tone of 1 V gives rep_out, against half of it
        if rep_out <= 0:
            raise MeasureError(f"run {run}: no replica output from the equivalent")
        per_carrier[f"eq_rep_gain_{flo / 1e6:g}mhz_db"] = 20 * math.log10(2 * rep_out)
    return {"nf_db": worst, **per_carrier}


BENCHES = {"gain": gain, "nf": noise_figure, "stability": stability, "startup": startup,
           "vground": vground}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m delmix.post {{{','.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"{argv[1]}: reading {folder}", file=sys.stderr)
    try:
        check_log(folder)
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
