"""PAVO: which MEMS capacitive readout front end meets the noise and offset
budget in the least silicon on IHP SG13G2 at 3.3 V."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# every run, netlist, report and figure goes under BUILD; PAVO_BUILD moves it
# (the gate's tests feed `pavo check` figures from a folder of their own)
BUILD = Path(os.environ.get("PAVO_BUILD") or ROOT / "build")
CASES = ROOT / "tests" / "cases"
