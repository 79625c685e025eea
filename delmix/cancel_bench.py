"""Cancellation bench: code choice from block runs, then the full-level runs.

Runs in the sign-off's run folder for one corner and mismatch sample.
Every deck holds the same netlist and seed; only sources and code pins
change, so every device keeps its mismatch draw.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from delmix import canceller, measure
from delmix.measure import MeasureError
from delmix.post import need, read_params

ROOT = Path(__file__).resolve().parent.parent

LO_HZ = 0.5e9
OFFSET_HZ = 2.5e6
SI_DBM = -18.0
REPLICA_DBM = -6.0
# first-pass runs sit this far below full level, so the TIAs stay linear
LOW_DB = 20.0
SETTLE_S = 100e-9
STOP_S = SETTLE_S + 1 / OFFSET_HZ
MID_CODE = (16, 16)
# full-level runs after the second pass: one on the model's slope, one secant
FULL_LEVEL_CORRECTIONS = 2
FIRST_PASS_CODES = ((16, 8), (8, 16))

# SI phase of each run against the replica, in degrees, spread so that the
# chosen codes fall in every quadrant and on both diagonals; 11.8 degrees
# puts a magnitude-22 code near (21.5, 4.5), the worst rounding
SI_PHASES = {
    ("tt", ""): 0.0, ("tt", "1"): 135.0, ("tt", "2"): 270.0,
    ("ss", ""): 45.0, ("ss", "1"): 180.0, ("ss", "2"): 315.0,
    ("ff", ""): 90.0, ("ff", "1"): 225.0, ("ff", "2"): 11.8,
}

DECK = """* delmix cancellation run {name}
.include {header}
.include {netlist}
.include {root}/cells/delmix.spice
.include {root}/benches/board.spice

vdd vdd 0 {{vdd}}
xlo lo0 lo90 lo180 lo270 lo_phases period={period}
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a={a} b={b}

* SI and replica tones, 50 ohm sources
vsi si_source 0 sin(0 {si_amplitude} {frequency} 0 0 {si_phase})
vrep rep_source 0 sin(0 {rep_amplitude} {frequency} 0 0 0)
xrf si_source rf board_port
xrep rep_source rep board_port

xdut vdd 0 rf rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n delmix
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

* Start from the running state. The DC equations also have an unstable
* solution with the TIA outputs near ground, and the first-stage outputs
* and CMFB nodes need a guess near their running values to avoid it.
.nodeset v(out_i_p)=0.6 v(out_i_n)=0.6 v(out_q_p)=0.6 v(out_q_n)=0.6
+ v(xdut.sum_i_p)=0.6 v(xdut.sum_i_n)=0.6 v(xdut.sum_q_p)=0.6 v(xdut.sum_q_n)=0.6
.nodeset v(xdut.xrx_i.xamp.x_p)=0.7 v(xdut.xrx_i.xamp.x_n)=0.7 v(xdut.xrx_i.xamp.cmfb)=0.7
+ v(xdut.xrx_i.xamp.tail)=1.25 v(xdut.xrx_q.xamp.x_p)=0.7 v(xdut.xrx_q.xamp.x_n)=0.7
+ v(xdut.xrx_q.xamp.cmfb)=0.7 v(xdut.xrx_q.xamp.tail)=1.25

* Device bypass skips the static code logic between time steps. It can
* also mislead an operating point, so every window checks the outputs' level.
.option bypass=1

.save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.ibias_i) v(xdut.vcm)
.control
set num_threads=1
op
let ibias_i = v(xdut.ibias_i)
echo "ibias_i=$&ibias_i" > {name}.params
tran 10p {stop} 0 50p
wrdata {name}.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.vcm)
rusage time
.endc
.end
"""


def available_to_amplitude(dbm):
    """EMF amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) * 1e-3)


