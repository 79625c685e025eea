"""Cancellation bench"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from delmix import canceller, measure
from delmix.measure import MeasureError
from delmix.post import need, read_params

ROOT = Path(__file__).resolve().parent.parent

LO_HZ = 0.5e9
OFFSET_HZ = 2.5e6
SI_DBM = -18.0
# replica level by carrier band: lowest LO of the band, available power
REPLICA_BANDS = ((0.15e9, -6.0), (0.3e9, -6.0), (0.7e9, -6.0))
CARRIER_RANGE = (0.15e9, 1.0e9)
# first-pass runs sit this far below full level, so the TIAs stay linear
LOW_DB = 20.0
MID_CODE = (16, 16)

# SI phase of each run against the replica, in degrees, spread so that the
# chosen codes fall in every quadrant and on both diagonals; 11.8 degrees
# puts a magnitude-22 code near (21.5, 4.5), the worst rounding
SI_PHASES = {
    ("tt", ""): 0.0, ("tt", "1"): 135.0, ("tt", "2"): 270.0,
    ("ss", ""): 45.0, ("ss", "1"): 180.0, ("ss", "2"): 315.0,
    ("ff", ""): 90.0, ("ff", "1"): 225.0, ("ff", "2"): 11.8,
}


@dataclass(frozen=True)
class Settings:
    # The full-level residual is a few percent of the SI, so its runs need
    # reltol 1e-4.  The low-level runs see the SI or the replica alone, where
    # reltol 1e-3 is within 0.3% at half the CPU.
    reltol: float = 1e-4
    low_reltol: float = 1e-3
    max_step: float = 20e-12
    settle: float = 100e-9
    # Every run is fitted over a whole number of LO periods, so the LO ripple
    # drops out.  A full-level run carries the third harmonic of the offset
    # tone, 1 to 2 mV, which the fit over half a period takes out by a term of
    # its own.  The second harmonic is too small to fit over that window.
    low_window: float = 100e-9
    full_window: float = 0.5 / OFFSET_HZ
    full_harmonics: tuple = (3,)

    def window(self, full):
        return self.full_window if full else self.low_window

    def harmonics(self, full):
        return self.full_harmonics if full else ()

    def tolerance(self, full):
        return self.reltol if full else self.low_reltol


# from the convergence study in the cancel accuracy note
SETTINGS = Settings()

# Nominal responses per step at tt, 0.5 GHz, full level, from the low-level
# replica run at (18, 6), with b's response taken as -j times a's and each
# negative half-axis as the negative of its positive one.  They only pick
# the quadrant of the first pass, which the runs then check.
NOMINAL = canceller.ReplicaResponse(
    u={1: np.array([0.04390 - 0.03245j, 0.03209 + 0.04390j]),
       -1: np.array([-0.04390 + 0.03245j, -0.03209 - 0.04390j])},
    v={1: np.array([-0.03245 - 0.04390j, 0.04390 - 0.03209j]),
       -1: np.array([0.03245 + 0.04390j, -0.04390 + 0.03209j])},
    droop=0.0)

DECK = """* delmix cancellation run {name}
.include {header}
.include {netlist}
.include {root}/cells/delmix.spice
.include {root}/benches/board.spice

* supply and LO
vdd vdd 0 {{vdd}}
xlo lo0 lo90 lo180 lo270 lo_phases period={period}

* SI and replica tones from 50 ohm sources, code pins
vsi si_source 0 sin(0 {si_amplitude} {frequency} 0 0 {si_phase})
vrep rep_source 0 sin(0 {rep_amplitude} {frequency} 0 0 0)
xrf si_source rf board_port
xrep rep_source rep board_port
xcode a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0 code_pins a={a} b={b}

* device under test
xdut vdd 0 rf rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 b_sign b4 b3 b2 b1 b0
+ out_i_p out_i_n out_q_p out_q_n delmix

* loads
xload_i out_i_p out_i_n next_stage
xload_q out_q_p out_q_n next_stage

* running state
.nodeset v(out_i_p)=0.6 v(out_i_n)=0.6 v(out_q_p)=0.6 v(out_q_n)=0.6
+ v(xdut.sum_i_p)=0.6 v(xdut.sum_i_n)=0.6 v(xdut.sum_q_p)=0.6 v(xdut.sum_q_n)=0.6

