"""Hold every measured figure against the specification table: the CI gate.

Prints, per row, corner and view: limit, the brief's figure, measured value,
margin, pass/fail; then the one list: unmet figures, and the brief's items not
built (pavo.ledger; the brief's system rows are among them until a chain bench
measures them). A line is one of four kinds of gate: a spec row (min and/or max,
layout rows included), a cross-check (a figure rebuilt by an independent path
agrees within its tolerance), a sign-off rule (DRC count, LVS verdict, pins,
resistors the decks see, each judged on today's layout) or a report. A figure
that is missing or not finite, at a corner of the run form that was not
simulated, fails like a miss."""
import subprocess
from dataclasses import dataclass

from . import BUILD, ROOT, blocks, schema, signoff
from .schema import SpecError, finite
from .spec import parse_corner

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
    note: str = ""          # why a value is missing or refused (stale evidence, not finite)


# results_<view>.json: {corner: {figure: number}}; these few entries are text for the datasheet
TEXT_FIGURES = ("noise_top",)


def load_results(block, view):
    """build/<block>/results_<view>.json, checked ({} when absent): a truncated file, a
    corner that is not one, or a figure that is not a number is bad input (SpecError)."""
    path = BUILD / block / f"results_{view}.json"
    res = schema.read_json(path)
    if res is None:
        return {}
    if not isinstance(res, dict):
        raise SpecError(f"{path}: expected {{corner: {{figure: value}}}}, got {type(res).__name__}")
    for corner, figs in res.items():
        parse_corner(corner, f"{path}: {corner}")
        if not isinstance(figs, dict):
            raise SpecError(f"{path}: {corner}: expected {{figure: value}}, got {type(figs).__name__}")
        for fig, v in figs.items():
            ok = schema.strings(v) if fig in TEXT_FIGURES else schema.number(v)
            if not ok:
                raise SpecError(f"{path}: {corner}.{fig}: expected a number, got {v!r}")
    return res


def misses(spec, block, figs, corner=None, view=None, form="short"):
    """Binding simulated rows of a block that one corner's figures miss; given the corner
    and view, only the rows whose bench the run form runs there (block.yaml short_form)."""
    b = blocks.get(block)

    def held(r):
        if view is not None and view not in b.bench_views(r.bench, form):
            return False
        return corner is None or any(c.name == corner for c in b.bench_corners(r.bench, form, spec.corners(form)))
    return [f"{r.id}: {figs.get(r.figure)} {r.unit} vs {r.limit_text()}"
            for r in spec.rows(block) if r.kind == "binding" and r.bench != "layout" and held(r)
            and not r.passes(figs.get(r.figure))]


def evidence(block):
    """signoff.json with every verdict that judged another layout (or, for LVS, another
    schematic) than today's removed, and why: ({key: value}, {step: note}). A verdict
    belongs to the layout it judged, never to the one drawn since."""
    so = signoff.read(block)
    now, sch = signoff.layout_sha(block), signoff.schematic_sha(block)
    stale = {}
    target = {"postsim": "pex"}                 # the make target that runs a step, where it differs
    for step in signoff.STEP_KEYS:
        h = so.get(f"{step}_sha")
        if now is None:
            stale[step] = "no layout in build/ (make layout)"
        elif h is None:
            stale[step] = f"no {step} verdict for this layout (make {target.get(step, step)})"
        elif h != now:
            stale[step] = f"stale: {step} judged another layout (make {target.get(step, step)})"
    if "lvs" not in stale and so.get("lvs_sch_sha") != sch:
        stale["lvs"] = "stale: judged another schematic (make lvs)"
    fresh = {k: v for k, v in so.items() if not any(k in signoff.STEP_KEYS[step] for step in stale)}
    return fresh, stale


def signoff_rows(block, so=None, stale=None):
    """Physical checks are pass/fail rules, not limits: zero DRC errors, LVS
    match, the layout's pins equal to the block's, one port order (symbol, schematic
    netlist, layout, block.yaml) and one label per pin on its net, every schematic resistor
    seen by the kit decks (Magic's GDS hides them: KIT_NOTES), each judged on
    today's layout. A block whose block.yaml declares rppd or rhigh has at least one, and
    one that declares none has none."""
    if so is None:
        so, stale = evidence(block)
    b = blocks.get(block)
    pins = list(b.pins)

    def line(rid, step, limit, brief, v, unit, ok):
        note = stale.get(step, "")
        return Line(block, rid, "-", "layout", limit, brief, v, unit, None, ok and not note, "signoff", note)
    drc = so.get("drc_errors")
    lvs = so.get("lvs_match")
    lay_pins = so.get("layout_pins")
    order, labels = so.get("port_order"), so.get("pin_labels")
    seen, want = so.get("resistors_seen"), so.get("resistors_schematic")
    drawn = bool(b.resistors)
    return [
        line("drc", "drc", "0 errors", "kit full deck, zero errors", drc, "errors", drc == 0),
        line("lvs", "lvs", "match", "match with pins and sizes", None if lvs is None else float(lvs),
             "match", lvs is True),
        line("pins", "lvs", " ".join(pins), "layout pins = schematic pins",
             None if lay_pins is None else float(sorted(lay_pins) == sorted(pins)), "match",
             lay_pins is not None and sorted(lay_pins) == sorted(pins)),
        # the deck pairs pins by name: the order every instance line relies on and one
        # label per pin on its net are sign-off's own (pavo.pins); an absent record fails
        line("ports", "lvs", "one order", "symbol, schematic netlist, layout and block.yaml in one port order",
             None if order is None else float(len(order)), "problems", order == []),
        line("labels", "lvs", "one per pin", "one label per pin, on a net with devices; LEF ports on it",
             None if labels is None else float(len(labels)), "problems", labels == []),
        line("rppd_seen", "layout", f"= {want}" + (" (>= 1)" if drawn else " (none drawn)"),
             "every resistor seen by DRC/LVS", seen, "devices",
             seen is not None and seen == want and (want >= 1) == drawn),
    ]


