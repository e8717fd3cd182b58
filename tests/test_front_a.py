"""front_a's own machinery, each against an independent reading: the system lines its
figures give (block.yaml measures), the short form's per-bench corners and views, the
stand-in for clkgen (bench/clk_frame.sub against clkgen's own simulated edges), and the
formulas of blocks/front_a/figures.py on unequal inputs in both orders."""
import math
from pathlib import Path

import pytest

from pavo import BUILD, benches, blocks, check, flow, ngspice, schematic, spec as specmod
from pavo.blocks import BlockError

SPEC = specmod.load()
FA = blocks.load("front_a")


# ---------------------------------------------------------------- system lines
def _lines(tmp_path, monkeypatch, figs):
    """check.lines for front_a on a build folder holding `figs` at tt on the schematic."""
    import json
    monkeypatch.setattr(check, "BUILD", tmp_path)
    (tmp_path / "front_a").mkdir(parents=True, exist_ok=True)
    (tmp_path / "front_a" / "results_sch.json").write_text(json.dumps({"tt_3v3_typ": figs}))
    return [l for l in check.lines(SPEC, "front_a", "short", views=("sch",)) if l.corner == "tt_3v3_typ"]


@pytest.mark.parametrize("figure, value, system_row, ok", [
    ("noise_comp_nv", 60.0 * 1.001, "noise_1mhz", False), ("noise_comp_nv", 60.0 * 0.999, "noise_1mhz", True),
    ("bw_mhz", 3.0 * 0.999, "bw_unchopped", False), ("bw_mhz", 3.0 * 1.001, "bw_unchopped", True),
    ("idd_ua", 400 * 1.001, "idd_total", False), ("idd_ua", 400 * 0.999, "idd_total", True),
    ("offset_uv", 200 * 1.001, "offset_mc40", False), ("offset_uv", 200 * 0.999, "offset_mc40", True)])
def test_a_measured_system_row_is_held_to_the_system_limit(tmp_path, monkeypatch, figure, value, system_row, ok):
    """Each system row front_a measures gets a line with the system limit, just past it a
    miss on the unmet list, just inside it a pass; before a release it fails no gate."""
    lines = _lines(tmp_path, monkeypatch, {figure: value})
    mine = [l for l in lines if l.block == "system" and l.row == system_row]
    assert len(mine) == 1 and mine[0].kind == "system" and mine[0].value == value
    assert mine[0].ok is ok
    listed = [rid for rid, _ in check.unmet(SPEC, lines)]
    assert (f"system.{system_row}@tt_3v3_typ/sch" in listed) is (not ok)
    monkeypatch.setattr(check, "released", lambda: False)
    assert check.gate(SPEC, mine) == 0
    monkeypatch.setattr(check, "released", lambda: True)
    assert check.gate(SPEC, mine) == (0 if ok else 1)


def test_a_system_row_unmeasured_is_listed(tmp_path, monkeypatch):
    lines = _lines(tmp_path, monkeypatch, {})
    mine = [l for l in lines if l.block == "system" and l.row == "noise_1mhz"]
    assert mine and mine[0].value is None and not mine[0].ok
    assert "system.noise_1mhz@tt_3v3_typ/sch" in [rid for rid, _ in check.unmet(SPEC, lines)]


# ---------------------------------------------------------------- short form
def test_short_form_runs_the_long_benches_at_tt_only():
    short = SPEC.corners("short")
    assert [c.mos for c in FA.bench_corners("chop", "short", short)] == ["tt"]
    assert [c.mos for c in FA.bench_corners("bw", "short", short)] == [c.mos for c in short]
    assert FA.bench_views("mc", "short") == ("sch",)
    assert FA.bench_views("chop", "short") == ("sch",)
    # the computed chopped noise everywhere the short form reaches
    assert FA.bench_corners("resp", "short", short) == short and FA.bench_views("resp", "short") == ("sch", "pex")
    # the full form runs every bench everywhere
    full = SPEC.corners("full")
    assert FA.bench_corners("mc", "full", full) == full and FA.bench_views("mc", "full") == ("sch", "pex")


