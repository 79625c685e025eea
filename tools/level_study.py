#!/usr/bin/env python3
"""Level test of a cancel run's first code"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix import cancel_bench, measure, model  # noqa: E402
from delmix.cancel_bench import LOW_DB, RECORD_COLUMNS, SETTINGS  # noqa: E402
from delmix.measure import MeasureError  # noqa: E402

FULL_RUN = "full_1"
# the SI and replica sources of a cancel deck; the replica's step source is
# not one of them
SOURCE = re.compile(r"^(v(?:si|rep) \S+ \S+ sin\(0 )(\S+)( .*)$", re.MULTILINE)


RELTOL = re.compile(r"^\.options reltol=\S+$", re.MULTILINE)


def lowered_deck(text, below_db, name, reltol=None):
    """The first code's full-level deck with SI and replica below_db lower,
    and at another reltol where one is given."""
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        amplitude = float(match.group(2)) * 10 ** (-below_db / 20)
        return f"{match.group(1)}{amplitude!r}{match.group(3)}"

    deck = SOURCE.sub(scale, text)
    if count != 2:
        raise MeasureError(f"expected the SI and the replica source in the deck, found {count}")
    if FULL_RUN not in deck:
        raise MeasureError(f"the deck does not write {FULL_RUN}")
    if reltol is not None:
        deck, found = RELTOL.subn(f".options reltol={reltol:g}", deck)
        if found != 1:
            raise MeasureError(f"expected one reltol option in the deck, found {found}")
    return deck.replace(FULL_RUN, name)


def si_reference(folder):
    """The SI alone at the first code, at full level, from the run's si_load."""
    table = measure.read_columns(folder / "si_load.dat", RECORD_COLUMNS)
    response = cancel_bench.phasors(table, SETTINGS.settle, SETTINGS.settle + SETTINGS.low_window)
    return response * 10 ** (LOW_DB / 20)


def residual(folder, name):
    table = measure.read_columns(folder / f"{name}.dat", RECORD_COLUMNS)
    return cancel_bench.phasors(table, SETTINGS.settle, SETTINGS.settle + SETTINGS.full_window,
                                SETTINGS.full_harmonics)


def level_depth(reference, remainder, below_db):
    """Depth of a residual against the SI scaled to a level below_db under full."""
    return model.depth_db(reference * 10 ** (-below_db / 20), remainder)


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/level_study.py")
    parser.add_argument("folder", type=Path, help="a cancel run's folder")
    parser.add_argument("below", nargs="*", type=float, default=[5.0, 10.0],
                        help="levels below full, in dB")
    parser.add_argument("--reltol", type=float, help="rerun the levels at this reltol")
    arguments = parser.parse_args(argv[1:])
    folder = arguments.folder
    suffix = "" if arguments.reltol is None else f"_reltol_{arguments.reltol:g}"
    try:
        text = (folder / f"{FULL_RUN}.sp").read_text()
        names = {below: f"level_{below:g}db{suffix}" for below in arguments.below}
        for below, name in names.items():
            (folder / f"{name}.sp").write_text(lowered_deck(text, below, name, arguments.reltol))

        # run the lowered decks side by side
        def run(name):
            print(f"level: {name} started", flush=True)
            seconds = cancel_bench.run_ngspice(folder, name)
            print(f"level: {name} took {seconds:.0f} CPU s", flush=True)

        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            list(pool.map(run, names.values()))

        reference = si_reference(folder)
        rows = [(FULL_RUN, 0.0, level_depth(reference, residual(folder, FULL_RUN), 0.0))]
        rows += [(name, below, level_depth(reference, residual(folder, name), below))
                 for below, name in names.items()]
    except (OSError, MeasureError, model.CodeError) as error:
        print(f"level: {error}", file=sys.stderr)
        return 1
    for name, below, depth in rows:
        print(f"level: {name}, {below:g} dB below full level, depth {depth:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