class Bench:
    def __init__(self, folder, header, netlist, si_phase):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.si_phase = si_phase
        self.ibias = []
        self.cpu_seconds = 0.0

    def run(self, name, code, si_dbm=None, replica_dbm=None):
        a, b = canceller.check_code(code)
        deck = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT,
            period=1 / LO_HZ, a=a, b=b, frequency=LO_HZ + OFFSET_HZ,
            si_amplitude=0 if si_dbm is None else available_to_amplitude(si_dbm),
            rep_amplitude=0 if replica_dbm is None else available_to_amplitude(replica_dbm),
            si_phase=self.si_phase, stop=STOP_S)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        print(f"cancel: {name} at code ({a}, {b})", file=sys.stderr, flush=True)
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        usage = os.times()
        self.cpu_seconds = usage.children_user + usage.children_system
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name} (exit {result.returncode})")
        log_text = (self.folder / f"{name}.log").read_text(errors="replace")
        for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small"):
            if marker in log_text:
                raise MeasureError(f"ngspice reported '{marker}' on {name}")
        params = read_params(self.folder / f"{name}.params")
        self.ibias.append(need(params, "ibias_i")[0])
        table = measure.read_columns(self.folder / f"{name}.dat",
                                     ["out_i_p", "out_i_n", "out_q_p", "out_q_n", "vcm"])
        measure.check_common_mode(table, ("out_i", "out_q"), SETTLE_S, STOP_S)
        response = []
        for path_name in ("i", "q"):
            differential = table[f"out_{path_name}_p"] - table[f"out_{path_name}_n"]
            response.append(measure.phasor(table["scale"], differential, OFFSET_HZ, SETTLE_S, 1))
        return np.array(response)


def si_phase_for(corner, seed):
    override = os.environ.get("DELMIX_SI_PHASE")
    if override:
        return float(override)
    try:
        return SI_PHASES[(corner, seed)]
    except KeyError as error:
        raise MeasureError(
            f"no SI phase for corner {corner!r} sample {seed!r}; set DELMIX_SI_PHASE") from error


def cancel(bench):
    low = 10 ** (LOW_DB / 20)

    # first pass, block runs at low level
    si_low = bench.run("si_low", MID_CODE, si_dbm=SI_DBM - LOW_DB)
    replica_runs = {
        code: bench.run(f"replica_{code[0]}_{code[1]}", code, replica_dbm=REPLICA_DBM - LOW_DB)
        for code in FIRST_PASS_CODES
    }
    si_full = si_low * low
    replica = canceller.fit_replica(replica_runs, scale=low)
    first, predicted = canceller.choose_code(si_full, replica)
    print(f"cancel: model picks {first}, predicting {predicted:.1f} dB", file=sys.stderr)

    # second pass, SI and replica together at full level
    measured = bench.run("full_1", first, si_dbm=SI_DBM, replica_dbm=REPLICA_DBM)
    first_depth = canceller.depth_db(si_full, measured)
    figures = {"model_error_db": abs(predicted - first_depth)}
    full = {first: measured}
    print(f"cancel: {first} measures {first_depth:.1f} dB", file=sys.stderr)

    # corrections at full level: the model's slope, then a secant step
    for index in range(1, FULL_LEVEL_CORRECTIONS + 1):
        last = list(full)[-1]
        if index == 1:
            code, expected = canceller.correct_code(last, full[last], si_full, replica)
        else:
            code, expected = canceller.secant_code(full, si_full, replica)
        if code in full:
            break
        print(f"cancel: correction {index} picks {code}, predicting {expected:.1f} dB",
              file=sys.stderr)
        full[code] = bench.run(f"full_{index + 1}", code, si_dbm=SI_DBM, replica_dbm=REPLICA_DBM)
        print(f"cancel: {code} measures {canceller.depth_db(si_full, full[code]):.1f} dB",
              file=sys.stderr)

    # the final code is the best that a full-level run measured
    final = max(full, key=lambda code: canceller.depth_db(si_full, full[code]))
    measure.same_draw(bench.ibias)
    figures.update({"cancel_db": canceller.depth_db(si_full, full[final]),
                    "code_a": final[0], "code_b": final[1],
                    "first_code_a": first[0], "first_code_b": first[1],
                    "full_runs": len(full), "si_phase_deg": bench.si_phase,
                    "cpu_s": bench.cpu_seconds})
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        bench = Bench(folder, header, netlist, si_phase_for(corner, seed))
        figures = cancel(bench)
    except (KeyError, MeasureError, canceller.CodeError) as error:
        print(f"cancel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
