"""Datasheet of a block: <block>.md with the spec table (schematic and
extracted side by side, worst corner per row), the information figures, the
sign-off, a gain/noise plot, the bench and sizing plots, the layout picture and
the LEF, all in one folder (docs_dir: docs/ for the full form, build/docs for
the short one)."""
import math
import shutil

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import BUILD, ROOT
from . import blocks, check, ngspice
from .sensor import Sensor, k_oc

DOCS = ROOT / "docs"


def docs_dir(form):
    """The folder of a form's datasheet views. docs/ is committed and holds the full
    form only (every corner); the short form (CI's three corners) is a run's output
    and stays in build/docs, so that `make study` never replaces a committed sheet."""
    return DOCS if form == "full" else BUILD / "docs"


def gain_noise_plot(block, spec, folder, corner="tt_3v3_typ"):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    drawn = False
    koc = k_oc(Sensor())
    for view, style in (("sch", "-"), ("pex", "--")):
        rd = ngspice.run_dir(block, "noise", corner, view)
        if not (rd / "ac.raw").exists():
            continue
        ac = ngspice.read_ascii_raw(rd / "ac.raw")
        nz = ngspice.read_ascii_raw(rd / "noise_spectrum.raw")
        f = ac["frequency"]
        ax1.semilogx(f, [20 * math.log10(x) for x in ac["hnode"]], style, label=f"{check.VIEWS[view]}, from sense nodes")
        ax1.semilogx(f, [20 * math.log10(x / koc) for x in ac["hvm"]], style, alpha=0.6,
                     label=f"{check.VIEWS[view]}, from sensor v_oc")
        ax2.loglog(nz["frequency"], [o / h * koc * 1e9 for o, h in zip(nz["onoise_spectrum"], ac["hvm"])],
                   style, label=f"{check.VIEWS[view]}, sensor-referred")
        ax2.loglog(nz["frequency"], [o / h * 1e9 for o, h in zip(nz["onoise_spectrum"], ac["hnode"])],
                   style, color="grey", lw=0.7, label=f"{check.VIEWS[view]}, sense node (info)")
        drawn = True
    if not drawn:
        plt.close(fig)
        return None
    lim = {r.figure: r for r in spec.rows(block)}.get("noise_nv")
    ax1.set_ylabel("gain (dB)")
    ax2.set_ylabel("input-referred noise (nV/rtHz)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.axvline(1e6, color="grey", lw=0.6)
    if lim is not None and lim.max is not None:
        ax2.axhline(lim.max, color="red", lw=0.6, label=f"limit {lim.max:g} nV/rtHz")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    ax1.set_title(f"{block}, {corner}, 20 fF sensor, Cp 20 fF")
    fig.tight_layout()
    out = folder / f"{block}_gain_noise.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def bench_plots(block, folder, corner="tt_3v3_typ"):
    """Plots of a block's benches where their runs left waveforms: the panels the shared
    kinds and the block's figures.py declare (PLOTS: bench, raw file, x vector, y vectors
    with label and axis kind, one axis each; optional reference lines, y and x limits and
    a name for the picture); schematic solid, extracted dashed. Returns the PNG paths."""
    b = blocks.get(block)
    out = []
    for panel in b.plots():
        n = len(panel["ys"])
        # squeeze=False: a panel of one curve still gets a list of one axis
        fig, axes = plt.subplots(n, 1, figsize=(6.4, 3.2 if n == 1 else 5.2 if n == 2 else 1.4 + 1.1 * n),
                                 sharex=True, squeeze=False)
        axes = axes[:, 0]
        drawn = False
        for view, style in (("sch", "-"), ("pex", "--")):
            path = ngspice.run_dir(b.name, panel["bench"], corner, view) / panel["raw"]
            if not path.exists():
                continue
            d = ngspice.read_ascii_raw(path)
            x = d.get(panel["x"]) or d[next(iter(d))]
            for ax, (name, label, kind) in zip(axes, panel["ys"]):
                getattr(ax, kind)(x, d[name], style, label=check.VIEWS[view])
                ax.set_ylabel(label)
            drawn = True
        if not drawn:
            plt.close(fig)
            continue
        for i, y, label in panel.get("hlines", ()):
            axes[i].axhline(y, color="red" if label else "grey", lw=0.6, label=label)
        for i, lo, hi in panel.get("ylim", ()):
            axes[i].set_ylim(lo, hi)
        if panel.get("xlim"):
            axes[-1].set_xlim(*panel["xlim"])
        axes[-1].set_xlabel(panel["xlabel"])
        for ax in axes:
            ax.grid(True, which="both", lw=0.3)
            ax.legend(fontsize=7)
        axes[0].set_title(f"{b.name}, {corner}: {panel['title']}")
        fig.tight_layout()
        png = folder / f"{b.name}_{panel.get('name', panel['bench'])}.png"
        fig.savefig(png, dpi=90)
        plt.close(fig)
        out.append(png)
    return out


def _cell(l, corner=False):
    if l is None or l.value is None:
        return "-"
    m = "" if l.margin is None else f" ({100 * l.margin:+.0f}%)"
    bad = "" if l.ok or l.kind not in check.GATED else " FAIL"
    return f"{l.value:.4g}{m}{bad}" + (f" at {l.corner}" if corner else "")


def _worst_line(lines, row, view):
    ls = {l.corner: l for l in lines if l.row == row.id and l.view == view}
    w = check.worst(row, {c: l.value for c, l in ls.items()})
    return ls[w[0]] if w else None


def system_table(block, spec, lines):
    """The block's rows beside the brief's system rows they stand for (block.yaml
    `system`): the figures a whole front end will be held to, as far as they exist."""
    pairs = blocks.load(block).system
    if not pairs:
        return []
    sysrows = {r.id: r for r in spec.system}
    rows = {r.id: r for r in spec.rows(block)}
    out = ["", "## Against the brief's system rows", "",
           "The block's own figures (worst corner over the form's corners) beside the system row they stand "
           "for, with the margin against the system row; the system rows themselves are held by the whole "
           "front end (`make unmet`).", "",
           "| system row | brief | block row | worst sch | worst pex | note |", "|---|---|---|---|---|---|"]
    for rid, sid in pairs.items():
        sid, note = (sid, "") if isinstance(sid, str) else (sid[0], sid[1])
        if rid not in rows or sid not in sysrows:
            raise blocks.BlockError(f"{blocks.load(block).dir / 'block.yaml'}: system: {rid}: {sid} names no "
                                    f"row of the block or no system row of {spec.path}")
        row, srow = rows[rid], sysrows[sid]
        scale = 1e-6 if (row.unit, srow.unit) == ("um2", "mm2") else 1.0
        cells = []
        for view in ("sch", "pex"):
            if row.bench == "layout":
                v = check.evidence(block)[0].get(row.figure) if view == "sch" else None
                where = ""
            else:
                l = _worst_line(lines, row, view)
                v, where = (l.value, f" at {l.corner}") if l and l.value is not None else (None, "")
            if v is None:
                cells.append("-")
                continue
            m = srow.margin(v * scale)
            cells.append(f"{v * scale:.4g} {srow.unit}" + ("" if m is None else f" ({100 * m:+.0f}%)") + where)
        out.append(f"| {sid} | {srow.brief} | {rid} | " + " | ".join(cells) + f" | {note} |")
    return out


def versus_lines(block, spec, lines):
    """Ratios of the block's figures to a subcell's at the same corner and view (block.yaml
    `versus`), e.g. the servo's offset suppression: the DDA's open-loop offset over the
    closed loop's."""
    out = []
    for rid, (sub, sub_rid, what) in blocks.load(block).versus.items():
        row = {r.id: r for r in spec.rows(block)}[rid]
        srow = {r.id: r for r in spec.rows(sub)}[sub_rid]
        out += ["", f"**{rid} against {sub}.{sub_rid}**: {what}", "",
                "| corner | view | " + f"{sub}.{sub_rid} | {block}.{rid} | ratio | dB |", "|---|---|---|---|---|---|"]
        for view in ("sch", "pex"):
            theirs = check.load_results(sub, view)
            ours = check.load_results(block, view)
            for c in [c.name for c in spec.corners("short")]:
                a, b = theirs.get(c, {}).get(srow.figure), ours.get(c, {}).get(row.figure)
                if a is None or b is None or b == 0:
                    continue
                out.append(f"| {c} | {view} | {a:.4g} {srow.unit} | {b:.4g} {row.unit} | {a / b:.3g} | "
                           f"{20 * math.log10(abs(a / b)):.1f} |")
    return out


def copy_built(block, folder):
    """The layout picture, the LEF and the sizing plots of this build, copied from
    build/<block>/{layout,sizing}/ into the datasheet's folder (the .md links them by
    bare name): (picture, LEF, [plots]), None where the build has none. Only what the
    build holds is shown: a picture an earlier run left in the folder is not this sheet's."""
    def copy(p):
        if not p.exists():
            return None
        shutil.copyfile(p, folder / p.name)
        return folder / p.name
    lay = BUILD / block / "layout"
    return (copy(lay / f"{block}_layout.png"), copy(lay / f"{block}.lef"),
            [copy(p) for p in sorted((BUILD / block / "sizing").glob("*.png"))])


def datasheet(block, spec, form="short"):
    """Write <block>.md and its pictures into docs_dir(form); returns the .md path."""
    folder = docs_dir(form)
    folder.mkdir(parents=True, exist_ok=True)
    layout_png, lef, sizing = copy_built(block, folder)
    lines = check.lines(spec, block, form)
    corners = [c.name for c in spec.corners(form)]
    so = check.evidence(block)[0]          # the verdicts of today's layout only
    per_corner = len(corners) <= 3
    out = [f"# {block}", "", spec.raw["blocks"][block].get("description", ""), "",
           f"Written by `make datasheet` ({form} form: {len(corners)} corners) from the runs in build/. "
           "Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row "
           "(the max of a max-limited row, the min of a min-limited one, the nearest to its limit "
           "for a window); margin is the distance to the nearest limit as a fraction of it.", "",
           "Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / "
           f"|dVout/dv_oc|, {spec.raw.get('noise_reference', '')}.", ""]
    head = ["row", "limit", "unit", "brief", "worst sch", "worst pex"]
    if per_corner:
        head += [f"{c} {v}" for c in corners for v in ("sch", "pex")]
    out += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for row in spec.rows(block):
        if row.bench == "layout":
            continue
        cells = []
        for view in ("sch", "pex"):
            if row.min is None and row.max is None:       # a stretch row: no worst side, the range
                vals = [l.value for l in lines if l.row == row.id and l.view == view and l.value is not None]
                cells.append(f"{min(vals):.4g} .. {max(vals):.4g}" if vals else "-")
                continue
            w = _worst_line(lines, row, view)
            cells.append(_cell(w, corner=True) if w else "-")
        if per_corner:
            by = {(l.row, l.corner, l.view): l for l in lines}
            cells += [_cell(by.get((row.id, c, v))) for c in corners for v in ("sch", "pex")]
        out.append(f"| {row.id} | {row.limit_text()} | {row.unit} | {row.brief} | " + " | ".join(cells) + " |")
    ci = [c.name for c in spec.corners("short")]       # typical and two extremes
    out += ["", "Information (no limit), at the CI corners:", "", "| figure | unit | what | " +
            " | ".join(f"{c} sch / pex" for c in ci) + " |", "|---" * (3 + len(ci)) + "|"]
    res = {v: check.load_results(block, v) for v in ("sch", "pex")}
    for fig, unit, what in blocks.load(block).info():
        vals = []
        for c in ci:
            a, b = (res[v].get(c, {}).get(fig) for v in ("sch", "pex"))
            vals.append(" / ".join("-" if x is None else f"{x:.4g}" for x in (a, b)))
        if any(res[v].get(c, {}).get(fig) is not None for v in ("sch", "pex") for c in ci):
            out.append(f"| {fig} | {unit} | {what} | " + " | ".join(vals) + " |")
    out += system_table(block, spec, lines) + versus_lines(block, spec, lines)
    xlines = [l for l in lines if l.kind == "cross"]
    table = blocks.load(block).cross_table()
    out += ["", "## Cross-checks", ""]
    out += [f"- {rid}: worst {max((l.value for l in xlines if l.row == rid and l.value is not None), default=float('nan')):.2g} "
            f"(limit {spec.checks[table[rid][1]]:g}, relative)" for rid in blocks.load(block).cross] or ["- none held"]
    out += ["", "## Sign-off", "",
            f"- area (bounding box): {so.get('area_um2', '-')} um2 ({so.get('bbox', '-')})",
            f"- DRC, kit KLayout full deck (antenna on, density off): {so.get('drc_errors', '-')} errors",
            f"- LVS, kit KLayout deck (deep): {'match' if so.get('lvs_match') else 'NO MATCH'}; "
            f"pins {so.get('pins', '-')}; layout pins {' '.join(so.get('layout_pins') or []) or '-'}",
            f"- resistors seen by the DRC/LVS decks: {so.get('resistors_seen', '-')} "
            f"of {so.get('resistors_schematic', '-')} in the schematic"]
    if lef:
        out += [f"- abstract for placement: [{lef.name}]({lef.name})"]
    out += [""]
    plot = gain_noise_plot(block, spec, folder)
    if plot:
        out += [f"![gain and noise]({plot.name})", ""]
    out += [f"![{png.stem}]({png.name})\n" for png in bench_plots(block, folder)]
    if sizing:                                         # the block's sizing study (pavo sizing)
        out += ["## Sizing", "", f"`python -m pavo sizing --block {block}`:", ""]
        out += [f"![{p.stem}]({p.name})\n" for p in sizing]
    if layout_png:
        out += [f"![layout]({layout_png.name})", ""]
    out += ["## Engineering reasons of the limits", ""]
    out += [f"- **{r.id}**: {r.reason}" + (f" (revised from {r.revised['from']}: {r.revised['reason']})"
                                           if r.revised else "") for r in spec.rows(block)]
    path = folder / f"{block}.md"
    path.write_text("\n".join(out) + "\n")
    return path