def lines(spec, block, form="short", views=("sch", "pex")):
    out = []
    so, stale = evidence(block)
    corners = [c.name for c in spec.corners(form)]
    b = blocks.get(block)
    table = b.cross_table()
    sys_rows = {r.id: r for r in spec.system}
    for view in views:
        res = load_results(block, view)
        # extracted figures count for the layout they were extracted from only
        note = stale.get("postsim", "") if view == "pex" else ""
        if note:
            res = {}
        for row in spec.rows(block):
            if row.bench == "layout":
                if view == views[0]:
                    v = so.get(row.figure)
                    out.append(Line(block, row.id, "-", "layout", row.limit_text(), row.brief, v, row.unit,
                                    row.margin(v), row.passes(v), row.kind, stale.get("layout", "")))
                continue
            # a bench the short form runs at fewer corners or views has lines there only
            if view not in b.bench_views(row.bench, form):
                continue
            mine = [c.name for c in b.bench_corners(row.bench, form, spec.corners(form))]
            system = sys_rows.get(b.measures.get(row.id))
            for corner in mine:
                v = res.get(corner, {}).get(row.figure)
                out.append(Line(block, row.id, corner, view, row.limit_text(), row.brief, v, row.unit,
                                row.margin(v), row.passes(v), row.kind, note))
                if system:
                    # the block's figure is the measure of a system row: a line of that row,
                    # on the unmet list when it misses, failing CI only after a release
                    out.append(Line("system", system.id, corner, view, system.limit_text(), system.brief, v,
                                    system.unit, system.margin(v), system.passes(v), "system",
                                    note or f"by {block}.{row.id}"))
        for rid in b.cross:
            fig, tol = table[rid]
            lim = spec.checks[tol]
            # a block's own cross-check figure is held where the bench that derives it runs
            bench = next((bn for bn in b.benches if fig in b.derived(bn)), None)
            if bench and view not in b.bench_views(bench, form):
                continue
            mine = [c.name for c in b.bench_corners(bench, form, spec.corners(form))] if bench else corners
            for corner in mine:
                v = res.get(corner, {}).get(fig)
                ok = finite(v) and v <= lim
                out.append(Line(block, rid, corner, view, f"<= {lim:g}", "cross-check", v, "rel",
                                (lim - v) / lim if ok else None, ok, "cross", note))
    return out + signoff_rows(block, so, stale)


GATED = ("binding", "cross", "signoff")
# a system row's line (a block's figure held to the brief's system limit, block.yaml
# measures): listed when it misses, gating only after a release
LISTED = GATED + ("system",)


def unmet(spec, all_lines):
    """[(id, why)]: the failing gated and system lines, figures and verdicts not met. The
    brief's system rows no block measures yet, and all else it asks that is not built, are
    the ledger's (pavo.ledger)."""
    rows = []
    for l in all_lines:
        if l.kind in LISTED and not l.ok:
            why = (l.note or "not measured") if l.value is None else (
                f"{l.value} {l.unit} is not a finite number" if not finite(l.value) else f"{l.value:.4g} {l.unit} vs {l.limit}")
            rows.append((f"{l.block}.{l.row}@{l.corner}/{l.view}", why))
    return rows


def fmt_table(all_lines):
    head = f"{'row':<20}{'corner':<13}{'view':<8}{'limit':<14}{'measured':>12} {'unit':<9}{'margin':>8}  {'':<5}brief"
    out = [head, "-" * len(head)]
    for l in all_lines:
        v = "-" if l.value is None else f"{l.value:.4g}"
        m = "" if l.margin is None else f"{100 * l.margin:+.0f}%"
        verdict = "pass" if l.ok else ("FAIL" if l.kind in LISTED else "info")
        out.append(f"{l.block + '.' + l.row:<20}{l.corner:<13}{l.view:<8}{l.limit:<14}{v:>12} "
                   f"{l.unit:<9}{m:>8}  {verdict:<5}{l.brief}" + (f"  [{l.note}]" if l.note else ""))
    return "\n".join(out)


def fmt_unmet(rows, not_built=(), missed=()):
    """The one list: unmet figures, the brief's items not built, and the planted faults that
    no check catches (listed misses); the last line counts all three."""
    out = ["unmet figures (gated lines not met):"]
    out += [f"  {rid:<40} {why}" for rid, why in rows]
    out += ["not built (the brief's ledger, spec/ledger.yaml):"]
    out += [f"  {iid:<40} {why}" for iid, why in not_built]
    out += ["missed (planted faults no check catches, `known miss:` in their patch, tests/faults/; they stay planted):"]
    out += [f"  {fid:<40} {why}" for fid, why in missed]
    n = len(rows) + len(not_built) + len(missed)
    out.append(f"unmet: {n} ({len(rows)} figures, {len(not_built)} not built, {len(missed)} missed)")
    return "\n".join(out)


def released():
    """A release is a v* tag; from the first one on, any unmet row fails CI."""
    p = subprocess.run(["git", "tag", "-l", "v*"], cwd=ROOT, capture_output=True, text=True)
    return bool(p.stdout.strip())


def gate(spec, all_lines, not_built=(), missed=()):
    """Exit status for CI: a block line missed fails; after a release, anything on the
    one list (an unmet figure, an item of the brief not built, a listed missed fault) fails."""
    if any(l.kind in GATED and not l.ok for l in all_lines):
        return 1
    if released() and (unmet(spec, all_lines) or not_built or missed):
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
