"""Layout sign-off flow for PAVO blocks on IHP SG13G2.

draw (Magic Tcl, kit generators) -> fix_gds (KLayout: restore the marker layers
Magic forgets) -> drc / lvs (kit KLayout decks) -> pex (Magic extraction with
parasitic caps) -> area / picture.

Every step raises SignoffError when a tool fails or its report is missing:
the kit decks exit 0 on LVS mismatch and a crashed DRC leaves a partial
report, so a return code alone is never taken as a pass.

Outputs go to build/<block>/<step>/ (never the source tree).  The KLayout
helpers at the bottom run in a separate interpreter ($PYTHON_EXE has the
klayout module, the project venv does not): `$PYTHON_EXE signoff.py _kl ...`.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if __package__:
    from . import BUILD
    from . import pins as pins_mod
else:       # run as a script by KLayout's Python: the _kl_* helpers need no build paths
    BUILD = None
PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / PDK / "libs.tech"
MAGICRC = TECH / "magic" / f"{PDK}.magicrc"
MAGIC_LIB = ROOT / "pavo" / "magic_lib.tcl"      # Tcl helpers every layout script sources
DRC_PY = TECH / "klayout" / "tech" / "drc" / "run_drc.py"
LVS_PY = TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"
LYP = TECH / "klayout" / "tech" / "sg13g2.lyp"
XSCHEMRC = TECH / "xschem" / "xschemrc"
KL_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
# The DRC deck would otherwise take os.cpu_count() threads.  Its sg13g2_maximal
# deck segfaulted (rc 11, partial report) here with threads=2 and elsewhere with
# threads=4: a race in KLayout's deep-mode workers, so run it single-threaded.
DRC_THREADS = 1
# hv MOS model setting of extracted netlists. The kit's post-layout setting
# pre_layout=0 drops the model's outer fringe (cfrw) and shortens the overlap,
# expecting the extractor to supply them; Magic does not: on dda_in's INP it
# extracts 2.2 fF of wiring (0.7 fF of it gate to source/drain) where
# pre_layout=0 removes 5.7 fF of overlap and fringe per input device against
# the schematic. So the extracted netlist keeps pre_layout=1, which over-counts
# (Magic writes one ng=1 device per finger, each with the full fringe): the
# conservative side, extraction can then only cost noise. README: the numbers.
PEX_PRE_LAYOUT = 1

TIMES: dict[str, float] = {}


class SignoffError(RuntimeError):
    pass


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = PDK  # machine default is sky130A
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env


def _run(cmd, cwd=None, log=None, timeout=1800, step=None) -> subprocess.CompletedProcess:
    t0 = time.monotonic()
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=_env(), capture_output=True,
                       text=True, timeout=timeout)
    if step:
        TIMES[step] = time.monotonic() - t0
    if log:
        Path(log).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p


def build_dir(block: str, step: str) -> Path:
    d = BUILD / block / step
    d.mkdir(parents=True, exist_ok=True)
    return d


def layout_script(block: str) -> Path:
    from . import blocks
    return blocks.load(block).layout_script


# ---------------------------------------------------------------- draw
def draw(block: str) -> Path:
    """Run the block's Magic script; returns the (already marker-fixed) GDS."""
    out = build_dir(block, "layout")
    for f in out.glob("*"):
        if f.is_file():
            f.unlink()
    # a hierarchical block places its subcells' own layouts: each subcell's script
    # runs first, clean, in the same folder, so the parent's `getcell` finds its .mag
    for sub in subcells(block):
        _magic(sub, out)
    _magic(block, out)
    gds = out / f"{block}.gds"
    # keep Magic's own output: tests show the decks are blind to rppd without the fix
    shutil.copy(gds, out / f"{block}_magic.gds")
    n = fix_gds(gds, block)
    (out / "resistors_seen").write_text(f"{n}\n")
    return gds


def subcells(block: str) -> list[str]:
    """Blocks whose layout this block places (block.yaml layout.subcells), deepest first."""
    from . import blocks
    out = []
    for sub in blocks.load(block).layout.get("subcells", []):
        out += [s for s in subcells(sub) + [sub] if s not in out]
    return out


def _magic(block: str, out: Path) -> None:
    """Run one block's Magic script with outdir = out; its GDS must appear."""
    wrapper = out / f"run_{block}.tcl"
    wrapper.write_text(f"set outdir {{{out}}}\nsource {{{layout_script(block)}}}\n")
    p = _run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, wrapper],
             cwd=out, log=out / f"magic_{block}.log", step=f"draw_{block}")
    if p.returncode != 0 or "PAVO-DONE" not in p.stdout or not (out / f"{block}.gds").exists():
        err = [l for l in (p.stdout + p.stderr).splitlines() if "PAVO-ERROR" in l or "rror" in l]
        raise SignoffError(f"magic failed for {block} (rc {p.returncode}): {err[-5:]}; see {out / f'magic_{block}.log'}")


