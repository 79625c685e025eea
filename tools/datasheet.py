#!/usr/bin/env python3
"""Datasheet runs and curves"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from delmix import post  # noqa: E402
from delmix.measure import MeasureError  # noqa: E402

CONFIG = "signoff/delmix.toml"
BUILD = ROOT / "build" / "datasheet"

# typical point of every curve
TYPICAL_TEMP = 27.0
TYPICAL_VDD = 1.8

# LO sweep; below 0.3 GHz the gain bench steps its tone every 80 ns, as in
# the S4 record, so that the slower settling there still fits
CARRIERS = (0.15e9, 0.2e9, 0.3e9, 0.5e9, 0.7e9, 1e9)
SLOW_STEP_BELOW = 0.3e9
SLOW_STEP = 80e-9
REPLICA_CARRIERS = (0.15e9, 0.5e9, 1e9)
SUPPLIES = (1.71, 1.89)
NOISE_CORNERS = ("tt", "ss", "ff")

# receive switch as drawn in rx_path
SWITCH_WIDTH_UM = 140
SWITCH_LENGTH_UM = 0.15


def carrier_conditions(flo, port=0, vdd=TYPICAL_VDD):
    conditions = {"flo": flo, "temp": TYPICAL_TEMP, "vdd": vdd}
    if flo < SLOW_STEP_BELOW:
        conditions["step"] = SLOW_STEP
    if port:
        conditions["port"] = port
    return conditions


def plan():
    """Every run of the datasheet: name -> (benches, corner, conditions)."""
    runs = {}
    for flo in CARRIERS:
        runs[f"rf_{flo / 1e6:g}mhz"] = (("gain",), "tt", carrier_conditions(flo))
        runs[f"nf_{flo / 1e6:g}mhz"] = (("nf",), "tt", {"flo": flo, "temp": TYPICAL_TEMP,
                                                        "vdd": TYPICAL_VDD})
    for flo in REPLICA_CARRIERS:
        runs[f"rep_{flo / 1e6:g}mhz"] = (("gain",), "tt", carrier_conditions(flo, port=1))
    for vdd in SUPPLIES:
        runs[f"supply_{vdd:g}v"] = (("gain",), "tt", carrier_conditions(1e9, vdd=vdd))
    for corner in NOISE_CORNERS:
        runs[f"noise_{corner}"] = (("nf",), corner, {})
    runs["model_tt"] = (("model",), "tt", {"temp": TYPICAL_TEMP})
    return runs


def printed_figures(folder):
    """The "name = value" lines of a command bench's log."""
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{folder}: {error}") from error
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name.strip():
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise MeasureError(f"{folder}: {name} is not a number") from error
    if not figures:
        raise MeasureError(f"{folder}: no figures")
    return figures


def run_all(jobs):
    runs = plan()

    def run(item):
        name, (benches, corner, conditions) = item
        return records.simulate(CONFIG, benches, corner, BUILD / name, conditions,
                                schematic=False)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(runs, pool.map(run, runs.items())))
    return runs, results


def only_folder(out, bench):
    """The run folder of a bench that ran at one temperature."""
    folders = [folder for folder in (out / "spec" / bench).glob("*") if folder.is_dir()]
    if len(folders) != 1:
        raise MeasureError(f"{out}: expected one {bench} run, found {len(folders)}")
    return folders[0]


def read_figures(runs):
    """Figures of every run, from their folders."""
    carrier, replica, supply, noise, spectra = {}, {}, {}, {}, {}
    model_figures = {}
    for name, (benches, corner, conditions) in runs.items():
        out = BUILD / name
        if name.startswith("rf_"):
            flo = conditions["flo"]
            figures = post.gain(only_folder(out, "gain"))
            folder = only_folder(BUILD / f"nf_{flo / 1e6:g}mhz", "nf")
            figures.update(post.noise_figure(folder))
            figures["nf_db"] = figures[f"nf_{flo / 1e6:g}mhz_db"]
            figures["eq_gain_db"] = figures[f"eq_gain_{flo / 1e6:g}mhz_db"]
            params = post.read_params(folder / "nf_1.params")
            figures["folding"] = post.folding_factor(params["x"], params["duty"])
            carrier[flo] = figures
            spectra[("tt", TYPICAL_TEMP, flo)] = spectrum(folder, "1")
        elif name.startswith("rep_"):
            replica[conditions["flo"]] = post.gain(only_folder(out, "gain"))
        elif name.startswith("nf_"):
            continue
        elif name == "model_tt":
            model_figures = printed_figures(only_folder(out, "model"))
        elif name.startswith("supply_"):
            supply[conditions["vdd"]] = post.gain(only_folder(out, "gain"))
        else:
            for temperature, folder in records.run_folders(out, "nf").items():
                noise[(corner, temperature)] = post.noise_figure(folder)
                for run in post.NF_RUNS:
                    params = post.read_params(folder / f"nf_{run}.params")
                    spectra[(corner, temperature, params["flo"])] = spectrum(folder, run)
    supply[TYPICAL_VDD] = carrier[1e9]
    carrier[1e9]["model"] = model_figures
    return carrier, replica, supply, noise, spectra


