#!/usr/bin/env python3
"""Refit a cancel run's record over other windows.

Usage: python3 tools/settling_study.py RECORD WINDOW [WINDOW ...]

RECORD is the .dat file of one cancel run (out_i_p, out_i_n, out_q_p,
out_q_n and vcm, as the cancel deck writes them).  Each WINDOW is
START:STOP[:HARMONICS[:DECAYS]] in ns, with the harmonic orders joined by
'+' (none by default) and 0, 1 or 2 settling decays (1 by default).  Each
line gives the fitted offset tone on the I and Q outputs, the decays'
time constants and the rms misfit of the LO-period means.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix import measure  # noqa: E402
from delmix.cancel_bench import LO_HZ, OFFSET_HZ, RECORD_COLUMNS  # noqa: E402
from delmix.measure import MeasureError  # noqa: E402


def parse_window(text):
    """(start, stop, harmonics, decays) from START:STOP[:HARMONICS[:DECAYS]] in ns."""
    parts = text.split(":")
    if len(parts) < 2 or len(parts) > 4:
        raise MeasureError(f"window {text!r} is not START:STOP[:HARMONICS[:DECAYS]]")
    try:
        start, stop = float(parts[0]) * 1e-9, float(parts[1]) * 1e-9
        harmonics = tuple(int(order) for order in parts[2].split("+") if order) \
            if len(parts) > 2 else ()
        decays = int(parts[3]) if len(parts) > 3 else 1
    except ValueError as error:
        raise MeasureError(f"window {text!r}: {error}") from error
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {text!r} does not run forwards")
    return start, stop, harmonics, decays


def refit(table, window):
    start, stop, harmonics, decays = window
    line = []
    for path_name in ("i", "q"):
        differential = table[f"out_{path_name}_p"] - table[f"out_{path_name}_n"]
        value, taus, rms = measure.settling_tone_fit(table["scale"], differential, OFFSET_HZ,
                                                     start, stop, 1 / LO_HZ, harmonics, decays)
        angle = math.degrees(math.atan2(value.imag, value.real))
        constants = " ".join(f"{tau * 1e9:.1f}" for tau in taus) or "none"
        line.append(f"{path_name.upper()} {abs(value) * 1e3:.3f} mV at {angle:.2f} deg, "
                    f"decays {constants} ns, rms {rms * 1e6:.1f} uV")
    return "; ".join(line)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        windows = [parse_window(text) for text in argv[2:]]
        table = measure.read_columns(argv[1], RECORD_COLUMNS)
        for text, window in zip(argv[2:], windows):
            print(f"{text}: {refit(table, window)}")
    except MeasureError as error:
        print(f"settling_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
