"""dda_in input pair sizing (pavo.sizing): the ngspice width sweep confirms the
capacitance-matching optimum of the analytic model."""
import time

import numpy as np
import pytest

from pavo import sizing


@pytest.fixture(scope="module")
def result():
    t0 = time.time()
    r = sizing.analyse()
    r["seconds"] = time.time() - t0
    return r


def test_refined_model_optimum_within_one_grid_step_of_ngspice(result):
    w_mod, w_sim = result["wopt"]["refined"], result["wopt"]["ngspice"]
    assert abs(w_mod - w_sim) <= sizing.W_STEP + 1e-12, (w_mod, w_sim)


def test_refined_model_tracks_the_sweep(result):
    # absolute sensor-referred noise and the gain-side gate load, every width
    rel = result["curves"]["refined"] / result["curves"]["ngspice"] - 1
    assert np.max(np.abs(rel)) < 0.03, rel
    # seen: the divider reads a constant ~0.6 fF more than Cgs+Cgb+(1+A)Cgd
    dc = result["cin_refined"] - result["sim"]["cin"]
    assert np.max(np.abs(dc)) < 1.5e-15, dc


def test_paper_model_optimum_is_on_the_flat_peak(result):
    # the paper's formula (no Cgb, no load noise) lands a few grid steps high;
    # in the sweep its width still costs well under 0.5 dB of SNR
    sim = result["sim"]["noise"]
    k = int(np.argmin(abs(sizing.W_GRID - result["wopt"]["analytic"])))
    assert 20 * np.log10(sim[k] / sim.min()) < 0.5


def test_optimum_is_interior_and_drawn_width_penalty_reported(result):
    # the peak must not sit on the grid's edge, else the grid hides it
    for k in ("analytic", "refined", "ngspice"):
        assert sizing.W_GRID[1] <= result["wopt"][k] <= sizing.W_GRID[-2], k
    assert 0 < result["penalty_db"]["ngspice"] < 3


def test_fits_describe_the_device(result):
    p, d = result["fit"], result["dev"]
    assert 0.5e-15 < p["k"] * 1e-6 < 1.5e-15          # Cgs+Cgd per um
    gm = p["gm_ekv"](sizing.W_GRID, p["n"], p["ispec"])
    assert np.max(np.abs(gm / d["gm"] - 1)) < 0.05
    kf_each = d["vfl2"] * sizing.W_GRID * sizing.L * sizing.F_NOISE
    assert np.max(np.abs(kf_each / p["kf"] - 1)) < 0.1


def test_sweep_is_fast(result):
    assert result["seconds"] < 30
