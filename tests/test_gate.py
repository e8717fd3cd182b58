"""The CI gate itself (`python -m pavo check`, its exit status) at the edge of
every limit: for every row of every block and each side it has (simulated and
layout rows alike), a figure just past the limit must exit 1 and one just inside
must exit 0; likewise, per block with its own counts, one DRC marker, an LVS
mismatch, a missing pin, one resistor fewer than the schematic, each cross-check
past its tolerance, a figure that is missing or not finite, and a verdict that
judged another layout or schematic.

The figures are fed from a build folder of the test's own (PAVO_BUILD), made
from the spec: every figure at a passing value, then one moved. Where a row must
change kind or limit, the spec is a changed copy (PAVO_SPEC)."""
import hashlib
import json
import os
import subprocess
import sys
from functools import cache

import pytest
import yaml

from pavo import ROOT, blocks, check, signoff, spec as specmod

SPEC = specmod.load()
EPS = 1e-3          # "just": 0.1 % of the limit
GDS = b"a layout\n"  # the fake build's layout: its hash is what the verdicts judged


@cache
def resistors(block):
    """The block's own count: rppd and rhigh instances of its schematic."""
    return signoff.schematic_resistors(block)


def passing(block):
    """A build folder's worth of figures that pass every gate of the block."""
    figs = {}
    lay = {}
    for r in SPEC.rows(block):
        if r.min is not None and r.max is not None:
            v = (r.min + r.max) / 2
        elif r.max is not None:
            v = r.max / 2
        elif r.min is not None:
            v = r.min * 2
        else:
            v = 1.0
        (lay if r.bench == "layout" else figs)[r.figure] = v
    b = blocks.load(block)
    figs.update({b.cross_table()[rid][0]: 0.0 for rid in b.cross})
    res = {c.name: dict(figs) for c in SPEC.corners("short")}
    layout = hashlib.sha256(GDS).hexdigest()         # the verdicts name the layout they judged
    n = resistors(block)
    so = {"layout_sha": layout, "drc_sha": layout, "lvs_sha": layout, "pex_sha": layout,
          "postsim_sha": layout, "lvs_sch_sha": signoff.schematic_sha(block),
          "drc_errors": 0, "lvs_match": True, "layout_pins": list(blocks.load(block).pins),
          "port_order": [], "pin_labels": [], "lvs_deck": True,
          "resistors_seen": n, "resistors_schematic": n, "area_um2": 1000.0, **lay}
    return {"sch": res, "pex": json.loads(json.dumps(res)), "signoff": so, "gds": GDS}


def write(tmp_path, block, data):
    d = tmp_path / block
    (d / "layout").mkdir(parents=True, exist_ok=True)
    for view in ("sch", "pex"):
        if data[view] is not None:
            (d / f"results_{view}.json").write_text(json.dumps(data[view]))
    (d / "signoff.json").write_text(json.dumps(data["signoff"]))
    gds = d / "layout" / f"{block}.gds"
    gds.unlink(missing_ok=True)
    if data["gds"] is not None:
        gds.write_bytes(data["gds"])


