"""xschem batch netlisting of a block's schematic (simulation and LVS forms)."""
import os
import shutil
import subprocess
from pathlib import Path

from . import BUILD, blocks
from .spec import check_kit


def netlist(block, lvs=False):
    """Top level as a .subckt (the benches instantiate it). lvs=True gives the
    M/R/C form with explicit resistor values that the KLayout LVS deck reads."""
    kit = check_kit()
    sch = blocks.load(block).schematic
    if not sch.exists():
        raise FileNotFoundError(f"{sch}: no schematic for block '{block}'")
    out = BUILD / block / "netlist"
    # each call netlists into a folder of its own and moves the file into place whole: steps
    # that run side by side (a block's planted layout faults) netlist the same block at once,
    # and one was seen reading the other's half-written file
    tmp = out / f".xschem-{os.getpid()}"
    tmp.mkdir(parents=True, exist_ok=True)
    name = f"{block}.cdl" if lvs else f"{block}.spice"
    # (xschem runs that start together: with no ~/.xschem, or a disk undo buffer, some were
    # seen to exit with no netlist: KIT_NOTES)
    tcl = "set top_is_subckt 1; set undo_type memory" + ("; set lvs_netlist 1" if lvs else "")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit / "libs.tech" / "xschem" / "xschemrc"), "--tcl", tcl,
                        "-o", str(tmp), "-N", name, str(sch)],
                       capture_output=True, text=True, env=env, cwd=sch.parent)
    written = tmp / name
    if p.returncode != 0 or not written.exists() or f".subckt {block}" not in written.read_text():
        raise RuntimeError(f"{sch}: xschem netlisting failed (rc {p.returncode}): {p.stderr[-400:]}")
    path = out / name
    os.replace(written, path)
    shutil.rmtree(tmp, ignore_errors=True)
    return path

