"""CACE 2.13 datasheets of a block, filled from spec/spec.yaml so that the
limits and conditions CACE checks are the ones PAVO holds (one place for limits).

Everything specific to a block lives in its folder: the hand-written template
blocks/<block>/cace/datasheet.in.yaml and the xschem testbenches in
blocks/<block>/cace/templates/. Here a string "spec:<key>" anywhere in the
template is replaced by the spec's value (see REFERENCES), and the result is
written as blocks/<block>/cace/<block>.yaml (short form) and <block>_full.yaml
by `make cases` alone (they are committed); a CACE run refuses a stale one.

CACE enumerates conditions as a product, so the short form's committed sheet, whose
lists are those of the paired CI corners (tt/3.3/typ, ss/3.0/wcs, ff/3.6/bcs), would be
tt/ss/ff x 3.0/3.3/3.6 V x typ/wcs/bcs: 27 sets for 3 corners. A run therefore reads the
committed sheet and runs, per CI corner, a copy of it whose three corner lists hold that
corner's values only (run_sheets): the plain decks' corners and nothing else. The full
form runs the committed full sheet's whole product (45 sets, `make full`). Every run's
sheet is written under build/<block>/cace/ with absolute paths, so that CACE's netlists
and runs follow PAVO_BUILD and never land in the source tree."""
import copy
import csv
import subprocess
import sys
from pathlib import Path

import yaml

from . import BUILD, blocks
from .spec import SpecError

TEMPLATE = "datasheet.in.yaml"
PREFIX = "spec:"
# the keys a template may use besides <row>.min / <row>.max
REFERENCES = ("corners.mos", "corners.vdd", "corners.cap", "corners.res", "mc_runs", "mc_seed")


class SheetError(SpecError):
    """A bad datasheet template or a CACE run that failed: the message names the file."""


def cace_dir(block):
    return blocks.load(block).dir / "cace"


def template_path(block):
    return cace_dir(block) / TEMPLATE


def template(block):
    """The block's hand-written template (a dict, references unresolved)."""
    p = template_path(block)
    if not p.exists():
        raise SheetError(f"{p}: no CACE datasheet template for block '{block}'")
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise SheetError(f"{p}: not valid YAML: {e}")
    if not isinstance(d, dict) or "parameters" not in d:
        raise SheetError(f"{p}: not a CACE datasheet (no 'parameters')")
    return d


def _ordered(values):
    out = []
    for v in values:
        if v not in out:
            out.append(v)
    return out


def values(spec, form, block):
    """{key: value} of every reference the spec resolves for this block and form."""
    corners = spec.corners(form)
    v = {"corners.mos": _ordered(c.mos for c in corners),
         "corners.vdd": sorted(_ordered(float(c.vdd) for c in corners)),
         "corners.cap": _ordered(c.cap for c in corners),
         "corners.res": _ordered(c.res for c in corners),
         "mc_runs": int(spec.mc_runs[form]),
         "mc_seed": int(spec.mc_seed)}
    for row in spec.rows(block):
        for key in ("min", "max"):
            if getattr(row, key) is not None:
                v[f"{row.id}.{key}"] = getattr(row, key)
    return v


def references(d, where=()):
    """[(path tuple, key)] of every "spec:<key>" string in a template dict."""
    out = []
    if isinstance(d, dict):
        for k, x in d.items():
            out += references(x, where + (k,))
    elif isinstance(d, list):
        for i, x in enumerate(d):
            out += references(x, where + (i,))
    elif isinstance(d, str) and d.startswith(PREFIX):
        out.append((where, d[len(PREFIX):]))
    return out


def _fill(d, vals, src, where=()):
    if isinstance(d, dict):
        return {k: _fill(x, vals, src, where + (k,)) for k, x in d.items()}
    if isinstance(d, list):
        return [_fill(x, vals, src, where + (i,)) for i, x in enumerate(d)]
    if isinstance(d, str) and d.startswith(PREFIX):
        key = d[len(PREFIX):]
        if key not in vals:
            row = key.split(".")[0]
            hint = (f"spec row '{row}' of this block has no {key.split('.', 1)[1]} limit"
                    if "." in key and not key.startswith("corners.") and any(k.startswith(row + ".") for k in vals)
                    else f"known: <row>.min|max of the block's spec rows, {', '.join(REFERENCES)}")
            raise SheetError(f"{src}: {'.'.join(map(str, where))}: unknown spec reference '{key}' ({hint})")
        return copy.deepcopy(vals[key])
    return d


