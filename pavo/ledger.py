"""The brief's ledger: every requirement of ../shared/BRIEF.md is one item of
spec/ledger.yaml, naming the evidence that shows it built. `make unmet` lists,
beside the unmet figures, every item whose evidence is missing or failing as
`not built`, so that what the brief asks and PAVO has not built stays in sight.

Evidence kinds (an item is built only when every piece of it holds):
  row: <block>.<row>       the row has lines and every one is measured; a gated row
                           (check.GATED: binding, cross-check, sign-off) passes at every
                           line, a stretch or report row need only be measured
  block: <name>            blocks/<name>/block.yaml exists and every gated line of the
                           block passes, with at least one
  test: <node id>          every test of the last pytest run whose node id is it, or is
                           under it (<id>[params], <id>::...), passed; at least one ran
  file: <path>             the file exists (path from the repo root)
  pattern: {file, regex}   the file exists and the regex matches it (re.M)

The reason given for an item names its first evidence that fails, and why."""
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import BUILD, ROOT, schema
from .check import GATED
from .spec import SpecError

LEDGER_FILE = ROOT / "spec" / "ledger.yaml"
OUTCOMES_FILE = BUILD / "pytest_outcomes.json"      # written by tests/conftest.py at session end
KINDS = ("row", "block", "test", "file", "pattern")
OUTCOMES = ("passed", "failed", "skipped")


@dataclass(frozen=True)
class Item:
    id: str
    brief: str
    evidence: tuple         # ((kind, value), ...); value a str, or {file, regex} for pattern


def _evidence(e, bad):
    """One evidence entry, checked: a one-key mapping of a known kind, its value of the right shape."""
    if not isinstance(e, dict) or len(e) != 1:
        bad(f"expected a one-key mapping {{kind: value}}, got {e!r}")
    (kind, v), = e.items()
    if kind not in KINDS:
        bad(f"unknown kind '{kind}' (known: {', '.join(KINDS)})")
    if kind == "pattern":
        if not isinstance(v, dict) or set(v) != {"file", "regex"} or not all(
                isinstance(v[k], str) and v[k] for k in v):
            bad(f"pattern needs exactly 'file' and 'regex', both strings, got {v!r}")
        try:
            re.compile(v["regex"], re.M)
        except re.error as err:
            bad(f"regex does not compile: {err}")
        return kind, dict(v)
    if not isinstance(v, str) or not v.strip():
        bad(f"{kind} needs a non-empty string, got {v!r}")
    # row: a block (or `system`) and a row id; test: a file under tests/ (then ::name...)
    if kind == "row" and not re.fullmatch(r"\w+\.\w+", v):
        bad(f"row must read <block>.<row id>, got '{v}'")
    if kind == "block" and not re.fullmatch(r"\w+", v):
        bad(f"block must be a block name, got '{v}'")
    if kind == "test" and not re.fullmatch(r"tests/\S+\.py(::\S+)?", v):
        bad(f"test must be a node id tests/<file>.py[::<name>...], got '{v}'")
    if kind in ("file", "test") and Path(v).is_absolute():
        bad(f"{kind} must be a path from the repo root, got '{v}'")
    return kind, v


def load(path=LEDGER_FILE):
    """The ledger's items, validated; bad input raises SpecError naming the file, the item and the field."""
    path = Path(path)
    try:
        raw = yaml.load(path.read_text(), Loader=schema.LOADER)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found")
    except yaml.YAMLError as err:
        raise SpecError(f"{path}: not valid YAML: {' '.join(str(err).split())}")
    if not isinstance(raw, list) or not raw:
        raise SpecError(f"{path}: expected a non-empty list of items")
    items, seen = [], set()
    for i, d in enumerate(raw, 1):
        iid = d.get("id", f"#{i}") if isinstance(d, dict) else f"#{i}"

        def bad(field, why):
            raise SpecError(f"{path}: item {iid}: field '{field}': {why}")
        if not isinstance(d, dict):
            raise SpecError(f"{path}: item {iid}: expected a mapping with id, brief, evidence, got {d!r}")
        extra = sorted(set(d) - {"id", "brief", "evidence"})
        if extra:
            bad(extra[0], "unknown field (an item holds exactly id, brief, evidence)")
        for key in ("id", "brief"):
            if not isinstance(d.get(key), str) or not d[key].strip():
                bad(key, "missing or not a non-empty string")
        if iid in seen:
            bad("id", f"duplicate id '{iid}'")
        seen.add(iid)
        ev = d.get("evidence")
        if not isinstance(ev, list) or not ev:
            bad("evidence", "missing or empty: every item names at least one piece of evidence")
        evidence = tuple(_evidence(e, lambda why, j=j: bad(f"evidence[{j}]", why)) for j, e in enumerate(ev))
        items.append(Item(d["id"], d["brief"], evidence))
    return items


