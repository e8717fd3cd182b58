"""The brief's ledger (spec/ledger.yaml, pavo/ledger.py): the committed ledger loads
and names tests that exist; for every item, a context where all its evidence holds
makes it built, and taking away each piece of evidence in turn (a file, a pattern's
text, a row's lines, a block, a test's pass) makes it `not built` with a reason naming
the first evidence that fails; bad ledger files are bad input; the conftest hooks
record the run's outcomes even when tests fail."""
import json
import os
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from pavo import CASES, ROOT, ledger, spec as specmod
from pavo.check import Line

ITEMS = ledger.load()
BAD = CASES / "ledger"

# Tests the ledger names that are not written yet: each is evidence a future change adds.
# When one lands, remove it here (test_pending_tests_are_still_pending fails until then).
PENDING = set()

# A text each pattern of the committed ledger matches (a new pattern needs one here):
# the built context writes them into its files.
EXAMPLES = {
    r"^\s+c0: float = 20e-15\b": "    c0: float = 20e-15      # sense capacitor",
    r"^Ca VM SP \{s\.c0 \+ s\.dc": "Ca VM SP {s.c0 + s.dc:.6g}",
    r"^Cps SP 0 \{s\.cp": "Cps SP 0 {s.cp:.6g}",
    r"return 2 \* s\.dc \* s\.vm / \(2 \* s\.c0 \+ s\.cp \+ cg\)":
        "    return 2 * s.dc * s.vm / (2 * s.c0 + s.cp + cg)",
    r"\(2\.0 / 3\.0 \* l \+ 2 \* lov\) \* w \* cox": "    return (2.0 / 3.0 * l + 2 * lov) * w * cox",
    r"\bThe table is\s+(confirmed|revised)\b": "The table is revised: the stage row moves to 45.",
    r"^\s*subcells: \[.*\bvga\b": "  subcells: [vga]",
    r"^\s*subcells: \[.*\batten\b": "  subcells: [atten]",
    r"\bfront_a\b": "| front_a | 0.050 mm2 |",
    r"\bfront_b\b": "| front_b | 0.061 mm2 |",
    r"(?i)\bchosen\b": "Chosen: the one with the least silicon.",
    r"(?i)^\W*chosen\W+front_a\b": "**Chosen: front_a**",
    r"^# caught by: rows( (noise|bandwidth|bw)\w*)+\s*$": "# caught by: rows noise_chopped bw_unchopped",
    r"^# caught by: rows( offset\w*)+\s*$": "# caught by: rows offset_mc40",
    r"^# caught by: lvs\s*$": "# caught by: lvs",
    r"^# caught by: drc( \S+)* MIM\.b\b": "# caught by: drc MIM.b",
    r"^\s*module front_a\b": "module front_a(inp, inn, outp, outn);",
    r"^make test$": "make test",
    r"^make unmet$": "make unmet",
    r"`make test` on a clean clone held to 2 cores[^:]*: [1-5]?\d min\b":
        "`make test` on a clean clone held to 2 cores (`taskset -c 0,1`): 22 min 12 s",
    r'^dependencies = \[.*"numpy".*"scipy".*"pandas".*"matplotlib"':
        'dependencies = ["pyyaml", "numpy", "scipy", "pandas", "matplotlib"]',
    r'^dev = \[.*"pytest"': 'dev = ["pytest"]',
    r"^\s*(import pandas|from pandas import)": "import pandas as pd",
    r"^- Every Python package the brief names \(.*\) is served by PyPI":
        "- Every Python package the brief names (numpy, scipy, pandas, matplotlib, pytest, cace) is served by PyPI.",
    r'^requires-python = ">=3\.': 'requires-python = ">=3.11"',
}


def line(block, row, corner="tt_3v3_typ", kind="binding", value=1.0, ok=True):
    return Line(block=block, row=row, corner=corner, view="sch", limit="", brief="", value=value,
                unit="", margin=None, ok=ok, kind=kind)


def matches(node, test):
    return node == test or node.startswith(test + "[") or node.startswith(test + "::")


# ---------------------------------------------------------------- the committed ledger

