#!/usr/bin/env python3
"""Four-phase gain against a 16-phase sweep at ss, -40 C.

Usage: python3 tools/r8_sweep.py [JOBS] [--no-run]
"""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from delmix import measure, post  # noqa: E402

OUT = ROOT / "build" / "r8"
RECORD = ROOT / "doc" / "r8_sweep.rst"
# first phase of each gain run; four runs of four steps give 16 phases
FIRST_PHASES = (0.0, 22.5, 45.0, 67.5)


def sweep(folders):
    """Gain at each of the 16 phases from the gain runs' levels.

    Each run steps the tone by 90 degrees from its first phase, so the
    difference of opposite steps, over twice the available amplitude,
    is the gain projected on that phase with the offset removed.
    """
    projected = {}
    four_phase = {}
    for first, folder in folders.items():
        params, _, levels = post.gain_levels(folder)
        amplitude = post.need(params, "vs")[0] / 2
        four_phase[first] = measure.four_phase_gain_db(levels, amplitude)
        for step in (0, 90):
            difference = levels[step] - levels[step + 180]
            projected[first + step] = difference / (2 * amplitude)
            projected[first + step + 180] = -difference / (2 * amplitude)
    if len(projected) != 4 * len(folders):
        raise measure.MeasureError("the runs' phases overlap")
    return projected, four_phase


def main(argv):
    run = "--no-run" not in argv
    numbers = [item for item in argv[1:] if item != "--no-run"]
    jobs = numbers[0] if numbers else "2"
    phases = ",".join(f"{phase:g}" for phase in FIRST_PHASES)
    command = ["signoff", "sim", "signoff/delmix.toml", "gain", "--corner", "ss",
               "--at", "temp=-40", "--at", f"phase0={phases}", "--schematic", "--out",
               str(OUT.relative_to(ROOT)), "-j", jobs]
    if run:
        print("r8: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="")

    folders = {}
    for first in FIRST_PHASES:
        found = sorted((OUT / "spec" / "gain").glob(f"ss_phase0_{first:.1f}_*"))
        if len(found) != 1:
            print(f"r8: no single run folder for the first phase {first:g}", file=sys.stderr)
            return 1
        folders[first] = found[0]
    try:
        projected, four_phase = sweep(folders)
    except measure.MeasureError as error:
        print(f"r8: {error}", file=sys.stderr)
        return 1

    peak_phase = max(projected, key=projected.get)
    peak_db = 20 * math.log10(projected[peak_phase])
    harmonic = 2 / len(projected) * sum(value * complex(math.cos(math.radians(phase)),
                                                        math.sin(math.radians(phase)))
                                        for phase, value in projected.items())
    fitted_db = 20 * math.log10(abs(harmonic))
    fitted_phase = math.degrees(math.atan2(harmonic.imag, harmonic.real)) % 360
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines = ["Gain against a 16-phase sweep", "=============================", "",
             "Written by tools/r8_sweep.py (make r8); edit that, not this file.", "",
             "The gain bench steps a zero-offset 1 GHz tone through four phases 90",
             "degrees apart and takes the vector difference of opposite steps.  Four",
             "runs whose first phases are 22.5 degrees apart give the gain projected",
             "on 16 phases, and the four-phase figure must match the peak of that",
             "sweep within 0.1 dB.  The peak of a 22.5 degree grid can lie up to",
             "11.25 degrees off the true one, which reads up to 0.17 dB low, so the",
             "amplitude of a sinusoid fitted to the 16 points is given as well.",
             f"Schematic, ss, 1.71 V, -40 C, commit {commit}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Tone phase (degrees)", "     - Projected gain (dB)"]
    for phase in sorted(projected):
        value = projected[phase]
        text = f"{20 * math.log10(value):.2f}" if value > 0 else "negative"
        lines += [f"   * - {phase:g}", f"     - {text}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - First phase (degrees)", "     - Four-phase gain (dB)",
              "     - Against the sweep's peak (dB)"]
    for first, value in four_phase.items():
        lines += [f"   * - {first:g}", f"     - {value:.2f}", f"     - {value - peak_db:+.2f}"]
    lines += ["", f"The sweep peaks at {peak_phase:g} degrees with {peak_db:.2f} dB, and a "
              f"sinusoid fitted to all 16 phases has an amplitude of {fitted_db:.2f} dB and its peak "
              f"at {fitted_phase:.1f} degrees.", ""]
    RECORD.write_text("\n".join(lines))
    print(f"r8: peak {peak_db:.2f} dB at {peak_phase:g} degrees, fitted {fitted_db:.2f} dB; "
          "four-phase "
          + ", ".join(f"{value:.2f}" for value in four_phase.values()) + " dB")
    print(f"r8: wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
