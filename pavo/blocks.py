"""What is specific to a block: blocks/<block>/block.yaml declares what the block has
(pins, outputs, benches, resistor kinds, a loop-gain probe, the cross-checks it holds,
what extraction may only move one way, layout subcells), and an
optional blocks/<block>/figures.py holds the formulas of its own benches (derived
figures and their cross-checks, information figures, plot panels). Shared steps and
tests follow the declaration; adding a block adds a folder and edits no shared module.

PAVO_BLOCKS points the flow at another folder of blocks (a test's minimal block)."""
import importlib.util
import os
from dataclasses import dataclass, field
from pathlib import Path
from types import ModuleType

from . import ROOT, kinds, schema
from .schema import SpecError

BLOCKS_DIR = Path(os.environ.get("PAVO_BLOCKS") or ROOT / "blocks")
RESISTOR_KINDS = ("rppd", "rhigh")
# corner libraries a deck may load (spec corner -> section): the kit's hv MOS, its lv MOS,
# the resistor and capacitor corners
LIBS = {"mos_hv": ("cornerMOShv.lib", "mos"), "mos_lv": ("cornerMOSlv.lib", "mos"),
        "res": ("cornerRES.lib", "res"), "cap": ("cornerCAP.lib", "cap")}
DEFAULT_LIBS = ("mos_hv", "res", "cap")


class BlockError(SpecError):
    """An unknown or malformed block: the message names the block and the file."""


def names():
    """Every block with a block.yaml, in name order."""
    return sorted(p.parent.name for p in BLOCKS_DIR.glob("*/block.yaml"))


def ordered():
    """Every block, each after the blocks whose layout it places (layout.subcells)."""
    out = []

    def visit(name):
        for sub in load(name).layout.get("subcells", []):
            visit(sub)
        if name not in out:
            out.append(name)
    for name in names():
        visit(name)
    return out


@dataclass(frozen=True)
class Block:
    name: str
    dir: Path
    pins: tuple
    outputs: tuple          # the output pins the shared benches read: two = differential, one = single-ended
    benches: dict           # bench -> front end (bench/<front>.cir)
    vcm: float
    cload: float
    resistors: dict         # kit resistor kinds drawn: {rppd|rhigh: {w, l}}, {} for none
    cross: tuple            # cross-checks held for this block (kinds.CROSS or figures.py CROSS ids)
    layout: dict = field(default_factory=dict)
    probe: dict = field(default_factory=dict)   # loop-gain probe: {bench, net, instances} (benches.insert_probe)
    extraction: dict = field(default_factory=dict)  # {figure: falls|rises}: what wiring may only move one way
    edges: dict = field(default_factory=dict)   # {bench: {raw, figures}}: the transient kind (pavo.edges)
    libs: tuple = DEFAULT_LIBS                   # corner libraries of its decks (LIBS)
    supplies: dict = field(default_factory=dict)  # extra supplies {net: value expression} beside vdd/vss
    system: dict = field(default_factory=dict)  # datasheet: {row id: spec system row id} the row is shown against
    versus: dict = field(default_factory=dict)  # datasheet: {row id: [subcell block, its row id, what the ratio is]}
    rshunt: bool = False                         # its benches need 1 Tohm from every node (their decks; pavo.benches)
    own: ModuleType | None = None                # blocks/<block>/figures.py, when there is one
    standins: dict = field(default_factory=dict)  # {bench: {subckt: stand-in}}: bench/<stand-in>.sub replaces the subckt's body
    measures: dict = field(default_factory=dict)  # {row id: system row id}: the row's figure is that system row's measure
    short_form: dict = field(default_factory=dict)  # {bench: {mos: [...], views: [...]}}: the short form runs less of it

    def bench_corners(self, bench, form, corners):
        """The corners a bench runs at in a run form: every corner of the form, but in the
        short form only those of the MOS corners the block's short_form names for it."""
        mos = (self.short_form.get(bench) or {}).get("mos") if form == "short" else None
        return [c for c in corners if not mos or c.mos in mos]

    def bench_views(self, bench, form, views=("sch", "pex")):
        """The views a bench runs on in a run form (short_form views, short form only)."""
        only = (self.short_form.get(bench) or {}).get("views") if form == "short" else None
        return tuple(v for v in views if not only or v in only)

    @property
    def schematic(self):
        return self.dir / "schematic" / f"{self.name}.sch"

    @property
    def layout_script(self):
        return self.dir / "layout" / f"{self.name}.tcl"

    @property
    def differential(self):
        return len(self.outputs) == 2

    @property
    def has_mc(self):
        return "mc" in self.benches

    @property
    def sizing_script(self):
        p = self.dir / "sizing.py"
        return p if p.exists() else None

    def cross_table(self):
        """{id: (figure, tolerance key)} of every cross-check this block can hold: the
        shared kinds' and its own (figures.py CROSS)."""
        return {**kinds.CROSS, **dict(getattr(self.own, "CROSS", {}) or {})}

    def derive(self, figs):
        """The block's own derived figures from one corner's figures (figures.py derive)."""
        fn = getattr(self.own, "derive", None)
        return fn(figs) if fn else {}

    def derived(self, bench):
        """Figures the block's formulas derive from a bench's figures (figures.py DERIVED:
        {bench: names}), which a spec row may hold like the printed ones."""
        return tuple((getattr(self.own, "DERIVED", {}) or {}).get(bench, ()))

    def info(self):
        return tuple(kinds.INFO) + tuple(getattr(self.own, "INFO", ()) or ())

    def plots(self):
        return tuple(kinds.PLOTS) + tuple(getattr(self.own, "PLOTS", ()) or ())

    def front(self, bench):
        """The bench's front end: sources, sensor, DUT instance and loads."""
        p = self.dir / "bench" / f"{self.benches[bench]}.cir"
        if not p.exists():
            raise BlockError(f"{self.dir / 'block.yaml'}: benches.{bench}: no front end {p}")
        return p.read_text()


