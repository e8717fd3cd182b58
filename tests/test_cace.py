"""The CACE datasheets are filled from spec/spec.yaml, and every figure CACE
reports agrees with the plain ngspice decks at the CI corners.

What ties a CACE result to a spec row is the block's template
(blocks/<block>/cace/datasheet.in.yaml): a limit written "spec:<row>.<min|max>".
The plain figure of that row is its `figure` in sch_results. CACE's results are
SI; they are put in the datasheet unit with CACE's own unit conversion, the one
it applies to the limits.

A spec row with limits may be left out of CACE only by name: the template's
top-level `not_in_cace: {<row id>: <reason>}` (CACE 2.13 ignores the key). It
may name only limited rows of the block that no CACE result holds, each with a
reason."""
import re
from pathlib import Path

import pytest
import yaml
from cace.common.spiceunits import spice_unit_convert, spice_unit_unconvert

from pavo import blocks, cace_sheet
from pavo.sensor import Sensor
from pavo.spec import Corner

TOL = 0.02                      # CACE against plain ngspice, relative
LIMIT = {"min": "minimum", "max": "maximum"}
CORNER_KEYS = ("corners.mos", "corners.vdd", "corners.cap")
EXCEPTIONS = "not_in_cace"      # template key: {spec row id: why CACE cannot measure it}


@pytest.fixture(autouse=True)
def _cace_bench_built(request):
    """A block with no CACE template yet (its cace/README.md says why) fails these tests as
    a listed miss: xfail, which the ledger's `cace` item reads as not built (make unmet)."""
    block = getattr(getattr(request.node, "callspec", None), "params", {}).get("block")
    if block is not None and not cace_sheet.template_path(block).exists():
        why = cace_sheet.cace_dir(block) / "README.md"
        if not why.exists():
            pytest.fail(f"{cace_sheet.template_path(block)}: no CACE template and no cace/README.md saying why")
        pytest.xfail(f"block {block} has no CACE bench yet: {why.read_text().strip().splitlines()[0]}")


def _at(d, path):
    for k in path:
        d = d[k]
    return d


def _unit(u):
    return (u or "").replace("rtHz", "√Hz")


def held(block):
    """{row id: {"param", "result", "limits": {min|max: path}}} from the template's
    limit references, and {reference key: condition name} for the corner lists."""
    rows, conds = {}, {}
    for path, key in cace_sheet.references(cace_sheet.template(block)):
        if path[:1] == ("parameters",) and len(path) == 6 and path[2] == "spec" and path[5] == "value":
            row, _, field = key.partition(".")
            h = rows.setdefault(row, {"param": path[1], "result": path[3], "limits": {}})
            assert (h["param"], h["result"]) == (path[1], path[3]), \
                f"spec row {row} is held by two CACE results: {h['param']}.{h['result']} and {path[1]}.{path[3]}"
            h["limits"][field] = path
        elif path[:1] == ("default_conditions",) and path[-1] == "enumerate":
            conds[key] = path[1]
        elif path[-1] == "typical":
            conds[key] = path[-2]
    return rows, conds


def not_in_cace(spec, block, template=None):
    """{row id: reason} of the template's documented exceptions, checked: each names
    a spec row of the block that has a limit and is held by no CACE result, with a reason."""
    template = cace_sheet.template(block) if template is None else template
    src = cace_sheet.template_path(block)
    exempt = template.get(EXCEPTIONS) or {}
    assert isinstance(exempt, dict), f"{src}: {EXCEPTIONS} must map spec row ids to reasons"
    rows = {r.id: r for r in spec.rows(block)}
    held_rows = {row for _, key in cace_sheet.references(template)
                 for row, _, field in [key.partition(".")] if field in LIMIT}
    for row_id, reason in exempt.items():
        assert row_id in rows, f"{src}: {EXCEPTIONS} names '{row_id}', not a spec row of block {block}"
        assert isinstance(reason, str) and reason.strip(), f"{src}: {EXCEPTIONS}.{row_id} gives no reason"
        assert rows[row_id].min is not None or rows[row_id].max is not None, \
            f"{src}: {EXCEPTIONS} names '{row_id}', a row without limits (nothing to excuse)"
        assert row_id not in held_rows, f"{src}: {EXCEPTIONS} names '{row_id}', which a CACE result holds"
    return exempt