# ---------------------------------------------------------------- KIT FAULT fix
# EXTBlock drawn around each kit resistor's poly: 0.02 um over the decks' 0.18 enclosure
# rule (Rppd.d, Rhi.e)
EXTB_ENCLOSURE = 0.20


def fix_gds(gds: Path, block: str | None = None, out: Path | None = None) -> int:
    """Add EXTBlock (111/0) over every rppd body Magic wrote without it (and, in
    rhigh generator cells, EXTBlock + nSD: _kl_fix_rhigh).

    Without EXTBlock KLayout's decks do not recognise the resistor at all: LVS
    loses it and the Rppd/EXTB DRC rules never run (a false clean).  Edits the
    GDS in place (idempotent; or writes `out`) and returns the number of rppd
    and rhigh bodies the kit's recognition (PolyRes & EXTBlock & GatPoly, pSD,
    SalBlock, and nSD for rhigh) then sees. The tests plant the kit fault on a copy
    (tests/faults/_kit/): an enclosure below the 0.18 rule must raise Rppd.d (rhigh:
    Rhi.e), and no EXTBlock at all must lose the resistors in LVS.
    """
    gds = Path(gds)
    out = Path(out) if out else gds
    p = _run([KL_PYTHON, __file__, "_kl_fix", gds, block or "", out],
             log=out.with_suffix(".fix.log"), step="fix_gds")
    m = re.search(r"PAVO-RPPD (\d+)", p.stdout)
    if p.returncode != 0 or not m:
        raise SignoffError(f"fix_gds failed on {gds}: {p.stderr[-800:]}")
    return int(m.group(1))


# ---------------------------------------------------------------- DRC
def drc(block: str, gds: Path) -> tuple[int, list[str]]:
    """Full kit deck (FEOL+BEOL+extra rules+antenna, no density on a block).

    Returns (number of markers, sorted list of violated rule names)."""
    d = build_dir(block, "drc")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    p = _run([KL_PYTHON, DRC_PY, f"--path={gds}", f"--topcell={block}", f"--run_dir={d}",
              "--antenna", "--no_density", f"--density_thr={DRC_THREADS}", "--mp=1"],
             cwd=d, log=d / "run_drc.log", step="drc")
    out = p.stdout + p.stderr
    # run_drc.py exits 1 when it finds violations, so rc alone cannot tell a
    # finding from a crash: a finished run prints its total time and, with
    # violations, says so explicitly.
    finished = "Total DRC Run time" in out
    if p.returncode != 0 and not (finished and "Violations were detected" in out):
        raise SignoffError(f"DRC deck crashed (rc {p.returncode}); see {d/'run_drc.log'}")
    if not finished:
        raise SignoffError(f"DRC run did not finish; see {d/'run_drc.log'}")
    # all three decks must have run: main (FEOL/BEOL), antenna, sg13g2_maximal
    # (the extra rules: MIM.*, EXTB.*, Rppd.*, LU.*)
    for deck in ("main", "antenna", "sg13g2_maximal"):
        if not list(d.glob(f"*_{deck}.log")):
            raise SignoffError(f"DRC deck '{deck}' did not run; see {d/'run_drc.log'}")
    # a finished run merges the per-deck reports into *_full.lyrdb
    dbs = sorted(d.glob("*_full.lyrdb")) or sorted(d.glob("*.lyrdb"))
    if not dbs:
        raise SignoffError(f"DRC wrote no .lyrdb in {d}")
    n, rules = 0, set()
    for db in dbs:
        cn, cr = parse_lyrdb(db)
        n += cn
        rules |= cr
    return n, sorted(rules)


def parse_lyrdb(path: Path) -> tuple[int, set[str]]:
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:  # truncated by a crash
        raise SignoffError(f"unreadable DRC report {path}: {e}")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"DRC report {path} has no <items> section")
    n, rules = 0, set()
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        n += 1
        rules.add(cat)
    return n, rules


# ---------------------------------------------------------------- LVS
def schematic_cdl(block: str) -> Path:
    """LVS netlist from the xschem schematic (M/R/C form the kit deck reads);
    the layout's end dummies are drawn in the schematic too."""
    from . import schematic   # here, not at the top: KLayout also runs this file as a script
    return schematic.netlist(block, lvs=True)


def schematic_resistors(block: str, kind: str | None = None) -> int:
    """rppd/rhigh instances in the schematic's LVS netlist: the count the kit
    decks must see in the layout (`kind` "rppd" or "rhigh": that kind only)."""
    text = re.sub(r"\n\+", " ", schematic_cdl(block).read_text())
    kinds = [m.lower() for m in re.findall(r"^R\S*\s.*\b(rppd|rhigh)\b", text, re.M | re.I)]
    return len(kinds) if kind is None else kinds.count(kind)


def subckt_pins(netlist: Path, name: str) -> list[str]:
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SignoffError(f"no .subckt {name} in {netlist}")
    return [t for t in m.group(1).split() if "=" not in t]