def sheet(spec, form, block):
    """The block's CACE datasheet for run form `form` (short|full), as a dict."""
    spec.corners(form)                      # an unknown form is an error here
    return _fill(template(block), values(spec, form, block), template_path(block))


def path(block, form):
    return cace_dir(block) / (f"{block}.yaml" if form == "short" else f"{block}_full.yaml")


def text(spec, block, form):
    """The sheet as committed: sheet() as YAML under a do-not-edit line."""
    return (f"# CACE 2.13 datasheet for {block} ({form} form), written by pavo.cace_sheet from "
            f"{TEMPLATE} and spec/spec.yaml: do not edit.\n"
            + yaml.safe_dump(sheet(spec, form, block), sort_keys=False, allow_unicode=True,
                             default_flow_style=False, width=120))


def write(spec, block):
    """Write both forms' sheets (`make cases` only: they are committed)."""
    out = []
    for form in ("short", "full"):
        p = path(block, form)
        t = text(spec, block, form)
        if not p.exists() or p.read_text() != t:
            p.write_text(t)
        out.append(p)
    return out


def current(spec, block, form):
    """Refuse a committed sheet that the spec or the template has moved past: CACE would
    hold other limits than PAVO's. A run never rewrites it (it is tracked)."""
    p = path(block, form)
    if not p.exists() or p.read_text() != text(spec, block, form):
        raise SheetError(f"{p}: stale: run `make cases` (the sheet differs from {TEMPLATE} "
                         "and spec/spec.yaml) and commit it")


def simulated(d):
    """Names of the parameters a datasheet runs in ngspice (CACE's -p list)."""
    return [n for n, p in d["parameters"].items() if isinstance(p.get("tool"), dict) and "ngspice" in p["tool"]]


def runs_dir(block):
    """Where CACE writes its RUN_* folders: build/<block>/cace/runs."""
    return BUILD / blocks.get(block).name / "cace" / "runs"


# the condition of each corner list, found through the template's spec: references
CORNER_KEYS = {"corners.mos": "mos", "corners.vdd": "vdd", "corners.cap": "cap"}


def run_sheets(spec, block, form):
    """The sheets a CACE run of this form runs, written under build/<block>/cace/sheets:
    [(label, path)]. Each is the committed sheet with absolute paths (root: the block's
    folder; netlist and runs: build/<block>/cace, a folder per sheet; layout:
    build/<block>/layout); for the short form one per CI corner, its corner lists narrowed
    to that corner's values."""
    b = blocks.get(block)
    tmpl = template(b.name)
    committed = yaml.safe_load(path(b.name, form).read_text())
    root = (cace_dir(b.name) / tmpl["paths"].get("root", ".")).resolve()
    committed["paths"] = {**committed["paths"], "root": str(root),
                          "netlist": str(BUILD / b.name / "cace" / "netlist"),
                          "runs": str(runs_dir(b) / form), "layout": str(BUILD / b.name / "layout")}
    for key in ("schematic", "templates"):
        committed["paths"][key] = str(root / committed["paths"][key])
    folder = BUILD / b.name / "cace" / "sheets"
    folder.mkdir(parents=True, exist_ok=True)
    if form == "full":
        out = folder / f"{b.name}_full.yaml"
        out.write_text(yaml.safe_dump(committed, sort_keys=False, allow_unicode=True))
        return [("full", out)]
    conds = {key: cond for where, key in references(tmpl)
             if where[:1] == ("default_conditions",) and where[-1] == "enumerate" and key in CORNER_KEYS
             for cond in [where[1]]}
    missing = [k for k in CORNER_KEYS if k not in conds]
    if missing:
        raise SheetError(f"{template_path(b.name)}: no default condition enumerates "
                         f"{', '.join('spec:' + k for k in missing)}")
    sheets = []
    for corner in spec.corners(form):
        d = copy.deepcopy(committed)
        for key, attr in CORNER_KEYS.items():
            d["default_conditions"][conds[key]]["enumerate"] = [getattr(corner, attr)]
        # a run folder and a netlist folder of its own: the sheets of one run go together,
        # CACE names its RUN_* folders by the second, and each CACE writes the DUT's netlist
        # anew (a shared one was seen rewritten under another's running ngspice: "unknown subckt")
        d["paths"]["runs"] = str(runs_dir(b) / corner.name)
        d["paths"]["netlist"] = str(BUILD / b.name / "cace" / "netlist" / corner.name)
        out = folder / f"{b.name}_{corner.name}.yaml"
        out.write_text(yaml.safe_dump(d, sort_keys=False, allow_unicode=True))
        sheets.append((corner.name, out))
    return sheets


