#!/usr/bin/env python3
"""Records of runs outside the sign-off"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix import cpu, post  # noqa: E402
from delmix.measure import MeasureError  # noqa: E402

# crossed corners: corner, conditions, temperature
CROSSED = (
    ("ss_high_supply", "ss transistors, 1.89 V, -40 C, resistors and capacitors high", -40),
    ("ff_low_supply", "ff transistors, 1.71 V, 85 C, resistors and capacitors low", 85),
    ("ss_low_passives", "ss transistors, 1.71 V, -40 C, resistors and capacitors low", -40),
    ("ff_high_passives", "ff transistors, 1.89 V, 85 C, resistors and capacitors high", 85),
)
# the shortest bench of each block: rx_path, the bias, and the whole channel
# with the vector modulator at mid code
CROSSED_BENCHES = ("stability", "nf", "startup", "gain")

# SI phase of the cancel runs at the crossed corners, in degrees
CROSSED_SI_PHASE = 0.0

def commit(outputs=(), tree=ROOT):
    """The commit that the runs were made on, or else the one checked out."""
    for output in outputs:
        first = output.splitlines()[0] if output else ""
        if first.startswith("commit "):
            return first.split()[1]
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def simulate(config, benches, corner, out, conditions, schematic=True, tree=ROOT,
             reuse=False):
    """One signoff sim call at these --at conditions; returns its run folder and output.

    The call runs in tree, and with reuse a run whose folder exists is not
    made again.
    """
    if NO_RUN or (reuse and (out / "sim.txt").exists()):
        try:
            return out, (out / "sim.txt").read_text()
        except OSError:
            return out, "no earlier run"
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(tree)), "-j", "1"]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value:g}"]
    if schematic:
        command.append("--schematic")
    label = f"{out.name} ({corner})"
    started_on = commit(tree=tree)
    print(f"records: {label} started: {' '.join(command)}", flush=True)
    started = time.monotonic()
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    output = f"commit {started_on}\n" + result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(output)
    print(f"records: {label} finished after {time.monotonic() - started:.0f} s "
          f"(exit {result.returncode})", flush=True)
    return out, output


def table_rows(path):
    """Rows of the sign-off's markdown table, header first."""
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("|") or set(line) <= set("|-"):
            continue
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 2:
        raise ValueError(f"{path}: no rows")
    return rows


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell or ' '}")
    return lines


def run_section(title, note, out, output):
    """A heading, a note and the sign-off's table of one run, or its last lines."""
    lines = [title, "-" * len(title), "", note, ""]
    try:
        lines += list_table(table_rows(out / "spec" / "table.md"))
        unmeasured = [line for line in output.splitlines()
                      if line.startswith("row ") and "not measured" in line]
        if unmeasured:
            lines += ["", "The sign-off gave these reasons:", "", "::", ""]
            lines += ["   " + line for line in unmeasured]
        return lines + [""], True
    except (OSError, ValueError) as error:
        lines += [f"No table was written ({error}).  The last lines of the run:", "", "::", ""]
        lines += ["   " + line for line in output.splitlines()[-12:]]
        return lines + [""], False


def cancel_section(title, note, out, output):
    """run_section with the cancel bench's printed figures after the note."""
    section, found = run_section(title, note, out, output)
    figures = cancel_figures(out)
    lines = section[:5] + ["::", ""] + ["   " + line for line in figures or ["nothing"]]
    return lines + [""] + section[5:], found and bool(figures)


def cancel_figures(out):
    """The cancel bench's printed figures, as "name = value" lines."""
    log = cancel_log(out)
    if log is None:
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if " = " in line]


def cancel_log(out):
    """The cancel bench's own log in a run folder, or None."""
    logs = sorted((out / "spec" / "cancel").glob("*/command.log"))
    return logs[0] if logs else None


LIMITS = ROOT / "signoff" / "delmix.limits.toml"