* run and write
.options reltol={reltol}
.save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.ibias_i) v(xdut.vcm)
.control
set num_threads=1
tran 10p {stop} 0 {max_step}
let ibias_i = v(xdut.ibias_i)[0]
echo "ibias_i=$&ibias_i" > {name}.params
wrdata {name}.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.vcm)
rusage time
.endc
.end
"""

# the vectors that each run's record holds, in the order of its wrdata line
RECORD_COLUMNS = ["out_i_p", "out_i_n", "out_q_p", "out_q_n", "vcm"]

LOG_FAILURES = ("Error", "error:", "Simulation interrupted", "Timestep too small",
                "non-existent node")


def replica_dbm(lo_hz):
    """Replica level of the band that holds this carrier."""
    low, high = CARRIER_RANGE
    if not low <= lo_hz <= high:
        raise MeasureError(f"carrier {lo_hz:g} Hz is outside {low:g} to {high:g} Hz")
    level = None
    for start, dbm in REPLICA_BANDS:
        if lo_hz >= start:
            level = dbm
    return level


def available_to_amplitude(dbm):
    """EMF amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) * 1e-3)


class Bench:
    def __init__(self, folder, header, netlist, si_phase, settings=SETTINGS, lo_hz=LO_HZ):
        self.folder = Path(folder)
        self.lo_hz = lo_hz
        self.replica_dbm = replica_dbm(lo_hz)
        self.header = header
        self.netlist = netlist
        self.si_phase = si_phase
        self.settings = settings
        self.ibias = []
        self.cpu_seconds = 0.0

    def run(self, name, code, si_dbm=None, replica_dbm=None, full=False):
        a, b = canceller.check_code(code)
        settings = self.settings
        stop = settings.settle + settings.window(full)
        deck = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT,
            period=1 / self.lo_hz, a=a, b=b, frequency=self.lo_hz + OFFSET_HZ,
            si_amplitude=0 if si_dbm is None else available_to_amplitude(si_dbm),
            rep_amplitude=0 if replica_dbm is None else available_to_amplitude(replica_dbm),
            si_phase=self.si_phase, stop=stop, reltol=settings.tolerance(full),
            max_step=settings.max_step)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        print(f"cancel: {name} at code ({a}, {b})", file=sys.stderr, flush=True)

        # run and time
        before = os.times()
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        after = os.times()
        seconds = (after.children_user + after.children_system
                   - before.children_user - before.children_system)
        self.cpu_seconds += seconds
        print(f"cancel: {name} took {seconds:.0f} CPU s", file=sys.stderr, flush=True)

        # refuse failed or misguided runs
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name} (exit {result.returncode})")
        check_log((self.folder / f"{name}.log").read_text(errors="replace"), name)
        params = read_params(self.folder / f"{name}.params")
        self.ibias.append(need(params, "ibias_i")[0])

        # phasors of both outputs
        table = measure.read_columns(self.folder / f"{name}.dat", RECORD_COLUMNS)
        return phasors(table, settings.settle, stop, settings.harmonics(full))


def check_log(text, name):
    for marker in LOG_FAILURES:
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}' on {name}")


def phasors(table, start, stop, harmonics=()):
    """(I, Q) phasors of the offset tone over [start, stop]."""
    measure.check_common_mode(table, ("out_i", "out_q"), start, stop)
    response = []
    for path_name in ("i", "q"):
        differential = table[f"out_{path_name}_p"] - table[f"out_{path_name}_n"]
        response.append(measure.tone_fit(table["scale"], differential, OFFSET_HZ, start, stop,
                                         harmonics))
    return np.array(response)


def si_phase_for(corner, seed):
    override = os.environ.get("SIGNOFF_SI_PHASE")
    if override:
        return float(override)
    try:
        return SI_PHASES[(corner, seed)]
    except KeyError as error:
        raise MeasureError(
            f"no SI phase for corner {corner!r} sample {seed!r}; give --at si_phase=DEGREES") from error


