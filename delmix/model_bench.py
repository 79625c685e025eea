"""Model bench"""

import math
import os
import re
import sys
from pathlib import Path

from delmix import model, post
from delmix.cancel_bench import run_ngspice, write_figures
from delmix.measure import MeasureError, read_complex_columns
from delmix.post import need, read_params

ROOT = Path(__file__).resolve().parent.parent
NF_DECK = ROOT / "benches" / "nf.sp"

# LO of the gain row, and the low end of the carrier range for the window
GAIN_LO_HZ = 1e9
LOW_LO_HZ = 0.15e9
# baseband frequency of the transimpedance and switch readings
BASEBAND_HZ = 1e3
# smallest code magnitude that the replica level allows at fast cold
SMALLEST_MAGNITUDE = 16

BLOCK_DECK = """* delmix model block runs of the I path
.include {header}
.include {netlist}
.include {root}/cells/delmix.spice
.include {root}/benches/board.spice

* supply, LO stopped in lo_p
vdd vdd 0 {{vdd}}
vlo_p lo_p 0 {{vdd}}
rlo_n lo_n 0 100

* current into rf through the conducting switch
irf 0 rf dc 0 ac 1

* bias and the I path with its load
xbias vdd 0 ibias_i ibias_q vcm bias
xrx vdd 0 rf lo_p lo_n sum_p sum_n out_p out_n out_p out_n vcm ibias_i rx_path
xload out_p out_n next_stage

.control
set num_threads=1

* operating point, then the baseband and both ends of the carrier range
op
echo "out_p=$&v(out_p) out_n=$&v(out_n) vcm=$&v(vcm)" > block_0.params
ac lin 3 {baseband} {baseband_next}
wrdata block_1.dat v(rf) v(sum_p) v(sum_n) v(out_p) v(out_n)
ac lin 3 {low_lo} {low_lo_next}
wrdata block_2.dat v(rf) v(sum_p) v(sum_n) v(out_p) v(out_n)
ac lin 3 {gain_lo} {gain_lo_next}
wrdata block_3.dat v(rf) v(sum_p) v(sum_n) v(out_p) v(out_n)
rusage time
.endc
.end
"""

BLOCK_COLUMNS = ["rf", "sum_p", "sum_n", "out_p", "out_n"]

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