def corner_bound_rows(limits=LIMITS):
    """Rows whose limit the specification sets at some corners only: about -> corners."""
    with open(limits, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return {spec["about"]: spec["corners"] for spec in specs if "corners" in spec}


def outside_corner_lines(tables, bound):
    """Sentences on the rows that a crossed corner missed where no limit of the
    specification applies; tables holds each corner's table rows, header first."""
    lines = []
    for rows in tables:
        header = rows[0]
        for row in rows[1:]:
            entry = dict(zip(header, row))
            corners = bound.get(entry["Row"])
            if corners is None or not entry["Status"].startswith("missed"):
                continue
            lines.append(f"* {entry['Row']} read {entry['Worst']} {entry['Unit']} at "
                         f"{entry['Where']}, against a limit of {entry['Limit']} {entry['Unit']} "
                         f"that the specification sets at {', '.join(corners)} only.")
    if not lines:
        return []
    return (["Rows outside their corners", "--------------------------", "",
             "The sign-off's status column judges every row at a crossed corner.  These",
             "rows missed there, but their limits apply at other corners only, so the",
             "figures are printed for information and are no miss of the specification.", ""]
            + lines + [""])


def crossed(jobs):
    config = "benches/crossed.toml"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda item: simulate(config, CROSSED_BENCHES, item[0],
                                  ROOT / "build" / "crossed" / item[0],
                                  {"temp": item[2]}, schematic=False), CROSSED))
    lines = ["Crossed corners", "===============", "",
             "Written by tools/records.py (make crossed); edit that, not this file.", "",
             "The crossed corners take each process with the supply or the passives at",
             "the end that the sign-off's own corners do not pair with it.  Each block's",
             "shortest bench runs once at each: stability and nf for rx_path, startup for",
             "the bias, and gain for the whole channel with the vector modulator at mid",
             "code.  The cancel bench, the vector modulator's own, takes about 23",
             "CPU-minutes a run and has a record of its own (make crossed-cancel).  The",
             "status column is the sign-off's own verdict of each row at that corner.",
             "Every bench uses the extracted I path with the vector modulator and the",
             "bias from their schematics, which that column calls \"on the schematic\".",
             f"The runs started on commit {commit(output for _, output in results)}.", ""]
    complete = True
    tables = []
    for (corner, conditions, temperature), (out, output) in zip(CROSSED, results):
        section, found = run_section(f"{corner}: {conditions}",
                                     f"Every bench runs at {temperature} C.", out, output)
        lines += section
        complete &= found
        if found:
            tables.append(table_rows(out / "spec" / "table.md"))
    lines += outside_corner_lines(tables, corner_bound_rows())
    return "crossed.rst", lines, complete


def crossed_cancel(jobs):
    config = "benches/crossed.toml"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda item: simulate(config, ("cancel",), item[0],
                                  ROOT / "build" / "crossed_cancel" / item[0],
                                  {"temp": item[2], "si_phase": CROSSED_SI_PHASE},
                                  schematic=False), CROSSED))
    lines = ["Cancellation at the crossed corners", "===================================", "",
             "Written by tools/records.py (make crossed-cancel); edit that, not this file.", "",
             "The cancel bench, the vector modulator's own, runs once at each crossed",
             f"corner with the SI at {CROSSED_SI_PHASE:g} degrees and no mismatch sample.  The",
             "rows cancellation, function and agreement judge its figures there as at",
             "the sign-off's corners.  The bench uses the extracted I path with the",
             "vector modulator and the bias from their schematics, which the status",
             "column calls \"on the schematic\".  The runs started on commit "
             f"{commit(output for _, output in results)}.", ""]
    complete = True
    tables = []
    for (corner, conditions, temperature), (out, output) in zip(CROSSED, results):
        section, found = cancel_section(f"{corner}: {conditions}",
                                        f"The bench runs at {temperature} C and printed:", out, output)
        lines += section
        complete &= found
        if found:
            tables.append(table_rows(out / "spec" / "table.md"))
    lines += outside_corner_lines(tables, corner_bound_rows())
    return "crossed_cancel.rst", lines, complete


@dataclass(frozen=True)
class CancelRun:
    corner: str
    temperature: float
    vdd: float
    flo: float
    si_phase: float

    @property
    def name(self):
        return (f"{self.corner}_{self.temperature:g}C_{self.flo / 1e9:g}GHz_"
                f"{self.si_phase:g}deg")

    def conditions(self):
        return {"temp": self.temperature, "vdd": self.vdd, "flo": self.flo,
                "si_phase": self.si_phase}


DIAGONALS = (45.0, 135.0, 225.0, 315.0)
R9 = tuple(CancelRun("tt", 27, 1.8, 0.5e9, phase) for phase in range(0, 360, 45))
CARRIERS = tuple(CancelRun("tt", 27, 1.8, flo, phase)
                 for flo in (1e9, 0.15e9) for phase in DIAGONALS)