def lvs_extracted(block: str) -> Path | None:
    """KLayout's netlist extracted from the layout by the last LVS run (None if none)."""
    d = build_dir(block, "lvs") / "run"
    ext = sorted(d.glob("*_extracted.cir")) + sorted(d.glob("*.cir"))
    return ext[0] if ext else None


def lvs_circuits(block: str) -> dict[str, tuple[str, bool]]:
    """The circuit pairs of the last LVS run's cross-reference (.lvsdb `X(layout
    schematic status ...)` at the top of its xref section): {layout circuit:
    (schematic circuit, matched)}. A subcell compared as a circuit of its own, not
    flattened or black-boxed, appears here."""
    d = build_dir(block, "lvs") / "run"
    db = sorted(d.glob("*.lvsdb"))
    if not db:
        raise SignoffError(f"no .lvsdb in {d}")
    text = db[0].read_text()
    xref = text[text.rfind("\nZ(") if "\nZ(" in text else 0:]
    return {m.group(1): (m.group(2), m.group(3) == "1")
            for m in re.finditer(r"^ X\((\S+) (\S+) (\d)", xref, re.M)}


def layout_pins(block: str) -> list[str]:
    """The pins the last LVS run found in the layout ([] when it wrote no netlist)."""
    ext = lvs_extracted(block)
    return subckt_pins(ext, block) if ext else []


@dataclass
class LvsVerdict:
    """LVS as sign-off judges it: the kit deck's comparison, which pairs pins by name, and
    the two things it leaves open (pavo.pins): the port order every instance line relies
    on, and one label per pin on its net."""
    deck: bool                  # the kit deck: netlists match
    pins: bool                  # the same pin names in layout and schematic
    order: list                 # port-order problems (symbol, schematic netlist, layout, block.yaml)
    labels: list                # pin-label problems
    detail: str

    @property
    def ok(self) -> bool:
        return self.deck and self.pins and not self.order and not self.labels


def lvs(block: str, gds: Path, cdl: Path) -> LvsVerdict:
    """Kit LVS (deep) of the GDS against the schematic netlist `cdl`, with the layout's
    port order read from Magic's extraction and its labels from the LEF beside the GDS
    (the layout folder the draw wrote)."""
    from . import blocks
    # the layout's port order and its LEF come from the draw's folder: without them the
    # verdict would judge less than it says, so a missing one fails before the deck runs
    magic = Path(gds).parent / f"{block}_ext.spice"
    if not magic.exists():
        raise SignoffError(f"no Magic extraction {magic} beside {gds}: the layout's port order is unknown")
    d = build_dir(block, "lvs") / "run"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    p = _run([KL_PYTHON, LVS_PY, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={block}",
              "--run_mode=deep", f"--run_dir={d}"], cwd=d, log=d / "run_lvs.log", step="lvs")
    logs = list(d.glob("*.log"))
    text = p.stdout + p.stderr + "".join(l.read_text(errors="replace") for l in logs)
    if p.returncode != 0:
        raise SignoffError(f"LVS deck failed (rc {p.returncode}); see {d}")
    if not list(d.glob("*.lvsdb")):
        raise SignoffError(f"LVS wrote no .lvsdb in {d}")
    if "Congratulations! Netlists match" in text:
        deck = True
    elif "ERROR : Netlists don't match" in text or "Netlists don't match" in text:
        deck = False
    else:
        raise SignoffError(f"no LVS verdict found in the logs of {d}")
    sch_pins = subckt_pins(cdl, block)
    lay_pins = layout_pins(block)
    b = blocks.load(block)
    # the symbol first: parents and benches place it, so each other list is judged against it
    order = pins_mod.order_problems({"symbol": pins_mod.symbol_pins(b.schematic.with_suffix(".sym")),
                                     "schematic netlist's .subckt line": sch_pins,
                                     "layout's ports (Magic)": subckt_pins(magic, block),
                                     "block.yaml pins": list(b.pins)})
    labels = pin_labels(block, gds, list(b.pins))
    pins_ok = sorted(sch_pins) == sorted(lay_pins)
    detail = (f"netlists {'match' if deck else 'MISMATCH'}; schematic pins {sch_pins}; layout pins {lay_pins}; "
              f"port order: {'; '.join(order) or 'one order'}; labels: {'; '.join(labels) or 'one per pin, on its net'}"
              f"; run dir {d}")
    return LvsVerdict(deck, pins_ok, order, labels, detail)


def pin_labels(block: str, gds: Path, pins: list[str]) -> list[str]:
    """Pin-label problems of the layout (pavo.pins, run in KLayout's interpreter): a pin
    named by more or fewer than one label, a label on a net that reaches no device, a LEF
    port off the label's net."""
    lef = Path(gds).parent / f"{block}.lef"
    if not lef.exists():
        raise SignoffError(f"no LEF {lef} beside {gds}: the pins' ports are unknown")
    p = _run([KL_PYTHON, ROOT / "pavo" / "pins.py", "_kl_labels", gds, block, lef, " ".join(pins)])
    got = dict(re.findall(r"^PAVO-LABEL (\S+) (.*)$", p.stdout, re.M))
    if p.returncode != 0 or "PAVO-LABELS-DONE" not in p.stdout or sorted(got) != sorted(pins):
        raise SignoffError(f"pin-label check did not finish on {gds} (rc {p.returncode}): "
                           f"{(p.stdout + p.stderr)[-600:]}")
    return [f"{pin}: {why}" for pin, why in got.items() if why != "ok"]


