# ==============================================================================
# test_netlist.py    Committed ccii netlist equals its generator's output
# ==============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_ccii_netlist_is_current():
    generated = subprocess.run([sys.executable, str(ROOT / "tools" / "ccii_netlist.py")],
                               check=True, capture_output=True, text=True).stdout
    assert generated == (ROOT / "cells" / "ccii.spice").read_text()