CORNERS_CANCEL = (
    CancelRun("ss", 85, 1.71, 0.5e9, 45.0), CancelRun("ss", 85, 1.71, 0.5e9, 225.0),
    CancelRun("ff", -40, 1.89, 0.5e9, 45.0), CancelRun("ff", -40, 1.89, 0.5e9, 225.0),
    CancelRun("ss", -40, 1.71, 0.15e9, 45.0), CancelRun("ss", 85, 1.71, 0.15e9, 45.0),
)


def run_cancel(base, runs, jobs):
    """Each cancel run on the extracted I path in its own folder under base; name -> output."""
    chosen = [run for run in runs if ONLY in run.name]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda run: simulate("signoff/delmix.toml", ("cancel",), run.corner,
                                 base / run.name, run.conditions(), schematic=False), chosen))
    return {out.name: output for out, output in results}


# the cancel bench's figures in a record, in this order
FIGURES = ("cancel_db", "first_cancel_db", "predicted_db", "model_error_db",
           "first_code_a", "first_code_b", "code_a", "code_b", "cpu_s")
# a first code that misses its prediction by more than this is listed
MODEL_ERROR_DB = 2.0
# words in the bench's log that show why a prediction missed
CAUSES = ("misfit", "droop", "leaves the quadrant", "exceeds", "outside", "no code")


def read_figures(out):
    """The bench's printed figures as name -> text; empty when it printed none."""
    log = cancel_log(out)
    if log is None:
        return {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in FIGURES:
            try:
                float(value)
            except ValueError:
                continue
            figures[name.strip()] = value.strip()
    return figures if all(name in figures for name in FIGURES) else {}


def causes(out):
    """Lines of the bench's log that name a replica misfit, droop or code range."""
    log = cancel_log(out)
    if log is None:
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if any(cause in line for cause in CAUSES)]


def sub_run_rows(out):
    """ngspice counts of each transient of a cancel run in the order run, and their sum."""
    runs = dict(cpu.run_counts(out).get("cancel", []))
    if not runs:
        raise cpu.CountError(f"no transient logs in {out}")
    log = cancel_log(out)
    log = log.read_text(errors="replace") if log else ""
    order = sorted(runs, key=lambda run: log.find(f"cancel: {run.split('/')[-1]} at code"))
    rows = []
    for run in order:
        counts = runs[run]
        rows.append([f"``{run.split('/')[-1]}``", f"{counts.accepted}", f"{counts.rejected}",
                     f"{counts.iterations}", f"{counts.seconds:.0f}"])
    total = sum(runs.values(), cpu.Counts())
    return rows + [["all", f"{total.accepted}", f"{total.rejected}", f"{total.iterations}",
                    f"{total.seconds:.0f}"]]


def cancel_summary(runs, outputs, base):
    """One table row per run: the bench's figures, or why there are none."""
    header = ["Corner", "Temperature (C)", "Supply (V)", "Carrier (GHz)", "SI phase (degrees)",
              "cancel_db", "first_cancel_db", "predicted_db", "model_error_db",
              "First code", "Final code", "cpu_s", "Accepted time points"]
    rows = [header]
    for run in runs:
        out = base / run.name
        start = [run.corner, f"{run.temperature:g}", f"{run.vdd:g}", f"{run.flo / 1e9:g}",
                 f"{run.si_phase:g}"]
        figures = read_figures(out) if run.name in outputs else {}
        if not figures:
            state, _ = run_state(out, outputs.get(run.name, ""))
            rows.append(start + [state] + [""] * (len(header) - 6))
            continue
        try:
            accepted = sub_run_rows(out)[-1][1]
        except cpu.CountError:
            accepted = "unread"
        rows.append(start + [figures[name] for name in FIGURES[:4]] + [
            f"({figures['first_code_a']}, {figures['first_code_b']})",
            f"({figures['code_a']}, {figures['code_b']})", figures["cpu_s"], accepted])
    return rows


def run_title(run):
    return (f"{run.corner} {run.temperature:g} C {run.vdd:g} V, {run.flo / 1e9:g} GHz, "
            f"SI at {run.si_phase:g} degrees")


