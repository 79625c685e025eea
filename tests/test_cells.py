"""The written cells match their generator."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_vm_cells_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "vm_cells.py"), str(tmp_path)],
                   check=True, capture_output=True)
    for name in ("vm.spice", "vm_dac.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
