"""Hold every measured figure against the specification table: the CI gate.

Prints, per row, corner and view: limit, the brief's figure, measured value,
margin, pass/fail; then the one list of unmet rows. A line is one of four
kinds of gate: a spec row (min and/or max), a cross-check (a figure rebuilt by
an independent path agrees within its tolerance), a sign-off rule (DRC count,
LVS verdict, pins, resistors the decks see) or a report. A figure that is
missing, at a corner of the run form that was not simulated, fails like a miss.
The brief's system rows, which no block measures yet, stand in the unmet list
as 'not measured'."""
import json
import subprocess
from dataclasses import dataclass

from . import BUILD, ROOT, blocks

VIEWS = {"sch": "schematic", "pex": "extracted"}
# figures rebuilt by a second path: (line id, figure, spec.checks tolerance key); a block
# holds those its block.yaml lists under `cross` (default: the two noise checks)
CROSS = (("noise_sum", "noise_sum_dev", "noise_sum_tol"),
         ("noise_path", "noise_path_dev", "noise_path_tol"),
         ("gain_dc", "gain_dc_dev", "gain_dc_tol"),
         ("cm_peak", "cm_peak_dev", "cm_peak_tol"),
         ("rr_dc", "rr_dc_dev", "rr_dc_tol"),
         ("fint", "fint_dev", "fint_tol"),
         ("cm_t0", "cm_t0_dev", "cm_t0_tol"),
         ("hp_fu", "hp_dev", "hp_fu_tol"),
         ("t1m", "t1m_dev", "t1m_tol"))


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
    """Physical checks are pass/fail rules, not limits: zero DRC errors, LVS
    match, the layout's pins equal to the block's, every schematic resistor
    seen by the kit decks (Magic's GDS hides them: KIT_NOTES)."""
    so = load_json(BUILD / block / "signoff.json") or {}
    pins = list(blocks.load(block).pins)
    line = lambda rid, limit, brief, v, unit, ok: Line(block, rid, "-", "layout", limit, brief, v,
                                                       unit, None, ok, "signoff")
    drc = so.get("drc_errors")
    lvs = so.get("lvs_match")
    lay_pins = so.get("layout_pins")
    seen, want = so.get("resistors_seen"), so.get("resistors_schematic")
    return [
        line("drc", "0 errors", "kit full deck, zero errors", drc, "errors", drc == 0),
        line("lvs", "match", "match with pins and sizes", None if lvs is None else float(bool(lvs)),
             "match", lvs is True),
        line("pins", " ".join(pins), "layout pins = schematic pins",
             None if lay_pins is None else float(sorted(lay_pins) == sorted(pins)), "match",
             lay_pins is not None and sorted(lay_pins) == sorted(pins)),
        line("rppd_seen", f"= {want}", "every resistor seen by DRC/LVS", seen, "devices",
             seen is not None and want is not None and seen == want),
    ]


def lines(spec, block, form="short", views=("sch", "pex")):
    out = []
    so = load_json(BUILD / block / "signoff.json") or {}
    corners = [c.name for c in spec.corners(form)]
    held = blocks.load(block).cross
    for view in views:
        res = load_json(BUILD / block / f"results_{view}.json") or {}
        for row in spec.rows(block):
            if row.bench == "layout":
                if view == views[0]:
                    v = so.get(row.figure)
                    out.append(Line(block, row.id, "-", "layout", row.limit_text(), row.brief, v,
                                    row.unit, None, v is not None, row.kind))
                continue
            for corner in corners:
                v = res.get(corner, {}).get(row.figure)
                out.append(Line(block, row.id, corner, view, row.limit_text(), row.brief, v, row.unit,
                                None if v is None else row.margin(v), row.passes(v), row.kind))
        for rid, fig, tol in CROSS:
            if rid not in held:
                continue
            lim = spec.checks[tol]
            for corner in corners:
                v = res.get(corner, {}).get(fig)
                out.append(Line(block, rid, corner, view, f"<= {lim:g}", "cross-check", v, "rel",
                                None if v is None else (lim - v) / lim, v is not None and v <= lim,
                                "cross"))
    return out + signoff_rows(block)


GATED = ("binding", "cross", "signoff")


def unmet(spec, all_lines):
    """[(id, why)]: failing gated lines of blocks, then unmeasured system rows."""
    rows = []
    for l in all_lines:
        if l.kind in GATED and not l.ok:
            why = "not measured" if l.value is None else f"{l.value:.4g} {l.unit} vs {l.limit}"
            rows.append((f"{l.block}.{l.row}@{l.corner}/{l.view}", why))
    for r in spec.system:
        if r.kind == "binding":
            rows.append((f"system.{r.id}", f"not measured (brief: {r.brief})"))
    return rows


def fmt_table(all_lines):
    head = f"{'row':<20}{'corner':<13}{'view':<8}{'limit':<14}{'measured':>12} {'unit':<9}{'margin':>8}  {'':<5}brief"
    out = [head, "-" * len(head)]
    for l in all_lines:
        v = "-" if l.value is None else f"{l.value:.4g}"
        m = "" if l.margin is None else f"{100 * l.margin:+.0f}%"
        verdict = "pass" if l.ok else ("FAIL" if l.kind in GATED else "info")
        out.append(f"{l.block + '.' + l.row:<20}{l.corner:<13}{l.view:<8}{l.limit:<14}{v:>12} "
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
    """Exit status for CI: a block line missed fails; after a release, any unmet row fails."""
    if any(l.kind in GATED and not l.ok for l in all_lines):
        return 1
    if released() and unmet(spec, all_lines):
        return 1
    return 0


def worst(row, values):
    """The worst of {corner: value} for a row: the max of a max-limited row, the
    min of a min-limited one, and for a window the one nearest its limit."""
    vals = {c: v for c, v in values.items() if v is not None}
    if not vals:
        return None
    if row.min is not None and row.max is None:
        return min(vals.items(), key=lambda cv: cv[1])
    if row.min is None:         # max-limited, or a report: the largest
        return max(vals.items(), key=lambda cv: cv[1])
    return min(vals.items(), key=lambda cv: row.margin(cv[1]))
