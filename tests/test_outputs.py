"""Ordinary runs write under build/ only (issue 14): a tracked file changes by
`make cases` (tests/cases, the CACE sheets) or a full-form `make datasheet`
(docs/) alone, so a clean clone stays clean after `make sim`, `make test` or
`make study`. Every test here points the module's build folder at tmp_path and
the committed folders at stand-ins, so that a regression writes into tmp_path
(and fails) instead of into the checkout."""
import json
import re
import runpy
from types import SimpleNamespace

import pytest

from pavo import BUILD, ROOT, benches, blocks, cace_sheet, check, flow, ngspice, report

BLOCK = "dda_in"

# a two-point sweep in ngspice's ascii raw form: enough for the datasheet's CM-loop plot (a
# panel of the shared kinds, pavo.kinds.PLOTS, drawn wherever a run left its waveform)
CMLOOP_RAW = """Title: fake
Variables:
\t0\tfrequency\tfrequency
\t1\ttdb\tnotype
\t2\ttph\tnotype
Values:
 0\t1e4,0
\t10,0
\t-5,0
 1\t1e6,0
\t9,0
\t-40,0
"""


@pytest.fixture
def folders(tmp_path, monkeypatch):
    """(build, committed docs, committed cases) under tmp_path, patched into the modules."""
    build, docs, cases = tmp_path / "build", tmp_path / "docs", tmp_path / "cases"
    for mod in (report, check, ngspice, flow):
        monkeypatch.setattr(mod, "BUILD", build)
    monkeypatch.setattr(report, "DOCS", docs)
    # (a write_cases that falls back on the committed folder lands here)
    monkeypatch.setattr(benches, "CASES", cases)
    return SimpleNamespace(build=build, docs=docs, cases=cases)


def fake_build(spec, build):
    """Figures at the short form's corners, a sign-off record, the layout's picture and
    LEF, the two sizing plots and one ac run: what a study leaves in build/<block>/."""
    d = build / BLOCK
    (d / "layout").mkdir(parents=True)
    (d / "sizing").mkdir()
    res = {c.name: {r.figure: 1.0 for r in spec.rows(BLOCK) if r.bench != "layout"}
           for c in spec.corners("short")}
    (d / "results_sch.json").write_text(json.dumps(res))
    (d / "signoff.json").write_text(json.dumps({"drc_errors": 0, "lvs_match": True, "area_um2": 1000.0}))
    (d / "layout" / f"{BLOCK}_layout.png").write_bytes(b"layout picture")
    (d / "layout" / f"{BLOCK}.lef").write_text("VERSION 5.7 ;\n")
    for name in ("dda_in_sizing.png", "dda_in_sizing_current.png"):
        (d / "sizing" / name).write_bytes(b"sizing plot")
    run = ngspice.run_dir(BLOCK, "cmloop", "tt_3v3_typ", "sch")
    run.mkdir(parents=True)
    (run / "cmloop.raw").write_text(CMLOOP_RAW)


def test_short_datasheet_stays_in_build(spec, folders):
    """The short form's sheet, its plots and the copied picture, LEF and sizing plots go
    to build/docs and the committed docs/ is not touched; every link of the .md resolves
    there. The full form's sheet goes to docs/."""
    fake_build(spec, folders.build)
    md = report.datasheet(BLOCK, spec, "short")
    out = folders.build / "docs"
    assert md == out / f"{BLOCK}.md"
    assert not folders.docs.exists() or not any(folders.docs.iterdir()), \
        f"the short form wrote into the committed docs/: {sorted(folders.docs.iterdir())}"
    links = re.findall(r"\]\(([^)]+)\)", md.read_text())
    for name in (f"{BLOCK}_layout.png", f"{BLOCK}.lef", "dda_in_sizing.png",
                 "dda_in_sizing_current.png", f"{BLOCK}_cmloop.png"):
        assert name in links, f"{md} does not link {name}"
    for name in links:
        assert (out / name).is_file(), f"{md} links {name}, not in {out}"
    assert (out / f"{BLOCK}.lef").read_text() == "VERSION 5.7 ;\n"
    full = report.datasheet(BLOCK, spec, "full")
    assert full == folders.docs / f"{BLOCK}.md" and (folders.docs / f"{BLOCK}_layout.png").is_file()


def test_simulate_writes_its_decks_under_build(spec, folders, monkeypatch):
    """flow.simulate hands ngspice decks under build/cases (tests/cases' layout), each the
    generator's text, and writes no deck into the committed folder."""
    handed = []

    def run_many(jobs):
        handed.extend(jobs)
        return {key: ({"mc": [(0.0, 1e-3), (1e-4, 1.1e-3)]} if key[0] == "mc" else {"idd_ua": 1.0})
                for key, *_ in jobs}
    monkeypatch.setattr(ngspice, "run_many", run_many)
    res = flow.simulate(BLOCK, folders.build / "dut.spice", "sch", "short", spec=spec,
                        benches_run=("op", "ac", "mc"))
    assert set(res) == {c.name for c in spec.corners("short")}
    assert len(handed) == 3 * len(spec.corners("short"))
    runs = spec.mc_runs["short"]
    corners = {c.name: c for c in spec.corners("short")}
    for (bench, cname), deck, _, _ in handed:
        want = (folders.build / "cases" / BLOCK / bench
                / benches.case_path(BLOCK, bench, corners[cname], runs, frames=spec.record_frames["short"]).name)
        assert deck == want, f"deck {deck}, expected {want}"
        assert deck.read_text() == benches.deck(BLOCK, bench, corners[cname], mc_runs=runs, seed=spec.mc_seed)
    assert not folders.cases.exists(), "simulate wrote decks into the committed tests/cases"
    written = sorted((folders.build / "cases").rglob("*.cir"))
    assert len(written) == len(blocks.load(BLOCK).benches) * len(corners)


