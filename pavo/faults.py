"""Planted schematic faults: each must be caught by the spec check, or CI fails.

A block lists its faults in blocks/<block>/block.yaml: the instance a fault
mis-sizes (or a regex `instances` with their `count`), the factor on its width
(or on `param: l`), the benches to run and the rows of which at least one must
fail at tt (e.g. a tail device at a quarter of its width, a quarter of the
tail current: the noise, bandwidth or gain row must fail).
Layout faults (a net shorted, a spacing cut) live in pavo.signoff."""
import re

from . import BUILD
from . import blocks, edges, flow, schematic, spec as specmod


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


def rewire(netlist_text, inst, nodes, where="fault"):
    """The netlist with instance `inst`'s nodes moved: {position (1 = first node after the
    name): new net}. The instance must be there once, and each position must hold a node."""
    lines = netlist_text.split("\n")
    hits = [i for i, l in enumerate(lines) if l.split()[:1] == [inst]]
    if len(hits) != 1:
        raise ValueError(f"{where}: instance {inst} found {len(hits)} times in the netlist, expected 1")
    tok = lines[hits[0]].split()
    last = max(i for i, x in enumerate(tok) if "=" not in x)      # the subckt or model name
    for pos, net in nodes.items():
        if not 1 <= int(pos) < last:
            raise ValueError(f"{where}: {inst} has nodes 1..{last - 1}, not {pos}")
        tok[int(pos)] = str(net)
    lines[hits[0]] = " ".join(tok)
    return "\n".join(lines)


def missed(names=None):
    """[(block.fault, reason)] of every planted schematic fault its block declares a known
    miss (block.yaml faults.<name>.miss: why no check catches it): each stays planted and
    run, and `make unmet` lists it; a listed miss fails nothing but holds the release."""
    return [(f"{b}.{name}", f["miss"]) for b in (names or blocks.names())
            for name, f in blocks.load(b).faults.items() if f.get("miss")]


def plant(block, name, spec=None):
    """Run a planted schematic fault at the tt corner of the short form; returns
    every binding row of the benches it ran that fails there ("<row>@<corner>:
    <value> <unit>"), so a test can hold each against the clean schematic; raises
    FaultNotCaught when none of the fault's `catch` rows fails."""
    spec = spec or specmod.load()
    b = blocks.load(block)
    where = b.dir / "block.yaml"
    if name not in b.faults:
        raise blocks.BlockError(f"{where}: no fault '{name}' (known: {', '.join(b.faults)})")
    f = b.faults[name]
    # a misspelt bench or row would otherwise catch nothing, or fail as a KeyError;
    # a `catch` row must be a binding row that one of the fault's benches measures
    def known(field, names):
        bad = [x for x in f.get(field) or [] if x not in names]
        if bad or not f.get(field):
            raise blocks.BlockError(f"{where}: faults.{name}.{field}: {', '.join(bad) or 'empty'}"
                                    f" (known: {', '.join(names)})")
    known("benches", b.benches)
    held = [r for r in spec.rows(block) if r.kind == "binding" and r.bench in f["benches"]]
    known("catch", [r.id for r in held])
    d = BUILD / block / "faults" / name
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    # `instance` names one device; `instances` (a regex) with `count` a set of them, e.g.
    # every segment of a resistor string; `param` (w or l, default w) is the size scaled
    text = schematic.netlist(block).read_text()
    if "nodes" in f:            # a mis-wired instance: some of its nodes on other nets
        text = rewire(text, f["instance"], f["nodes"], where=f"{where}: faults.{name}")
    elif "instances" in f:
        text = scale_param(text, f["instances"], f["scale"], f.get("param", "w"), int(f["count"]))
    else:
        text = scale_param(text, re.escape(f["instance"]), f["scale"], f.get("param", "w"))
    dut.write_text(text)
    tt = [c for c in spec.corners("short") if c.mos == "tt"]
    failed = []
    try:
        res = flow.simulate(block, dut, view=f"fault_{name}", corners=tt, spec=spec,
                            benches_run=tuple(f["benches"]))
    except edges.NoEdges:
        # the fault stopped what a transient figure reads (no reset at all): every row of
        # its benches is then unmeasured at tt, the fault's `catch` rows among them
        res = {c.name: {} for c in tt}
    # every binding row the benches measure, not only `catch`: what else the
    # fault breaks is reported, and a test holds each against the clean schematic
    for cname, figs in res.items():
        for r in held:
            v = figs.get(r.figure)
            if not r.passes(v):
                failed.append(f"{r.id}@{cname}: {'missing' if v is None else f'{v:.4g}'} {r.unit}")
    if not any(x.split("@")[0] in f["catch"] for x in failed):
        raise FaultNotCaught(f"{block}: fault {name} passed {', '.join(f['catch'])}: {res}")
    return failed