def test_sheets_follow_spec(spec, block):
    template = cace_sheet.template(block)
    rows, conds = held(block)
    exempt = not_in_cace(spec, block, template)
    for form in ("short", "full"):
        p = cace_sheet.path(block, form)
        assert p.exists(), f"{p} missing: run `make cases`"
        written = yaml.safe_load(p.read_text())
        assert written == cace_sheet.sheet(spec, form, block), f"{p} is stale: run `make cases`"
        # every limit of every spec row of the block, at a limit of the same kind
        for row in spec.rows(block):
            for field in ("min", "max"):
                lim = getattr(row, field)
                if lim is None or row.id in exempt:
                    continue
                assert row.id in rows and field in rows[row.id]["limits"], \
                    f"{p}: spec row {row.id} {field} {lim} is held by no CACE result (nor named in {EXCEPTIONS})"
                path = rows[row.id]["limits"][field]
                assert path[4] == LIMIT[field], f"{p}: spec:{row.id}.{field} sits at {'.'.join(path)}"
                assert _at(written, path) == lim, f"{p}: {'.'.join(path)} = {_at(written, path)}, spec {row.id}.{field} = {lim}"
            if row.id in rows:
                res = written["parameters"][rows[row.id]["param"]]["spec"][rows[row.id]["result"]]
                assert _unit(res.get("unit")) == _unit(row.unit), \
                    f"{p}: {rows[row.id]['result']} in {res.get('unit')}, spec row {row.id} in {row.unit}"
        # no simulated result carries a limit of its own
        for name in cace_sheet.simulated(written):
            for rname, res in written["parameters"][name]["spec"].items():
                for entry in ("minimum", "maximum"):
                    if entry in res:
                        path = ("parameters", name, "spec", rname, entry, "value")
                        assert any(h["limits"].get(f) == path for h in rows.values() for f in LIMIT), \
                            f"{p}: {'.'.join(path)} = {res[entry]['value']} is not taken from spec/spec.yaml"
        # the corner lists and Monte Carlo settings are the spec's
        corners = spec.corners(form)
        dc = written["default_conditions"]
        for key, want in (("corners.mos", {c.mos for c in corners}), ("corners.vdd", {c.vdd for c in corners}),
                          ("corners.cap", {c.cap for c in corners})):
            assert key in conds, f"{cace_sheet.template_path(block)}: no condition enumerates spec:{key}"
            got = dc[conds[key]]["enumerate"]
            assert len(got) == len(set(got)) and set(got) == want, f"{p}: {conds[key]} {got}, spec {sorted(want)}"
        assert {c.res for c in corners} == set(dc[conds["corners.cap"]]["enumerate"])
        mc = {n: c for prm in written["parameters"].values() for n, c in (prm.get("conditions") or {}).items()}
        # a block with a Monte Carlo runs it in CACE with the spec's runs and seed
        for key, want in (("mc_runs", spec.mc_runs[form]), ("mc_seed", spec.mc_seed)) if blocks.load(block).has_mc else ():
            assert key in conds, f"{cace_sheet.template_path(block)}: no condition refers to spec:{key}"
            assert mc[conds[key]]["typical"] == want, f"{p}: {conds[key]} {mc[conds[key]]['typical']}, spec {want}"
    # the corner conditions are the ones that pick the kit's corner libraries
    tdir = cace_sheet.cace_dir(block) / template["paths"].get("root", ".") / template["paths"]["templates"]
    for name in cace_sheet.simulated(template):
        sch = tdir / template["parameters"][name]["tool"]["ngspice"]["template"]
        text = sch.read_text()
        for lib, key in (("mos", "corners.mos"), ("res", "corners.cap"), ("cap", "corners.cap")):
            used = set(re.findall(lib + r"_CACE\\\{(\w+)\\\}", text))
            assert used == {conds[key]}, f"{sch}: {lib} corner library picked by {used}, spec:{key} is {conds[key]}"


