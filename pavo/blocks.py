"""What is specific to a block: blocks/<block>/block.yaml (pins, bench front
ends, the device each planted fault mis-sizes, layout faults and resistors).
Adding a block adds a folder; no shared module is edited."""
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import ROOT
from .spec import SpecError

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
    cross: tuple            # cross-checks held for this block (check.CROSS ids)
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


def load(name):
    path = BLOCKS_DIR / name / "block.yaml"
    if not path.exists():
        raise BlockError(f"unknown block '{name}' (known: {', '.join(names()) or 'none'}); "
                         f"a block is a folder blocks/<name>/ with a block.yaml")
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise BlockError(f"{path}: not valid YAML: {e}")
    for key in ("pins", "benches", "vcm", "cload"):
        if not isinstance(d, dict) or d.get(key) in (None, "", [], {}):
            raise BlockError(f"{path}: missing field '{key}'")
    try:
        vcm, cload = float(d["vcm"]), float(d["cload"])
    except (TypeError, ValueError):
        raise BlockError(f"{path}: fields 'vcm' and 'cload' must be numbers")
    probe = dict(d.get("probe") or {})
    if probe and (set(probe) != {"bench", "net", "instances"} or probe["bench"] not in d["benches"]):
        raise BlockError(f"{path}: field 'probe' needs bench (one of the block's benches), net and instances")
    return Block(name, path.parent, tuple(d["pins"]), dict(d["benches"]), vcm, cload,
                 dict(d.get("faults") or {}), dict(d.get("layout") or {}), probe,
                 tuple(d.get("cross") or ("noise_sum", "noise_path")), bool(d.get("sizing")),
                 dict(d.get("system") or {}), dict(d.get("versus") or {}))