def test_committed_ledger_loads():
    assert len(ITEMS) >= 60
    assert all(item.evidence and item.brief.strip() for item in ITEMS)
    assert len({item.id for item in ITEMS}) == len(ITEMS)


def test_every_system_row_has_an_item():
    spec = specmod.load()
    named = {v for item in ITEMS for kind, v in item.evidence if kind == "row"}
    assert {f"system.{r.id}" for r in spec.system} <= named


def test_rows_of_known_blocks_exist():
    """A row of the spec's system table or of a block the spec holds must be one of its
    rows (a typo would stay 'no line' for ever); a block not in the spec yet is future."""
    spec = specmod.load()
    for item in ITEMS:
        for kind, v in item.evidence:
            if kind != "row":
                continue
            block, row = v.split(".")
            rows = spec.system if block == "system" else spec.blocks.get(block)
            if rows is not None:
                assert row in {r.id for r in rows}, f"{item.id}: {v} is no row of spec/spec.yaml"


def test_named_tests_exist():
    """Every test the ledger names is a written test function of an existing file,
    except those PENDING (named here, to be written)."""
    for item in ITEMS:
        for kind, v in item.evidence:
            if kind != "test":
                continue
            file, _, rest = v.partition("::")
            func = rest.split("[")[0].split("::")[0]
            if f"{file}::{func}" in PENDING:
                continue
            path = ROOT / file
            assert path.is_file(), f"{item.id}: {file} does not exist"
            if func:
                assert re.search(rf"^[ \t]*def {re.escape(func)}\(", path.read_text(), re.M), \
                    f"{item.id}: no def {func} in {file}"


def test_pending_tests_are_still_pending():
    named = {v.split("[")[0] for item in ITEMS for kind, v in item.evidence if kind == "test"}
    for node in PENDING:
        assert node in named, f"{node}: the ledger no longer names it, drop it from PENDING"
        file, func = node.split("::")
        path = ROOT / file
        assert not (path.is_file() and re.search(rf"^[ \t]*def {func}\(", path.read_text(), re.M)), \
            f"{node} is written now: drop it from PENDING"


def test_every_pattern_has_an_example():
    regexes = {v["regex"] for item in ITEMS for kind, v in item.evidence if kind == "pattern"}
    assert regexes <= set(EXAMPLES), f"add an example to EXAMPLES for {sorted(regexes - set(EXAMPLES))}"
    for rx, text in EXAMPLES.items():
        assert re.search(rx, text, re.M), rx


# ---------------------------------------------------------------- the mechanism, per item

def built_context(item, tmp_path):
    """(root, lines, outcomes) in which every piece of the item's evidence holds."""
    root = tmp_path / "c0" / "repo"        # files named from the repo root may climb out of it (../shared)
    root.mkdir(parents=True)
    texts, lines, runs = {}, [], {}
    for kind, v in item.evidence:
        if kind == "file":
            texts.setdefault(v, [])
        elif kind == "pattern":
            texts.setdefault(v["file"], []).append(EXAMPLES[v["regex"]])
        elif kind == "row":
            block, row = v.split(".")
            lines += [line(block, row, c) for c in ("tt_3v3_typ", "ss_3v0_wcs")]
        elif kind == "block":
            (root / "blocks" / v).mkdir(parents=True, exist_ok=True)
            (root / "blocks" / v / "block.yaml").write_text("pins: [VDD, VSS]\n")
            lines.append(line(v, "drc", "-", kind="signoff", value=0.0))
        elif kind == "test":
            runs[v] = "passed"
            if "[" not in v:
                runs[v + "[p1]"] = "passed"
    for f, parts in texts.items():
        write(root, f, "\n".join(parts) + "\n" if parts else "built\n")
    return root, lines, runs