def test_check_lines_follow_the_short_form(tmp_path, monkeypatch):
    """A row of a tt-only bench has a tt line and no other; the Monte Carlo's no pex line; the
    computed chopped noise a line at every CI corner on both views, the random record at tt
    on the schematic alone."""
    import json
    monkeypatch.setattr(check, "BUILD", tmp_path)
    (tmp_path / "front_a").mkdir(parents=True)
    lines = check.lines(SPEC, "front_a", "short")
    kick = {(l.corner, l.view) for l in lines if l.block == "front_a" and l.row == "kick_out"}
    assert kick == {("tt_3v3_typ", "sch"), ("tt_3v3_typ", "pex")}
    chop = {(l.corner, l.view) for l in lines if l.block == "front_a" and l.row == "noise_chopped"}
    assert chop == {(c.name, v) for c in SPEC.corners("short") for v in ("sch", "pex")}
    rec = {(l.corner, l.view) for l in lines if l.block == "front_a" and l.row == "noise_record"}
    assert rec == {("tt_3v3_typ", "sch")}
    cross = {(l.corner, l.view) for l in lines if l.block == "front_a" and l.row == "fa_noise_record"}
    assert cross == {("tt_3v3_typ", "sch")}
    mc = {(l.corner, l.view) for l in lines if l.block == "front_a" and l.row == "offset_mc40"}
    assert mc == {("tt_3v3_typ", "sch")}
    bw = {l.corner for l in lines if l.block == "front_a" and l.row == "bw_unchopped"}
    assert bw == {c.name for c in SPEC.corners("short")}


# ---------------------------------------------------------------- stand-ins
NET = """.subckt top A B
X1 A B n1 clk
.ends
.subckt clk VDD VSS Q
XM1 Q VDD VSS VSS nmos
.ends
"""


def test_insert_standin_replaces_the_body_and_keeps_the_ports():
    out = benches.insert_standin(NET, "clk", "VQ Q VSS {vdd}\n")
    # VDD, which the stand-in does not drive, keeps a DC path (1 Tohm to ground)
    assert ".subckt clk VDD VSS Q\nVQ Q VSS {vdd}\nRstandin_0 VDD 0 1e12\n.ends" in out
    assert "XM1" not in out and "X1 A B n1 clk" in out


@pytest.mark.parametrize("body, sub, match", [("VQ Q VSS 1\n", "nosuch", "no .subckt nosuch"),
                                              ("VQ R VSS 1\n", "clk", "not its ports: R")])
def test_insert_standin_refuses(body, sub, match):
    with pytest.raises(BlockError, match=match):
        benches.insert_standin(NET, sub, body)


def test_every_standin_drives_only_its_subckts_ports():
    dut = schematic.netlist("front_a").read_text()
    for bench, subs in FA.standins.items():
        for sub, stem in subs.items():
            benches.insert_standin(dut, sub, (FA.dir / "bench" / f"{stem}.sub").read_text())


def _edges(t, y, level=0.5):
    import numpy as np
    t, y = np.asarray(t), np.asarray(y) - level
    i = np.where(np.sign(y[1:]) != np.sign(y[:-1]))[0]
    tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return [(float(x), bool(y[j + 1] > 0)) for x, j in zip(tc, i)]


def _standin_edges(net, end_ns, vdd=3.3):
    """Mid-rail crossings (ns, rising) of one source of the committed bench/clk_frame.sub,
    its PWL repeated every frame (r=0) up to end_ns."""
    import re
    text = (FA.dir / "bench" / "clk_frame.sub").read_text()
    m = re.search(rf"^V{net} {net} VSS pwl\((.*)\) r=0$", text, re.M)
    tok = m.group(1).split()
    pts = [(float(a[:-1]), vdd if b == "{vdd}" else float(b)) for a, b in zip(tok[::2], tok[1::2])]
    period = pts[-1][0]
    ts, vs = [], []
    k = 0
    while k * period <= end_ns:
        ts += [k * period + a for a, _ in pts[:-1]]
        vs += [v for _, v in pts[:-1]]
        k += 1
    return [(e * 1.0, r) for e, r in _edges(ts, [v / vdd for v in vs]) if e <= end_ns]


def test_clk_frame_is_clkgens_own_frame(spec):
    """bench/clk_frame.sub against clkgen's simulated outputs at tt on the schematic (its
    tran bench, 0..17.2 us, one frame and a reset more): every edge of P1, P2, D1, D2 and
    RST within 0.5 ns, the same count and polarity. The committed file is frame_standin.py's."""
    import importlib.util
    raw = BUILD / "clkgen" / "tran" / "tt_3v3_typ" / "sch" / "tran.raw"
    if not raw.exists():
        tt = [c for c in spec.corners("short") if c.name == "tt_3v3_typ"]
        flow.simulate("clkgen", schematic.netlist("clkgen"), corners=tt, spec=spec, benches_run=["tran"])
    w = ngspice.read_ascii_raw(raw)
    sp = importlib.util.spec_from_file_location("frame_standin", FA.dir / "bench" / "frame_standin.py")
    fs = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(fs)
    assert (FA.dir / "bench" / "clk_frame.sub").read_text() == fs.text(), "clk_frame.sub is stale: run frame_standin.py"
    end = w["time"][-1] * 1e9
    for net, sig, inverted in (("P1", "n_p1", False), ("P2", "n_p2", False), ("D1", "n_d1", False),
                               ("D2", "n_d2", False), ("RST", "n_rstb", True)):
        sim = [(t * 1e9, r != inverted) for t, r in _edges(w["time"], w[sig])]
        ours = _standin_edges(net, end)
        assert len(ours) == len(sim), f"{net}: stand-in {len(ours)} edges, clkgen {len(sim)}"
        for (a, ra), (b, rb) in zip(ours, sim):
            assert ra == rb and abs(a - b) < 0.5, f"{net}: stand-in edge {a:.1f} ns, clkgen {b:.1f} ns"


