"""dda_in input pair sizing (blocks/dda_in/sizing.py, on pavo.devices): the
model's SNR optimum, referred to the sensor's open-circuit voltage, is confirmed
by the ngspice width sweep of the stage; the brief's formula, the noise
reference and the pmos/nmos comparison are checked; the design is held to
dda_in's rows of spec/spec.yaml. One full analyse() (~600 ngspice points) per
module."""
import math
import runpy

import numpy as np
import pytest

from pavo import blocks
from pavo.devices import CARD, EPS_OX

pytestmark = pytest.mark.sim

SIZING = runpy.run_path(str(blocks.load("dda_in").dir / "sizing.py"))
W_STEP, W_GRID, W_REF = SIZING["W_STEP"], SIZING["W_GRID"], SIZING["W_REF"]
LENGTHS, CURRENTS, CORNERS = SIZING["LENGTHS"], SIZING["CURRENTS"], SIZING["CORNERS"]
MC_RUNS, OFFSET_TARGET = SIZING["MC_RUNS"], SIZING["OFFSET_TARGET"]
e_sensor, device_flicker_share = SIZING["e_sensor"], SIZING["device_flicker_share"]


@pytest.fixture(scope="module")
def result():
    return SIZING["analyse"]()


@pytest.fixture(scope="module")
def rec(result):
    return result["recommendation"]


def _valid(result):
    # combinations whose stage is a working amplifier (only over the current
    # budget, if anything): the pair saturated, the gain in its row
    return [k for k, row in result["recommendation"]["screen"].items() if set(row["why"]) <= {"I"}]


def test_model_optimum_within_one_grid_step_of_the_sweep(result):
    # the claim: on W_GRID (step x W_STEP), the model's and the sweep's optimum
    # are at most one grid step apart, for the recommended (device, L, I) ...
    key = result["key"]
    mo, st = result["models"][key], result["sweeps"][key]
    assert abs(st["k"] - mo["k"]) <= 1, (mo["w_opt"], st["w_opt"])
    assert st["w"][1] / st["w"][0] == pytest.approx(W_STEP, rel=1e-3)
    # ... and for every combination whose stage works
    for k in _valid(result):
        assert abs(result["sweeps"][k]["k"] - result["models"][k]["k"]) <= 1, k


def test_model_tracks_the_sweep(result):
    # absolute sensor-referred noise at every swept width (recommended combination)
    key = result["key"]
    mo, st = result["models"][key], result["sweeps"][key]
    rel = mo["e"][st["idx"]] / st["e"] - 1
    assert np.max(np.abs(rel)) < 0.01, rel


def test_optimum_is_interior(result):
    key = result["key"]
    mo, st = result["models"][key], result["sweeps"][key]
    # the sweep's minimum is not on its window's edge, the model's not on the grid's
    assert st["idx"][0] < st["k"] < st["idx"][-1], (st["idx"], st["k"])
    assert 0 < mo["k"] < len(W_GRID) - 1
    for k in _valid(result):
        st = result["sweeps"][k]
        assert st["idx"][0] < st["k"] < st["idx"][-1], k