def write(root, f, text):
    p = root / f
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def breakages(item, root, lines, runs):
    """Every way to take one piece of evidence away: (what, index of the evidence taken,
    the context after it, {indices of the item's evidence it breaks}, the why expected)."""
    ev = item.evidence
    for j, (kind, v) in enumerate(ev):
        if kind == "row":
            block, row = v.split(".")
            mine = lambda l: l.block == block and l.row == row  # noqa: E731
            rows_and_block = {k for k, (kk, w) in enumerate(ev) if (kk, w) in (("row", v), ("block", block))}
            yield ("lines dropped", j, root, [l for l in lines if not mine(l)], runs, {j}, "no line")
            failing = [replace(l, ok=False) if mine(l) and l.corner == "ss_3v0_wcs" else l for l in lines]
            yield ("one line failing", j, root, failing, runs, rows_and_block, "fails at 1 of 2 lines")
            unmeasured = [replace(l, value=None, ok=False) if mine(l) and l.corner == "tt_3v3_typ" else l
                          for l in lines]
            yield ("one line unmeasured", j, root, unmeasured, runs, rows_and_block, "not measured at 1 of 2 lines")
        elif kind == "block":
            of_block = {k for k, (kk, w) in enumerate(ev) if (kk, w) == ("block", v)
                        or (kk == "row" and w.split(".")[0] == v)}
            yield ("no block.yaml", j, moved(root, f"blocks/{v}/block.yaml", None), lines, runs, {j}, "no block")
            failing = [replace(l, ok=False) if (l.block, l.row) == (v, "drc") else l for l in lines]
            yield ("a gated line failing", j, root, failing, runs,
                   {j} | {k for k, (kk, w) in enumerate(ev) if (kk, w) == ("row", f"{v}.drc")}, "fails at 1 of")
            yield ("no line", j, root, [l for l in lines if l.block != v], runs, of_block, "no line")
        elif kind == "test":
            hit = lambda r: {k for k, (kk, w) in enumerate(ev)  # noqa: E731
                             if kk == "test" and any(matches(n, w) and r.get(n) != "passed" for n in runs)
                             or kk == "test" and not any(matches(n, w) for n in r)}
            for outcome in ("failed", "skipped"):
                r = dict(runs, **{v: outcome})
                yield (f"test {outcome}", j, root, lines, r, hit(r), f"{outcome}: {v}")
            r = {n: o for n, o in runs.items() if not matches(n, v)}
            yield ("test absent", j, root, lines, r, hit(r), "not run")
        else:
            f = v["file"] if kind == "pattern" else v
            same = {k for k, (kk, w) in enumerate(ev) if kk in ("file", "pattern")
                    and (w["file"] if kk == "pattern" else w) == f}
            yield ("file deleted", j, moved(root, f, None), lines, runs, same, "missing file")
            if kind == "pattern":
                others = [EXAMPLES[w["regex"]] for k, (kk, w) in enumerate(ev)
                          if kk == "pattern" and w["file"] == f and k != j]
                text = "\n".join(others) + "\nnothing of the kind\n"
                gone = {k for k in same if ev[k][0] == "pattern"
                        and not re.search(ev[k][1]["regex"], text, re.M)}
                yield ("pattern's text dropped", j, moved(root, f, text), lines, runs, gone, "no match")


def moved(root, f, text):
    """A copy of root's context (its parent folder) with file f deleted (text None) or rewritten."""
    import shutil
    new = root.parent.parent / f"c{next(_COUNTER) + 1}"
    shutil.copytree(root.parent, new)
    p = new / root.name / f
    if text is None:
        p.unlink()
    else:
        p.write_text(text)
    return new / root.name


_COUNTER = iter(range(10 ** 9))


@pytest.mark.parametrize("item", ITEMS, ids=[i.id for i in ITEMS])
def test_each_piece_of_evidence_is_needed(item, tmp_path):
    root, lines, runs = built_context(item, tmp_path)
    assert ledger.not_built([item], lines, runs, root) == [], "built context"
    n = 0
    for what, j, r_root, r_lines, r_runs, broken, why in breakages(item, root, lines, runs):
        assert j in broken, (what, item.evidence[j])
        first = min(broken)
        got = ledger.not_built([item], r_lines, r_runs, r_root)
        assert len(got) == 1 and got[0][0] == item.id, (what, item.evidence[j], got)
        head = ledger.label(*item.evidence[first]) + ": "
        assert got[0][1].startswith(head), (what, item.evidence[j], got[0][1], head)
        if first == j:
            assert why in got[0][1], (what, got[0][1], why)
        n += 1
    assert n >= len(item.evidence)