def test_sizing_plots_go_under_build(tmp_path, monkeypatch):
    """Both sizing studies draw into build/<block>/sizing/ (the datasheet copies from there),
    creating the folder."""
    sizing = runpy.run_path(str(blocks.load("dda_in").dir / "sizing.py"))
    assert sizing["PNG"] == BUILD / "dda_in" / "sizing" / "dda_in_sizing.png"
    assert sizing["PNG_CURRENT"] == BUILD / "dda_in" / "sizing" / "dda_in_sizing_current.png"
    sweep = runpy.run_path(str(blocks.load("offset_loop").dir / "sizing.py"))
    assert sweep["PNG"] == BUILD / "offset_loop" / "sizing" / "offset_loop_sweep.png"
    # the sweep's plot makes its folder: a fresh build has none (run_path hands back a
    # copy of the script's globals; plot() reads its own)
    png = tmp_path / "offset_loop" / "sizing" / "offset_loop_sweep.png"
    monkeypatch.setitem(sweep["plot"].__globals__, "PNG", png)
    rows = [{"c_pf": c, "a_total": 3e3, "a_cap": 2e3, "a_r": 3e3, "gm_ua_v": 0.3 * c, "rs_mohm": 2 / c,
             "i_tail_ua": c} for c in (1.0, 2.0, 4.0)]
    sweep["plot"](rows, rows[1])
    assert png.is_file()


def test_cace_refuses_a_stale_sheet(spec, tmp_path, monkeypatch):
    """A committed CACE sheet that differs from the spec's is an error naming it and
    `make cases`; it is neither rewritten nor run."""
    stale = tmp_path / f"{BLOCK}.yaml"
    monkeypatch.setattr(cace_sheet, "path", lambda block, form: stale)

    def no_run(*a, **k):
        raise AssertionError("CACE ran on a stale sheet")
    monkeypatch.setattr(cace_sheet, "subprocess", SimpleNamespace(run=no_run, Popen=no_run))
    stale.write_text("# an older sheet\n")
    with pytest.raises(cace_sheet.SheetError, match=rf"{re.escape(str(stale))}: stale: run `make cases`"):
        cace_sheet.run(spec, BLOCK, "short")
    assert stale.read_text() == "# an older sheet\n"


def test_study_leaves_the_committed_decks_alone(monkeypatch):
    """`make study` runs no `cases` step (tests/cases and the CACE sheets are `make cases`'s)."""
    from pavo import __main__ as cli
    ran = []
    for name in cli.COMMANDS:
        if name != "study":
            monkeypatch.setitem(cli.COMMANDS, name, lambda a, spec, name=name: ran.append(name))
    cli.cmd_study(None, None)
    assert "cases" not in ran and {"sim", "datasheet"} <= set(ran)


OUTPUTS = re.compile(r"\.(gds|gds2|oas|raw|spef|def|log|ext|sim\.spice|mag\.bak|lvsdb|lyrdb)$", re.I)


def test_no_tracked_outputs():
    """Sources, small views and short reports only: no layout, waveform or extraction
    output is tracked, and no tracked file is over 2 MB."""
    import subprocess
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files
    assert not [f for f in files if OUTPUTS.search(f)]
    assert not [f for f in files if (ROOT / f).is_file() and (ROOT / f).stat().st_size > 2 * 2 ** 20]


def test_runs_leave_the_tree_as_found(tree_at_start):
    """Run last (conftest orders it): every run of this session, the flow, the layout and
    the datasheets' tests included, left the working tree as it found it (`git status`
    and the content of every changed or untracked file)."""
    from conftest import tree_state
    assert tree_state() == tree_at_start


def test_test_inputs_in_cases_or_fixtures():
    """Test inputs the project writes live in tests/cases/, files taken from elsewhere in
    tests/fixtures/: nothing but test code and conftest beside them, and every case under
    tests/cases/ is either a generated deck (tests/cases/<block>/, held to the generator by
    test_benches) or named by a test."""
    import subprocess
    tracked = subprocess.run(["git", "ls-files", "tests"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    # tests/faults/: the planted faults (deliberate test bugs, one patch each, and their
    # README) and the harness's code that applies them to copies
    loose = [f for f in tracked if not f.startswith(("tests/cases/", "tests/fixtures/"))
             and not re.fullmatch(r"tests/(conftest|test_\w+)\.py", f)
             and not re.fullmatch(r"tests/faults/(README\.md|\w+\.py|\w+/\w+\.patch)", f)]
    assert not loose, loose
    code = "".join(p.read_text() for p in (ROOT / "tests").glob("*.py"))
    for f in tracked:
        parts = f.split("/")
        if f.startswith("tests/cases/") and parts[2] not in blocks.names():
            assert parts[-1] in code or parts[2] in code, f"{f}: no test uses it"
