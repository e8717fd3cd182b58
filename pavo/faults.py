"""Planted schematic faults: each must be caught by the spec check, or CI fails.

A block lists its faults in blocks/<block>/block.yaml: the instance a fault
mis-sizes (or a regex `instances` with their `count`), the factor on its width
(or on `param: l`), the benches to run and the rows of which at least one must
fail at tt (e.g. dda_in's tail device at a quarter of its
width, a quarter of the tail current: noise or bandwidth must fail).
Layout faults (a net shorted, a spacing cut) live in pavo.signoff."""
import re

from . import BUILD
from . import blocks, flow, schematic, spec as specmod


class FaultNotCaught(AssertionError):
    pass


def scale_param(netlist_text, inst, factor, param="w", count=1):
    """Scale the `param` (w or l) of the instances whose names match the regex `inst`
    (anchored); exactly `count` lines must match, so a typo cannot plant nothing."""
    pat = re.compile(rf"^((?:{inst})\s.*?\b{param}=)([0-9.eE+-]+)(u?)", re.M | re.I)
    hits = pat.findall(netlist_text)
    if len(hits) != count:
        raise ValueError(f"fault: instance {inst} found {len(hits)} times in the netlist, expected {count}")

    def sub(m):
        val = float(m.group(2)) * (1e-6 if m.group(3) else 1.0) * factor
        return f"{m.group(1)}{val:.6g}"
    return pat.sub(sub, netlist_text)


def plant(block, name, spec=None):
    """Run a planted schematic fault at the tt corner of the short form;
    returns the rows it fails, or raises FaultNotCaught."""
    spec = spec or specmod.load()
    b = blocks.load(block)
    if name not in b.faults:
        raise blocks.BlockError(f"{b.dir / 'block.yaml'}: no fault '{name}' (known: {', '.join(b.faults)})")
    f = b.faults[name]
    d = BUILD / block / "faults" / name
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    # `instance` names one device; `instances` (a regex) with `count` a set of them, e.g.
    # every segment of a resistor string; `param` (w or l, default w) is the size scaled
    text = schematic.netlist(block).read_text()
    if "instances" in f:
        text = scale_param(text, f["instances"], f["scale"], f.get("param", "w"), int(f["count"]))
    else:
        text = scale_param(text, re.escape(f["instance"]), f["scale"], f.get("param", "w"))
    dut.write_text(text)
    tt = [c for c in spec.corners("short") if c.mos == "tt"]
    res = flow.simulate(block, dut, view=f"fault_{name}", corners=tt, spec=spec,
                        benches_run=tuple(f["benches"]))
    rows = {r.id: r for r in spec.rows(block)}
    failed = []
    for cname, figs in res.items():
        for rid in f["catch"]:
            v = figs.get(rows[rid].figure)
            if not rows[rid].passes(v):
                failed.append(f"{rid}@{cname}: {v:.4g} {rows[rid].unit}")
    if not failed:
        raise FaultNotCaught(f"{block}: fault {name} passed {', '.join(f['catch'])}: {res}")
    return failed
