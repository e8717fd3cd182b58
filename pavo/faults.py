"""The planted faults' list, read from their patches' headers.

Each planted fault is a deliberate test bug: a patch tests/faults/<block>/<name>.patch
against the block's sources (tests/faults/_kit/ holds those of the kit's resistor handling,
against pavo/signoff.py). The tests apply each to a copy (tests/faults/harness.py); the
product never contains one. This module only reads the headers: what each plants, the
check that must catch it, and for a listed miss why none does, which `make unmet` prints.
PAVO_FAULTS points at another folder of patches (a test's new block)."""
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, blocks
from .schema import SpecError

FAULTS_DIR = Path(os.environ.get("PAVO_FAULTS") or ROOT / "tests" / "faults")
KIT = "_kit"
FIRST_LINE = "# DELIBERATE TEST BUG: "
# the checks a header may name, and the words after each: drc and rows name one or more
# rules or rows; a rule may be bound to a resistor kind (Rhi.e[rhigh]: where the block
# draws rhigh)
CHECKS = {"lvs": False, "labels": False, "drc": True, "rows": True}


class FaultError(SpecError):
    """A patch or header that cannot be read: one line naming the file and the field."""


@dataclass(frozen=True)
class Fault:
    path: Path
    block: str              # the block's folder, or _kit
    name: str
    plants: str
    check: str              # lvs | labels | drc | rows
    args: tuple             # the rules or rows
    miss: str               # why no check catches it ("" when one must)

    @property
    def id(self):
        return f"{self.block}.{self.name}"


def read(path: Path) -> Fault:
    """The header of one patch, checked: the first line says it is a deliberate test bug,
    `plants:` and `caught by:` are there once, the check is known, a diff follows."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise FaultError(f"{path}: unreadable: {e.strerror}")
    lines = text.splitlines()
    if not lines or not lines[0].startswith(FIRST_LINE):
        raise FaultError(f"{path}: first line: must start '{FIRST_LINE.strip()}'")
    head = []
    for l in lines:
        if not l.startswith("#"):
            break
        head.append(l[1:].strip())
    if not re.search(r"^--- a/.*\n\+\+\+ b/.*\n@@ ", text, re.M):
        raise FaultError(f"{path}: diff: no unified diff (--- a/..., +++ b/..., @@) after the header")
    fields = {}
    for h in head:
        m = re.match(r"(plants|caught by|known miss):\s*(.*)$", h)
        if m:
            if m.group(1) in fields:
                raise FaultError(f"{path}: {m.group(1)}: given twice")
            fields[m.group(1)] = m.group(2).strip()
    for need in ("plants", "caught by"):
        if not fields.get(need):
            raise FaultError(f"{path}: {need}: missing or empty")
    words = fields["caught by"].split()
    if words[0] not in CHECKS:
        raise FaultError(f"{path}: caught by: '{words[0]}' is not a check ({', '.join(CHECKS)})")
    if CHECKS[words[0]] != bool(words[1:]):
        raise FaultError(f"{path}: caught by: '{words[0]}' " + ("needs the rules or rows it names"
                                                                 if CHECKS[words[0]] else "takes no words after it"))
    return Fault(path, path.parent.name, path.stem, fields["plants"], words[0], tuple(words[1:]),
                 fields.get("known miss", ""))


def of_block(block: str, folder: Path = None) -> list:
    """The block's own patches, by name, then the kit's where the block draws a kit
    resistor (block.yaml resistors)."""
    folder = Path(folder or FAULTS_DIR)
    out = [read(p) for p in sorted((folder / block).glob("*.patch"))]
    if blocks.load(block).resistors:
        out += [read(p) for p in sorted((folder / KIT).glob("*.patch"))]
    return out


def missed(names=None):
    """[(block.fault, why)] of every patch whose header lists it as a known miss: it stays
    planted and run, its test is an expected failure, and `make unmet` lists it."""
    out = []
    for b in names or blocks.names():
        out += [(f"{b}.{f.name}", f.miss) for f in of_block(b) if f.miss]
    return out