def spectrum(folder, run):
    params = post.read_params(folder / f"nf_{run}.params")
    return post.spot_noise(folder, run, post.folding_factor(params["x"], params["duty"]))


def spot_db(spectra, key, frequency):
    """Spot noise figure of one spectrum at a frequency, log-interpolated."""
    scale, factor = spectra[key]
    return 10 * math.log10(float(np.exp(np.interp(math.log(frequency), np.log(scale),
                                                  np.log(factor)))))


def plot_carrier(carrier, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = [flo / 1e9 for flo in sorted(carrier)]
    rows = [carrier[flo] for flo in sorted(carrier)]
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 6.5), sharex=True)
    axes[0].plot(frequency, [row["gain_db"] for row in rows], "o-", label="transient")
    axes[0].plot(frequency, [row["eq_gain_db"] for row in rows], "s--", label="noise equivalent")
    axes[0].set_ylim(math.floor(min(row["gain_db"] for row in rows)) - 1,
                     math.ceil(max(row["eq_gain_db"] for row in rows)) + 1)
    axes[0].set_ylabel("Gain (dB)")
    axes[0].legend(fontsize=8)
    axes[1].plot(frequency, [row["nf_db"] for row in rows], "o-", label="equivalent's gain")
    axes[1].plot(frequency, [row["nf_db"] + row["eq_gain_db"] - row["gain_db"] for row in rows],
                 "s--", label="transient's gain")
    axes[1].axhline(15, color="gray", linewidth=0.8)
    axes[1].set_ylabel("Band NF (dB)")
    axes[1].legend(fontsize=8)
    axes[2].plot(frequency, [row["power_mw"] for row in rows], "o-")
    axes[2].axhline(40, color="gray", linewidth=0.8)
    axes[2].set_ylabel("Power (mW)")
    axes[2].set_xlabel("LO frequency (GHz)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle("tt, 1.8 V, 27 C, extracted I path", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(spectra, curves, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for key, label in curves:
        scale, factor = spectra[key]
        line, = axis.semilogx(scale, [10 * math.log10(value) for value in factor], label=label)
        corner = corners.get(key)
        if corner:
            axis.semilogx([corner], [spot_db(spectra, key, corner)], "o", color=line.get_color())
    for edge in post.NF_BAND:
        axis.axvline(edge, color="gray", linewidth=0.8, linestyle=":")
    axis.axhline(15, color="gray", linewidth=0.8)
    axis.set_xlabel("Baseband frequency (Hz)")
    axis.set_ylabel("Spot NF (dB)")
    axis.set_ylim(5, 40)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def table(header, rows):
    return records.list_table([header] + rows) + [""]


def power_line(carrier):
    """Static power and its rise per GHz of LO, a straight fit over the carriers."""
    frequency = np.array(sorted(carrier)) / 1e9
    power = np.array([carrier[flo]["power_mw"] for flo in sorted(carrier)])
    slope, static = np.polyfit(frequency, power, 1)
    return float(static), float(slope)


def impedance(figures):
    return f"{figures['zin_re_ohm']:.1f} {figures['zin_im_ohm']:+.1f}j"


def flicker_corners(carrier, noise):
    """Flicker corner in kHz keyed by (corner, temperature, LO)."""
    corners = {}
    for (corner, temperature), figures in noise.items():
        for flo in (1e9, 0.15e9):
            corners[(corner, temperature, flo)] = figures[f"flicker_corner_{flo / 1e6:g}mhz_khz"]
    for flo, figures in carrier.items():
        corners[("tt", TYPICAL_TEMP, flo)] = figures[f"flicker_corner_{flo / 1e6:g}mhz_khz"]
    return corners


def document(carrier, replica, supply, noise, spectra, started):
    typical = carrier[1e9]
    low = carrier[min(carrier)]
    gains = [figures["gain_db"] for figures in carrier.values()]
    figures_nf = [figures["nf_db"] for figures in carrier.values()]
    static, slope = power_line(carrier)
    power_limit_ghz = (40 - static) / slope

    # flicker corners over every corner, temperature and LO
    corners = flicker_corners(carrier, noise)
    worst_key = max(corners, key=corners.get)
    best_key = min(corners, key=corners.get)
    worst_noise = max(noise, key=lambda key: noise[key]["nf_db"])
    switch_ohm = typical["model"]["r_switch_ohm"]

    lines = ["delmix datasheet", "================", "",
             "Written by tools/datasheet.py (make datasheet) from its own runs; edit that,",
             "not this file.", "",
             "delmix is the receive baseband of a short-range in-band full-duplex radio.",
             "A four-phase 25% passive mixer feeds two TIAs, and a vector-modulator",
             "downmixer cancels the transmit self-interference at the TIA virtual",
             "grounds on the receiver's own LO phases.  Every figure below comes from a",
             "simulation of the whole channel with the drawn and extracted I path and",
             "the vector modulator and bias from their schematics, at mid code",
             f"(16, 16) and with no mismatch sample.  The runs started on commit {started}.",
             "Conversion gain, power and input impedance come from the gain bench's",
             "transient with the LO running.  Noise figures are .noise estimates on the",
             "nf bench's linear equivalent of the mixers, and the noise figure is the",
             "band noise figure, the total output noise from 100 kHz to 5 MHz against",
             "the source's share of it.  The limits that the sign-off holds at every",
             "corner, with their worst figures, are in the README.", ""]

    lines += ["Summary", "-------", ""]
    lines += table(["Parameter", "Value", "Conditions"], [
        ["Supply", "1.71 to 1.89 V", "one rail"],
        ["Temperature", "-40 to 85 C", ""],
        ["LO frequency", "0.15 to 1 GHz", "25% four-phase, full swing"],
        ["Receive switch", f"nfet_01v8_lvt, {SWITCH_WIDTH_UM} by {SWITCH_LENGTH_UM} um, "
         f"{switch_ohm:.2f} ohm", "one per LO phase, on-resistance at tt, 27 C"],
        ["Conversion gain", f"{typical['gain_db']:.1f} dB", "1 GHz LO, tt, 1.8 V, 27 C"],
        ["Band NF, 100 kHz to 5 MHz", f"{typical['nf_db']:.1f} dB", "1 GHz LO, tt, 1.8 V, 27 C"],
        ["Flicker corner", f"{corners[('tt', TYPICAL_TEMP, 1e9)]:.0f} kHz",
         "1 GHz LO, tt, 1.8 V, 27 C"],
        ["Flicker corner, highest", f"{corners[worst_key]:.0f} kHz",
         f"{worst_key[0]}, {worst_key[1]:g} C, {worst_key[2] / 1e9:g} GHz LO"],
        ["Input impedance at rf", f"{impedance(typical)} ohm", "1 GHz LO, tt, 1.8 V, 27 C"],
        ["Power, drivers included", f"{typical['power_mw']:.1f} mW", "1 GHz LO, tt, 1.8 V, 27 C"],
    ])

    lines += ["Supply", "------", ""]
    lines += [
        "The channel runs from one rail of 1.8 V within 5%, 1.71 to 1.89 V, and every",
        "device is a 1.8 V device of the PDK.  The LO drivers swing the switch gates",
        "from rail to rail, so the switches' on-resistance falls and the gain rises",
        "with the supply, while the drivers' power rises with it.  The power limit of",
        "40 mW applies at the typical supply.  Of the crossed corners, the CMFB",
        "margin is thinnest at ss, 1.71 V, -40 C with the passives low, 46.2",
        "degrees against 48.4 at ss, 1.89 V, -40 C with the passives high (record",
        "'Crossed corners').", ""]
    lines += table(["Supply (V)", "Gain (dB)", "Power (mW)"],
                   [[f"{vdd:g}", f"{supply[vdd]['gain_db']:.2f}", f"{supply[vdd]['power_mw']:.1f}"]
                    for vdd in sorted(supply)])
    lines += ["The table is for a 1 GHz LO at tt and 27 C.", ""]

    lines += ["Switch size", "-----------", ""]
    lines += [
        f"Each receive switch is a nfet_01v8_lvt of {SWITCH_WIDTH_UM} by {SWITCH_LENGTH_UM} um "
        f"in 28 fingers, {switch_ohm:.2f} ohm at tt and 27 C in the model bench's block runs.",
        "Its resistance is in series with the 50 ohm source, so it costs gain and",
        "adds thermal noise of about R_sw / R_s of the source's, which is",
        f"{10 * math.log10(1 + switch_ohm / 50):.2f} dB of noise figure.  The width is set for "
        "that margin at ss,",
        "where the on-resistance is highest.  A wider switch loads the tapered",
        "drivers with more gate capacitance, which the supply charges once a period.",
        f"Over the carrier range the power rises by {slope:.1f} mW per GHz of LO from "
        f"{static:.1f} mW",
        "extrapolated to a stopped LO, so the LO drivers of both mixers take about",
        f"{slope:.1f} of the {typical['power_mw']:.1f} mW at 1 GHz.  Each vector modulator "
        "switch is two",
        "fingers of 100 um with a driver each, about 6 ohm at vcm, a few percent of",
        "the 165 ohm that all 31 units of one DAC present.", ""]

    lines += ["Carrier range", "-------------", ""]
    lines += [
        "The LO may run from 0.15 to 1 GHz.  Over that range the transient's gain",
        f"stays within {min(gains):.2f} to {max(gains):.2f} dB and the band NF within "
        f"{min(figures_nf):.2f} to {max(figures_nf):.2f} dB at tt,",
        "1.8 V and 27 C, so the receive path itself does not set either end.  At",
        "0.15 GHz each switch's on-time of 1.67 ns is as long as the time constant",
        "of the source, the switch and C_BB (29 pF a side), so the mixer is close to",
        "sampling.  The TIA drains the node between on-times, which keeps the gain.",
        "The source's noise folded from every LO harmonic is "
        f"{low['folding']:.2f} times its noise at",
        f"the fundamental, against {typical['folding']:.2f} at 1 GHz, and the input turns "
        f"capacitive ({impedance(low)} ohm).",
        "The canceller is what is weakest at the low end.  The vector modulator",
        "compresses beyond its budget at 0.15 GHz at ss (record 'Replica level and VM linearity'), and",
        "the model's first code missed its prediction by more than 2 dB at the",
        "0.15 GHz diagonal phases (record 'The canceller at 0.15 and 1 GHz'), although every run there",
        "cancelled at least 31 dB.  Both are unmet on the pending list.  Power sets",
        f"the high end.  The LO drivers add {slope:.1f} mW per GHz, so the 40 mW limit "
        "would be",
        f"reached near {power_limit_ghz:.2f} GHz at tt, 1.8 V and 27 C, and the gain falls by "
        f"{max(gains) - typical['gain_db']:.2f} dB",
        "from its peak to 1 GHz.  The band NF is given on the equivalent's own gain",
        "and referred to the transient's gain.  The transient's gain is the lower,",
        "so the second figure is the conservative one.", ""]
    lines += [".. image:: datasheet_carrier.png", "   :alt: gain, band NF and power against LO",
              ""]
    rows = []
    for flo in sorted(carrier):
        figures = carrier[flo]
        referred = figures["nf_db"] + figures["eq_gain_db"] - figures["gain_db"]
        rows.append([f"{flo / 1e9:g}", f"{figures['gain_db']:.2f}", f"{figures['eq_gain_db']:.2f}",
                     f"{figures['nf_db']:.2f}", f"{referred:.2f}", f"{figures['folding']:.3f}",
                     f"{figures['power_mw']:.1f}", impedance(figures)])
    lines += table(["LO (GHz)", "Gain, transient (dB)", "Gain, equivalent (dB)",
                    "Band NF (dB)", "Band NF at the transient's gain (dB)", "Noise folding",
                    "Power (mW)", "Z_in at rf (ohm)"], rows)

    lines += ["Flicker corner", "--------------", ""]
    lines += [
        "The spot noise figure rises toward low baseband frequencies from flicker",
        "noise in the OTA.  The flicker corner is read on the nf bench's spot noise.",
        "It is where the spot noise factor, followed down from its least value",
        "between 100 kHz and 5 MHz, reaches twice that value.  It lies at "
        f"{corners[best_key]:.0f} to {corners[worst_key]:.0f} kHz",
        "over the corners, rising with temperature, and is nearly the same for both",
        "ends of the carrier range.  A breakdown of the nf deck's output noise by",
        "device (tt, 27 C, 1 GHz LO, commit a8faafc, with the noise vectors written",
        "out) put 70% of it at 100 kHz in flicker noise: 48% from the two CMFB trim",
        "devices (20 by 0.5 um nfet_01v8_lvt, undegenerated) and 19% from the",
        "first-stage loads (130 by 2 um on 300 ohm).  The trims stay short and",
        "undegenerated because a degenerated trim left the TIA stuck low or",
        "swinging from rail to rail at ss -40 C, and a 40 by 1 um trim took the",
        "CMFB margin to 35 degrees at ff -40 C (design failure note: OTA",
        "first-stage noise dominates the noise figure).  The band noise figure",
        "starts at 100 kHz, below the corner.  If your channel uses the lowest part",
        "of the band, you will see the spot figure there, not the band figure.", ""]
    lines += [".. image:: datasheet_noise.png", "   :alt: spot noise figure against baseband",
              ""]
    rows = []
    for key in sorted(corners, key=lambda item: (item[0], item[1], item[2])):
        if key[2] not in (0.15e9, 1e9):
            continue
        rows.append([key[0], f"{key[1]:g}", f"{key[2] / 1e9:g}", f"{corners[key]:.0f}",
                     f"{spot_db(spectra, key, 100e3):.1f}", f"{spot_db(spectra, key, 1e6):.1f}"])
    lines += table(["Corner", "Temperature (C)", "LO (GHz)", "Flicker corner (kHz)",
                    "Spot NF at 100 kHz (dB)", "Spot NF at 1 MHz (dB)"], rows)
    lines += ["Each corner runs at its own supply and passives (tt 1.8 V, ss 1.71 V with",
              "the passives high, ff 1.89 V with the passives low).  The highest band NF",
              f"of these runs is {noise[worst_noise]['nf_db']:.2f} dB, at {worst_noise[0]} "
              f"{worst_noise[1]:g} C.", ""]

    model = typical["model"]
    model_impedance = model["r_switch_ohm"] + 2 * model["r_virtual_ohm"] / math.pi ** 2
    real = [figures["zin_re_ohm"] for figures in carrier.values()]
    lines += ["Input impedance", "---------------", ""]
    lines += [
        "The mixer is not matched to 50 ohm.  The gain bench reads the impedance",
        "of the driven port at the LO frequency, from the current through its",
        "50 ohm source over the last ten LO periods of its record.  The impedance",
        "at rf is the switch in series with the TIA's virtual ground as the mixer",
        "transforms it, R_sw + 2 R_B / pi^2 in the model.  The model bench's block",
        f"runs at tt and 27 C put R_sw at {model['r_switch_ohm']:.2f} ohm and R_B at "
        f"{model['r_virtual_ohm']:.2f} ohm, so the",
        f"model's impedance is {model_impedance:.1f} ohm.  The transient reads "
        f"{min(real):.1f} to {max(real):.1f} ohm in its",
        "real part over the carrier range, more than the model, and the model's",
        f"gain at 1 GHz, {model['gain_db']:.2f} dB, stands {model['gain_db'] - typical['gain_db']:.2f} "
        "dB above the transient's.  The",
        "impedance at rep is that of the vector modulator at mid code, which the",
        "replica's attenuator drives.", ""]
    rows = []
    for flo in sorted(replica):
        rows.append([f"{flo / 1e9:g}", impedance(carrier[flo]), impedance(replica[flo]),
                     f"{replica[flo]['gain_db']:.2f}"])
    lines += table(["LO (GHz)", "Z_in at rf (ohm)", "Z_in at rep (ohm)",
                    "Gain from rep at mid code (dB)"], rows)
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    parser.add_argument("jobs", nargs="?", type=int, default=2)
    parser.add_argument("--no-run", action="store_true",
                        help="write the datasheet again from the last runs' folders")
    arguments = parser.parse_args(argv[1:])
    records.NO_RUN = arguments.no_run
    runs, results = run_all(arguments.jobs)
    started = records.commit(output for _, output in results.values())
    try:
        carrier, replica, supply, noise, spectra = read_figures(runs)
    except (KeyError, OSError, MeasureError) as error:
        print(f"datasheet: a run gave no figures: {error!r}", file=sys.stderr)
        return 1
    lines = document(carrier, replica, supply, noise, spectra, started)
    (ROOT / "doc" / "datasheet.rst").write_text("\n".join(lines))
    print("datasheet: wrote doc/datasheet.rst")
    worst = max(noise, key=lambda key: noise[key]["nf_db"])
    curves = [(("tt", TYPICAL_TEMP, 1e9), "tt 27 C, 1 GHz LO"),
              (("tt", TYPICAL_TEMP, 0.15e9), "tt 27 C, 0.15 GHz LO"),
              ((worst[0], worst[1], 1e9), f"{worst[0]} {worst[1]:g} C, 1 GHz LO")]
    corners = flicker_corners(carrier, noise)
    flicker = {key: corners[key] * 1e3 for key, _ in curves}
    plot_carrier(carrier, ROOT / "doc" / "datasheet_carrier.png")
    plot_noise(spectra, curves, flicker, ROOT / "doc" / "datasheet_noise.png")
    print("datasheet: wrote doc/datasheet_carrier.png and doc/datasheet_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
