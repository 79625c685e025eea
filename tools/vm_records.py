#!/usr/bin/env python3
"""Vector modulator records

Usage: python3 tools/vm_records.py {r2,r22,nf} [JOBS] [A,B ...] [--no-run | --keep]

With --no-run the record is written again from the last runs' folders, and
with --keep only the runs that have no folder yet are made.  Each row names
the commit that its run was made on.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix.cancel_bench import REPLICA_BANDS, replica_dbm  # noqa: E402
from delmix.replica_bench import QUADRANT_CODES  # noqa: E402
from tools import records  # noqa: E402
from tools.records import list_table  # noqa: E402

CONFIG = "benches/records.toml"
CARRIERS = (0.15e9, 0.5e9, 1e9)
QUADRANTS = (1, 2, 3, 4)
# the VM before the dump, and the cells that held it
BEFORE = "f3d1d1e"
BEFORE_CELLS = ("cells/vm.spice", "cells/vm_dac.spice", "cells/delmix.spice")
BEFORE_QUADRANT = 1

MISFIT_TARGET_PCT = 0.5
LEVEL_TARGET_PCT = 0.25
LEVEL_CODE = (2, 0)
LEVEL_DROP_DB = 10
LEVEL_TEMPERATURES = (-40, 85)
SWING_LIMIT_MV = 200

NF_CODES = ((16, 16), (19, 19), (27, 0))
NF_CORNERS = ("tt", "ss", "ff")
NF_LIMIT_DB = 15
NO_RUN = False
KEEP = False


def simulate(bench, corner, settings, out, tree=ROOT):
    """One signoff sim call on the extracted I path; returns its output."""
    records.NO_RUN = NO_RUN
    return records.simulate(CONFIG, (bench,), corner, out, settings, schematic=False,
                            tree=tree, reuse=KEEP)[1]


def run_commit(out):
    try:
        first = (out / "sim.txt").read_text().splitlines()[0]
    except (OSError, IndexError):
        return "not run"
    return first.split()[1] if first.startswith("commit ") else "unknown"


def command_figures(out, bench):
    """Figures that a command bench printed, by name."""
    figures = {}
    for log in sorted((out / "spec" / bench).glob("*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def deck_figures(output, bench, name):
    """A deck's figure at each temperature, from the sign-off's printed lines."""
    values = {}
    for line in output.splitlines():
        if not line.startswith(f"{bench} ") or f" {name}=" not in line:
            continue
        head, _, tail = line.partition(": ")
        temperature = next((item.split("=")[1] for item in head.split() if item.startswith("temp=")),
                           "")
        for item in tail.replace(",", " ").split():
            key, _, value = item.partition("=")
            if key == name:
                values[float(temperature) if temperature else None] = float(value)
    return values


def number(figures, name, digits=3):
    value = figures.get(name)
    return "missing" if value is None else f"{value:.{digits}f}"


def verdict(value, limit, below=True):
    if value is None:
        return "not measured"
    return "met" if (value <= limit if below else value >= limit) else "missed"


def before_tree():
    """The current tree with the VM cells of the commit before the dump."""
    tree = ROOT / "build" / "r2_before" / "tree"
    if NO_RUN or (KEEP and tree.exists()):
        return tree
    subprocess.run(["rm", "-rf", str(tree)], check=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive.stdout, check=True)
    for path in BEFORE_CELLS:
        text = subprocess.run(["git", "show", f"{BEFORE}:{path}"], cwd=ROOT, capture_output=True,
                              check=True).stdout
        (tree / path).write_bytes(text)
    (tree / "build").mkdir()
    subprocess.run(["cp", "-r", str(ROOT / "build" / "layout"), str(tree / "build")], check=True)
    return tree


def fit_rows(results):
    rows = [["Carrier (GHz)", "Quadrant", "Level (dBm)", "Misfit (%)", "abs(k)",
             "a+ (mV)", "a- (mV)", "b+ (mV)", "b- (mV)", "Each code (mV)", "Misfit target",
             "Commit"]]
    complete = True
    for (carrier, quadrant), (figures, made_on) in results:
        misfit = figures.get("misfit_pct")
        complete &= misfit is not None
        rows.append([f"{carrier / 1e9:g}", str(quadrant), number(figures, "replica_dbm", 1),
                     number(figures, "misfit_pct", 3), number(figures, "droop_abs", 4),
                     *(number(figures, f"step_{axis}_mv", 2) if f"step_{axis}_mv" in figures
                       else "" for axis in ("apos", "aneg", "bpos", "bneg")),
                     ", ".join(number(figures, f"step_{a}_{b}_mv", 1) for a, b in QUADRANT_CODES),
                     verdict(misfit, MISFIT_TARGET_PCT), made_on])
    return rows, complete


def r2(jobs):
    runs = [(carrier, quadrant) for quadrant in QUADRANTS for carrier in CARRIERS]
    tree = before_tree()
    before_runs = [(carrier, BEFORE_QUADRANT) for carrier in CARRIERS]

    def after(item):
        carrier, quadrant = item
        out = ROOT / "build" / "r2" / f"{carrier / 1e9:g}_q{quadrant}"
        simulate("replica", "tt", {"flo": carrier, "quadrant": quadrant}, out)
        return item, (command_figures(out, "replica"), run_commit(out))

    def before(item):
        carrier, quadrant = item
        out = tree / "build" / "r2" / f"{carrier / 1e9:g}_q{quadrant}"
        simulate("replica", "tt", {"flo": carrier, "quadrant": quadrant}, out, tree)
        return item, (command_figures(out, "replica"), run_commit(out))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        after_results = list(pool.map(after, runs))
        before_results = list(pool.map(before, before_runs))
    after_rows, after_complete = fit_rows(after_results)
    before_rows, before_complete = fit_rows(before_results)

    lines = ["Replica weights over carrier", "============================", "",
             "Written by tools/vm_records.py (make r2); edit that, not this file.", "",
             "The replica alone drives the channel at tt, 20 dB below its band's level, at",
             "four codes in each quadrant: (18, 6), (6, 18), (11, 5) and (24, 14) with the",
             "quadrant's signs.  Each quadrant's runs are fitted with the half-axis model",
             "(one complex response per step for each half-axis, and a droop",
             "1/(1 + k s) in the loading s), and the misfit is the norm of what the fit",
             "leaves over the norm of the responses.  A step is given as the magnitude of",
             "the (I, Q) response per step at the band's level, for each half-axis from the",
             "fit (without droop) and for each code as measured, in the order above.  The",
             "target for the misfit",
             f"is {MISFIT_TARGET_PCT}%.  Every run simulates the extracted I path with no mismatch",
             "sample (replica bench of benches/records.toml).", "",
             "With the dump", "-------------", ""]
    lines += list_table(after_rows) + [""]
    lines += ["Before the dump", "---------------", "",
              f"The VM cells of commit {BEFORE}, with the same replica bench and quadrant",
              f"{BEFORE_QUADRANT} only.", ""]
    lines += list_table(before_rows) + [""]
    return "r2_weights.rst", lines, after_complete and before_complete


def r22(jobs):
    carriers = [start for start, _ in REPLICA_BANDS]
    runs = [(carrier, temperature) for carrier in CARRIERS for temperature in LEVEL_TEMPERATURES]

    def level(item):
        carrier, temperature = item
        out = ROOT / "build" / "r22" / f"{carrier / 1e9:g}_{temperature}"
        settings = {"flo": carrier, "temp": temperature, "code_a": LEVEL_CODE[0],
                    "code_b": LEVEL_CODE[1], "drop": LEVEL_DROP_DB}
        simulate("replica", "ss", settings, out)
        swing_out = ROOT / "build" / "r22" / f"{carrier / 1e9:g}_{temperature}_swing"
        swing = simulate("swing", "ss", {"flo": carrier, "temp": temperature,
                                         "rep_dbm": replica_dbm(carrier)}, swing_out)
        figures = command_figures(out, "replica")
        figures["commit"] = run_commit(out)
        figures.update({f"{name}": value for name, value in
                        ((name, next(iter(deck_figures(swing, "swing", name).values()), None))
                         for name in ("swing_mv", "dump_offset_mv")) if value is not None})
        return item, figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(level, runs))
    rows = [["Carrier (GHz)", "Temperature (C)", "Level (dBm)", "Step (mV)",
             f"Step {LEVEL_DROP_DB} dB below (mV)", "Change (%)", "VM node peak (mV)",
             "Dump to virtual ground (mV)", "Verdict"]]
    complete = True
    for (carrier, temperature), figures in results:
        change = figures.get("level_change_pct")
        swing = figures.get("swing_mv")
        complete &= change is not None and swing is not None
        good = change is not None and abs(change) <= LEVEL_TARGET_PCT \
            and swing is not None and swing <= SWING_LIMIT_MV
        rows.append([f"{carrier / 1e9:g}", str(temperature), number(figures, "replica_dbm", 1),
                     number(figures, "step_mv", 3), number(figures, "step_weak_mv", 3),
                     number(figures, "level_change_pct", 3), number(figures, "swing_mv", 0),
                     number(figures, "dump_offset_mv", 2),
                     "met" if good else ("not measured" if change is None else "missed")])
    lines = ["Replica level and VM linearity", "==============================", "",
             "Written by tools/vm_records.py (make r22); edit that, not this file.", "",
             "The replica alone drives the channel at code "
             f"({LEVEL_CODE[0]}, {LEVEL_CODE[1]}), once at its band's level and",
             f"once {LEVEL_DROP_DB} dB below, at ss (1.71 V) at -40 and 85 C.  Both runs take reltol 1e-4.",
             f"The weight per step must agree within {LEVEL_TARGET_PCT}% between the two levels, and",
             f"each VM node may swing at most {SWING_LIMIT_MV} mV peak about the dump node at the",
             "band's level (swing bench, 100 ns with the replica 10 MHz off the LO, at the",
             "same code).  The bands start",
             "at " + ", ".join(f"{start / 1e9:g} GHz" for start in carriers) + ".  Every run simulates",
             "the extracted I path with no mismatch sample, on commit "
             f"{made_on((item, (None, figures.get('commit'))) for item, figures in results)}.", ""]
    lines += list_table(rows) + [""]
    return "r22_levels.rst", lines, complete


def nf(jobs, extra_codes=()):
    codes = list(NF_CODES) + [code for code in extra_codes if code not in NF_CODES]
    runs = [(code, corner) for code in codes for corner in NF_CORNERS]

    def noise(item):
        (a, b), corner = item
        out = ROOT / "build" / "nf_codes" / f"{a}_{b}_{corner}"
        output = simulate("nf", corner, {"code_a": a, "code_b": b}, out)
        return item, (deck_figures(output, "nf", "nf_db"), run_commit(out))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(noise, runs))
    rows = [["Code", "Corner", "-40 C (dB)", "85 C (dB)", f"At most {NF_LIMIT_DB} dB"]]
    complete = True
    for (code, corner), (values, _) in results:
        row, found = nf_row(code, corner, values)
        rows.append(row)
        complete &= found
    lines = ["Noise figure at canceller codes", "===============================", "",
             "Written by tools/vm_records.py (make nf-codes); edit that, not this file.", "",
             "The nf bench's linear equivalent, with every off slice on the dump node, runs at",
             "mid code, at (19, 19), at (27, 0) and at each code given in NF_CODES (the largest",
             "that the sign-off, carriers and corners-cancel runs picked, and the first codes",
             "of the eight-phase record), at tt, ss and ff, each at -40 and 85 C.  The figure",
             "is the DSB band noise figure from 100 kHz to 5 MHz, the worse of the 0.15 and",
             "1 GHz LO, a .noise estimate with both 50 ohm sources at 290 K.  Every",
             f"run simulates the extracted I path, on commit {made_on(results)}.", ""]
    lines += list_table(rows) + [""]
    return "nf_codes.rst", lines, complete


def made_on(results):
    """The commits that a record's runs were made on, in words."""
    commits = sorted({made for _, (_, made) in results if made not in (None, "not run")})
    return ", ".join(commits) if commits else "none (no run was made)"