# ---------------------------------------------------------------- PEX
def pex(block: str) -> Path:
    """Magic-extracted netlist with parasitic caps, `.subckt <block> <pins>`.

    Magic orders ports by label index, which the script sets: the order must be the
    schematic's (LVS holds it too); it is never rewritten, so a swapped port fails here."""
    lay = build_dir(block, "layout")
    src = lay / f"{block}_ext.spice"
    if not src.exists():
        raise SignoffError(f"no Magic extraction {src}; run draw() first")
    order = subckt_pins(schematic_cdl(block), block)
    text = src.read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{block}\s+([^\n]*)$", text, re.M)
    if not m:
        raise SignoffError(f"{src} has no top .subckt {block}")
    have = m.group(1).split()
    if have != order:
        raise SignoffError(f"{src}: extracted ports {' '.join(have)} are not the schematic's {' '.join(order)}")
    # the hv MOS model setting, written on every device (see PEX_PRE_LAYOUT)
    text = re.sub(r"^(X\S+\s.*\bsg13_hv_[np]mos\b.*)$", rf"\1 pre_layout={PEX_PRE_LAYOUT}", text, flags=re.M)
    out = build_dir(block, "pex") / f"{block}_pex.spice"
    # the substrate, which Magic leaves as a node `sub` in the top cell where the block draws
    # no substrate tie, is the chip's ground
    top = re.search(rf"^\.subckt\s+{block}\s.*?^\.ends", text, re.M | re.S)
    body = re.sub(r"(?<=\s)sub(?=\s|$)", "0", top.group(0), flags=re.M)
    text = text[:top.start()] + body + text[top.end():]
    from . import blocks
    head = f"* {block}: Magic extraction with parasitic caps (cthresh 0), pins in schematic order\n"
    # Magic leaves some nodes with capacitors alone on them (an rppd generator cell's inner
    # nodes, an rppd body): with no DC path gmin and source stepping fail and ngspice falls
    # back to a transient op while still exiting 0. Each such node, and only those, gets
    # 1 Tohm to ground; no node with a real path carries a shunt, and the netlist carries no
    # global option: a chain deck that includes it puts nothing on the sense nodes, whose
    # leakage is femtoamps (a block whose own benches need the option, block.yaml rshunt,
    # gets it in their decks, pavo.benches)
    text, n = add_shunts(text)
    head += (f"* {n} capacitor-only node(s) (no DC path: device gates, rppd bodies, capacitors) get "
             f"1 Tohm to ground each (Rshunt_*)\n")
    out.write_text(head + text)
    return out


# device models whose terminals (by position) carry DC: MOS drain, source and bulk (not the
# gate); a kit resistor's two ends (not its body); a MIM capacitor's none
DC_TERMINALS = {"sg13_hv_nmos": (0, 2, 3), "sg13_hv_pmos": (0, 2, 3), "sg13_lv_nmos": (0, 2, 3),
                "sg13_lv_pmos": (0, 2, 3), "rppd": (0, 1), "rhigh": (0, 1), "rsil": (0, 1), "cap_cmim": ()}


def _subckts(text):
    """{name: (ports, [(kind, nodes, model)])} of a netlist's subcircuits (continuation lines
    joined): kind is the element's letter, nodes its nodes, model the last name of an X line."""
    out, cur = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] in "xcrmdlv":
            names = [t for t in tok[1:] if "=" not in t]
            if low[0] == "x":
                out[cur][1].append(("x", names[:-1], names[-1]))
            else:
                out[cur][1].append((low[0], names[:2], None))
    return out


def cap_only_nodes(text):
    """{subckt: [its own nodes with no DC path]}: a node is held at DC when it is a MOS
    drain, source or bulk, a resistor's end, or a port of a subcircuit instance that is held
    inside it; every other node of a subcircuit (not its ports: the parent's net decides)
    touches only gates, capacitors and resistor bodies. An unknown model fails."""
    subs = _subckts(text)
    held_nodes = {}             # {subckt: its nodes held at DC, ports among them}

    def held(name, stack=()):
        if name in held_nodes:
            return held_nodes[name]
        if name in stack:
            raise SignoffError(f"extracted netlist: subcircuit {name} instantiates itself")
        nodes = set()
        for kind, nn, model in subs[name][1]:
            if kind == "x" and model in subs:
                inner = held(model, stack + (name,))
                nodes |= {n for n, p in zip(nn, subs[model][0]) if p in inner}
            elif kind == "x":
                if model not in DC_TERMINALS:
                    raise SignoffError(f"extracted netlist: unknown device model '{model}' in {name}: "
                                       f"its DC terminals are not known (signoff.DC_TERMINALS)")
                nodes |= {nn[i] for i in DC_TERMINALS[model] if i < len(nn)}
            elif kind != "c":
                nodes |= set(nn)
        held_nodes[name] = nodes
        return nodes
    return {name: sorted({n for _, nn, _ in elems for n in nn} - set(ports) - held(name) - {"0"})
            for name, (ports, elems) in subs.items()}