def test_bench_conditions_are_the_plain_decks(block):
    """Sensor, load and bias of the CACE benches are those of the plain decks
    (pavo/sensor.py Sensor(), blocks/<block>/block.yaml); the figure comparison
    below would miss a small difference in these."""
    dc = cace_sheet.template(block)["default_conditions"]
    b, s = blocks.load(block), Sensor()
    want = {"vcm": b.vcm, "cload": b.cload}
    # the sensor's values wherever a plain bench drives the block through the sensor
    # model (offset_loop has no such bench: its inputs are driven directly)
    if any("mems_sensor" in b.front(bench) for bench in b.benches):
        want.update(c0=s.c0, dc=s.dc, cp=s.cp, vm=s.vm)
    for name, value in want.items():
        # every one is a condition: a testbench that hard-codes a value instead is not held here
        assert name in dc, f"{cace_sheet.template_path(block)}: no default condition '{name}' (plain decks: {value})"
        got = float(spice_unit_convert((dc[name].get("unit", ""), str(dc[name]["typical"]))))
        assert got == pytest.approx(value, rel=1e-9, abs=0), f"CACE condition {name} = {got}, plain decks {value}"


def test_unknown_reference_is_an_error(spec, block, tmp_path, monkeypatch):
    d = cace_sheet.template(block)
    first = next(iter(d["parameters"]))
    d["parameters"][first]["spec"]["bogus"] = {"maximum": {"value": "spec:no_such_row.max"}}
    (tmp_path / cace_sheet.TEMPLATE).write_text(yaml.safe_dump(d, allow_unicode=True))
    monkeypatch.setattr(cace_sheet, "cace_dir", lambda b: tmp_path)
    with pytest.raises(cace_sheet.SheetError, match=r"datasheet\.in\.yaml.*no_such_row\.max"):
        cace_sheet.sheet(spec, "short", block)


@pytest.mark.parametrize("bad, match", [
    ({"no_such_row": "a reason"}, "not a spec row"),
    ("cm_pm", "map spec row ids"),
    (None, "gives no reason"),
    ("held", "which a CACE result holds"),
    ("unlimited", "a row without limits"),
])
def test_exceptions_are_checked(spec, block, bad, match):
    """The exception list cannot excuse a row that is not the block's, one without
    a reason, or one CACE holds (so a held row cannot silently lose its limit)."""
    d = cace_sheet.template(block)
    rows, _ = held(block)
    some_row = next(iter(rows))
    if bad is None:
        bad = {some_row: "  "}
    elif bad == "held":
        bad = {some_row: "a reason"}
    elif bad == "unlimited":
        free = [r.id for r in spec.rows(block) if r.min is None and r.max is None]
        assert free, f"block {block} has no spec row without limits (every block reports its area)"
        bad = {free[0]: "a reason"}
    d[EXCEPTIONS] = bad
    with pytest.raises(AssertionError, match=match):
        not_in_cace(spec, block, d)


@pytest.fixture(scope="module")
def cace_short(spec, block):
    """CACE's short form on the schematic, once per block; a Fail is an error. A block with
    no CACE template yet is a listed miss here too (this module-scoped fixture is set up
    before the function-scoped check of _cace_bench_built)."""
    why = cace_sheet.cace_dir(block) / "README.md"
    if not cace_sheet.template_path(block).exists() and why.exists():
        pytest.xfail(f"block {block} has no CACE bench yet: {why.read_text().strip().splitlines()[0]}")
    return cace_sheet.run(spec, block, "short")