# ---------------------------------------------------------------- the mechanism, in detail

def test_stretch_and_report_rows_need_only_be_measured(tmp_path):
    item = ledger.Item("x", "b", (("row", "dda.psrr_1k"),))
    for kind in ("stretch", "report"):
        assert ledger.not_built([item], [line("dda", "psrr_1k", kind=kind, ok=False)], {}, tmp_path) == []
        got = ledger.not_built([item], [line("dda", "psrr_1k", kind=kind, value=None, ok=False)], {}, tmp_path)
        assert got and "not measured" in got[0][1]
        nan = ledger.not_built([item], [line("dda", "psrr_1k", kind=kind, value=float("nan"), ok=False)], {}, tmp_path)
        assert nan and "not measured" in nan[0][1]
    got = ledger.not_built([item], [line("dda", "psrr_1k", kind="binding", ok=False)], {}, tmp_path)
    assert got == [("x", "row: dda.psrr_1k: fails at 1 of 1 lines (first: psrr_1k@tt_3v3_typ/sch)")]


def test_block_counts_gated_lines_only(tmp_path):
    (tmp_path / "blocks" / "vga").mkdir(parents=True)
    (tmp_path / "blocks" / "vga" / "block.yaml").write_text("pins: [VDD]\n")
    item = ledger.Item("x", "b", (("block", "vga"),))
    stretch_only = [line("vga", "psrr", kind="stretch", ok=False)]
    assert ledger.not_built([item], stretch_only, {}, tmp_path) == [("x", "block: vga: no line")]
    assert ledger.not_built([item], stretch_only + [line("vga", "gain")], {}, tmp_path) == []
    unmeasured = [line("vga", "gain"), line("vga", "lvs", "-", kind="signoff", value=None, ok=False)]
    assert ledger.not_built([item], unmeasured, {}, tmp_path) == [
        ("x", "block: vga: not measured at 1 of 2 lines (first: lvs@-/sch)")]


def test_reason_names_the_first_failing_evidence(tmp_path):
    item = ledger.Item("x", "b", (("file", "docs/comparison.md"), ("row", "system.noise_1mhz"),
                                  ("test", "tests/test_a.py::test_b")))
    assert ledger.not_built([item], [], {}, tmp_path) == [("x", "file: docs/comparison.md: missing file")]
    write(tmp_path, "docs/comparison.md", "x\n")
    assert ledger.not_built([item], [], {}, tmp_path) == [("x", "row: system.noise_1mhz: no line")]
    lines = [line("system", "noise_1mhz", "-")]
    assert ledger.not_built([item], lines, {}, tmp_path) == [("x", "test: tests/test_a.py::test_b: not run")]
    assert ledger.not_built([item], lines, {"tests/test_a.py::test_b[q]": "passed"}, tmp_path) == []


def test_test_evidence_matches_params_and_files_not_longer_names(tmp_path):
    item = ledger.Item("x", "b", (("test", "tests/t.py::test_a"),))
    assert ledger.not_built([item], [], {"tests/t.py::test_ab": "passed"}, tmp_path)
    assert not ledger.not_built([item], [], {"tests/t.py::test_a": "passed"}, tmp_path)
    runs = {"tests/t.py::test_a[x]": "passed", "tests/t.py::test_a[y]": "failed"}
    assert ledger.not_built([item], [], runs, tmp_path) == [
        ("x", "test: tests/t.py::test_a: failed: tests/t.py::test_a[y]")]
    whole = ledger.Item("y", "b", (("test", "tests/t.py"),))
    assert not ledger.not_built([whole], [], {"tests/t.py::test_a": "passed"}, tmp_path)
    assert ledger.not_built([whole], [], {"tests/t.py::test_a": "passed", "tests/t.py::test_c": "skipped"}, tmp_path)


def test_not_built_changes_none_of_its_inputs(tmp_path):
    item = ITEMS[0]
    root, lines, runs = built_context(item, tmp_path)
    before = (list(lines), dict(runs))
    ledger.not_built(ITEMS, lines, runs, root)
    assert (lines, runs) == before


