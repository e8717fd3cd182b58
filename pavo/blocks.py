"""What is specific to a block: blocks/<block>/block.yaml (pins, bench front
ends, the device each planted fault mis-sizes, layout faults and resistors).
Adding a block adds a folder; no shared module is edited."""
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, schema
from .spec import CROSS, SpecError

BLOCKS_DIR = ROOT / "blocks"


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
    benches: dict           # bench -> front end (bench/<front>.cir)
    vcm: float
    cload: float
    faults: dict
    layout: dict
    probe: dict             # loop-gain probe: {bench, net, instances} (benches.insert_probe)
    cross: tuple            # cross-checks held for this block (spec.CROSS ids)
    sizing: bool            # the capacitance-matching sizing study (pavo.sizing) is this block's
    system: dict            # datasheet: {row id: spec system row id} the row is shown against
    versus: dict            # datasheet: {row id: [subcell block, its row id, what the ratio is]}

    @property
    def schematic(self):
        return self.dir / "schematic" / f"{self.name}.sch"

    @property
    def layout_script(self):
        return self.dir / "layout" / f"{self.name}.tcl"

    def front(self, bench):
        """The bench's front end: sources, sensor, DUT instance and loads."""
        p = self.dir / "bench" / f"{self.benches[bench]}.cir"
        if not p.exists():
            raise BlockError(f"{self.dir / 'block.yaml'}: benches.{bench}: no front end {p}")
        return p.read_text()


FAULT = {"instance": str, "instances": str, "count": schema.integer, "param": str, "scale": schema.number,
         "benches": schema.strings, "catch": schema.strings}
SIZE = {"w": schema.number, "l": schema.number}
NETS = (lambda v: isinstance(v, str) or (schema.strings(v) and len(v) > 0), "a net or a list of nets")
SYSTEM = (lambda v: isinstance(v, str) or (schema.strings(v) and len(v) == 2), "a system row id or [id, note]")
VERSUS = (lambda v: schema.strings(v) and len(v) == 3, "[subcell block, its row id, what the ratio is]")
FIELDS = {"pins": schema.strings, "benches": dict, "vcm": schema.number, "cload": schema.number,
          "faults": dict, "layout": dict, "probe": dict, "cross": schema.strings, "sizing": bool,
          "system": dict, "versus": dict}


def _check(d, path):
    """block.yaml's shape: known keys of the right types (what it names is checked
    against the spec and the bench folder by pavo.validate)."""
    schema.mapping(d, path, "", FIELDS, required=("pins", "benches", "vcm", "cload", "cross"))
    if not d["pins"] or not d["benches"]:
        raise BlockError(f"{path}: {'pins' if not d['pins'] else 'benches'}: empty")
    for bench, front in d["benches"].items():
        if not isinstance(front, str):
            raise BlockError(f"{path}: benches.{bench}: expected the name of a front end (bench/<front>.cir), got {front!r}")
    for name, f in (d.get("faults") or {}).items():
        schema.mapping(f, path, f"faults.{name}", FAULT, required=("scale", "benches", "catch"))
        if ("instance" in f) == ("instances" in f) or ("instances" in f) != ("count" in f):
            raise BlockError(f"{path}: faults.{name}: give either instance, or instances with count")
        if f.get("param", "w") not in ("w", "l"):
            raise BlockError(f"{path}: faults.{name}.param: 'w' or 'l', got {f['param']!r}")
    lay = schema.mapping(d.get("layout") or {}, path, "layout",
                         {"subcells": schema.strings, "faults": dict, "rppd": dict, "rhigh": dict})
    for kind in ("rppd", "rhigh"):
        if kind in lay:
            schema.mapping(lay[kind], path, f"layout.{kind}", SIZE, required=("w", "l"))
    for name, catcher in (lay.get("faults") or {}).items():
        if not isinstance(catcher, str):
            raise BlockError(f"{path}: layout.faults.{name}: expected 'lvs' or a DRC rule name, got {catcher!r}")
    if d.get("probe"):
        schema.mapping(d["probe"], path, "probe", {"bench": str, "net": NETS, "instances": str},
                       required=("bench", "net", "instances"))
        if d["probe"]["bench"] not in d["benches"]:
            raise BlockError(f"{path}: probe.bench: '{d['probe']['bench']}' is not one of the block's benches")
    known = [rid for rid, _, _ in CROSS]
    for rid in d["cross"]:
        if rid not in known:
            raise BlockError(f"{path}: cross: unknown cross-check '{rid}' (known: {', '.join(known)})")
    schema.mapping(d.get("system") or {}, path, "system", {k: SYSTEM for k in d.get("system") or {}})
    schema.mapping(d.get("versus") or {}, path, "versus", {k: VERSUS for k in d.get("versus") or {}})


def load(name):
    path = BLOCKS_DIR / name / "block.yaml"
    if not path.exists():
        raise BlockError(f"unknown block '{name}' (known: {', '.join(names()) or 'none'}); "
                         f"a block is a folder blocks/<name>/ with a block.yaml")
    d = schema.read_yaml(path)
    _check(d, path)
    return Block(name, path.parent, tuple(d["pins"]), dict(d["benches"]), float(d["vcm"]), float(d["cload"]),
                 dict(d.get("faults") or {}), dict(d.get("layout") or {}), dict(d.get("probe") or {}),
                 tuple(d["cross"]), bool(d.get("sizing")), dict(d.get("system") or {}), dict(d.get("versus") or {}))