def outcomes(path=OUTCOMES_FILE):
    """{node id: passed|failed|skipped} of the last pytest run; {} when no run wrote one."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        d = json.loads(path.read_text())
    except ValueError as err:
        raise SpecError(f"{path}: not valid JSON: {err}")
    if not isinstance(d, dict) or not all(isinstance(k, str) and v in OUTCOMES for k, v in d.items()):
        raise SpecError(f"{path}: expected {{node id: {'|'.join(OUTCOMES)}}}")
    return d


def label(kind, value):
    """How a reason names a piece of evidence: 'row: dda.cm_pm', 'pattern: README.md /regex/'."""
    return f"{kind}: {value['file']} /{value['regex']}/" if kind == "pattern" else f"{kind}: {value}"


def _measured(v):
    # a figure counts when it is a real, finite number (a NaN fails like a missing one)
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _where(l):
    note = getattr(l, "note", "")
    return f"{l.row}@{l.corner}/{l.view}" + (f": {note}" if note else "")


def _why(kind, v, lines, runs, root):
    """Why one piece of evidence does not hold ('' when it holds)."""
    if kind == "row":
        block, row = v.split(".", 1)
        mine = [l for l in lines if l.block == block and l.row == row]
        if not mine:
            return "no line"
        gaps = [l for l in mine if not _measured(l.value)]
        if gaps:
            return f"not measured at {len(gaps)} of {len(mine)} lines (first: {_where(gaps[0])})"
        fails = [l for l in mine if l.kind in GATED and not l.ok]
        return f"fails at {len(fails)} of {len(mine)} lines (first: {_where(fails[0])})" if fails else ""
    if kind == "block":
        if not (root / "blocks" / v / "block.yaml").exists():
            return f"no block (blocks/{v}/block.yaml)"
        gated = [l for l in lines if l.block == v and l.kind in GATED]
        if not gated:
            return "no line"
        gaps = [l for l in gated if not _measured(l.value)]
        if gaps:
            return f"not measured at {len(gaps)} of {len(gated)} lines (first: {_where(gaps[0])})"
        fails = [l for l in gated if not l.ok]
        return f"fails at {len(fails)} of {len(gated)} lines (first: {_where(fails[0])})" if fails else ""
    if kind == "test":
        ran = sorted(n for n in runs if n == v or n.startswith(v + "[") or n.startswith(v + "::"))
        if not ran:
            return "not run"
        bad = [n for n in ran if runs[n] != "passed"]
        return f"{runs[bad[0]]}: {bad[0]}" if bad else ""
    path = root / (v["file"] if kind == "pattern" else v)
    if not path.is_file():
        return "missing file"
    if kind == "pattern" and not re.search(v["regex"], path.read_text(errors="replace"), re.M):
        return "no match"
    return ""


def not_built(items, lines, outcomes, root=ROOT):
    """[(item id, reason)] for every item whose evidence does not all hold; the reason
    names the item's first failing evidence. A pure function of its inputs: `lines`
    are check.Line objects, `outcomes` {node id: outcome}, files are read under root."""
    out = []
    for item in items:
        for kind, v in item.evidence:
            why = _why(kind, v, lines, outcomes, Path(root))
            if why:
                out.append((item.id, f"{label(kind, v)}: {why}"))
                break
    return out
