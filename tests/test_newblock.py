"""A block of a new kind goes through every step that applies, and adding it edits no
shared module: tests/cases/newblock/blocks/tgate is one CMOS transmission gate (no
resistor, no Monte Carlo, a single-ended output, a transient read edge by edge by the
shared edge kind), with its schematic, layout script, bench front ends and own
measurements, CACE template and sheets, and its spec rows beside it
(tests/cases/newblock/spec_rows.yaml). The flow finds it through PAVO_BLOCKS and a spec
made of the project's own with those rows as its only block (PAVO_SPEC); every run
writes under the test's own build folder (PAVO_BUILD)."""
import json
import os
import subprocess
import sys

import pytest
import yaml

from pavo import ROOT

pytestmark = pytest.mark.signoff

CASE = ROOT / "tests" / "cases" / "newblock"
BLOCKS = CASE / "blocks"
NAME = "tgate"


def spec_with_rows(folder):
    """spec/spec.yaml with the new block's rows as its only block: no block holds a
    cross-check, so no tolerance either."""
    raw = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    raw["blocks"] = yaml.safe_load((CASE / "spec_rows.yaml").read_text())
    raw["checks"] = {}
    out = folder / "spec.yaml"
    out.write_text(yaml.safe_dump(raw, sort_keys=False))
    return out


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    """`python -m pavo study --block tgate` (sizing, sim, layout, drc, lvs, pex, postsim,
    datasheet, check) on the new block; returns (run, build folder, env)."""
    folder = tmp_path_factory.mktemp("newblock")
    env = dict(os.environ, PDK="ihp-sg13g2", PAVO_BLOCKS=str(BLOCKS), PAVO_SPEC=str(spec_with_rows(folder)),
               PAVO_BUILD=str(folder / "build"))
    p = subprocess.run([sys.executable, "-m", "pavo", "study", "--block", NAME], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    return p, folder / "build", env


def test_no_shared_module_names_it():
    """Nothing outside its folder knows the block: not the package, not the shared tests."""
    shared = list((ROOT / "pavo").glob("*.py")) + [ROOT / "tests" / "conftest.py", ROOT / "Makefile"]
    assert [p for p in shared if NAME in p.read_text()] == []
    assert not (ROOT / "blocks" / NAME).exists()


def code_words(path):
    """The names and the string constants of a module's code: comments and docstrings left
    out (they may cite a measurement made on a block, the reason of a setting)."""
    import ast
    tree = ast.parse(path.read_text())
    docs = {id(n.body[0].value) for n in ast.walk(tree)
            if isinstance(n, (ast.Module, ast.FunctionDef, ast.ClassDef)) and n.body
            and isinstance(n.body[0], ast.Expr) and isinstance(n.body[0].value, ast.Constant)}
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.Name):
            out.add(n.id)
        elif isinstance(n, ast.Attribute):
            out.add(n.attr)
        elif isinstance(n, ast.Constant) and isinstance(n.value, str) and id(n) not in docs:
            out |= set(__import__("re").findall(r"\w+", n.value))
    return out


def test_shared_code_names_no_block(tmp_path):
    """No name or string of the package's code is a block's name: what is specific to a
    block lives in its folder (a planted one is found)."""
    from pavo import blocks
    names = set(blocks.names()) | {NAME}
    for path in sorted((ROOT / "pavo").glob("*.py")):
        assert not names & code_words(path), (path.name, names & code_words(path))
    planted = tmp_path / "planted_module.py"
    planted.write_text('"""dda_in in a docstring is prose."""\n# dda in a comment too\nx = load("dda_in")\n')
    assert code_words(planted) & names == {"dda_in"}


def test_every_step_passes(flow):
    p, build, _ = flow
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    for step in ("sizing", "sim", "layout", "drc", "lvs", "pex", "postsim", "datasheet", "check"):
        assert f"== {step}" in p.stdout, step


def test_it_was_measured_in_both_views_and_signed_off(flow):
    _, build, _ = flow
    d = build / NAME
    rows = yaml.safe_load((CASE / "spec_rows.yaml").read_text())[NAME]["rows"]
    for view in ("sch", "pex"):
        res = json.loads((d / f"results_{view}.json").read_text())
        assert set(res) == {"tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"}
        for r in rows:
            if r["bench"] != "layout":
                assert all(r["figure"] in figs for figs in res.values()), (view, r["id"])
        # the edge kind read the transient: the bench's 1 MHz clock comes back as 1000 ns
        assert all(abs(figs["period_ns"] - 1000.0) < 1.0 for figs in res.values()), res
        # single-ended: the op bench gives the output's level, not a difference
        assert all("vout" in figs and "vout_diff" not in figs for figs in res.values())
    so = json.loads((d / "signoff.json").read_text())
    assert so["drc_errors"] == 0 and so["lvs_match"] is True
    assert so["resistors_schematic"] == 0 and so["resistors_seen"] == 0
    assert sorted(so["layout_pins"]) == sorted(["VDD", "VSS", "A", "B", "EN", "ENB"])


def test_its_faults_are_caught_and_nothing_is_asked_of_it_that_it_lacks(flow):
    """`make faults` on it (its patches in tests/cases/newblock/faults, PAVO_FAULTS): the
    schematic fault fails the ron row, the layout fault LVS, and both LVS damages every block
    must fail are made for it by the same rule; no kit-resistor fault runs on a block that
    declares no resistor."""
    _, _, env = flow
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "harness.py"), "--block", NAME], cwd=ROOT,
                       env=dict(env, PAVO_FAULTS=str(CASE / "faults")), capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    lines = p.stdout.splitlines()
    for name, what in (("narrow", "rows failed: ron@"), ("short", "LVS deck: netlists do not match"),
                       ("wl_step", "LVS deck: netlists do not match"), ("port_swap", "swapped")):
        assert any(l.startswith(f"{NAME}.{name}: caught: ") and what in l for l in lines), (name, p.stdout)
    assert len(lines) == 4 and not any("_kit" in l or "extb" in l for l in lines), p.stdout


def test_the_gate_holds_it(flow):
    """Its datasheet is written with CACE's summary beside it, and the gate passes every line
    of it; one figure moved past its limit fails the gate."""
    _, build, env = flow
    assert (build / "docs" / f"{NAME}.md").is_file() and (build / "docs" / f"{NAME}_cace.md").is_file()
    run = lambda: subprocess.run([sys.executable, "-m", "pavo", "check", "--block", NAME], cwd=ROOT, env=env,
                                 capture_output=True, text=True)
    p = run()
    assert p.returncode == 0 and "FAIL" not in p.stdout, p.stdout[-3000:]
    path = build / NAME / "results_pex.json"
    res = json.loads(path.read_text())
    ron = next(r for r in yaml.safe_load((CASE / "spec_rows.yaml").read_text())[NAME]["rows"] if r["id"] == "ron")
    res["ss_3v0_wcs"]["ron_ohm"] = ron["max"] * 1.001
    path.write_text(json.dumps(res))
    p = run()
    assert p.returncode == 1 and "tgate.ron@ss_3v0_wcs/pex" in p.stdout, p.stdout[-2000:]