def cancel_run_section(run, out, output):
    """cancel_section of one record run, with its commit, miss, causes and counts."""
    title = run_title(run)
    figures = read_figures(out)
    if not figures:
        state, reason = run_state(out, output)
        note = f"This run {'failed' if state == 'failed' else 'did not finish'} ({reason})."
        found_causes = causes(out)
        if found_causes:
            note += "  The bench's log shows:\n\n::\n\n" + "\n".join(
                "   " + line for line in found_causes) + "\n"
        return run_section(title, note, out, output)[0], False
    folder = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    note = (f"Run on commit {commit([output])} with the extracted I path ({folder}).  "
            "The bench printed:")
    section, found = cancel_section(title, note, out, output)

    # list a miss of the prediction with its causes
    lines = []
    if float(figures["model_error_db"]) > MODEL_ERROR_DB:
        found_causes = causes(out)
        miss = (f"The first code measured {figures['first_cancel_db']} dB against a prediction "
                f"of {figures['predicted_db']} dB, a miss of {figures['model_error_db']} dB")
        if found_causes:
            lines += [f"{miss}.  The bench's log shows:", "", "::", ""]
            lines += ["   " + line for line in found_causes]
        else:
            lines.append(f"{miss}, and the bench's log names no cause.")
        lines.append("")

    # add the ngspice counts of each transient
    try:
        rows = sub_run_rows(out)
        lines += list_table([["Transient", "Accepted time points", "Rejected time points",
                              "Newton iterations", "Analysis time (s)"]] + rows) + [""]
    except cpu.CountError as error:
        lines += [f"The ngspice counts could not be read ({error}).", ""]
        found = False
    end = section.index("::") + 3 + len(cancel_figures(out))
    return section[:end] + lines + section[end:], found


INTROS = {
    "r9": ("Cancellation at eight SI phases",
           "The cancel bench runs at tt (1.8 V, 27 C) at 0.5 GHz with the SI at eight",
           "phases 45 degrees apart, so that the chosen codes fall on both axes, on",
           "both diagonals and in every quadrant.  The model's first code must agree",
           "with its prediction within 2 dB at every phase, and a miss is listed",
           "with what the bench's log shows of its cause.  These runs are of the",
           "vector modulator with its off slices left open, before the tap dump that",
           "the canceller's requirements over carrier and corners call for; they",
           "have not been repeated on the held vector modulator."),
    "carriers": ("The canceller at 0.15 and 1 GHz",
                 "The cancel bench runs at tt (1.8 V, 27 C) at both ends of the carrier",
                 "range with the SI at the four diagonal phases, each carrier with its",
                 "band's replica level.  Cancellation must reach 24 dB and the first code",
                 "must agree with its prediction within 2 dB, as at 0.5 GHz.  These runs",
                 "are of the held vector modulator, with its off slices dumped and its",
                 "nodes held.  The 1 GHz runs with the SI at 45 and 225 degrees were not",
                 "repeated on the bench of commit 07064ec: the same cells with the SI runs",
                 "at reltol 1e-3 (commit ec2628c) reached 29.8 and 31.5 dB there, after",
                 "first codes 4.3 and 0.7 dB off their predictions.  The vector modulator",
                 "with its off slices left open failed at 1 GHz (design failure note: the",
                 "canceller fails at 1 GHz with its off slices left open)."),
    "corners_cancel": ("The canceller at slow hot and fast cold",
                       "The cancel bench runs at slow hot (ss, 1.71 V, 85 C) and fast cold",
                       "(ff, 1.89 V, -40 C) at 0.5 GHz with the SI at 45 and 225 degrees, and",
                       "in the 0.15 GHz band at ss 1.71 V at -40 C and at 85 C with the SI at",
                       "45 degrees.  Slow hot needs the largest code and fast cold the",
                       "smallest, so these runs bound the code range of the replica level."),
}
COMMON_INTRO = ("Every run uses the extracted I path with the vector modulator and the bias",
                "from their schematics, which the sign-off's status column calls \"on the",
                "schematic\", and no mismatch sample.  Each section names the commit that",
                "its run started on.  The figures are as the bench printed them, and the",
                "counts are ngspice's own, read from each transient's log.")


def cancel_record(folder, name, runs, jobs):
    base = ROOT / "build" / folder
    return name, *cancel_lines(folder, runs, run_cancel(base, runs, jobs), base)