def pavo(tmp_path, step, block, spec=None):
    env = dict(os.environ, PAVO_BUILD=str(tmp_path), PDK="ihp-sg13g2")
    if spec is not None:
        env["PAVO_SPEC"] = str(spec)
    return subprocess.run([sys.executable, "-m", "pavo", step, "--block", block],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def gate(tmp_path, block, data, spec=None):
    write(tmp_path, block, data)
    p = pavo(tmp_path, "check", block, spec)
    assert p.returncode in (0, 1), p.stderr
    return p.returncode


def spec_copy(tmp_path, block, row_id, **changes):
    """spec/spec.yaml with one row of a block changed (None removes a field)."""
    raw = yaml.safe_load(SPEC.path.read_text())
    row = next(r for r in raw["blocks"][block]["rows"] if r["id"] == row_id)
    for k, v in changes.items():
        if v is None:
            row.pop(k, None)
        else:
            row[k] = v
    out = tmp_path / "spec.yaml"
    out.write_text(yaml.safe_dump(raw, sort_keys=False))
    return out


def edges():
    """(block, row, side, just past, just inside) for every limit of every binding row."""
    out = []
    for b in blocks.names():
        for r in SPEC.rows(b):
            if r.kind != "binding":
                continue
            # just inside is 0.1 % in from the limit, or the limit itself for a row of one value
            # (a count that must be exactly 16)
            exact = r.min is not None and r.min == r.max
            if r.min is not None:
                out.append((b, r.id, "min", r.min - EPS * abs(r.min), r.min if exact else r.min + EPS * abs(r.min)))
            if r.max is not None:
                out.append((b, r.id, "max", r.max + EPS * abs(r.max), r.max if exact else r.max - EPS * abs(r.max)))
    return out


def test_every_binding_row_has_an_edge_case():
    have = {(b, r) for b, r, *_ in edges()}
    want = {(b, r.id) for b in blocks.names() for r in SPEC.rows(b) if r.kind == "binding"}
    assert have == want and want


def test_passing_figures_pass(tmp_path):
    for b in blocks.names():
        assert gate(tmp_path, b, passing(b)) == 0


def held_at(block, row):
    """(corner, views) where the short form holds a row: the last of the CI corners its bench
    runs at (ss_3v0_wcs for most; tt for a bench the block's short_form keeps at tt), on the
    views it runs on."""
    b = blocks.load(block)
    corners = b.bench_corners(row.bench, "short", SPEC.corners("short"))
    return corners[min(1, len(corners) - 1)].name, b.bench_views(row.bench, "short")


@pytest.mark.parametrize("view", ["sch", "pex"])
@pytest.mark.parametrize("block,row,side,past,inside", edges())
def test_row_edge(tmp_path, block, row, side, past, inside, view):
    r = {x.id: x for x in SPEC.rows(block)}[row]
    corner, views = held_at(block, r)
    for value, rc in ((past, 1), (inside, 0)):
        data = passing(block)
        if r.bench == "layout":
            data["signoff"][r.figure] = value
        else:
            # a view the short form does not run the row's bench on has no line: the other one
            data[view if view in views else views[0]][corner][r.figure] = value
        assert gate(tmp_path, block, data) == rc, f"{row} {side} = {value} ({view}) should exit {rc}"


LAYOUT_ROWS = [(b, r.id) for b in blocks.names() for r in SPEC.rows(b) if r.bench == "layout"]


@pytest.mark.parametrize("block,row", LAYOUT_ROWS)
@pytest.mark.parametrize("side", ["min", "max"])
def test_layout_row_edge_when_binding(tmp_path, block, row, side):
    """A layout row made binding (the issue's `area: kind: binding, max: 1`) is held to
    its limit on each side, like every simulated row."""
    r = {x.id: x for x in SPEC.rows(block)}[row]
    lim = 1000.0
    spec = spec_copy(tmp_path, block, row, kind="binding", **{side: lim})
    past, inside = (lim * (1 + EPS), lim * (1 - EPS)) if side == "max" else (lim * (1 - EPS), lim * (1 + EPS))
    for value, rc in ((past, 1), (inside, 0)):
        data = passing(block)
        data["signoff"][r.figure] = value
        assert gate(tmp_path, block, data, spec) == rc, f"{block}.{row} {side} {lim}: {value} should exit {rc}"


def test_stretch_rows_gate_nothing(tmp_path):
    """A stretch row is measured and printed: far past its limit, or not finite, the gate
    still passes (and prints it)."""
    stretch = [(b, r) for b in blocks.names() for r in SPEC.rows(b) if r.kind == "stretch"]
    assert stretch
    b, r = stretch[0]
    spec = spec_copy(tmp_path, b, r.id, min=100.0)
    for value in (0.0, float("nan")):
        data = passing(b)
        data["sch"]["tt_3v3_typ"][r.figure] = value
        write(tmp_path, b, data)
        p = pavo(tmp_path, "check", b, spec)
        assert p.returncode == 0, p.stdout[-2000:]
        assert f"{b}.{r.id}" in p.stdout


@pytest.mark.parametrize("block", blocks.names())
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_a_figure_that_is_not_finite_fails(tmp_path, block, value):
    """NaN once printed `nan ... pass` and exited 0: every binding row, every view."""
    for row in [r for r in SPEC.rows(block) if r.kind == "binding"]:
        data = passing(block)
        if row.bench == "layout":
            data["signoff"][row.figure] = value
        else:
            corner, views = held_at(block, row)
            data[views[-1]][corner][row.figure] = value
        assert gate(tmp_path, block, data) == 1, (row.id, value)


@pytest.mark.parametrize("block,rid,fig,tol", [(b, rid, *blocks.load(b).cross_table()[rid])
                                                for b in blocks.names() for rid in blocks.load(b).cross])
def test_cross_check_edge(tmp_path, block, rid, fig, tol):
    lim = SPEC.checks[tol]
    b = blocks.load(block)
    # where the line is: ff on the extracted view, or for a block's own figure the last corner
    # and view of the bench that derives it (block.yaml short_form)
    bench = next((bn for bn in b.benches if fig in b.derived(bn)), None)
    corner, view = "ff_3v6_bcs", "pex"
    if bench:
        corner = b.bench_corners(bench, "short", SPEC.corners("short"))[-1].name
        view = b.bench_views(bench, "short")[-1]
    for value, rc in ((lim * (1 + EPS), 1), (lim * (1 - EPS), 0), (float("nan"), 1)):
        data = passing(block)
        data[view][corner][fig] = value
        assert gate(tmp_path, block, data) == rc, (rid, value)


def test_every_block_cross_check_is_known():
    for b in blocks.names():
        known = set(blocks.load(b).cross_table())
        assert set(blocks.load(b).cross) <= known, b
        # a gate line is named by its row or cross-check id: the two must never meet
        assert not known & {r.id for r in SPEC.rows(b)}, (b, known & {r.id for r in SPEC.rows(b)})


def signoff_cases(block):
    """(change, exit code) pairs at each sign-off rule's edge, with the block's own counts."""
    pins = list(blocks.load(block).pins)
    n = resistors(block)
    cases = [({"drc_errors": 1}, 1), ({"drc_errors": 0}, 0),
             ({"lvs_match": False}, 1), ({"lvs_match": True}, 0),
             ({"layout_pins": pins[:-1]}, 1), ({"layout_pins": pins + ["EXTRA"]}, 1),
             ({"layout_pins": list(reversed(pins))}, 0),                       # order is free
             ({"port_order": ["schematic netlist: ports VL and VH swapped"]}, 1), ({"port_order": []}, 0),
             ({"pin_labels": ["P1: 2 labels of the name"]}, 1), ({"pin_labels": []}, 0),
             ({"port_order": None}, 1), ({"pin_labels": None}, 1),
             ({"resistors_seen": n + 1}, 1), ({"resistors_seen": n}, 0),
             ({"drc_errors": None}, 1), ({"lvs_match": None}, 1)]
    if blocks.load(block).resistors:
        # a block that declares resistors has some: 0 seen of 0 is a blind deck, not a match
        cases += [({"resistors_seen": n - 1}, 1), ({"resistors_seen": 0, "resistors_schematic": 0}, 1)]
    else:
        # one that declares none has none: a resistor in schematic and layout is undeclared
        cases += [({"resistors_seen": 1, "resistors_schematic": 1}, 1)]
    return cases


@pytest.mark.parametrize("block", blocks.names())
def test_signoff_edge(tmp_path, block):
    # the schematic's resistor count agrees with the declaration (block.yaml resistors)
    assert (resistors(block) >= 1) == bool(blocks.load(block).resistors)
    for case, rc in signoff_cases(block):
        data = passing(block)
        data["signoff"].update({k: v for k, v in case.items() if v is not None})
        for k in [k for k, v in case.items() if v is None]:
            del data["signoff"][k]
        assert gate(tmp_path, block, data) == rc, (block, case)


@pytest.mark.parametrize("block", blocks.names())
def test_a_verdict_belongs_to_the_layout_it_judged(tmp_path, block):
    """The layout drawn again (`make layout` after an edit) voids every verdict and extracted
    figure of the old one until its own step runs; a changed schematic voids LVS."""
    data = passing(block)
    data["gds"] = GDS + b"strapped OUTP to OUTN\n"
    assert gate(tmp_path, block, data) == 1
    for step in ("drc_sha", "lvs_sha", "postsim_sha", "layout_sha"):
        data = passing(block)
        data["signoff"][step] = "0" * 64
        assert gate(tmp_path, block, data) == 1, step
        del data["signoff"][step]
        assert gate(tmp_path, block, data) == 1, step
    data = passing(block)
    data["signoff"]["lvs_sch_sha"] = "0" * 64
    assert gate(tmp_path, block, data) == 1
    data = passing(block)
    data["gds"] = None
    write(tmp_path, block, data)
    p = pavo(tmp_path, "check", block)
    assert p.returncode == 1 and "no layout in build/" in p.stdout


def test_missing_figure_and_missing_corner_fail(tmp_path):
    """The first gated simulated row's figure missing at its corner fails; so does that
    corner missing from the extracted results."""
    for b in blocks.names():
        row = next(r for r in SPEC.rows(b) if r.kind == "binding" and r.bench != "layout")
        corner, views = held_at(b, row)
        data = passing(b)
        del data[views[0]][corner][row.figure]
        assert gate(tmp_path, b, data) == 1, b
        data = passing(b)
        del data[views[-1]][corner]
        assert gate(tmp_path, b, data) == 1, b


def test_unmet_list_counts_and_release_rule(tmp_path):
    """The unmet list holds every block miss, each unmeasured system row and every ledger
    item not built; its last line counts them."""
    data = passing("dda_in")
    data["sch"]["tt_3v3_typ"]["idd_ua"] = 1e6
    write(tmp_path, "dda_in", data)
    p = pavo(tmp_path, "unmet", "dda_in")
    lines = p.stdout.strip().splitlines()
    assert p.returncode == 0, p.stderr
    assert any("dda_in.idd@tt_3v3_typ/sch" in l for l in lines)
    n = sum(1 for l in lines if l.startswith("  "))
    assert lines[-1].startswith(f"unmet: {n} ") and n > 1


def test_release_rule(monkeypatch):
    """Before the first release (a v* tag) the gate holds block lines only; from it on,
    anything on the one list (an unmet figure, an item of the brief not built) fails CI."""
    ok = [check.Line("b", "r", "-", "sch", "", "", 1.0, "", 0.5, True, "binding")]
    miss = [check.Line("b", "s", "-", "sch", "<= 1", "", 2.0, "", -1.0, False, "binding")]
    stretch = [check.Line("b", "t", "-", "sch", ">= 3", "", 2.0, "", -0.3, False, "stretch")]
    not_built = [("vga", "block: vga: no block")]
    monkeypatch.setattr(check, "released", lambda: False)
    assert check.gate(SPEC, ok + stretch, not_built) == 0
    assert check.gate(SPEC, ok + miss) == 1
    assert check.gate(SPEC, ok, (), [("chop_demod.wide_switch", "why")]) == 0
    monkeypatch.setattr(check, "released", lambda: True)
    assert check.gate(SPEC, ok + stretch) == 0
    assert check.gate(SPEC, ok, not_built) == 1
    assert check.gate(SPEC, ok + miss) == 1
    assert check.gate(SPEC, ok, (), [("chop_demod.wide_switch", "why")]) == 1


def test_a_listed_missed_fault_is_on_the_unmet_list(monkeypatch):
    """A planted fault whose patch says `known miss:` is listed with its reason and counted on
    the last line; a block whose patches have none lists none."""
    from pathlib import Path
    from pavo import faults
    caught = faults.Fault(Path("tail_quarter.patch"), "dda_in", "tail_quarter", "XM5 at a quarter", "rows",
                          ("gain",), "")
    listed = faults.Fault(Path("tail_quarter.patch"), "dda_in", "tail_quarter", "XM5 at a quarter", "rows",
                          ("gain",), "the stage's gain row moves 0.4 dB")
    monkeypatch.setattr(faults, "of_block", lambda b, folder=None: [listed])
    got = faults.missed(["dda_in"])
    assert got == [("dda_in.tail_quarter", "the stage's gain row moves 0.4 dB")]
    text = check.fmt_unmet([], [], got).splitlines()
    assert any(l.startswith("  dda_in.tail_quarter") and "0.4 dB" in l for l in text)
    assert text[-1] == "unmet: 1 (0 figures, 0 not built, 1 missed)"
    monkeypatch.setattr(faults, "of_block", lambda b, folder=None: [caught])
    assert faults.missed(["dda_in"]) == []


def test_the_listed_misses_are_the_patches_known_misses():
    """Read from tests/faults/ as committed: chop_demod's 4x gate, and front_a's two chain faults
    (the 4x modulator gate, the tail at a quarter), today."""
    from pavo import faults
    assert [f for f, _ in faults.missed()] == ["chop_demod.wide_switch", "front_a.switch_4x", "front_a.tail_quarter"]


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