def cace_figures(spec, block, runs):
    """{corner name: {row id: (CACE value in the datasheet unit, result name)}} at CACE's
    conditions, over the run folders of one run ({sheet label: folder}: one per CI corner in
    the short form). CACE leaves a condition that holds one value out of its CSV: a corner
    sheet's rows are then that sheet's corner."""
    d = cace_sheet.sheet(spec, "short", block)
    rows, conds = held(block)
    out = {}
    for label, run_dir in runs.items():
        for row_id, h in rows.items():
            unit = d["parameters"][h["param"]]["spec"][h["result"]].get("unit", "")
            for r in cace_sheet.results(run_dir, h["param"]):
                keys = [conds[k] for k in ("corners.mos", "corners.vdd", "corners.cap")]
                name = (Corner(r[keys[0]], float(r[keys[1]]), r[keys[2]]).name if all(k in r for k in keys)
                        else label)
                assert row_id not in out.get(name, {}), f"{name}: two CACE runs gave {row_id}"
                out.setdefault(name, {})[row_id] = (spice_unit_unconvert((unit, float(r[h["result"]]))), h["result"])
    return out


def test_short_run_is_the_plain_decks_corners(spec, block):
    """The short form's CACE run is one sheet per CI corner: the committed sheet with its
    corner lists narrowed to that corner (the paired corners of the plain decks, 3 condition
    sets instead of CACE's product of 27), and every path under the build folder."""
    from pavo import BUILD
    sheets = cace_sheet.run_sheets(spec, block, "short")
    corners = spec.corners("short")
    assert [label for label, _ in sheets] == [c.name for c in corners]
    committed = yaml.safe_load(cace_sheet.path(block, "short").read_text())
    _, conds = held(block)
    for (label, p), corner in zip(sheets, corners):
        d = yaml.safe_load(p.read_text())
        assert p.is_relative_to(BUILD)
        for key, attr in (("corners.mos", "mos"), ("corners.vdd", "vdd"), ("corners.cap", "cap")):
            assert d["default_conditions"][conds[key]]["enumerate"] == [getattr(corner, attr)], (label, key)
        for key in ("netlist", "runs", "layout"):
            assert Path(d["paths"][key]).is_relative_to(BUILD), (key, d["paths"][key])
        # each sheet of a run has its own netlist and run folders: they run side by side
        assert Path(d["paths"]["netlist"]).name == Path(d["paths"]["runs"]).name == label
        # nothing else differs from the committed sheet
        for key in ("parameters", "pins", "name"):
            assert d[key] == committed[key], key
        rest = {k: v for k, v in d["default_conditions"].items() if k not in conds.values()}
        assert rest == {k: v for k, v in committed["default_conditions"].items() if k not in conds.values()}
    # the full form runs the committed full sheet's whole product
    full = cace_sheet.run_sheets(spec, block, "full")
    assert len(full) == 1 and yaml.safe_load(full[0][1].read_text())["default_conditions"] == \
        yaml.safe_load(cace_sheet.path(block, "full").read_text())["default_conditions"]


def test_cace_agrees_with_plain_ngspice(spec, block, cace_short, sch_results):
    assert "Pass" in cace_short
    got = cace_figures(spec, block, cace_short.runs)
    assert list(cace_short.runs) == [c.name for c in spec.corners("short")]
    rows = {r.id: r for r in spec.rows(block)}
    held_rows = [rows[i] for i in held(block)[0]]
    lines = ["| corner | row | CACE result | CACE | plain ngspice (figure) | rel. diff |", "|---|---|---|---:|---:|---:|"]
    bad = []
    for corner in spec.corners("short"):
        assert corner.name in got, f"CACE ran no condition set at {corner.name} (its sets: {sorted(got)})"
        for row in held_rows:
            plain = sch_results[corner.name].get(row.figure)
            assert plain is not None, f"plain ngspice gave no {row.figure} at {corner.name}"
            value, result = got[corner.name][row.id]
            rel = abs(value - plain) / abs(plain)
            lines.append(f"| {corner.name} | {row.id} | {result} | {value:.6g} {row.unit} | {plain:.6g} ({row.figure}) | {rel:.2%} |")
            if rel > TOL:
                bad.append(lines[-1])
    report = "\n".join(lines)
    print("\n" + report)
    (cace_sheet.runs_dir(block) / "plain_ngspice_compare.md").write_text(report + "\n")
    assert not bad, f"CACE and plain ngspice differ by more than {TOL:.0%}:\n" + "\n".join(bad)
