"""Writes the reset levels of rst_diode's hold bench (bench/frames.cir, the line `Vnz`): one
random level per frame, drawn once with the project's fixed seed, so that every run, every
corner and both views see the same 64 samples. ngspice 45's trnoise draws from a generator
seeded at start-up that `setseed` does not reach: two runs of the same deck gave held spreads
of 828 and 638 uV. tests/test_hand_models.py holds the committed line equal to this output.

The level steps 8 us after each frame's release (mid-hold), where the reset level is not seen:
VR = vcm + v(nz) (1 - RSTB/VDD) carries it only while RSTB is low."""
import re
from pathlib import Path

import numpy as np

SEED = 11               # spec/spec.yaml corners.mc_seed
FRAMES = 64
SIGMA = 1e-3            # 1 mV rms: far above the simulator's own error (the figures scale with it)
FIRST = 1.005e-6        # RSTB's first fall (bench/frames.cir)
FRAME = 16e-6
STEP_AT = 8e-6          # after each frame's start: mid-hold
EDGE = 1e-9


def levels():
    return np.random.default_rng(SEED).normal(0.0, SIGMA, FRAMES)


def line():
    v = levels()
    pts = [(0.0, v[0])]
    for k in range(1, FRAMES):
        t = FIRST + (k - 1) * FRAME + STEP_AT
        pts += [(t, v[k - 1]), (t + EDGE, v[k])]
    pts.append((FIRST + FRAMES * FRAME, v[-1]))
    return "Vnz nz 0 pwl(" + " ".join(f"{t * 1e9:.6g}n {x:.6g}" for t, x in pts) + ")"


if __name__ == "__main__":
    p = Path(__file__).parent / "frames.cir"
    p.write_text(re.sub(r"^Vnz .*$", line(), p.read_text(), count=1, flags=re.M))
