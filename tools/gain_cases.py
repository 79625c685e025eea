#!/usr/bin/env python3
"""Test cases from gain bench runs.

Usage: python3 tools/gain_cases.py NAME RUN_FOLDER [NAME RUN_FOLDER ...]
"""

import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix import measure, post  # noqa: E402

CASES = ROOT / "tests" / "cases"
COLUMNS = ["out_p", "out_n", "idd", "vcm"]
# one sample each quarter LO period keeps a case small
SAMPLE = 0.25e-9


def shrink(folder, name):
    """Write a run's record as one-period means on a coarse grid."""
    params = post.read_params(folder / "gain.params")
    period = 1 / post.need(params, "flo")[0]
    table = measure.read_columns(folder / "gain.dat", COLUMNS)
    time = table["scale"]
    grid = np.arange(0, time[-1] + SAMPLE / 2, SAMPLE)
    columns = []
    for column in COLUMNS:
        # average each column over one LO period around each point, so the
        # ripple that the coarse grid cannot hold drops out
        means = [measure.average(time, table[column], max(point - period / 2, time[0]),
                                 min(point + period / 2, time[-1])) for point in grid]
        columns += [grid, np.array(means)]
    stem = CASES / f"gain_{name}"
    # name the run by the corner line that signoff writes at the top of its deck
    try:
        run = (folder / "run.sp").read_text().splitlines()[0].lstrip("* ")
    except (OSError, IndexError):
        run = folder.name
    header = (f"Written by tools/gain_cases.py from the gain {run}; "
              "edit that and run it again, not this file.")
    np.savetxt(f"{stem}.dat", np.column_stack(columns), fmt="%.9e", header=header)
    shutil.copyfile(folder / "gain.params", f"{stem}.params")
    print(f"gain_cases: wrote {Path(f'{stem}.dat').relative_to(ROOT)} ({len(grid)} points)")


def main(argv):
    pairs = argv[1:]
    if not pairs or len(pairs) % 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    for name, folder in zip(pairs[::2], pairs[1::2]):
        try:
            shrink((ROOT / folder).resolve(), name)
        except measure.MeasureError as error:
            print(f"gain_cases: {folder}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