SIZE = {"w": schema.number, "l": schema.number}
NETS = (lambda v: isinstance(v, str) or (schema.strings(v) and len(v) > 0), "a net or a list of nets")
SYSTEM = (lambda v: isinstance(v, str) or (schema.strings(v) and len(v) == 2), "a system row id or [id, note]")
VERSUS = (lambda v: schema.strings(v) and len(v) == 3, "[subcell block, its row id, what the ratio is]")
FIELDS = {"pins": schema.strings, "outputs": schema.strings, "benches": dict, "vcm": schema.number,
          "cload": schema.number, "resistors": dict, "cross": schema.strings, "layout": dict,
          "probe": dict, "extraction": dict, "edges": dict, "libs": schema.strings, "supplies": dict,
          "system": dict, "versus": dict, "rshunt": bool, "standins": dict, "measures": dict,
          "short_form": dict}
REQUIRED = ("pins", "outputs", "benches", "vcm", "cload", "resistors", "cross")


def _check(d, path, cross_ids=tuple(kinds.CROSS)):
    """block.yaml's shape: known keys of the right types (what it names is checked
    against the spec and the bench folder by pavo.validate)."""
    schema.mapping(d, path, "", FIELDS, required=REQUIRED)
    for key in ("pins", "benches"):
        if not d[key]:
            raise BlockError(f"{path}: {key}: empty")
    if not 1 <= len(d["outputs"]) <= 2 or any(o not in d["pins"] for o in d["outputs"]):
        raise BlockError(f"{path}: outputs: one pin (single-ended) or two (differential, + then -) "
                         f"of the block's pins, got {d['outputs']!r}")
    for bench, front in d["benches"].items():
        if not isinstance(front, str):
            raise BlockError(f"{path}: benches.{bench}: expected the name of a front end (bench/<front>.cir), got {front!r}")
    for kind in d["resistors"]:
        if kind not in RESISTOR_KINDS:
            raise BlockError(f"{path}: resistors.{kind}: not a kit resistor kind ({', '.join(RESISTOR_KINDS)})")
        schema.mapping(d["resistors"][kind], path, f"resistors.{kind}", SIZE, required=("w", "l"))
    # planted faults are patches the tests apply to a copy (tests/faults/), never the block's
    schema.mapping(d.get("layout") or {}, path, "layout", {"subcells": schema.strings})
    if d.get("probe"):
        schema.mapping(d["probe"], path, "probe", {"bench": str, "net": NETS, "instances": str},
                       required=("bench", "net", "instances"))
        if d["probe"]["bench"] not in d["benches"]:
            raise BlockError(f"{path}: probe.bench: '{d['probe']['bench']}' is not one of the block's benches")
    for rid in d["cross"]:
        if rid not in cross_ids:
            raise BlockError(f"{path}: cross: unknown cross-check '{rid}' (known: {', '.join(cross_ids)})")
    for fig, way in (d.get("extraction") or {}).items():
        if way not in ("falls", "rises"):
            raise BlockError(f"{path}: extraction.{fig}: 'falls' or 'rises', got {way!r}")
    for bench, e in (d.get("edges") or {}).items():
        schema.mapping(e, path, f"edges.{bench}", {"raw": str, "figures": dict}, required=("raw", "figures"))
        if bench not in d["benches"]:
            raise BlockError(f"{path}: edges.{bench}: not one of the block's benches")
        from . import edges         # numpy: only for a block that reads a transient
        edges.check(e["figures"], f"{path}: edges.{bench}.figures")
    for lib in d.get("libs") or ():
        if lib not in LIBS:
            raise BlockError(f"{path}: libs: '{lib}' is not a corner library ({', '.join(LIBS)})")
    for net, value in (d.get("supplies") or {}).items():
        if net.lower() in ("vdd", "vss") or not isinstance(value, (str, int, float)) or isinstance(value, bool):
            raise BlockError(f"{path}: supplies.{net}: an extra supply net (not vdd/vss) with a value or "
                             f"an expression such as '{{vdd}}', got {value!r}")
    for bench, subs in (d.get("standins") or {}).items():
        if bench not in d["benches"] or not isinstance(subs, dict) or not all(
                isinstance(k, str) and isinstance(v, str) for k, v in subs.items()):
            raise BlockError(f"{path}: standins.{bench}: one of the block's benches, mapping {{subckt: stand-in}}")
        for v in subs.values():
            if not (path.parent / "bench" / f"{v}.sub").exists():
                raise BlockError(f"{path}: standins.{bench}: no stand-in bench/{v}.sub")
    for bench, s in (d.get("short_form") or {}).items():
        if bench not in d["benches"]:
            raise BlockError(f"{path}: short_form.{bench}: not one of the block's benches")
        schema.mapping(s, path, f"short_form.{bench}", {"mos": schema.strings, "views": schema.strings})
        if any(v not in ("sch", "pex") for v in s.get("views") or ()):
            raise BlockError(f"{path}: short_form.{bench}.views: sch and/or pex, got {s['views']!r}")
    schema.mapping(d.get("measures") or {}, path, "measures", {k: str for k in d.get("measures") or {}})
    schema.mapping(d.get("system") or {}, path, "system", {k: SYSTEM for k in d.get("system") or {}})
    schema.mapping(d.get("versus") or {}, path, "versus", {k: VERSUS for k in d.get("versus") or {}})


