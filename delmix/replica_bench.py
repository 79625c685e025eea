"""Replica weight bench"""

import os
import sys

import numpy as np

from delmix import model
from delmix.cancel_bench import (LOW_DB, MID_CODE, SI_DBM, SETTINGS, Settings,
                                 bench_from_environment, run_command)
from delmix.measure import MeasureError

# first-pass codes of a quadrant, as signs of (a, b) times these magnitudes
QUADRANT_SIGNS = {1: (1, 1), 2: (-1, 1), 3: (-1, -1), 4: (1, -1)}
QUADRANT_CODES = ((18, 6), (6, 18), (11, 5), (24, 14))

# level runs compare two replica levels within 0.25%, so they take the
# reltol of the full-level runs over the short window of the low-level ones
LEVEL_SETTINGS = Settings(low_reltol=SETTINGS.reltol)


def weight_per_step(response, code):
    """Magnitude of the (I, Q) response over the code's magnitude, in V a step."""
    a, b = model.check_code(code)
    magnitude = np.hypot(a, b)
    if magnitude == 0:
        raise MeasureError("code (0, 0) has no weight per step")
    vector = np.asarray(response, dtype=complex).reshape(-1)
    if vector.size != 2 or not np.all(np.isfinite(vector)):
        raise MeasureError("a response holds two finite phasors (I and Q)")
    return float(np.linalg.norm(vector) / magnitude)


def level_difference(strong, weak):
    """Relative difference of the weight per step at two levels, strong against weak."""
    if weak <= 0 or strong <= 0:
        raise MeasureError("weights per step must be positive")
    return strong / weak - 1


def half_axis_steps(replica):
    """Weight per step of each half-axis that the fit knows, in V."""
    steps = {}
    for name, table in (("a", replica.u), ("b", replica.v)):
        for half, vector in table.items():
            steps[f"{name}{'+' if half > 0 else '-'}"] = float(np.linalg.norm(vector))
    return steps


def environment_code(name):
    value = os.environ.get(name)
    if value is None:
        return None
    return int(round(float(value)))


def fit_quadrant(bench, quadrant):
    if quadrant not in QUADRANT_SIGNS:
        raise MeasureError(f"quadrant {quadrant} is not 1 to 4")
    signs = QUADRANT_SIGNS[quadrant]
    low = 10 ** (LOW_DB / 20)

    # replica alone at each code of the quadrant
    runs = {}
    for a, b in QUADRANT_CODES:
        code = (signs[0] * a, signs[1] * b)
        runs[code] = bench.run(f"replica_{code[0]}_{code[1]}", code,
                               replica_dbm=bench.replica_dbm - LOW_DB,
                               tolerance=bench.settings.block_reltol)
        print(f"replica: {code} gives {weight_per_step(runs[code] * low, code) * 1e3:.3f} mV a step",
              file=sys.stderr, flush=True)

    # half-axis model
    replica, misfit = model.fit_replica(runs, scale=low)
    figures = {"misfit_pct": 100 * misfit, "droop_abs": abs(replica.droop)}
    for name, step in half_axis_steps(replica).items():
        figures[f"step_{name.replace('+', 'pos').replace('-', 'neg')}_mv"] = 1e3 * step
    for code, response in runs.items():
        figures[f"step_{abs(code[0])}_{abs(code[1])}_mv"] = 1e3 * weight_per_step(response * low, code)
    return figures


def single(bench, code):
    """Weight per step at one code, from a low-level run."""
    low = 10 ** (LOW_DB / 20)
    response = bench.run(f"replica_{code[0]}_{code[1]}", code,
                         replica_dbm=bench.replica_dbm - LOW_DB) * low
    return {"step_mv": 1e3 * weight_per_step(response, code)}


def levels(bench, code, drop):
    """Weight per step at the band's level and drop dB below it."""
    strong = weight_per_step(bench.run("replica_strong", code, replica_dbm=bench.replica_dbm), code)
    weak_response = bench.run("replica_weak", code, replica_dbm=bench.replica_dbm - drop)
    weak = weight_per_step(weak_response * 10 ** (drop / 20), code)
    return {"step_mv": 1e3 * strong, "step_weak_mv": 1e3 * weak,
            "level_change_pct": 100 * level_difference(strong, weak)}


def si_alone(bench):
    low = 10 ** (LOW_DB / 20)
    response = bench.run("si_mid", MID_CODE, si_dbm=SI_DBM - LOW_DB) * low
    return {"si_mv": 1e3 * float(np.linalg.norm(response))}


def main():
    def work():
        quadrant = environment_code("SIGNOFF_QUADRANT")
        code_a = environment_code("SIGNOFF_CODE_A")
        code_b = environment_code("SIGNOFF_CODE_B")
        drop = os.environ.get("SIGNOFF_DROP")
        si = os.environ.get("SIGNOFF_SI", "0") not in ("0", "0.0")
        settings = LEVEL_SETTINGS if drop is not None else SETTINGS
        bench = bench_from_environment(settings=settings)
        if si:
            figures = si_alone(bench)
        elif quadrant is not None:
            figures = fit_quadrant(bench, quadrant)
        elif code_a is not None and code_b is not None and drop is not None:
            figures = levels(bench, (code_a, code_b), float(drop))
        elif code_a is not None and code_b is not None:
            figures = single(bench, (code_a, code_b))
        else:
            raise MeasureError("give --at quadrant=N, --at code_a=A --at code_b=B [--at drop=DB], "
                               "or --at si=1")
        figures["replica_dbm"] = bench.replica_dbm
        figures["cpu_s"] = bench.cpu_seconds
        return figures
    return run_command("replica", work)


if __name__ == "__main__":
    sys.exit(main())
