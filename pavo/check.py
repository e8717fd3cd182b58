"""Hold every measured figure against the specification table.

Prints, per row and corner: limit, the brief's figure, measured value,
margin, pass/fail; then the one list of unmet rows. The brief's system rows,
which no block measures yet, stand in that list as 'not measured'."""
import json
import subprocess
from dataclasses import dataclass

from . import BUILD, ROOT
from . import spec as specmod

VIEWS = {"sch": "schematic", "pex": "extracted"}


@dataclass
class Line:
    block: str
    row: str
    corner: str
    view: str
    limit: str
    brief: str
    value: float | None
    unit: str
    margin: float | None
    ok: bool
    kind: str


def load_json(path):
    return json.loads(path.read_text()) if path.exists() else None


def misses(spec, block, figs):
    """Binding simulated rows of a block that one corner's figures miss."""
    return [f"{r.id}: {figs.get(r.figure)} {r.unit} vs {r.limit_text()}"
            for r in spec.rows(block) if r.kind == "binding" and r.bench != "layout"
            and not r.passes(figs.get(r.figure))]


def signoff_rows(block):
    """Physical checks are pass/fail rules, not limits: zero DRC errors, LVS match."""
    so = load_json(BUILD / block / "signoff.json") or {}
    out = []
    drc = so.get("drc_errors")
    out.append(Line(block, "drc", "-", "layout", "0 errors", "kit full deck, zero errors",
                    drc, "errors", None, drc == 0, "binding"))
    lvs = so.get("lvs_match")
    out.append(Line(block, "lvs", "-", "layout", "match", "match with pins and sizes",
                    None if lvs is None else float(bool(lvs)), "match", None, lvs is True, "binding"))
    return out


def lines(spec, block, views=("sch", "pex")):
    out = []
    so = load_json(BUILD / block / "signoff.json") or {}
    for view in views:
        res = load_json(BUILD / block / f"results_{view}.json")
        for row in spec.rows(block):
            if row.bench == "layout":
                if view == "sch":
                    v = so.get(row.figure)
                    out.append(Line(block, row.id, "-", "layout", row.limit_text(), row.brief, v,
                                    row.unit, None, v is not None, row.kind))
                continue
            if res is None:
                out.append(Line(block, row.id, "all", view, row.limit_text(), row.brief, None,
                                row.unit, None, False, row.kind))
                continue
            for corner, figs in sorted(res.items()):
                v = figs.get(row.figure)
                out.append(Line(block, row.id, corner, view, row.limit_text(), row.brief, v, row.unit,
                                None if v is None else row.margin(v), row.passes(v), row.kind))
    return out + signoff_rows(block)


def unmet(spec, all_lines):
    """[(id, why)]: failing binding rows of blocks, then unmeasured system rows."""
    rows = []
    for l in all_lines:
        if l.kind == "binding" and not l.ok:
            why = "not measured" if l.value is None else f"{l.value:.4g} {l.unit} vs {l.limit}"
            rows.append((f"{l.block}.{l.row}@{l.corner}/{l.view}", why))
    for r in spec.system:
        if r.kind == "binding":
            rows.append((f"system.{r.id}", f"not measured (brief: {r.brief})"))
    return rows


def fmt_table(all_lines):
    head = f"{'row':<18}{'corner':<13}{'view':<8}{'limit':<14}{'measured':>12} {'unit':<9}{'margin':>8}  {'':<5}brief"
    out = [head, "-" * len(head)]
    for l in all_lines:
        v = "-" if l.value is None else f"{l.value:.4g}"
        m = "" if l.margin is None else f"{100 * l.margin:+.0f}%"
        verdict = "pass" if l.ok else ("info" if l.kind in ("report", "stretch") else "FAIL")
        out.append(f"{l.block + '.' + l.row:<18}{l.corner:<13}{l.view:<8}{l.limit:<14}{v:>12} "
                   f"{l.unit:<9}{m:>8}  {verdict:<5}{l.brief}")
    return "\n".join(out)


def fmt_unmet(rows):
    out = ["unmet figures (binding rows not yet met):"]
    out += [f"  {rid:<40} {why}" for rid, why in rows]
    out.append(f"unmet: {len(rows)}")
    return "\n".join(out)


def released():
    """A release is a v* tag; from the first one on, any unmet row fails CI."""
    p = subprocess.run(["git", "tag", "-l", "v*"], cwd=ROOT, capture_output=True, text=True)
    return bool(p.stdout.strip())


def gate(spec, all_lines):
    """Exit status for CI: a block row missed fails; after a release, any unmet row fails."""
    block_miss = [l for l in all_lines if l.kind == "binding" and not l.ok]
    if block_miss:
        return 1
    if released() and unmet(spec, all_lines):
        return 1
    return 0