def add_shunts(text):
    """The netlist with 1 Tohm to ground from each capacitor-only node (cap_only_nodes),
    inside its own subcircuit, and how many were added."""
    lonely = cap_only_nodes(text)
    lines = text.split("\n")
    out, cur, n = [], None, 0
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        elif tok and tok[0].lower().startswith(".ends") and cur:
            for i, node in enumerate(lonely.get(cur, [])):
                out.append(f"Rshunt_{i} {node} 0 1e12")
                n += 1
            cur = None
        out.append(line)
    return "\n".join(out), n


def pex_op(block: str) -> dict:
    """Operating point of the extracted netlist through the op bench at tt (its deck written
    under build/, as the flow's): the supply current and the output levels the block
    declares (block.yaml `outputs`: {pin: volts}); the runner raises on non-convergence or
    a missing figure."""
    from . import benches, blocks, ngspice, spec as specmod
    b = blocks.load(block)
    spice = pex(block)
    spec = specmod.load()
    tt = spec.corners("short")[0]
    deck = benches.case_path(block, "op", tt, root=BUILD / "cases")
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(benches.deck(b, "op", tt, mc_runs=spec.mc_runs["short"], seed=spec.mc_seed))
    figs = ngspice.run(deck, spice, spice.parent / "op_tt")
    if b.differential:
        half = figs["vout_diff"] / 2
        vout = {b.outputs[0]: figs["vout_cm"] + half, b.outputs[1]: figs["vout_cm"] - half}
    else:
        vout = {b.outputs[0]: figs["vout"]}
    return {"idd": figs["idd_ua"] * 1e-6, "vout": vout}


# ---------------------------------------------------------------- area, picture
def bbox_um(gds: Path) -> tuple[float, float]:
    p = _run([KL_PYTHON, __file__, "_kl_bbox", gds])
    m = re.search(r"PAVO-BBOX ([-0-9.e]+) ([-0-9.e]+)", p.stdout)
    if p.returncode != 0 or not m:
        raise SignoffError(f"bbox failed: {p.stderr[-500:]}")
    return float(m.group(1)), float(m.group(2))


def area_um2(block: str) -> float:
    w, h = bbox_um(build_dir(block, "layout") / f"{block}.gds")
    return w * h


def render_png(gds: Path, png: Path, width: int = 500) -> Path:
    p = _run(["klayout", "-zz", "-nc", "-rx", "-r", __file__, "-rd", f"gds={gds}",
              "-rd", f"png={png}", "-rd", f"lyp={LYP}", "-rd", f"width={width}"])
    if p.returncode != 0 or not Path(png).exists():
        raise SignoffError(f"render failed: {p.stderr[-500:]}")
    return Path(png)


# ---------------------------------------------------------------- steps (python -m pavo <step>)
# build/<block>/signoff.json: every figure and verdict of the layout steps, each with the
# hash of the layout (and, for LVS, the schematic) it judged, so that a verdict can never
# be read for another layout. Typed: a count is an int, a verdict a bool.
FIELDS = {
    # layout (step_layout): a new layout starts the file afresh
    "layout_sha": str, "bbox": str, "bbox_um": "numbers", "area_um2": "number",
    "resistors_seen": "integer", "resistors_schematic": "integer", "layout_png": str,
    # DRC, full kit deck
    "drc_sha": str, "drc_errors": "integer", "drc_rules": "strings",
    # LVS, kit deck (deep), against the xschem netlist
    "lvs_sha": str, "lvs_sch_sha": str, "lvs_match": bool, "lvs_deck": bool, "port_order": "strings",
    "pin_labels": "strings", "lvs_detail": str, "pins": str,
    "layout_pins": "strings", "lvs_rppd": "strings", "lvs_rhigh": "strings",
    # Magic extraction and the benches on its netlist
    "pex_sha": str, "pex_netlist": str, "pex_idd_ua": "number", "pex_vout": "numbers", "pex_caps": "integer",
    "postsim_sha": str,
    "times_s": dict}
# what each step judged: its keys are forgotten before it runs, so a step that fails
# leaves no verdict of an earlier run behind (the layout step starts the file afresh)
STEP_KEYS = {"layout": ("layout_sha", "bbox", "bbox_um", "area_um2", "resistors_seen", "resistors_schematic",
                        "layout_png"),
             "drc": ("drc_sha", "drc_errors", "drc_rules"),
             "lvs": ("lvs_sha", "lvs_sch_sha", "lvs_match", "lvs_deck", "port_order", "pin_labels", "lvs_detail", "pins",
                     "layout_pins", "lvs_rppd", "lvs_rhigh"),
             "pex": ("pex_sha", "pex_netlist", "pex_idd_ua", "pex_vout", "pex_caps"),
             "postsim": ("postsim_sha",)}