def cancel_lines(folder, runs, outputs, base):
    """A record's lines from its runs' folders under base, and whether every run finished."""
    intro = INTROS[folder]
    lines = [intro[0], "=" * len(intro[0]), "",
             f"Written by tools/records.py (make {folder.replace('_', '-')}); edit that, "
             "not this file.", ""] + list(intro[1:] + COMMON_INTRO) + [""]
    lines += list_table(cancel_summary(runs, outputs, base)) + [""]
    finished = [run for run in runs if run.name in outputs and read_figures(base / run.name)]
    misses = [run for run in finished if float(
        read_figures(base / run.name)["model_error_db"]) > MODEL_ERROR_DB]
    if misses:
        lines += [f"The first code missed its prediction by more than {MODEL_ERROR_DB:g} dB "
                  f"in {len(misses)} of the {len(finished)} runs that printed figures:", ""]
        lines += [f"* {run_title(run)} "
                  f"({read_figures(base / run.name)['model_error_db']} dB)" for run in misses]
        lines.append("")
    complete = True
    for run in runs:
        if run.name in outputs and (base / run.name).exists():
            section, found = cancel_run_section(run, base / run.name, outputs[run.name])
            lines += section
            complete &= found
    missing = [run for run in runs
               if run.name not in outputs or not read_figures(base / run.name)]
    if missing:
        lines += ["Runs without figures", "--------------------", ""]
        for run in missing:
            state, reason = run_state(base / run.name, outputs.get(run.name, ""))
            lines.append(f"* {run_title(run)}: {state} ({reason})")
        lines.append("")
    return lines, complete and not missing


def run_state(out, output):
    """Whether a run finished, failed or did not finish, and why."""
    if read_figures(out):
        return "finished", "figures printed"
    failure = re.search(r"exited with \d+: (.*?)(; see |$)", output, re.MULTILINE)
    if failure:
        return "failed", failure.group(1)
    if not out.exists():
        return "did not finish", "no run folder"
    if cancel_log(out) is None:
        return "did not finish", "the bench never started"
    return "did not finish", "its log ends before the figures"


def r9(jobs):
    return cancel_record("r9", "r9_phases.rst", R9, jobs)


def carriers(jobs):
    return cancel_record("carriers", "carriers.rst", CARRIERS, jobs)


def corners_cancel(jobs):
    return cancel_record("corners_cancel", "corners_cancel.rst", CORNERS_CANCEL, jobs)


# S4: the nf bench's equivalent against the gain bench's transient, at both
# ends of the carrier range, for the receive path (rf) and the replica (rep)
S4_CORNERS = ("tt", "ss", "ff")
S4_CARRIERS = ((1e9, {}), (0.15e9, {"flo": 0.15e9, "step": 80e-9}))
S4_PORTS = (("rf", "eq_gain"), ("rep", "eq_rep_gain"))
S4_TEMPERATURES = (-40.0, 85.0)


def run_folders(out, bench):
    """A bench's run folders in a sign-off run, keyed by temperature."""
    folders = {}
    for folder in sorted((out / "spec" / bench).glob("*")):
        match = re.search(r"temp_(-?[0-9.]+)$", folder.name)
        if folder.is_dir() and match:
            folders[float(match.group(1))] = folder
    return folders


def s4_rows(outs):
    """Rows of the S4 record from the runs' folders; outs maps (corner, flo, port)
    to a run, and the rf run at the first carrier also holds the nf bench."""
    rows = [["Port", "Corner", "Temperature (C)", "LO (GHz)", "Transient gain (dB)",
             "Equivalent gain (dB)", "Equivalent minus transient (dB)", "NF (dB)",
             "NF at the transient's gain (dB)"]]
    differences = {}
    for port, figure_name in S4_PORTS:
        for corner in S4_CORNERS:
            noise_runs = run_folders(outs[(corner, S4_CARRIERS[0][0], "rf")], "nf")
            for temperature in S4_TEMPERATURES:
                noise = post.noise_figure(noise_runs[temperature])
                for flo, _ in S4_CARRIERS:
                    gain_runs = run_folders(outs[(corner, flo, port)], "gain")
                    transient = post.gain(gain_runs[temperature])["gain_db"]
                    equivalent = noise[f"{figure_name}_{flo / 1e6:g}mhz_db"]
                    difference = equivalent - transient
                    differences.setdefault((port, flo), []).append(difference)
                    row = [port, corner, f"{temperature:g}", f"{flo / 1e9:g}",
                           f"{transient:.2f}", f"{equivalent:.2f}", f"{difference:+.2f}"]
                    if port == "rf":
                        figure = noise[f"nf_{flo / 1e6:g}mhz_db"]
                        row += [f"{figure:.2f}", f"{figure + difference:.2f}"]
                    else:
                        row += ["", ""]
                    rows.append(row)
    return rows, differences


