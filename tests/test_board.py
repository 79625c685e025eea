"""Tests of the board fixtures"""

import re
import subprocess
from pathlib import Path

import pytest

BOARD = Path(__file__).resolve().parent.parent / "benches" / "board.spice"

# the same four phases from pulse sources, whose corners are breakpoints
PULSES = """.subckt lo_pulses lo0 lo90 lo180 lo270 period=1n
.param edge=50p quarter={period/4}
v0 lo0 0 pulse({vdd} 0 {quarter - edge/2} {edge} {edge} {3*quarter - edge} {period})
v90 lo90 0 pulse(0 {vdd} {quarter - edge/2} {edge} {edge} {quarter - edge} {period})
v180 lo180 0 pulse(0 {vdd} {2*quarter - edge/2} {edge} {edge} {quarter - edge} {period})
v270 lo270 0 pulse(0 {vdd} {3*quarter - edge/2} {edge} {edge} {quarter - edge} {period})
.ends lo_pulses
"""


@pytest.mark.parametrize("period", [2e-9, 6.6667e-9])
def test_lo_phases_match_pulse_sources(tmp_path, period):
    phases = ("0", "90", "180", "270")
    # the fixture's sources behind their 100 ohm, unloaded, so the pins follow them
    deck = [".param vdd=1.8", f".include {BOARD}", PULSES,
            f"xlo a0 a90 a180 a270 lo_phases period={period}",
            f"xref p0 p90 p180 p270 lo_pulses period={period}", ".control",
            f"tran 1p {3 * period:g}"]
    for phase in phases:
        deck.append(f"let d{phase} = abs(v(a{phase}) - v(p{phase}))")
        deck.append(f"meas tran diff{phase} max d{phase}")
        deck.append(f"meas tran top{phase} max v(a{phase})")
    deck += [".endc", ".end"]
    (tmp_path / "lo.sp").write_text("* LO fixture against pulses\n" + "\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "lo.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    for phase in phases:
        assert float(values[f"diff{phase}"]) < 1e-9
        assert float(values[f"top{phase}"]) == pytest.approx(1.8)