class Summary(str):
    """summary.md of one CACE run (a section per sheet); .runs is {sheet label: its RUN_*
    folder}, the label a CI corner's name in the short form, "full" in the full form."""
    runs: dict


def run(spec, block, form="short", jobs=2):
    """Run CACE's simulations on the schematic; returns the summary.md texts, one section
    per sheet (a Summary: .run_dirs are the run folders). The sheets of one run go
    together (one CACE process each). The Status column of summary.md is read (a Fail or
    Error is an error whatever CACE's exit code; CACE 2.13's CLI was seen to exit 2 on a
    failed limit), and a non-zero exit is an error too. A committed sheet that differs from
    the spec's is refused, never rewritten."""
    current(spec, block, form)
    d = sheet(spec, form, block)
    # the cace installed beside this Python (the venv is not activated under make)
    cace = Path(sys.executable).parent / "cace"
    procs = []
    for label, sheet_path in run_sheets(spec, block, form):
        runs = Path(yaml.safe_load(sheet_path.read_text())["paths"]["runs"])
        runs.mkdir(parents=True, exist_ok=True)
        before = set(runs.glob("RUN_*"))
        p = subprocess.Popen([str(cace), str(sheet_path), "-s", "schematic", "-j", str(jobs),
                              "-p", *simulated(d), "--max-runs", "3", "--no-progress-bar"],
                             cwd=sheet_path.parent, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        procs.append((label, sheet_path, p, runs, before))
    texts, dirs, errors = [], {}, []
    for label, sheet_path, p, runs, before in procs:
        out, err = p.communicate()
        mine = sorted(r for r in set(runs.glob("RUN_*")) - before if (r / "summary.md").exists())
        if not mine:
            errors.append(f"{sheet_path}: CACE failed (rc {p.returncode}), no summary.md: {(err or out)[-600:]}")
            continue
        run_dir = mine[-1]
        summary = (run_dir / "summary.md").read_text()
        # the last cell of a result row is its status: Pass, Fail, Skip (not run here) or Error
        status = [(l, l.strip().strip("|").split("|")[-1].strip()) for l in summary.splitlines() if l.startswith("|")]
        bad = [l for l, st in status if st.startswith(("Fail", "Error"))]
        if bad:
            errors.append(f"{sheet_path}: CACE reports failures (run {run_dir}):\n" + "\n".join(bad))
        elif p.returncode != 0:
            errors.append(f"{sheet_path}: CACE exited {p.returncode} (run {run_dir}): {(err or out)[-600:]}")
        texts.append(f"## {label}\n\n{summary}")
        dirs[label] = run_dir
    if errors:
        raise SheetError("\n".join(errors))
    s = Summary("\n".join(texts))
    s.runs = dirs
    return s


def results(run_dir, parameter):
    """Per-condition results of one parameter of a CACE run, from
    parameters/<parameter>/simulation_summary.csv: [{column: value}] with the
    conditions as strings and the results as floats in SI units."""
    p = Path(run_dir) / "parameters" / parameter / "simulation_summary.csv"
    if not p.exists():
        raise SheetError(f"{p}: no simulation summary (did CACE run '{parameter}'?)")
    rows = []
    with p.open() as f:
        for r in csv.DictReader(f):
            out = {}
            for k, v in r.items():
                try:
                    out[k] = float(v) if k not in ("run", "corner", "rc_corner", "vdd") else v
                except ValueError:
                    out[k] = v
            rows.append(out)
    return rows
