#!/usr/bin/env python3
"""Runs outside the sign-off whose results are kept in doc/.

Usage: python3 tools/records.py {crossed,crossed_cancel,r1} [JOBS] [--no-run]

With --no-run the record is written again from the last runs' folders.
"""

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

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

# R1: corner, temperature, SI phase
R1 = (("tt", 27, 0.0), ("tt", 27, 45.0), ("ss", 85, 0.0), ("ss", 85, 45.0))


def commit(outputs=()):
    """The commit that the runs were made on, or else the one checked out."""
    for output in outputs:
        first = output.splitlines()[0] if output else ""
        if first.startswith("commit "):
            return first.split()[1]
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def simulate(config, benches, corner, temperature, out, si_phase=None):
    """One signoff sim call; returns its run folder and its output."""
    if NO_RUN:
        try:
            return out, (out / "sim.txt").read_text()
        except OSError:
            return out, "no earlier run"
    command = ["signoff", "sim", config, *benches, "--corner", corner,
               "--at", f"temp={temperature}", "--samples", "0", "--schematic",
               "--out", str(out.relative_to(ROOT)), "-j", "1"]
    label = f"{corner} {temperature} C"
    if si_phase is not None:
        command += ["--at", f"si_phase={si_phase:g}"]
        label += f", SI {si_phase:g} degrees"
    started_on = commit()
    print(f"records: {label} started: {' '.join(command)}", flush=True)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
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
    logs = sorted((out / "spec" / "cancel").glob("*/command.log"))
    if not logs:
        return []
    return [line.strip() for line in logs[0].read_text(errors="replace").splitlines()
            if " = " in line]


def crossed(jobs):
    config = "benches/crossed.toml"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda item: simulate(config, CROSSED_BENCHES, item[0], item[2],
                                  ROOT / "build" / "crossed" / item[0]), CROSSED))
    lines = ["Crossed corners", "===============", "",
             "Written by tools/records.py (make crossed); edit that, not this file.", "",
             "The crossed corners take each process with the supply or the passives at",
             "the end that the sign-off's own corners do not pair with it.  Each block's",
             "shortest bench runs once at each: stability and nf for rx_path, startup for",
             "the bias, and gain for the whole channel with the vector modulator at mid",
             "code.  The cancel bench, the vector modulator's own, takes about 45",
             "CPU-minutes a run and has a record of its own (make crossed-cancel).  The",
             "status column is the sign-off's own verdict of each row at that corner.",
             f"Every figure is from the schematic, on commit "
             f"{commit(output for _, output in results)}.", ""]
    complete = True
    for (corner, conditions, temperature), (out, output) in zip(CROSSED, results):
        section, found = run_section(f"{corner}: {conditions}",
                                     f"Every bench runs at {temperature} C.", out, output)
        lines += section
        complete &= found
    return "crossed.rst", lines, complete


def r1(jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda item: simulate("signoff/delmix.toml", ("cancel",), item[0], item[1],
                                  ROOT / "build" / "r1" / f"{item[0]}_{item[1]}_{item[2]:g}",
                                  si_phase=item[2]), R1))
    lines = ["Chosen codes at two SI phases", "=============================", "",
             "Written by tools/records.py (make r1); edit that, not this file.", "",
             "The unit resistance of the DACs is set from the SI current at tt, so a",
             "-18 dBm SI must need a code magnitude of 27 or less on each axis at tt",
             "and at ss 85 C, with the SI at 0 and at 45 degrees from lo0's pulse",
             "centre.  Every figure is from the schematic, on commit "
             f"{commit(output for _, output in results)}, with",
             "no mismatch sample.", ""]
    complete = True
    for (corner, temperature, si_phase), (out, output) in zip(R1, results):
        section, found = cancel_section(f"{corner} {temperature} C, SI at {si_phase:g} degrees",
                                        "The cancel bench printed:", out, output)
        lines += section
        complete &= found
    return "r1_codes.rst", lines, complete


def crossed_cancel(jobs):
    config = "benches/crossed.toml"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(
            lambda item: simulate(config, ("cancel",), item[0], item[2],
                                  ROOT / "build" / "crossed_cancel" / item[0],
                                  si_phase=CROSSED_SI_PHASE), CROSSED))
    lines = ["Cancellation at the crossed corners", "===================================", "",
             "Written by tools/records.py (make crossed-cancel); edit that, not this file.", "",
             "The cancel bench, the vector modulator's own, runs once at each crossed",
             f"corner with the SI at {CROSSED_SI_PHASE:g} degrees and no mismatch sample.  The",
             "rows cancellation, function and agreement judge its figures there as at",
             "the sign-off's corners.  Every figure is from the schematic, on commit "
             f"{commit(output for _, output in results)}.", ""]
    complete = True
    for (corner, conditions, temperature), (out, output) in zip(CROSSED, results):
        section, found = cancel_section(f"{corner}: {conditions}",
                                        f"The bench runs at {temperature} C and printed:", out, output)
        lines += section
        complete &= found
    return "crossed_cancel.rst", lines, complete


RECORDS = {"crossed": crossed, "crossed_cancel": crossed_cancel, "r1": r1}
NO_RUN = False


def main(argv):
    global NO_RUN
    NO_RUN = "--no-run" in argv
    argv = [item for item in argv if item != "--no-run"]
    if len(argv) not in (2, 3) or argv[1] not in RECORDS:
        print(f"usage: python3 tools/records.py {{{','.join(RECORDS)}}} [JOBS] [--no-run]",
              file=sys.stderr)
        return 2
    jobs = int(argv[2]) if len(argv) == 3 else 2
    name, lines, complete = RECORDS[argv[1]](jobs)
    record = ROOT / "doc" / name
    record.write_text("\n".join(lines))
    print(f"records: wrote {record.relative_to(ROOT)}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
