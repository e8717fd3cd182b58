"""PAVO: which MEMS capacitive readout front end meets the noise and offset
budget in the least silicon on IHP SG13G2 at 3.3 V."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
