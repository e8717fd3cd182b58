"""xschem batch netlisting of a block's schematic (simulation and LVS forms)."""
import os
import subprocess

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
    out.mkdir(parents=True, exist_ok=True)
    name = f"{block}.cdl" if lvs else f"{block}.spice"
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit / "libs.tech" / "xschem" / "xschemrc"), "--tcl", tcl,
                        "-o", str(out), "-N", name, str(sch)],
                       capture_output=True, text=True, env=env, cwd=sch.parent)
    path = out / name
    if p.returncode != 0 or not path.exists() or f".subckt {block}" not in path.read_text():
        raise RuntimeError(f"{sch}: xschem netlisting failed (rc {p.returncode}): {p.stderr[-400:]}")
    return path