def worst_noise_row(rows):
    """The S4 row whose noise figure at the transient's gain is the largest."""
    return max((row for row in rows[1:] if row[-1]), key=lambda row: float(row[-1]))


def s4(jobs):
    base = ROOT / "build" / "s4"
    runs = [(corner, flo, port) for port, _ in S4_PORTS for flo, _ in S4_CARRIERS
            for corner in S4_CORNERS]

    def run(item):
        corner, flo, port = item
        conditions = dict(dict(S4_CARRIERS)[flo])
        if port == "rep":
            conditions["port"] = 1
        # the nf bench runs once a corner, beside the rf gain at 1 GHz
        benches = ("gain", "nf") if (flo, port) == (S4_CARRIERS[0][0], "rf") else ("gain",)
        return simulate("signoff/delmix.toml", benches, corner,
                        base / f"{corner}_{flo / 1e6:g}mhz_{port}", conditions,
                        schematic=False)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, runs))
    outs = {item: out for item, (out, _) in zip(runs, results)}
    lines = ["The noise equivalent against a transient", "=" * 40, "",
             "Written by tools/records.py (make s4); edit that, not this file.", "",
             "The nf bench estimates the noise figure on a linear equivalent of the",
             "mixers, and the source's share of its output noise rests on the",
             "conversion gain that the equivalent implies.  The nf bench prints that",
             "gain for each carrier, from rf (eq_gain_1000mhz_db, eq_gain_150mhz_db)",
             "and from rep through the vector modulator at mid code",
             "(eq_rep_gain_1000mhz_db, eq_rep_gain_150mhz_db).  The gain bench",
             "measures the same gains on the whole channel in a transient with the LO",
             "running, with its tone on rf or on rep (port=1), at 1 GHz and at",
             "0.15 GHz with 80 ns steps.  Where the rf path's equivalent gain is",
             "above the transient's, the source's share is overstated by the",
             "difference and the noise figure is optimistic by about as much, so the",
             "last column adds the difference to the noise figure of that carrier.",
             "Where the replica path's equivalent gain is above the transient's, the",
             "replica source's noise is overstated, which makes the noise figure",
             "pessimistic.  Every run uses the extracted I path with the vector",
             "modulator and the bias from their schematics and no mismatch sample, at",
             "each corner's supply and passives, at -40 and 85 C.  The runs started",
             f"on commit {commit(output for _, output in results)}.", ""]
    try:
        rows, differences = s4_rows(outs)
    except (KeyError, OSError, MeasureError) as error:
        lines += [f"No table was written ({error!r})."]
        return "s4_transient.rst", lines, False
    lines += list_table(rows) + [""]
    for (port, flo), values in differences.items():
        lines.append(f"From {port} at {flo / 1e9:g} GHz the equivalent's gain differs from the "
                     f"transient's by {min(values):+.2f} to {max(values):+.2f} dB.")
    worst = worst_noise_row(rows)
    lines.append(f"Referred to the transient's gain, the worst noise figure is {worst[-1]} dB, "
                 f"at {worst[1]} {worst[2]} C with a {worst[3]} GHz LO.")
    return "s4_transient.rst", lines + [""], True


RECORDS = {"crossed": crossed, "crossed_cancel": crossed_cancel, "r9": r9,
           "carriers": carriers, "corners_cancel": corners_cancel, "s4": s4}
ONLY = ""
NO_RUN = False


def write_record(name, lines, complete, label="records"):
    """Write a record into doc/; the exit status says whether every run gave figures."""
    record = ROOT / "doc" / name
    record.write_text("\n".join(lines))
    print(f"{label}: wrote {record.relative_to(ROOT)}")
    return 0 if complete else 1


def main(argv):
    global NO_RUN, ONLY
    parser = argparse.ArgumentParser(prog="tools/records.py")
    parser.add_argument("record", choices=RECORDS)
    parser.add_argument("jobs", nargs="?", type=int, default=2)
    parser.add_argument("--no-run", action="store_true",
                        help="write the record again from the last runs' folders")
    parser.add_argument("--only", default="",
                        help="run only the cancel runs whose folder name holds this text")
    arguments = parser.parse_args(argv[1:])
    NO_RUN, ONLY = arguments.no_run, arguments.only
    return write_record(*RECORDS[arguments.record](arguments.jobs))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
