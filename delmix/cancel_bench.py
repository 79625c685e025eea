"""Cancellation bench"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from delmix import measure, model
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
    # With the LO's breakpoint-free edges (board fixtures), the full-level
    # run at 2e-4 and the low-level runs that the model takes its responses
    # from at 3e-4 cost 39,700 and 22,800 time points at tt, against 53,900
    # and 28,700 at 1e-4 and 2e-4 with pulse edges.  Against reruns at a
    # quarter of their reltol the full-level run moved 0.05% of the SI at tt
    # but 0.6 to 1.0% at ss and ff, and the low-level runs 0.2 to 1.1%, so
    # they are not converged there (Cancel bench accuracy, sixth study).
    # At 1e-3 the low-level fits move by about 3%, so only si_mid, which
    # points to the quadrant, takes it.
    reltol: float = 2e-4
    low_reltol: float = 1e-3
    block_reltol: float = 3e-4
    max_step: float = 20e-12
    settle: float = 100e-9
    # Every run is fitted over a whole number of LO periods, so the LO ripple
    # drops out.  A full-level run carries the third harmonic of the offset
    # tone, 1 to 2 mV, which the fit over half a period takes out by a term of
    # its own.  The second harmonic is too small to fit over that window.
    low_window: float = 100e-9
    full_window: float = 0.5 / OFFSET_HZ
    full_harmonics: tuple = (3,)
    # The SI run at mid code only points to the quadrant, so a window of
    # whole LO periods at 0.15, 0.5 and 1 GHz, a tenth of the tone's period,
    # will do; it took 86 to 121 CPU s against about 200 s over 100 ns.
    guess_window: float = 40e-9

    def window(self, full, guess=False):
        if guess:
            return self.guess_window
        return self.full_window if full else self.low_window

    def level_step(self, frequency, period):
        """Step time and full-level window of a two-level run.

        The step falls on a whole period of the tone, so the added source
        starts at zero.  The full level, which the prediction does not carry,
        settles and is fitted as a low-level run, on whole LO periods: a
        shorter settle, or the third harmonic's term over a quarter of the
        tone's period, read settling as a phase of up to 6% (cancel accuracy
        note, fourth study).
        """
        step = math.ceil((self.settle + self.low_window) * frequency) / frequency
        start = math.ceil((step + self.settle) / period) * period
        return step, start, start + self.low_window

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
NOMINAL = model.ReplicaResponse(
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
vrep_step rep_drive rep_source sin(0 {step_amplitude} {frequency} {step_delay} 0 0)
xrf si_source rf board_port
xrep rep_drive rep board_port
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
rusage accept rejected totiter time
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

    def run(self, name, code, si_dbm=None, replica_dbm=None, full=False, tolerance=None,
            guess=False):
        settings = self.settings
        stop = settings.settle + settings.window(full, guess)
        if tolerance is None:
            tolerance = settings.tolerance(full)
        table = self.simulate(name, code, stop, tolerance, si_dbm, replica_dbm)
        return phasors(table, settings.settle, stop, settings.harmonics(full))

    def two_level(self, name, code, replica_dbm, below_db):
        """The replica alone, below_db under replica_dbm and then at it, in one run.

        Returns the phasors of both levels, the low one scaled to full level.
        """
        settings = self.settings
        frequency = self.lo_hz + OFFSET_HZ
        step, start, stop = settings.level_step(frequency, 1 / self.lo_hz)
        low_dbm = replica_dbm - below_db
        added = available_to_amplitude(replica_dbm) - available_to_amplitude(low_dbm)
        table = self.simulate(name, code, stop, settings.block_reltol, replica_dbm=low_dbm,
                              step=(added, step))
        low = phasors(table, settings.settle, settings.settle + settings.low_window)
        full = phasors(table, start, stop)
        return low * 10 ** (below_db / 20), full

    def simulate(self, name, code, stop, tolerance, si_dbm=None, replica_dbm=None,
                 step=(0.0, 0.0)):
        a, b = model.check_code(code)
        settings = self.settings
        deck = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT,
            period=1 / self.lo_hz, a=a, b=b, frequency=self.lo_hz + OFFSET_HZ,
            si_amplitude=0 if si_dbm is None else available_to_amplitude(si_dbm),
            rep_amplitude=0 if replica_dbm is None else available_to_amplitude(replica_dbm),
            step_amplitude=step[0], step_delay=step[1],
            si_phase=self.si_phase, stop=stop, reltol=tolerance,
            max_step=settings.max_step)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        print(f"cancel: {name} at code ({a}, {b})", file=sys.stderr, flush=True)

        seconds = run_ngspice(self.folder, name)
        self.cpu_seconds += seconds
        print(f"cancel: {name} took {seconds:.0f} CPU s", file=sys.stderr, flush=True)
        params = read_params(self.folder / f"{name}.params")
        self.ibias.append(need(params, "ibias_i")[0])

        return measure.read_columns(self.folder / f"{name}.dat", RECORD_COLUMNS)


def run_ngspice(folder, name):
    """Run name.sp in folder in batch and return its CPU seconds.

    A run that exits non-zero or whose log reports a failure raises.
    """
    folder = Path(folder)
    before = os.times()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode})")
    check_log((folder / f"{name}.log").read_text(errors="replace"), name)
    return (after.children_user + after.children_system
            - before.children_user - before.children_system)


def write_figures(label, figures):
    """Print figures as "name = value", or refuse them all if one is not finite."""
    unreadable = [name for name, value in figures.items() if not math.isfinite(value)]
    if unreadable:
        print(f"{label}: {', '.join(unreadable)} not finite", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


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


# A third replica run, at the model's first code, is made when that code's
# loading is further than this from the two runs at the guessed loading:
# the droop, held at zero over the two, moves a response by about 0.15% a
# unit of loading (fitted |k| of 0.0012 to 0.0025).
DROOP_REACH = 2


def first_pass(bench):
    """Block runs at low level and the model fitted to them."""
    low = 10 ** (LOW_DB / 20)
    si_low_dbm = SI_DBM - LOW_DB
    replica_low_dbm = bench.replica_dbm - LOW_DB

    def replica_run(code):
        return bench.run(f"replica_{code[0]}_{code[1]}", code, replica_dbm=replica_low_dbm,
                         tolerance=bench.settings.block_reltol)

    # SI alone at mid code, then the quadrant from the nominal table
    guessed = model.SiResponse()
    guessed.loads[model.loading(MID_CODE)] = bench.run("si_mid", MID_CODE,
                                                        si_dbm=si_low_dbm, guess=True) * low
    guess, _ = model.choose_code(guessed, NOMINAL)
    print(f"cancel: nominal table points to {guess}", file=sys.stderr)

    # replica alone at two codes of the guessed loading, which give the
    # quadrant's half-axes with the droop held at zero
    runs = {code: replica_run(code) for code in model.replica_codes(guess)}
    replica, misfit = model.fit_replica(runs, scale=low, droop=0.0)

    # one further replica run when the SI wants the neighbouring quadrant
    quadrant = (model.sign(guess[0]), model.sign(guess[1]))
    _, (free_a, free_b) = model.solve(guessed, replica, quadrant)
    if min(free_a, free_b) < -0.5:
        if free_a < free_b:
            code = (-quadrant[0] * max(8, round(-free_a)), quadrant[1] * max(0, round(free_b)))
        else:
            code = (quadrant[0] * max(0, round(free_a)), -quadrant[1] * max(8, round(-free_b)))
        code = tuple(int(np.clip(value, -model.CODE_LIMIT, model.CODE_LIMIT))
                     for value in code)
        print(f"cancel: the SI leaves the quadrant of {guess}", file=sys.stderr)
        runs[code] = replica_run(code)
        replica, misfit = model.fit_replica(runs, scale=low, droop=0.0)

    # a third run at the model's code when its loading is far from the runs'
    code, _ = model.choose_code(guessed, replica)
    far = min(abs(model.loading(code) - model.loading(run)) for run in runs)
    if far > DROOP_REACH and code not in runs:
        print(f"cancel: {code} is {far} units of loading from the replica runs",
              file=sys.stderr)
        runs[code] = replica_run(code)
        try:
            replica, misfit = model.fit_replica(runs, scale=low)
        except model.CodeError as error:
            # too few codes for their half-axes and the droop: hold it at zero
            print(f"cancel: {error}; the droop stays at zero", file=sys.stderr)
            replica, misfit = model.fit_replica(runs, scale=low, droop=0.0)
        code, _ = model.choose_code(guessed, replica)
    print(f"cancel: replica fit misfit {misfit:.2e}, droop k {replica.droop:.4f}",
          file=sys.stderr)

    model.write_code_table(bench.folder / "replica_runs.txt",
                           {run: value * low for run, value in runs.items()})

    # SI alone at the code that the fitted replica wants.  The model takes
    # the SI from this run alone: at reltol 1e-3 the SI runs were 1% off,
    # enough to move a 37 dB prediction by several dB, so si_mid, at 1e-3
    # and over a short window, only points to the quadrant.
    si = model.SiResponse()
    si.loads[model.loading(code)] = bench.run("si_load", code, si_dbm=si_low_dbm,
                                              tolerance=bench.settings.block_reltol) * low

    return si, replica


def cancel(bench):
    # The prediction is linear.  The VM's compression at full level is a
    # property of the corner, which the distortion bench measures (make
    # distortion), and carrying it moved the prediction away from the
    # transistors (design failure note: the model misses the full-level
    # depth at tt with the held VM).
    si, replica = first_pass(bench)
    first, predicted = model.choose_code(si, replica)
    print(f"cancel: model picks {first}, predicting {predicted:.1f} dB", file=sys.stderr)

    # second pass, SI and replica together at full level
    measured = bench.run("full_1", first, si_dbm=SI_DBM, replica_dbm=bench.replica_dbm,
                         full=True)
    first_depth = model.depth_db(si.at(first), measured)
    print(f"cancel: {first} measures {first_depth:.1f} dB", file=sys.stderr)

    # one correction from the measured residual, then the final run
    final, expected = model.correct_code(first, measured, si, replica)
    print(f"cancel: correction picks {final}, predicting {expected:.1f} dB", file=sys.stderr)
    if final == first:
        remainder = measured
    else:
        remainder = bench.run("full_2", final, si_dbm=SI_DBM, replica_dbm=bench.replica_dbm,
                              full=True)
    depth = model.depth_db(si.at(final), remainder)
    print(f"cancel: {final} measures {depth:.1f} dB", file=sys.stderr)

    measure.same_draw(bench.ibias)
    return {"cancel_db": depth, "first_cancel_db": first_depth,
            "model_error_db": abs(predicted - first_depth), "predicted_db": predicted,
            "quantization_limit_db": model.quantization_limit_db(math.hypot(*final)),
            "droop_abs": abs(replica.droop),
            "code_a": final[0], "code_b": final[1],
            "first_code_a": first[0], "first_code_b": first[1],
            "si_phase_deg": bench.si_phase, "lo_ghz": bench.lo_hz / 1e9,
            "replica_dbm": bench.replica_dbm, "cpu_s": bench.cpu_seconds}


def bench_from_environment(si_phase=0.0, settings=SETTINGS):
    """A bench on the run folder, netlists and carrier that signoff sets."""
    return Bench(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], si_phase, settings=settings,
                 lo_hz=float(os.environ.get("SIGNOFF_FLO", LO_HZ)))


def run_command(label, work):
    """Print the figures that work() returns, or the error that stopped it."""
    try:
        figures = work()
    except (KeyError, ValueError, MeasureError, model.CodeError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return write_figures(label, figures)


def main():
    def work():
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        return cancel(bench_from_environment(si_phase_for(corner, seed)))
    return run_command("cancel", work)


if __name__ == "__main__":
    sys.exit(main())