def test_brief_formula_optimum_and_error_reported(rec, result):
    fo = rec["formula"]
    for name in ("w_opt", "w_opt_model", "w_opt_sweep", "steps", "cost_db", "snr_err_db",
                 "cap_true", "cap_formula"):
        assert math.isfinite(fo[name]), name
    assert fo["w_opt"] in W_GRID
    # the formula's strong-inversion 2/3 W L Cox overstates the gate load of
    # this pair even though it leaves out Cgb (README: 51 vs 36 fF at 23.8/0.5,
    # held to the fF it is quoted in)
    assert fo["cap_formula"] > fo["cap_true"]
    assert fo["cap_formula"] == pytest.approx(51e-15, abs=0.5e-15)
    assert fo["cap_true"] == pytest.approx(36e-15, abs=0.5e-15)
    # so it puts the optimum low: more gate load per um matches the sensor at a
    # smaller W. README: 16.8 um, 2 grid steps below the model's 23.8 um, counted
    # from the widths; and below the ngspice sweep's optimum too
    assert fo["w_opt"] == pytest.approx(16.8e-6, abs=0.05e-6)
    assert fo["w_opt_model"] == pytest.approx(23.8e-6, abs=0.05e-6)
    assert math.log(fo["w_opt_model"] / fo["w_opt"]) / math.log(W_STEP) == pytest.approx(2, abs=0.01)
    assert fo["w_opt"] < fo["w_opt_sweep"]
    # drawing it costs 0.08 dB (README): read off the model's e(W) at the two
    # widths, and off the ngspice sweep (which reaches the formula's width)
    mo, st = result["models"][result["key"]], result["sweeps"][result["key"]]
    at = lambda w, ws: int(np.argmin(abs(ws - w)))
    cost_model = 20 * math.log10(mo["e"][at(fo["w_opt"], W_GRID)] / mo["e"].min())
    cost_sweep = 20 * math.log10(st["e"][at(fo["w_opt"], st["w"])] / st["e"].min())
    assert fo["cost_db"] == pytest.approx(cost_model, abs=1e-9)
    assert cost_model == pytest.approx(0.08, abs=0.005)
    assert cost_sweep == pytest.approx(cost_model, abs=0.02)        # seen: 0.077 against 0.083
    d, k = mo["d"], mo["k"]
    dev, l = result["key"][0], result["key"][1]
    cox = EPS_OX / CARD[dev]["tox"]
    assert d["cgs"][k] < 2 / 3 * d["w"][k] * l * cox


def test_sensor_referred_figure_two_ways(result):
    # inoise(Vm) x k_oc against onoise / |dVout/dVm| x k_oc, every swept point
    for key, st in result["sweeps"].items():
        assert np.max(np.abs(st["e_cross"] / st["e"] - 1)) < 1e-3, key
        # per-device densities add up to ngspice's total (KIT_NOTES: OSDI summing)
        assert np.max(np.abs(st["nsum"] / st["onoise"] - 1)) < 0.01, key
    c = result["recommendation"]["check"]
    for corner in CORNERS:
        assert c[corner]["e_cross"] == pytest.approx(c[corner]["e"], rel=1e-3)


def test_bias_resistor_noise_is_in_sweep_and_model(result):
    key = result["key"]
    mo, st = result["models"][key], result["sweeps"][key]
    j = int(np.where(st["idx"] == mo["k"])[0][0])
    tot = sum(v[mo["k"]] for v in mo["parts"].values())
    share_model = mo["parts"]["rbias"][mo["k"]] / tot
    assert st["share_rb"][j] > 0.05
    assert share_model == pytest.approx(st["share_rb"][j], rel=0.03)


def test_miller_costs_gain_not_snr(result):
    # the divider's gate load holds (1 + A) Cgd; the noise follows the gate's
    # own Cgg: the model with the Miller load in the SNR misses the sweep
    key = result["key"]
    mo, st = result["models"][key], result["sweeps"][key]
    idx = st["idx"]
    assert np.max(np.abs(mo["cin_gain"][idx] - st["cin"])) < 1.5e-15
    assert np.all(mo["cin_gain"][idx] > mo["d"]["ctot"][idx] + 5e-15)
    with_miller = e_sensor(mo["d"], mo["lo"], result["sensor"], ctot=mo["cin_gain"])
    assert np.min(with_miller[idx] / st["e"]) > 1.03