def test_empty_context_leaves_every_item_with_a_row_block_or_test_not_built(tmp_path):
    got = dict(ledger.not_built(ITEMS, [], {}, ROOT))
    needs_run = {i.id for i in ITEMS if any(k in ("row", "block", "test") for k, _ in i.evidence)}
    assert needs_run <= set(got)
    print(f"\n{len(got)} of {len(ITEMS)} items not built with no lines and no test run:")
    for iid, why in got.items():
        print(f"  {iid:<24} {why}")


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("case,item,field", [
    ("bad_unknown_key.yaml", "sensor_model", "evidnce"),
    ("bad_unknown_kind.yaml", "sys_gain_40db", "evidence[1]"),
    ("bad_duplicate_id.yaml", "a_cmfb", "id"),
    ("bad_empty_evidence.yaml", "memories", "evidence"),
    ("bad_pattern_regex.yaml", "ci_60min", "evidence[0]"),
])
def test_bad_ledger_names_file_item_and_field(case, item, field):
    with pytest.raises(specmod.SpecError) as e:
        ledger.load(BAD / case)
    msg = str(e.value)
    assert case in msg and f"item {item}:" in msg and f"field '{field}'" in msg, msg
    assert len(msg.splitlines()) == 1


def test_outcomes_file(tmp_path):
    path = tmp_path / "pytest_outcomes.json"
    assert ledger.outcomes(path) == {}
    path.write_text(json.dumps({"tests/t.py::test_a": "passed", "tests/t.py::test_b": "failed"}))
    assert ledger.outcomes(path) == {"tests/t.py::test_a": "passed", "tests/t.py::test_b": "failed"}
    for bad in ('{"tests/t.py::test_a": "ok"}', "[]", '{"tests/t.py::test_a": "pass', ""):
        path.write_text(bad)
        with pytest.raises(specmod.SpecError, match="pytest_outcomes.json"):
            ledger.outcomes(path)


# ---------------------------------------------------------------- the conftest hooks

DEMO = '''
import pytest

@pytest.fixture
def broken():
    raise RuntimeError("setup fails")

def test_pass():
    pass

def test_fail():
    assert False

@pytest.mark.parametrize("x", [1, 2])
def test_param(x):
    assert x == 1

def test_skip():
    pytest.skip("no tool")

def test_setup_error(broken):
    pass

@pytest.mark.xfail(reason="known")
def test_xfail():
    assert False
'''


def test_hooks_record_every_outcome_even_when_tests_fail(tmp_path):
    """tests/conftest.py's hooks on a run with passes, failures, a setup error and skips:
    the file is written, with the last run's outcomes only."""
    (tmp_path / "test_demo.py").write_text(DEMO)
    (tmp_path / "conftest.py").write_text(
        "import importlib.util\n"
        f"s = importlib.util.spec_from_file_location('pavo_conftest', {str(ROOT / 'tests' / 'conftest.py')!r})\n"
        "m = importlib.util.module_from_spec(s)\ns.loader.exec_module(m)\n"
        "pytest_runtest_logreport, pytest_sessionfinish = m.pytest_runtest_logreport, m.pytest_sessionfinish\n")
    build = tmp_path / "build"
    out = build / "pytest_outcomes.json"
    build.mkdir()
    out.write_text(json.dumps({"old::test": "passed"}))
    env = {**os.environ, "PAVO_BUILD": str(build)}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(tmp_path),
                        "test_demo.py"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert ledger.outcomes(out) == {
        "test_demo.py::test_pass": "passed", "test_demo.py::test_fail": "failed",
        "test_demo.py::test_param[1]": "passed", "test_demo.py::test_param[2]": "failed",
        "test_demo.py::test_skip": "skipped", "test_demo.py::test_setup_error": "failed",
        "test_demo.py::test_xfail": "skipped"}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(tmp_path),
                        "test_demo.py::test_pass"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert p.returncode == 0 and ledger.outcomes(out) == {"test_demo.py::test_pass": "passed"}
