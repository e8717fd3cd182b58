"""The specification table: load, validate, and name the corners.

spec/spec.yaml is the single place where limits live; everything else asks
this module. Bad input fails loudly, naming the file and the row."""
import os
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT

SPEC_FILE = ROOT / "spec" / "spec.yaml"
KNOWN_KITS = ("ihp-sg13g2",)
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
ROW_KINDS = ("binding", "stretch", "report")


class SpecError(ValueError):
    """A malformed specification: the message names the file and the row."""


class KitError(RuntimeError):
    """An unknown or missing process kit (message starts with 'nokit')."""


@dataclass
class Row:
    id: str
    kind: str
    quantity: str
    unit: str
    brief: str
    reason: str
    min: float | None = None
    max: float | None = None
    bench: str | None = None
    figure: str | None = None
    revised: dict | None = None
    block: str | None = None

    def limit_text(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g}..{self.max:g}"
        if self.min is not None:
            return f">= {self.min:g}"
        if self.max is not None:
            return f"<= {self.max:g}"
        return "report"

    def passes(self, value):
        if value is None:
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def margin(self, value):
        """Distance to the nearest limit, as a fraction of that limit (+ = inside)."""
        m = []
        if self.min is not None:
            m.append((value - self.min) / abs(self.min or 1))
        if self.max is not None:
            m.append((self.max - value) / abs(self.max or 1))
        return min(m) if m else None


@dataclass(frozen=True)
class Corner:
    mos: str
    vdd: float
    cap: str

    @property
    def name(self):
        return f"{self.mos}_{self.vdd:.1f}".replace(".", "v") + f"_{self.cap}"

    @property
    def res(self):
        # the resistor spread follows the cap corner: both are passive process spread
        return self.cap


def parse_corner(name, where="corner"):
    """'ss_3v0_wcs' -> Corner. Unknown names are an error, never a default."""
    try:
        mos, v, cap = name.split("_")
        vdd = float(v.replace("v", "."))
    except ValueError:
        raise SpecError(f"{where}: unknown corner '{name}' (expected <mos>_<v>v<d>_<cap>, e.g. tt_3v3_typ)")
    if mos not in MOS_CORNERS or cap not in PASSIVE_CORNERS or not 2.5 <= vdd <= 4.0:
        raise SpecError(f"{where}: unknown corner '{name}' (mos in {MOS_CORNERS}, cap in {PASSIVE_CORNERS})")
    return Corner(mos, vdd, cap)


@dataclass
class Spec:
    path: Path
    system: list
    blocks: dict            # block -> list[Row]
    corners_short: list
    corners_full: list
    mc_runs: dict
    mc_seed: int
    checks: dict
    raw: dict = field(repr=False, default_factory=dict)

    def rows(self, block):
        if block not in self.blocks:
            raise SpecError(f"{self.path}: no block '{block}' (known: {', '.join(self.blocks)})")
        return self.blocks[block]

    def corners(self, form):
        if form not in ("short", "full"):
            raise SpecError(f"{self.path}: unknown run form '{form}' (short|full)")
        return self.corners_short if form == "short" else self.corners_full


def _row(d, path, where, block=None):
    if not isinstance(d, dict):
        raise SpecError(f"{path}: {where}: a row must be a mapping, got {d!r}")
    for key in ("id", "kind", "quantity", "unit", "brief", "reason"):
        if key not in d or d[key] in (None, ""):
            raise SpecError(f"{path}: {where} (id={d.get('id', '?')}): missing field '{key}'")
    if d["kind"] not in ROW_KINDS:
        raise SpecError(f"{path}: {where} (id={d['id']}): field 'kind' is '{d['kind']}', not one of {ROW_KINDS}")
    known = {"id", "kind", "quantity", "unit", "brief", "reason", "min", "max", "bench", "figure", "revised"}
    extra = set(d) - known
    if extra:
        raise SpecError(f"{path}: {where} (id={d['id']}): unknown field(s) {sorted(extra)}")
    for key in ("min", "max"):
        if d.get(key) is not None and not isinstance(d[key], (int, float)):
            raise SpecError(f"{path}: {where} (id={d['id']}): field '{key}' is not a number: {d[key]!r}")
    if d.get("min") is not None and d.get("max") is not None and d["min"] > d["max"]:
        raise SpecError(f"{path}: {where} (id={d['id']}): min {d['min']} > max {d['max']}")
    if block is not None and (not d.get("bench") or not d.get("figure")):
        raise SpecError(f"{path}: {where} (id={d['id']}): a block row needs 'bench' and 'figure'")
    rev = d.get("revised")
    if rev is not None:
        if not isinstance(rev, dict) or "from" not in rev or not rev.get("reason"):
            raise SpecError(f"{path}: {where} (id={d['id']}): 'revised' needs 'from' and 'reason'")
        new = d.get("max", d.get("min"))
        old = rev["from"]
        if not old or not new or not 0.5 <= new / old <= 2.0:
            raise SpecError(f"{path}: {where} (id={d['id']}): a revision may move a limit by a factor of 2 at most")
    return Row(block=block, **{k: d.get(k) for k in known})


def check_kit():
    """The flow only runs on IHP SG13G2; anything else is 'nokit'."""
    kit = os.environ.get("PDK", "ihp-sg13g2")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if kit not in KNOWN_KITS:
        raise KitError(f"nokit: process kit '{kit}' is not supported (PAVO runs on {', '.join(KNOWN_KITS)})")
    if not (Path(root) / kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").exists():
        raise KitError(f"nokit: kit '{kit}' not found under PDK_ROOT={root}")
    return Path(root) / kit


def load(path=SPEC_FILE):
    path = Path(path)
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found")
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}")
    if not isinstance(raw, dict):
        raise SpecError(f"{path}: top level must be a mapping")
    for key in ("system", "blocks", "corners"):
        if key not in raw:
            raise SpecError(f"{path}: missing section '{key}'")
    system = [_row(d, path, f"system row {i + 1}") for i, d in enumerate(raw["system"])]
    blocks = {}
    for b, bd in raw["blocks"].items():
        rows = bd.get("rows") if isinstance(bd, dict) else None
        if not rows:
            raise SpecError(f"{path}: block '{b}': no rows")
        blocks[b] = [_row(d, path, f"block {b} row {i + 1}", block=b) for i, d in enumerate(rows)]
        ids = [r.id for r in blocks[b]]
        if len(set(ids)) != len(ids):
            raise SpecError(f"{path}: block '{b}': duplicate row ids {ids}")
    checks = raw.get("checks") or {}
    from .check import CROSS      # here: check imports this module; the tolerances are those CROSS names
    for key in [tol for _, _, tol in CROSS]:
        if not isinstance(checks.get(key), (int, float)) or not 0 < checks[key] < 1:
            raise SpecError(f"{path}: checks.{key} must be a number between 0 and 1, got {checks.get(key)!r}")
    c = raw["corners"]
    short = [parse_corner(n, f"{path}: corners.short") for n in c["short"]]
    full = []
    for m in c["full"]["mos"]:
        for v in c["full"]["vdd"]:
            for cap in c["full"]["cap"]:
                full.append(parse_corner(Corner(m, float(v), cap).name, f"{path}: corners.full"))
    return Spec(path, system, blocks, short, full, dict(c["mc_runs"]), int(c["mc_seed"]), dict(checks), raw)