def test_a_late_standin_fails_the_frame_check():
    """The comparison itself: the stand-in's edges moved one input clock (250 ns) late no
    longer match clkgen's within 0.5 ns."""
    ours = _standin_edges("P1", 17200.0)
    late = [(t + 250.0, r) for t, r in ours]
    assert any(abs(a - b) >= 0.5 for (a, _), (b, _) in zip(late, ours))


# ---------------------------------------------------------------- figures.py
D = FA.own.derive


@pytest.mark.parametrize("a, b", [(1.5, 0.2), (0.2, 1.5)])
def test_trn_err_is_the_larger_band(a, b):
    f = {"psd_trn_1m": 10 ** (a / 10), "psd_noise_1m": 1.0, "psd_trn_10k": 1.0, "psd_noise_10k": 10 ** (b / 10)}
    out = D(f)
    assert out["trn_err_db"] == pytest.approx(max(a, b)) and out["trn_err_1m_db"] == pytest.approx(a)
    assert out["trn_err_10k_db"] == pytest.approx(b)


def test_offset_is_mean_plus_three_sigma_over_the_gain():
    f = {"off_out_mean_uv": -30.0, "off_out_sigma_uv": 10.0, "gain_mc": -12.0,
         "off_amp_mean_uv": 100.0, "off_amp_sigma_uv": 500.0}
    out = D(f)
    assert out["offset_uv"] == pytest.approx(60 / 12) and out["offset_pre_uv"] == pytest.approx(1600 / 12)
    assert out["offset_suppression"] == pytest.approx(1600 / 60)
    # a mean taken for a sigma (or the other way) moves the figure
    g = dict(f, off_out_mean_uv=10.0, off_out_sigma_uv=30.0)
    assert D(g)["offset_uv"] == pytest.approx(100 / 12)


def _computed(**kw):
    f = {"psd_reset_unit": 4e-6, "psd_amp_chop": 1e-13, "node_step": 0.4, "gain_resp": 14.0, "c_node_ac_ff": 150.0}
    f.update(kw)
    return D(f)


def test_computed_noise_adds_the_two_shares_in_power():
    """The reset's share: the unit-level density times kT Ctot/Cs^2, Ctot = Cs/node_step
    (Cs = 60 fF, the sensor's side); the amplifier's: the chopped density; each over the
    chopped gain, added in power (an amplitude sum, Ctot from Cs times the step, a gain
    squared or one share taken twice fail)."""
    kt, cs = 1.380649e-23 * 300.15, 60e-15
    out = _computed()
    c_node = cs / 0.4
    reset = math.sqrt(4e-6 * kt * c_node / cs ** 2) / 14.0 * 1e9
    amp = math.sqrt(1e-13) / 14.0 * 1e9
    assert out["c_node_ff"] == pytest.approx(150.0)
    assert out["ktc_node_uv"] == pytest.approx(math.sqrt(kt / c_node) * 1e6)
    assert out["noise_reset_nv"] == pytest.approx(reset) and out["noise_amp_nv"] == pytest.approx(amp)
    assert out["noise_comp_nv"] == pytest.approx(math.hypot(reset, amp))
    assert out["noise_comp_zf"] == pytest.approx(math.hypot(reset, amp) * 0.015)
    # a larger node (a smaller step) has more kT Ctot behind each level: the share grows as
    # 1/sqrt(step); the gain's sign does not matter
    assert _computed(node_step=0.1)["noise_reset_nv"] == pytest.approx(2 * reset)
    assert _computed(gain_resp=-14.0)["noise_comp_nv"] == pytest.approx(out["noise_comp_nv"])
    assert _computed(c_node_ac_ff=165.0)["c_node_dev"] == pytest.approx(15.0 / 165.0)
    # an unusable input is no figure at all, never a zero
    assert math.isnan(_computed(node_step=0.0)["noise_comp_nv"])
    assert "noise_comp_nv" not in D({"psd_reset_unit": 4e-6, "node_step": 0.4, "gain_resp": 14.0})