def _json_path(block: str) -> Path:
    return BUILD / block / "signoff.json"


def sha(*paths: Path) -> str | None:
    """sha256 over the files' contents (None when one is missing): the identity of the
    layout or schematic a verdict judged."""
    import hashlib
    h = hashlib.sha256()
    for p in paths:
        if not Path(p).is_file():
            return None
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def layout_sha(block: str) -> str | None:
    """The layout as it is now: the marker-fixed GDS every layout step reads."""
    return sha(BUILD / block / "layout" / f"{block}.gds")


def schematic_sha(block: str) -> str | None:
    """The schematics LVS compares against: the block's and every subcell's."""
    from . import blocks
    return sha(*[blocks.load(b).schematic for b in [block] + subcells(block)])


def read(block: str) -> dict:
    """build/<block>/signoff.json, checked against FIELDS ({} when absent); a truncated
    file, an unknown key or a value of the wrong type is bad input (SpecError)."""
    from . import schema
    path = _json_path(block)
    so = schema.read_json(path)
    if so is None:
        return {}
    kinds = {k: getattr(schema, v) if isinstance(v, str) else v for k, v in FIELDS.items()}
    return schema.mapping(so, path, "", kinds)


def _record(block: str, fresh: bool = False, forget: tuple = (), **kv) -> dict:
    """Merge figures into build/<block>/signoff.json (read by pavo.check/report); `fresh`
    starts the file anew, `forget` drops keys first."""
    import json
    so = {} if fresh else read(block)
    for k in forget:
        so.pop(k, None)
    so.update(kv)
    if TIMES:
        so.setdefault("times_s", {}).update({k: round(v, 2) for k, v in TIMES.items()})
    path = _json_path(block)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(so, indent=1, sort_keys=True) + "\n")
    read(block)             # what was written is what the gate will accept
    return so


def _gds(block: str) -> Path:
    """The clean, fixed GDS; redrawn when missing or older than the script."""
    gds = build_dir(block, "layout") / f"{block}.gds"
    seen = gds.parent / "resistors_seen"
    scripts = [layout_script(b) for b in subcells(block) + [block]] + [MAGIC_LIB]
    if not gds.exists() or not seen.exists() or any(gds.stat().st_mtime < s.stat().st_mtime for s in scripts):
        return step_layout(block)
    return gds


def step_layout(block: str) -> Path:
    """Draw the layout. Every verdict and extracted figure of the last layout goes first:
    they judged another layout. The picture and LEF stay in build/ (make datasheet copies them)."""
    _record(block, fresh=True)
    (BUILD / block / "results_pex.json").unlink(missing_ok=True)
    gds = draw(block)
    w, h = bbox_um(gds)
    png = render_png(gds, gds.parent / f"{block}_layout.png")
    seen = int((gds.parent / "resistors_seen").read_text())
    _record(block, fresh=True, layout_sha=layout_sha(block), bbox=f"{w:.2f} x {h:.2f} um", bbox_um=[w, h],
            area_um2=round(w * h, 1), resistors_seen=seen, resistors_schematic=schematic_resistors(block),
            layout_png=os.path.relpath(png, ROOT))
    print(f"{block}: {gds} ({w:.2f} x {h:.2f} um = {w * h:.0f} um2), rppd seen by the decks: {seen}")
    return gds


def step_drc(block: str) -> int:
    _record(block, forget=STEP_KEYS["drc"])
    gds = _gds(block)
    judged = layout_sha(block)
    n, rules = drc(block, gds)
    _record(block, drc_sha=judged, drc_errors=n, drc_rules=rules)
    print(f"{block}: DRC {n} errors {rules}" + (f"; see {build_dir(block, 'drc')}" if n else ""))
    return n


def lvs_resistors(block: str, kind: str | None = None) -> list[tuple[float, float]]:
    """(w, l) in um of the rppd and rhigh devices in KLayout's extracted netlist
    (`kind` "rppd" or "rhigh": that kind only). Series segments are merged by the
    deck, so 8 x 48 um shows as one l=384u."""
    cir = lvs_extracted(block)
    if cir is None:
        raise SignoffError(f"no extracted netlist in {build_dir(block, 'lvs') / 'run'}")
    text = re.sub(r"\n\+", " ", cir.read_text())
    out = []
    for m in re.finditer(rf"^R\S*\s.*\b({kind or 'rppd|rhigh'})\b.*$", text, re.M):
        w = re.search(r"\bw=([0-9.]+)u", m.group(0))
        l = re.search(r"\bl=([0-9.]+)u", m.group(0))
        out.append((float(w.group(1)), float(l.group(1))))
    return out


