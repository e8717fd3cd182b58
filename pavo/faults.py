"""Planted faults: each must be caught by the check that guards it, or CI fails.

- tail_quarter: the tail device drawn at a quarter of its width (a quarter of
  the tail current) -> the spec check must fail the noise or bandwidth row;
- short_out: OUTP strapped to OUTN in the layout -> LVS must fail;
- spacing: a spacing cut in the layout -> DRC must fail."""
import re

from . import BUILD
from . import flow, schematic, spec as specmod

TAIL = {"dda_in": "XM5"}          # the device that sets the stage's tail current


class FaultNotCaught(AssertionError):
    pass


def scale_width(netlist_text, inst, factor):
    """Scale the w= of one instance; exactly one line must match."""
    pat = re.compile(rf"^({re.escape(inst)}\s.*?\bw=)([0-9.eE+-]+)(u?)", re.M | re.I)
    hits = pat.findall(netlist_text)
    if len(hits) != 1:
        raise ValueError(f"fault: instance {inst} found {len(hits)} times in the netlist")

    def sub(m):
        val = float(m.group(2)) * (1e-6 if m.group(3) else 1.0) * factor
        return f"{m.group(1)}{val:.6g}"
    return pat.sub(sub, netlist_text)


def tail_quarter(block="dda_in", spec=None):
    spec = spec or specmod.load()
    src = schematic.netlist(block).read_text()
    d = BUILD / block / "faults" / "tail_quarter"
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    dut.write_text(scale_width(src, TAIL[block], 0.25))
    tt = [c for c in spec.corners("short") if c.mos == "tt"]
    res = flow.simulate(block, dut, view="fault_tail_quarter", corners=tt, spec=spec,
                        benches_run=("op", "ac", "noise"))
    rows = {r.id: r for r in spec.rows(block)}
    failed = []
    for cname, figs in res.items():
        for rid in ("noise", "bandwidth"):
            if not rows[rid].passes(figs.get(rows[rid].figure)):
                failed.append(f"{rid}@{cname}: {figs.get(rows[rid].figure):.4g} {rows[rid].unit}")
    if not failed:
        raise FaultNotCaught(f"tail cut to a quarter passed noise and bandwidth: {res}")
    return failed
