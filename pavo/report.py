"""Datasheet of a block: docs/<block>.md with the spec table (schematic and
extracted columns per corner), a gain/noise plot and the layout picture."""
import math

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import BUILD, ROOT
from . import check, ngspice

DOCS = ROOT / "docs"


def gain_noise_plot(block, corner="tt_3v3_typ"):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    drawn = False
    for view, style in (("sch", "-"), ("pex", "--")):
        rd = ngspice.run_dir(block, "noise", corner, view)
        if not (rd / "ac.raw").exists():
            continue
        ac = ngspice.read_ascii_raw(rd / "ac.raw")
        nz = ngspice.read_ascii_raw(rd / "noise_spectrum.raw")
        f, a = ac["frequency"], ac["adiff"]
        ax1.semilogx(f, [20 * math.log10(x) for x in a], style, label=check.VIEWS[view])
        en = [o / g * 1e9 for o, g in zip(nz["onoise_spectrum"], a)]
        ax2.loglog(nz["frequency"], en, style, label=check.VIEWS[view])
        drawn = True
    if not drawn:
        plt.close(fig)
        return None
    ax1.set_ylabel("gain from sense nodes (dB)")
    ax2.set_ylabel("input-referred noise (nV/rtHz)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.axvline(1e6, color="grey", lw=0.6)
    ax2.axhline(45, color="red", lw=0.6, label="limit 45 nV/rtHz")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
    ax1.set_title(f"{block}, {corner}, 200 fF per output, 20 fF sensor")
    fig.tight_layout()
    out = DOCS / f"{block}_gain_noise.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def _cell(l):
    if l is None or l.value is None:
        return "-"
    m = "" if l.margin is None else f" ({100 * l.margin:+.0f}%)"
    return f"{l.value:.4g}{m}{'' if l.ok or l.kind != 'binding' else ' FAIL'}"


def datasheet(block, spec):
    DOCS.mkdir(exist_ok=True)
    lines = check.lines(spec, block)
    by = {(l.row, l.corner, l.view): l for l in lines}
    corners = sorted({l.corner for l in lines if l.corner not in ("-", "all")})
    so = check.load_json(BUILD / block / "signoff.json") or {}
    out = [f"# {block}", "",
           spec.raw["blocks"][block].get("description", ""), "",
           "Written by `make datasheet` from the runs in build/; margin is the distance to the "
           "nearest limit as a fraction of it.", "",
           ]
    if len(corners) <= 3:
        out += ["| row | limit | unit | brief | " + " | ".join(f"{c} sch | {c} pex" for c in corners) + " |",
                "|---" * (4 + 2 * len(corners)) + "|"]
    else:   # the full form: the worst corner of each view
        out += ["| row | limit | unit | brief | worst sch | worst pex |", "|---" * 6 + "|"]
    for row in spec.rows(block):
        if row.bench == "layout":
            continue
        cells = []
        if len(corners) <= 3:
            for c in corners:
                cells += [_cell(by.get((row.id, c, "sch"))), _cell(by.get((row.id, c, "pex")))]
        else:
            for view in ("sch", "pex"):
                ls = [l for l in lines if l.row == row.id and l.view == view and l.margin is not None]
                w = min(ls, key=lambda l: l.margin) if ls else None
                cells.append(_cell(w) + (f" at {w.corner}" if w else ""))
        out.append(f"| {row.id} | {row.limit_text()} | {row.unit} | {row.brief} | " + " | ".join(cells) + " |")
    out += ["", "## Sign-off", "",
            f"- area (bounding box): {so.get('area_um2', '-')} um2 ({so.get('bbox', '-')})",
            f"- DRC, kit KLayout full deck (antenna on, density off): {so.get('drc_errors', '-')} errors",
            f"- LVS, kit KLayout deck (deep): {'match' if so.get('lvs_match') else 'NO MATCH'}; "
            f"pins {so.get('pins', '-')}",
            f"- resistors seen by the DRC/LVS decks: {so.get('resistors_seen', '-')}", ""]
    plot = gain_noise_plot(block)
    if plot:
        out += [f"![gain and noise]({plot.name})", ""]
    if (DOCS / f"{block}_layout.png").exists():
        out += [f"![layout]({block}_layout.png)", ""]
    out += ["## Engineering reasons of the limits", ""]
    out += [f"- **{r.id}**: {r.reason}" for r in spec.rows(block)]
    path = DOCS / f"{block}.md"
    path.write_text("\n".join(out) + "\n")
    return path
