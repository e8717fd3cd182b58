"""The CI gate itself (`python -m pavo check`, its exit status) at the edge of
every limit: for every row of every block and each side it has, a figure just
past the limit must exit 1 and one just inside must exit 0; likewise one DRC
marker, an LVS mismatch, a missing pin, one resistor fewer than the schematic,
each cross-check past its tolerance, and a missing figure or corner.

The figures are fed from a build folder of the test's own (PAVO_BUILD), made
from the spec: every figure at a passing value, then one moved."""
import json
import os
import subprocess
import sys

import pytest

from pavo import ROOT, blocks, check, spec as specmod

SPEC = specmod.load()
EPS = 1e-3          # "just": 0.1 % of the limit


def passing(block):
    """A build folder's worth of figures that pass every gate of the block."""
    figs = {}
    for r in SPEC.rows(block):
        if r.bench == "layout":
            continue
        if r.min is not None and r.max is not None:
            figs[r.figure] = (r.min + r.max) / 2
        elif r.max is not None:
            figs[r.figure] = r.max / 2
        elif r.min is not None:
            figs[r.figure] = r.min * 2
    figs.update({fig: 0.0 for _, fig, _ in check.CROSS})
    res = {c.name: dict(figs) for c in SPEC.corners("short")}
    so = {"drc_errors": 0, "lvs_match": True, "layout_pins": list(blocks.load(block).pins),
          "resistors_seen": 8, "resistors_schematic": 8, "area_um2": 1000.0}
    return {"sch": res, "pex": json.loads(json.dumps(res)), "signoff": so}


def gate(tmp_path, block, data):
    d = tmp_path / block
    d.mkdir(parents=True, exist_ok=True)
    for view in ("sch", "pex"):
        (d / f"results_{view}.json").write_text(json.dumps(data[view]))
    (d / "signoff.json").write_text(json.dumps(data["signoff"]))
    env = dict(os.environ, PAVO_BUILD=str(tmp_path), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, "-m", "pavo", "check", "--block", block],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr
    return p.returncode


def edges():
    """(block, row, side, just past, just inside) for every limit of every row."""
    out = []
    for b in blocks.names():
        for r in SPEC.rows(b):
            if r.bench == "layout" or r.kind != "binding":
                continue
            if r.min is not None:
                out.append((b, r.id, "min", r.min - EPS * abs(r.min), r.min + EPS * abs(r.min)))
            if r.max is not None:
                out.append((b, r.id, "max", r.max + EPS * abs(r.max), r.max - EPS * abs(r.max)))
    return out


def test_every_binding_row_has_an_edge_case():
    have = {(b, r) for b, r, *_ in edges()}
    want = {(b, r.id) for b in blocks.names() for r in SPEC.rows(b) if r.kind == "binding" and r.bench != "layout"}
    assert have == want and want


def test_passing_figures_pass(tmp_path):
    for b in blocks.names():
        assert gate(tmp_path, b, passing(b)) == 0


@pytest.mark.parametrize("view", ["sch", "pex"])
@pytest.mark.parametrize("block,row,side,past,inside", edges())
def test_row_edge(tmp_path, block, row, side, past, inside, view):
    r = {x.id: x for x in SPEC.rows(block)}[row]
    for value, rc in ((past, 1), (inside, 0)):
        data = passing(block)
        data[view]["ss_3v0_wcs"][r.figure] = value
        assert gate(tmp_path, block, data) == rc, f"{row} {side} = {value} ({view}) should exit {rc}"


@pytest.mark.parametrize("block,rid,fig,tol", [(b, *c) for b in blocks.names() for c in check.CROSS
                                                if c[0] in blocks.load(b).cross])
def test_cross_check_edge(tmp_path, block, rid, fig, tol):
    lim = SPEC.checks[tol]
    for value, rc in ((lim * (1 + EPS), 1), (lim * (1 - EPS), 0)):
        data = passing(block)
        data["pex"]["ff_3v6_bcs"][fig] = value
        assert gate(tmp_path, block, data) == rc, (rid, value)


def test_every_block_cross_check_is_known():
    known = {rid for rid, _, _ in check.CROSS}
    for b in blocks.names():
        assert set(blocks.load(b).cross) <= known, b
        # a gate line is named by its row or cross-check id: the two must never meet
        assert not known & {r.id for r in SPEC.rows(b)}, (b, known & {r.id for r in SPEC.rows(b)})


@pytest.mark.parametrize("case,rc", [
    ({"drc_errors": 1}, 1), ({"drc_errors": 0}, 0),
    ({"lvs_match": False}, 1), ({"lvs_match": True}, 0),
    ({"layout_pins": ["VDD", "VSS", "INP", "INN", "OUTP"]}, 1),
    ({"layout_pins": ["NB", "VSS", "INN", "OUTP", "OUTN", "INP", "VDD"]}, 0),     # order is free
    ({"resistors_seen": 7}, 1), ({"resistors_seen": 8}, 0),
    ({"drc_errors": None}, 1), ({"lvs_match": None}, 1)])
def test_signoff_edge(tmp_path, case, rc):
    data = passing("dda_in")
    data["signoff"].update(case)
    assert gate(tmp_path, "dda_in", data) == rc, case


def test_missing_figure_and_missing_corner_fail(tmp_path):
    data = passing("dda_in")
    del data["sch"]["tt_3v3_typ"]["noise_nv"]
    assert gate(tmp_path, "dda_in", data) == 1
    data = passing("dda_in")
    del data["pex"]["ff_3v6_bcs"]
    assert gate(tmp_path, "dda_in", data) == 1


def test_unmet_list_counts_and_release_rule(tmp_path):
    """The unmet list holds the system rows (not measured) and every block miss;
    its last line is the count."""
    data = passing("dda_in")
    data["sch"]["tt_3v3_typ"]["idd_ua"] = 1e6
    lines = []
    env = dict(os.environ, PAVO_BUILD=str(tmp_path), PDK="ihp-sg13g2")
    gate(tmp_path, "dda_in", data)
    p = subprocess.run([sys.executable, "-m", "pavo", "unmet", "--block", "dda_in"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    lines = p.stdout.strip().splitlines()
    n_sys = sum(1 for r in SPEC.system if r.kind == "binding")
    assert lines[-1] == f"unmet: {n_sys + 1}"
    assert any("dda_in.idd@tt_3v3_typ/sch" in l for l in lines)


def test_worst_is_max_of_max_rows_and_min_of_min_rows():
    """Where the largest value and the smallest margin differ (a window row),
    and where they coincide, the datasheet's worst corner is the right one."""
    rows = {r.id: r for r in SPEC.rows("dda_in")}
    vals = {"a": 1.0, "b": 5.0, "c": 3.0}
    mx = next(r for r in rows.values() if r.max is not None and r.min is None)
    mn = next(r for r in rows.values() if r.min is not None and r.max is None)
    assert check.worst(mx, vals) == ("b", 5.0)
    assert check.worst(mn, vals) == ("a", 1.0)
    g = rows["gain"]                                   # window 8.9..11.9
    assert check.worst(g, {"lo": 9.5, "hi": 11.5, "mid": 10.4}) == ("hi", 11.5)
    assert check.worst(g, {"lo": 9.0, "hi": 11.5}) == ("lo", 9.0)