def step_lvs(block: str) -> bool:
    _record(block, forget=STEP_KEYS["lvs"])
    cdl = schematic_cdl(block)
    gds = _gds(block)
    judged, sch = layout_sha(block), schematic_sha(block)
    v = lvs(block, gds, cdl)
    pins = subckt_pins(cdl, block)
    res = lvs_resistors(block, kind="rppd")
    rhigh = lvs_resistors(block, kind="rhigh")
    _record(block, lvs_sha=judged, lvs_sch_sha=sch, lvs_match=v.ok, lvs_deck=v.deck, port_order=v.order,
            pin_labels=v.labels, lvs_detail=v.detail, pins=" ".join(pins),
            layout_pins=layout_pins(block), lvs_rppd=[f"w={w}u l={l}u" for w, l in res],
            **({"lvs_rhigh": [f"w={w}u l={l}u" for w, l in rhigh]} if rhigh else {}))
    print(f"{block}: LVS {'MATCH' if v.ok else 'FAIL'}: {v.detail}; rppd {res}" + (f"; rhigh {rhigh}" if rhigh else ""))
    return v.ok


def pex_netlist(block: str) -> Path:
    """Extracted netlist for post-layout benches (drawn/extracted if needed)."""
    _gds(block)
    return pex(block)


def step_pex(block: str) -> Path:
    _record(block, forget=STEP_KEYS["pex"])
    _gds(block)
    judged = layout_sha(block)
    spice = pex(block)
    ncap = sum(1 for l in spice.read_text().splitlines() if re.match(r"^C\d", l))
    _record(block, pex_sha=judged, pex_netlist=os.path.relpath(spice, ROOT), pex_caps=ncap)
    from . import blocks
    if "op" not in blocks.load(block).benches:
        # a block with no operating-point bench (a clock: its figures are transient) is
        # checked by its own benches on the extracted netlist (make postsim)
        print(f"{block}: {spice} ({ncap} parasitic caps); no op bench")
        return spice
    op = pex_op(block)
    _record(block, pex_idd_ua=round(op["idd"] * 1e6, 3), pex_vout=list(op["vout"].values()))
    print(f"{block}: {spice} ({ncap} parasitic caps), op: I(VDD) = {op['idd'] * 1e6:.2f} uA, "
          + ", ".join(f"{pin} = {v:.3f} V" for pin, v in op["vout"].items()))
    return spice


def step_postsim(block: str, form: str, spec=None) -> Path:
    """The block's benches on the extracted netlist (results_pex.json), recorded with the
    layout they were extracted from: the gate takes them for that layout only."""
    from . import flow
    _record(block, forget=STEP_KEYS["postsim"])
    spice = pex_netlist(block)
    judged = layout_sha(block)
    out = flow.run_view(block, spice, "pex", form, spec=spec)
    _record(block, postsim_sha=judged)
    return out


def _count_rppd(gds: Path) -> int:
    p = _run([KL_PYTHON, __file__, "_kl_count", gds])
    m = re.search(r"PAVO-RPPD (\d+)", p.stdout)
    if p.returncode != 0 or not m:
        raise SignoffError(f"rppd count failed on {gds}: {p.stderr[-500:]}")
    return int(m.group(1))


# ================================================================ KLayout side
# (runs under $PYTHON_EXE or `klayout -r`; imports klayout lazily)
def _kl_layers(ly):
    L = lambda l, d=0: ly.layer(l, d)
    return {"activ": L(1), "gatpoly": L(5), "psd": L(14), "nsd": L(7), "salblock": L(28),
            "polyres": L(128), "extblock": L(111)}


def _kl_rppd_bodies(ly, top, db) -> int:
    """Count rppd and rhigh bodies the way the kit LVS derives them
    (res_derivations.lvs: rhigh is rppd's marker set plus nSD)."""
    ly_ = _kl_layers(ly)
    reg = lambda k: db.Region(top.begin_shapes_rec(ly_[k])).merged()
    poly = reg("gatpoly")
    mk = reg("polyres") & reg("extblock")
    mk = mk.interacting(poly)
    body = (mk & reg("psd") & reg("salblock")) - reg("nsd")
    rhigh = mk & reg("psd") & reg("nsd") & reg("salblock")
    return body.count() + rhigh.count()


