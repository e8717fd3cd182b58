"""The specification table: load, validate, and name the corners.

spec/spec.yaml is the single place where limits live; everything else asks
this module. Bad input fails loudly, naming the file and the row."""
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .schema import SpecError, finite, integer, mapping, number, numbers, read_yaml, strings

# PAVO_SPEC points the flow at another table (the gate's tests hold a changed copy)
SPEC_FILE = Path(os.environ.get("PAVO_SPEC") or ROOT / "spec" / "spec.yaml")
KNOWN_KITS = ("ihp-sg13g2",)
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
ROW_KINDS = ("binding", "stretch", "report")
ROW_FIELDS = {"id": str, "kind": str, "quantity": str, "unit": str, "brief": str, "reason": str,
              "min": number, "max": number, "bench": str, "figure": str, "revised": dict}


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
        if not finite(value):          # missing, NaN, inf or not a number: never a pass
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def margin(self, value):
        """Distance to the nearest limit, as a fraction of that limit (+ = inside)."""
        if not finite(value):
            return None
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
    # frames of a random noise record (a chopped transient's FFT), per run form
    record_frames: dict = field(default_factory=lambda: {"short": 4, "full": 64})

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
    where = f"{where} (id={d.get('id', '?')})"
    mapping(d, path, where, ROW_FIELDS, required=("id", "kind", "quantity", "unit", "brief", "reason"))
    if d["kind"] not in ROW_KINDS:
        raise SpecError(f"{path}: {where}.kind: '{d['kind']}', not one of {ROW_KINDS}")
    lo, hi = d.get("min"), d.get("max")
    if d["kind"] == "binding" and lo is None and hi is None:
        raise SpecError(f"{path}: {where}: a binding row needs a limit (min and/or max)")
    if d["kind"] == "report" and (lo is not None or hi is not None):
        raise SpecError(f"{path}: {where}: a report row holds no limit (make it binding or stretch)")
    if lo is not None and hi is not None and lo > hi:
        raise SpecError(f"{path}: {where}: min {lo} > max {hi}")
    if block is not None and (not d.get("bench") or not d.get("figure")):
        raise SpecError(f"{path}: {where}: a block row needs 'bench' and 'figure'")
    rev = d.get("revised")
    if rev is not None:
        mapping(rev, path, f"{where}.revised", {"from": number, "reason": str}, required=("from", "reason"))
        new = hi if hi is not None else lo
        old = rev["from"]
        if not old or not new or not 0.5 <= new / old <= 2.0:
            raise SpecError(f"{path}: {where}.revised: a revision may move a limit by a factor of 2 at most")
    return Row(block=block, **{k: d.get(k) for k in ROW_FIELDS})


def check_kit():
    """The flow only runs on IHP SG13G2; anything else is 'nokit'."""
    kit = os.environ.get("PDK", "ihp-sg13g2")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if kit not in KNOWN_KITS:
        raise KitError(f"nokit: process kit '{kit}' is not supported (PAVO runs on {', '.join(KNOWN_KITS)})")
    if not (Path(root) / kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").exists():
        raise KitError(f"nokit: kit '{kit}' not found under PDK_ROOT={root}")
    return Path(root) / kit


TOP = {"noise_reference": str, "supply": dict, "system": list, "blocks": dict, "checks": dict, "corners": dict}


def load(path=None):
    path = Path(path or SPEC_FILE)
    raw = read_yaml(path)
    mapping(raw, path, "", TOP, required=("system", "blocks", "corners", "checks"))
    mapping(raw.get("supply") or {}, path, "supply", {"vdd_nominal": number, "vdd_tolerance": number})
    system = [_row(d, path, f"system row {i + 1}") for i, d in enumerate(raw["system"])]
    blocks = {}
    for b, bd in raw["blocks"].items():
        mapping(bd, path, f"blocks.{b}", {"description": str, "rows": list}, required=("rows",))
        if not bd["rows"]:
            raise SpecError(f"{path}: blocks.{b}.rows: no rows")
        blocks[b] = [_row(d, path, f"blocks.{b} row {i + 1}", block=b) for i, d in enumerate(bd["rows"])]
        ids = [r.id for r in blocks[b]]
        if len(set(ids)) != len(ids):
            raise SpecError(f"{path}: blocks.{b}: duplicate row ids {ids}")
    # the cross-checks' tolerances, by key: which block holds which is pavo.validate's
    checks = raw["checks"]
    if not isinstance(checks, dict):
        raise SpecError(f"{path}: checks: expected {{tolerance key: number}}, got {checks!r}")
    for key, v in checks.items():
        if not number(v) or not 0 < v < 1:
            raise SpecError(f"{path}: checks.{key} must be a number between 0 and 1, got {v!r}")
    c = mapping(raw["corners"], path, "corners",
                {"short": strings, "full": dict, "mc_runs": dict, "mc_seed": integer, "record_frames": dict},
                required=("short", "full", "mc_runs", "mc_seed", "record_frames"))
    mapping(c["full"], path, "corners.full", {"mos": strings, "vdd": numbers, "cap": strings},
            required=("mos", "vdd", "cap"))
    mapping(c["mc_runs"], path, "corners.mc_runs", {"short": integer, "full": integer}, required=("short", "full"))
    mapping(c["record_frames"], path, "corners.record_frames", {"short": integer, "full": integer},
            required=("short", "full"))
    for form, n in c["record_frames"].items():
        if not n >= 1:
            raise SpecError(f"{path}: corners.record_frames.{form}: {n!r} is not a count of frames (1 or more)")
    short = [parse_corner(n, f"{path}: corners.short") for n in c["short"]]
    full = []
    for m in c["full"]["mos"]:
        for v in c["full"]["vdd"]:
            for cap in c["full"]["cap"]:
                full.append(parse_corner(Corner(m, float(v), cap).name, f"{path}: corners.full"))
    return Spec(path, system, blocks, short, full, dict(c["mc_runs"]), int(c["mc_seed"]), dict(checks), raw,
                dict(c["record_frames"]))