def nf_row(code, corner, values):
    """A table row of one code and corner, judged on the worse temperature."""
    cold, hot = values.get(-40.0), values.get(85.0)
    worst = None if cold is None or hot is None else max(cold, hot)
    row = [f"({code[0]}, {code[1]})", corner, "missing" if cold is None else f"{cold:.2f}",
           "missing" if hot is None else f"{hot:.2f}", verdict(worst, NF_LIMIT_DB)]
    return row, worst is not None


RECORDS = {"r2": r2, "r22": r22, "nf": nf}


def main(argv):
    global NO_RUN, KEEP
    NO_RUN = "--no-run" in argv
    KEEP = "--keep" in argv
    argv = [item for item in argv if item not in ("--no-run", "--keep")]
    codes = [item for item in argv[2:] if "," in item]
    argv = [item for item in argv if "," not in item]
    if len(argv) not in (2, 3) or argv[1] not in RECORDS:
        print(f"usage: python3 tools/vm_records.py {{{','.join(RECORDS)}}} [JOBS] [A,B ...] "
              "[--no-run | --keep]", file=sys.stderr)
        return 2
    jobs = int(argv[2]) if len(argv) == 3 else 3
    if argv[1] == "nf":
        extra = [tuple(int(value) for value in code.split(",")) for code in codes]
        return records.write_record(*nf(jobs, extra), label="vm records")
    return records.write_record(*RECORDS[argv[1]](jobs), label="vm records")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