def _own(name, folder):
    """blocks/<block>/figures.py as a module (None when the block has none)."""
    p = folder / "figures.py"
    if not p.exists():
        return None
    spec = importlib.util.spec_from_file_location(f"pavo_block_{name}_figures", p)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:          # a broken block file is bad input naming it
        raise BlockError(f"{p}: {type(e).__name__}: {e}")
    cross = getattr(mod, "CROSS", {}) or {}
    if not isinstance(cross, dict) or not all(isinstance(v, tuple) and len(v) == 2 for v in cross.values()):
        raise BlockError(f"{p}: CROSS: expected {{id: (figure, tolerance key)}}")
    return mod


_CACHE = {}


def load(name):
    """The block, parsed once per content of its block.yaml and figures.py (a run loads a
    block once; the object is passed on from there)."""
    path = BLOCKS_DIR / name / "block.yaml"
    if not path.exists():
        raise BlockError(f"unknown block '{name}' (known: {', '.join(names()) or 'none'}); "
                         f"a block is a folder blocks/<name>/ with a block.yaml")
    own_path = path.parent / "figures.py"
    key = (path, path.stat().st_mtime_ns, own_path.stat().st_mtime_ns if own_path.exists() else None)
    if key in _CACHE:
        return _CACHE[key]
    d = schema.read_yaml(path)
    own = _own(name, path.parent)
    _check(d, path, list(kinds.CROSS) + list(getattr(own, "CROSS", {}) or {}))
    b = Block(name, path.parent, tuple(d["pins"]), tuple(d["outputs"]), dict(d["benches"]), float(d["vcm"]),
              float(d["cload"]), dict(d["resistors"]), tuple(d["cross"]),
              dict(d.get("layout") or {}), dict(d.get("probe") or {}), dict(d.get("extraction") or {}),
              dict(d.get("edges") or {}), tuple(d.get("libs") or DEFAULT_LIBS), dict(d.get("supplies") or {}),
              dict(d.get("system") or {}), dict(d.get("versus") or {}), d.get("rshunt", False), own,
              dict(d.get("standins") or {}), dict(d.get("measures") or {}), dict(d.get("short_form") or {}))
    _CACHE[key] = b
    return b


def get(block):
    """A Block from a Block or a name."""
    return block if isinstance(block, Block) else load(block)