def test_amplifier_share_against_its_hand_model():
    """The hand model: the held density at 1 MHz (v_oc-referred through the held gain) back at
    DP-DN, over the chopped gain, times sqrt(16/15); the share computed from the same numbers
    reads 0, one twice it 1 (past the tolerance), half of it 0.5."""
    hand = 23.0 * 13.0 / 14.0 * math.sqrt(16 / 15)
    amp = hand * 14.0 * 1e-9                      # the chopped density's root at DP-DN
    f = {"noise_static_nv": 23.0, "gain_oc_1m": 13.0}
    out = _computed(psd_amp_chop=amp ** 2, **f)
    assert out["amp_share_hand_nv"] == pytest.approx(hand) and out["amp_share_dev"] == pytest.approx(0.0, abs=1e-9)
    assert _computed(psd_amp_chop=(2 * amp) ** 2, **f)["amp_share_dev"] == pytest.approx(1.0)
    assert _computed(psd_amp_chop=(amp / 2) ** 2, **f)["amp_share_dev"] == pytest.approx(0.5)
    assert 0.5 > SPEC.checks["amp_share_tol"]
    assert "amp_share_dev" not in _computed()        # no held figures, no check


def test_record_is_held_against_its_own_levels_and_the_amplifier_share():
    """The record's density against what its levels give plus the computed amplifier share,
    in power at DP-DN: equal reads 0; the record twice the prediction in amplitude 3, half of
    it 0.75 (both past the tolerance); the ratio to the computed figure is the record's over it."""
    base = {"psd_chop_pred": 3e-13, "psd_amp_chop": 1e-13, "gain_chop": 14.0, "psd_chop": 900.0,
            "psd_reset_unit": 4e-6, "node_step": 0.4, "gain_resp": 14.0}
    tol = SPEC.checks["noise_record_tol"]
    assert D(dict(base, psd_chop_vd=4e-13))["noise_record_dev"] == pytest.approx(0.0)
    assert D(dict(base, psd_chop_vd=16e-13))["noise_record_dev"] == pytest.approx(3.0) and 3.0 > tol
    assert D(dict(base, psd_chop_vd=1e-13))["noise_record_dev"] == pytest.approx(0.75) and 0.75 > tol
    out = D(dict(base, psd_chop_vd=4e-13))
    assert out["noise_rec_pred_nv"] == pytest.approx(math.sqrt(4e-13) / 14.0 * 1e9)
    assert out["noise_rec_ratio"] == pytest.approx(30.0 / out["noise_comp_nv"])


def test_chopped_noise_is_the_root_of_the_density():
    out = D({"psd_chop": 2500.0, "gain_chop": 13.0})
    assert out["noise_chop_nv"] == pytest.approx(50.0) and out["noise_chop_zf"] == pytest.approx(0.75)
    assert math.isnan(D({"psd_chop": -1.0, "gain_chop": 1.0})["noise_chop_nv"])


def test_static_noise_deck_is_sensor_referred_and_its_bias_noiseless(spec):
    """front_a's own noise bench: onoise over the gain from Vm, times k_oc (the shared
    bench's referral), the 1 Gohm bias noiseless (the reset's noise is the chopped bench's)."""
    text = benches.deck("front_a", "noise", spec.corners("short")[0])
    assert "let noise_static_nv = on1m/ac1.hvm_1m*0.0666667*1e9" in text
    assert "Rbp sp vr 1e9 noisy=0" in text and "Rbn sn vr 1e9 noisy=0" in text
    chop = benches.deck("front_a", "chop", spec.corners("short")[0], frames=8)
    assert "alter rbp = 1e15" in chop and chop.index("alter rbp = 1e15") < chop.index("tran 20n 21u")
    # the record's length follows the run form: 8 frames and 4 us before them
    assert "let tstop = 8*16u + 4u" in chop
    assert "let tstop = 64*16u + 4u" in benches.deck("front_a", "chop", spec.corners("short")[0], frames=64)


def test_misses_follow_the_short_form():
    """A row whose bench the short form runs at tt on the schematic alone (trnlf) is missed
    there when its figure is past the limit, and not held at ss or on the extracted view."""
    past = {"trn_err_db": 1.5}
    assert any(m.startswith("noise_trnoise_check") for m in check.misses(SPEC, "front_a", past, "tt_3v3_typ", "sch"))
    assert check.misses(SPEC, "front_a", {}, "ss_3v0_wcs", "sch") == []
    assert check.misses(SPEC, "front_a", {}, "tt_3v3_typ", "pex") == []
    assert check.misses(SPEC, "front_a", {"trn_err_db": 0.5}, "tt_3v3_typ", "sch") == []