def _kl_fix(gds: str, block: str = "", out: str = ""):
    """Per cell that holds resistor poly itself (the rppd generator cells), so a
    hierarchical block keeps each marker in the cell of its resistor and deep LVS
    extracts every resistor in its own subcircuit."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(block) if block else ly.top_cell()
    L = _kl_layers(ly)
    dbu = ly.dbu
    n_ext = n_psd = n_rhigh = 0
    for ci in top.called_cells() + [top.cell_index()]:
        cell = ly.cell(ci)
        polyres = db.Region(cell.shapes(L["polyres"])).merged()
        if polyres.is_empty():
            continue
        # Magic writes rppd and rhigh alike (PolyRes, pSD, SalBlock): in the GDS only
        # the generator cell's name (Magic's gencell prefix) tells an rhigh apart, and
        # the rppd fix below would turn it into an rppd (no nSD)
        if cell.name.startswith("rhigh_"):
            n_ext += _kl_fix_rhigh(cell, L, polyres, EXTB_ENCLOSURE, dbu, db)
            n_rhigh += 1
            continue
        # resistor poly = body + contact heads (Rppd.d measures EXTBlock from the whole
        # GatPoly covering the body); EXTB_ENCLOSURE > the 0.18 enclosure rule, then close the
        # 0.08 gaps between neighbouring bodies so EXTB.b (0.31 space) cannot fire.
        gp = (db.Region(cell.shapes(L["gatpoly"])) + polyres).merged().interacting(polyres)
        ext = gp.sized(int(round(EXTB_ENCLOSURE / dbu)))
        close = int(round(0.20 / dbu))
        ext = ext.sized(close).sized(-close).merged()
        old = db.Region(cell.begin_shapes_rec(L["extblock"])).merged()
        add = (ext - old).merged()
        n_ext += add.count()
        cell.shapes(L["extblock"]).insert(add)
        # pSD must enclose each body by 0.18 (Rppd.b); Magic drops it inside a guard ring
        psd_need = polyres.sized(int(round(0.20 / dbu)))
        psd = db.Region(cell.begin_shapes_rec(L["psd"])).merged()
        missing = (psd_need - psd).merged()
        n_psd += missing.count()
        if not missing.is_empty():
            cell.shapes(L["psd"]).insert(missing)
    ly.write(out or gds)
    print(f"PAVO-RPPD {_kl_rppd_bodies(ly, top, db)}")
    print(f"PAVO-EXTB-ADDED {n_ext} PSD-ADDED {n_psd}" + (f" RHIGH-CELLS {n_rhigh}" if n_rhigh else ""))


def _kl_fix_rhigh(cell, L, polyres, enclosure, dbu, db) -> int:
    """rhigh = PolyRes & EXTBlock & pSD & nSD & SalBlock (res_derivations.lvs): add
    EXTBlock over the resistor poly (bodies + heads) sized `enclosure` (Rhi.e 0.18;
    gaps < 0.40 closed: EXTB.b), nSD = that EXTBlock + 0.05 (Rhi.c wants pSD and nSD
    0.18 around the poly), and pSD = pSD + nSD with notches < 0.32 closed (Rhi.b
    wants the two implants identical over the resistor). Returns EXTBlock shapes added."""
    um = lambda v: int(round(v / dbu))
    gp = (db.Region(cell.shapes(L["gatpoly"])) + polyres).merged().interacting(polyres)
    ext = gp.sized(um(enclosure)).sized(um(0.20)).sized(-um(0.20)).merged()
    add = (ext - db.Region(cell.shapes(L["extblock"])).merged()).merged()
    cell.shapes(L["extblock"]).insert(add)
    nsd = ext.sized(um(0.05)).merged()
    cell.shapes(L["nsd"]).insert((nsd - db.Region(cell.shapes(L["nsd"])).merged()).merged())
    psd = (db.Region(cell.shapes(L["psd"])) + nsd).merged()
    psd = psd.sized(um(0.16)).sized(-um(0.16)).merged()
    cell.shapes(L["psd"]).clear()
    cell.shapes(L["psd"]).insert(psd)
    return add.count()


def _kl_bbox(gds: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    b = ly.top_cell().dbbox()
    print(f"PAVO-BBOX {b.width():.3f} {b.height():.3f}")


def _kl_render():
    import pya  # noqa: inside `klayout -r`
    g = globals()
    gds, png, lyp, width = g["gds"], g["png"], g["lyp"], int(g.get("width", 1000))
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    b = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    h = int(width * b.height() / max(b.width(), 1e-9))
    view.resize(width, h)
    view.zoom_box(b)
    view.save_image(png, width, h)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "_kl_fix":
        _kl_fix(*sys.argv[2:5])
    elif len(sys.argv) > 1 and sys.argv[1] == "_kl_count":
        import klayout.db as _db
        _ly = _db.Layout()
        _ly.read(sys.argv[2])
        print(f"PAVO-RPPD {_kl_rppd_bodies(_ly, _ly.top_cell(), _db)}")
    elif len(sys.argv) > 1 and sys.argv[1] == "_kl_bbox":
        _kl_bbox(sys.argv[2])
    elif "png" in globals() and "gds" in globals():
        _kl_render()
    else:
        import argparse
        ap = argparse.ArgumentParser(description="PAVO layout sign-off (also: python -m pavo <step>)")
        ap.add_argument("step", choices=["layout", "drc", "lvs", "pex"])
        ap.add_argument("block")
        a = ap.parse_args()
        sys.path.insert(0, str(ROOT))
        try:
            globals()["step_" + a.step](a.block)
        except SignoffError as e:
            print(f"SIGNOFF FAILED: {e}", file=sys.stderr)
            sys.exit(1)