def noise_deck(header, netlist, text=None):
    """The nf bench's linear equivalent behind the sign-off's header and netlist.

    The header and netlist come first, because ngspice keeps the first
    definition of a subcircuit, so the extracted rx_path wins over the
    schematic that cells/delmix.spice includes.  Relative includes are
    resolved against the benches folder.
    """
    if text is None:
        try:
            text = NF_DECK.read_text()
        except OSError as error:
            raise MeasureError(f"{NF_DECK}: {error}") from error
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("the nf deck has no title line")
    if not any(line.strip().lower().startswith(".control") for line in lines):
        raise MeasureError("the nf deck has no control block")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2).strip('"')):
            line = match.group(1) + str((NF_DECK.parent / match.group(2).strip('"')).resolve())
        body.append(line)
    head = ["* delmix model noise of the linear equivalent", f".include {header}",
            f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def block_figures(folder):
    """Switch, feedback and virtual-ground figures of the I path."""
    post.check_running(folder / "block_0.params", "I path with the LO in lo_p")
    readings = {}
    for run, frequency in ((1, BASEBAND_HZ), (2, LOW_LO_HZ), (3, GAIN_LO_HZ)):
        table = read_complex_columns(folder / f"block_{run}.dat", BLOCK_COLUMNS)
        if not math.isclose(table["frequency"][0], frequency, rel_tol=1e-6):
            raise MeasureError(f"block run {run} is at {table['frequency'][0]:g} Hz, "
                               f"not {frequency:g} Hz")
        readings[run] = {name: complex(table[name][0]) for name in BLOCK_COLUMNS}

    # A unit current into sum_p is half differential, so the differential
    # output reads R_F and the differential virtual ground R_B.
    baseband = readings[1]
    r_switch = (baseband["rf"] - baseband["sum_p"]).real
    r_feedback = abs(baseband["out_p"] - baseband["out_n"])
    r_virtual = abs(baseband["sum_p"] - baseband["sum_n"])
    ota_gain = abs((baseband["out_p"] - baseband["out_n"]) / (baseband["sum_p"] - baseband["sum_n"]))

    # the LO-rate node capacitance from the virtual ground's reactance
    capacitance = {}
    for run, frequency in ((2, LOW_LO_HZ), (3, GAIN_LO_HZ)):
        reactance = readings[run]["sum_p"].imag
        if reactance >= 0:
            raise MeasureError(f"the virtual ground is not capacitive at {frequency:g} Hz")
        capacitance[frequency] = -1 / (2 * math.pi * frequency * reactance)
    for name, value in (("R_sw", r_switch), ("R_F", r_feedback), ("R_B", r_virtual)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} reads {value} ohm")
    return {"r_switch": r_switch, "r_feedback": r_feedback, "r_virtual": r_virtual,
            "ota_gain_db": 20 * math.log10(ota_gain), "capacitance": capacitance}


def figures(block, nf_db):
    """The model's figures from the block runs and the linear equivalent's NF."""
    gains = {}
    for frequency in (GAIN_LO_HZ, LOW_LO_HZ):
        x = model.sampling_x(frequency, block["r_switch"], block["capacitance"][frequency])
        gains[frequency] = model.conversion_gain_db(
            block["r_switch"], block["r_feedback"], block["r_virtual"], x)
    floor = model.channel_floor(nf_db)
    return {"floor_dbm": floor.worst_dbm, "floor_short_dbm": floor.short_dbm,
            "floor_long_dbm": floor.long_dbm, "nf_db": nf_db,
            "gain_db": gains[GAIN_LO_HZ], "low_carrier_gain_db": gains[LOW_LO_HZ],
            "quantization_limit_db": model.quantization_limit_db(SMALLEST_MAGNITUDE),
            "r_switch_ohm": block["r_switch"], "r_feedback_ohm": block["r_feedback"],
            "r_virtual_ohm": block["r_virtual"], "ota_gain_db": block["ota_gain_db"],
            "c_node_pf": block["capacitance"][GAIN_LO_HZ] * 1e12}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 1
    try:
        # block runs of the I path
        # wrdata files need two rows at least, so each run sweeps 1% above its frequency
        frequencies = {"baseband": BASEBAND_HZ, "low_lo": LOW_LO_HZ, "gain_lo": GAIN_LO_HZ}
        frequencies.update({f"{name}_next": 1.01 * value
                            for name, value in list(frequencies.items())})
        (folder / "block.sp").write_text(BLOCK_DECK.format(
            header=header, netlist=netlist, root=ROOT, **frequencies))
        print("model: block runs of the I path", file=sys.stderr, flush=True)
        seconds = run_ngspice(folder, "block")
        block = block_figures(folder)
        print(f"model: R_sw {block['r_switch']:.2f} ohm, R_F {block['r_feedback']:.0f} ohm, "
              f"R_B {block['r_virtual']:.2f} ohm, OTA {block['ota_gain_db']:.1f} dB, "
              f"node {block['capacitance'][GAIN_LO_HZ] * 1e12:.1f} pF at 1 GHz",
              file=sys.stderr, flush=True)

        # noise of the linear equivalent
        (folder / "noise.sp").write_text(noise_deck(header, netlist))
        print("model: noise of the linear equivalent", file=sys.stderr, flush=True)
        seconds += run_ngspice(folder, "noise")
        nf_db = need(post.noise_figure(folder), "nf_db")[0]
        results = figures(block, nf_db)
    except (ValueError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    results["cpu_s"] = seconds
    return write_figures("model", results)


if __name__ == "__main__":
    sys.exit(main())