def first_pass(bench):
    """Block runs at low level and the model fitted to them."""
    low = 10 ** (LOW_DB / 20)
    si_low_dbm = SI_DBM - LOW_DB
    replica_low_dbm = bench.replica_dbm - LOW_DB

    # SI alone at mid code, then the quadrant from the nominal table
    si = canceller.SiResponse()
    si.loads[canceller.loading(MID_CODE)] = bench.run("si_mid", MID_CODE, si_dbm=si_low_dbm) * low
    guess, _ = canceller.choose_code(si, NOMINAL)
    print(f"cancel: nominal table points to {guess}", file=sys.stderr)

    # replica alone in that quadrant
    runs = {}
    for code in canceller.replica_codes(guess):
        runs[code] = bench.run(f"replica_{code[0]}_{code[1]}", code, replica_dbm=replica_low_dbm)
    replica, misfit = canceller.fit_replica(runs, scale=low)
    print(f"cancel: replica fit misfit {misfit:.2e}, droop k {replica.droop:.4f}",
          file=sys.stderr)

    # one further replica run when the SI wants the neighbouring quadrant
    quadrant = (canceller.sign(guess[0]), canceller.sign(guess[1]))
    _, (free_a, free_b) = canceller.solve(si, replica, quadrant)
    if min(free_a, free_b) < -0.5:
        if free_a < free_b:
            code = (-quadrant[0] * max(8, round(-free_a)), quadrant[1] * max(0, round(free_b)))
        else:
            code = (quadrant[0] * max(0, round(free_a)), -quadrant[1] * max(8, round(-free_b)))
        code = tuple(int(np.clip(value, -canceller.CODE_LIMIT, canceller.CODE_LIMIT))
                     for value in code)
        print(f"cancel: the SI leaves the quadrant of {guess}", file=sys.stderr)
        runs[code] = bench.run(f"replica_{code[0]}_{code[1]}", code, replica_dbm=replica_low_dbm)
        replica, misfit = canceller.fit_replica(runs, scale=low)
        print(f"cancel: replica fit misfit {misfit:.2e}", file=sys.stderr)

    # SI alone at the code that the fitted replica wants
    code, _ = canceller.choose_code(si, replica)
    if canceller.loading(code) not in si.loads:
        si.loads[canceller.loading(code)] = bench.run("si_load", code, si_dbm=si_low_dbm) * low
    return si, replica


def cancel(bench):
    si, replica = first_pass(bench)
    first, predicted = canceller.choose_code(si, replica)
    print(f"cancel: model picks {first}, predicting {predicted:.1f} dB", file=sys.stderr)

    # second pass, SI and replica together at full level
    measured = bench.run("full_1", first, si_dbm=SI_DBM, replica_dbm=bench.replica_dbm,
                         full=True)
    first_depth = canceller.depth_db(si.at(first), measured)
    print(f"cancel: {first} measures {first_depth:.1f} dB", file=sys.stderr)

    # one correction from the measured residual, then the final run
    final, expected = canceller.correct_code(first, measured, si, replica)
    print(f"cancel: correction picks {final}, predicting {expected:.1f} dB", file=sys.stderr)
    if final == first:
        remainder = measured
    else:
        remainder = bench.run("full_2", final, si_dbm=SI_DBM, replica_dbm=bench.replica_dbm,
                              full=True)
    depth = canceller.depth_db(si.at(final), remainder)
    print(f"cancel: {final} measures {depth:.1f} dB", file=sys.stderr)

    measure.same_draw(bench.ibias)
    return {"cancel_db": depth, "first_cancel_db": first_depth,
            "model_error_db": abs(predicted - first_depth), "predicted_db": predicted,
            "code_a": final[0], "code_b": final[1],
            "first_code_a": first[0], "first_code_b": first[1],
            "si_phase_deg": bench.si_phase, "lo_ghz": bench.lo_hz / 1e9,
            "replica_dbm": bench.replica_dbm, "cpu_s": bench.cpu_seconds}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        lo_hz = float(os.environ.get("SIGNOFF_FLO", LO_HZ))
        bench = Bench(folder, header, netlist, si_phase_for(corner, seed), lo_hz=lo_hz)
        figures = cancel(bench)
    except (KeyError, ValueError, MeasureError, canceller.CodeError) as error:
        print(f"cancel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