def test_pmos_and_nmos_compared_alike(result):
    rows = {(x["device"], x["L"], x["i_side"]): x for x in result["table"]}
    for l in LENGTHS:
        for i in CURRENTS:
            n, p = rows[("nmos", l, i)], rows[("pmos", l, i)]
            for x in (n, p):
                assert x["e_sweep"] > 0 and x["w_opt_sweep"] > 0 and x["bw"] >= 0
            # the same W L and current: the pmos device's own 1/f share at f0 is lower
            bn, bp = result["benches"][("nmos", l, i)], result["benches"][("pmos", l, i)]
            assert device_flicker_share(bp) < device_flicker_share(bn), (l, i)
            # and so is the pair's 1/f share of the stage's output noise
            if {("nmos", l, i), ("pmos", l, i)} <= set(_valid(result)):
                assert p["flicker_share"] < n["flicker_share"], (l, i)


def test_recommended_design(rec, spec):
    # the limits are dda_in's rows of spec/spec.yaml (gain dB, bandwidth MHz, idd uA, offset mV)
    row = {r.id: r for r in spec.rows("dda_in")}
    c = rec["check"]
    lo, hi = row["gain"].min, row["gain"].max
    for corner in CORNERS:
        x = c[corner]
        assert lo <= x["gain"] <= hi, corner
        assert x["bw"] >= row["bandwidth"].min * 1e6, corner
        assert x["tail_headroom"] > 0.1, corner        # tail mirror in saturation
        assert x["pair_headroom"] > 0.2, corner
        assert x["idd"] <= row["idd"].max / 1e6, corner
    # the model's expectation holds in ngspice at tt
    assert c["tt_3v3"]["e"] == pytest.approx(rec["e_sensor"], rel=0.02)
    # offset: the Pelgrom estimate and the 40-run MC both under the row
    assert rec["offset3s"] <= OFFSET_TARGET
    assert c["mc"]["figure"] <= row["offset"].max / 1e3
    assert len(c["mc"]["vos"]) == MC_RUNS
    # a width above W_opt comes with its SNR penalty, rising with the width
    assert all(b["penalty_db"] >= a["penalty_db"] - 1e-9 for a, b in zip(rec["trade"], rec["trade"][1:]))
    assert rec["trade"][-1]["offset3s"] < rec["trade"][0]["offset3s"]


def test_drawn_pair_is_the_width_the_penalty_is_reported_for(rec, result):
    """The schematic's input pair is what sizing calls drawn: W_REF at L = 0.5 um, nmos."""
    import re
    from pavo import schematic
    m = re.search(r"^XM1 \S+ INP TAIL VSS sg13_hv_nmos w=(\S+)u l=(\S+)u", schematic.netlist("dda_in").read_text(), re.M)
    assert m and float(m.group(1)) * 1e-6 == pytest.approx(W_REF) and float(m.group(2)) == 0.5
    # README: drawing 40 um costs 0.23 dB of SNR against the optimum (model, the
    # load re-sized for gain 3.3 at 40 um). The ngspice sweep keeps the optimum's
    # load, so at 40 um it has more gain, relatively less load noise, and must
    # show a smaller but real penalty (seen: 0.18 dB)
    pen = rec["drawn"]["penalty_db"]
    assert pen == pytest.approx(0.23, abs=0.005)
    st = result["sweeps"][result["key"]]
    j = int(np.argmin(abs(st["w"] - W_REF)))
    assert st["w"][j] == pytest.approx(W_REF)
    pen_sweep = 20 * math.log10(st["e"][j] / st["e"].min())
    assert 0.1 < pen_sweep < pen


def test_screen_reads_the_spec_rows(spec, result):
    """The study copies no limit: its screen's limits are dda_in's spec rows, in SI units."""
    row = {r.id: r for r in spec.rows("dda_in")}
    lim = SIZING["spec_limits"](spec)
    assert lim == dict(gain_db=(row["gain"].min, row["gain"].max), bw_min=row["bandwidth"].min * 1e6,
                       idd_max=row["idd"].max / 1e6, offset_max=row["offset"].max / 1e3)
    assert result["limits"] == SIZING["spec_limits"]()
    for name in ("GAIN_WINDOW_DB", "BW_MIN", "IDD_MAX", "OFFSET_LIMIT"):
        assert name not in SIZING, name
