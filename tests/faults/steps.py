"""The steps a planted fault's check needs, run on the copy the harness patched.

    python steps.py <check> <block> [rules or rows]

run with the copy first on PYTHONPATH and PAVO_BLOCKS / PAVO_BUILD / PAVO_SPEC pointing into
it (tests/faults/harness.py sets them), so that `pavo` here is the patched copy's. Prints
one line `PAVO-FAULT <json>` with what was measured; the harness judges it. Any failure
of a step is an exception: a non-zero exit and no result line."""
import dataclasses
import json
import re
import subprocess
import sys
from pathlib import Path

from pavo import blocks, edges, flow, schematic, signoff as so, spec as specmod

HERE = Path(__file__).resolve().parent


def out(**kv):
    print("PAVO-FAULT " + json.dumps(kv))


def lvs_of(block, gds, cdl):
    v = so.lvs(block, gds, cdl)
    return {"deck": v.deck, "ok": v.ok, "order": v.order, "labels": v.labels, "detail": v.detail}


def rows(block, names):
    """Every binding row of the named rows' benches that fails at tt, as '<row>@<corner>:
    <value> <unit>' (the test holds each against the clean schematic)."""
    spec = specmod.load()
    binding = [r for r in spec.rows(block) if r.kind == "binding"]
    # a system row the block measures (block.yaml measures) is held like a row of its own:
    # the system limit on the block's figure, from the block's bench
    b = blocks.load(block)
    own = {r.id: r for r in spec.rows(block)}
    binding += [dataclasses.replace(s, bench=own[rid].bench, figure=own[rid].figure, block=block)
                for rid, sid in b.measures.items() for s in spec.system if s.id == sid and s.kind == "binding"]
    unknown = [n for n in names if n not in {r.id for r in binding}]
    if unknown:
        sys.exit(f"caught by: rows {' '.join(unknown)}: not a binding row of {block} in the spec")
    benches = tuple(sorted({r.bench for r in binding if r.id in names}))
    held = [r for r in binding if r.bench in benches]
    tt = [c for c in spec.corners("short") if c.mos == "tt"]
    try:
        res = flow.simulate(block, schematic.netlist(block), view="fault", corners=tt, spec=spec,
                            benches_run=benches)
    except edges.NoEdges:
        # the fault stopped what a transient figure reads (no reset at all): every row of
        # its benches is then unmeasured at tt
        res = {c.name: {} for c in tt}
    failed = []
    for cname, figs in res.items():
        for r in held:
            v = figs.get(r.figure)
            if not r.passes(v):
                failed.append(f"{r.id}@{cname}: {'missing' if v is None else f'{v:.4g}'} {r.unit}")
    return {"benches": list(benches), "failed": failed}


def wl_step(block):
    """The block's first MOS gate one grid step narrower (damage_kl.py), against the same
    layout with its cells made unique and no notch."""
    gds = so.draw(block)
    control, dmg = gds.parent / f"{block}_control.gds", gds.parent / f"{block}_wl_step.gds"
    cdl = so.schematic_cdl(block)
    circuits = ",".join(re.findall(r"^\.subckt\s+(\S+)", cdl.read_text(), re.M | re.I))
    p = subprocess.run([so.KL_PYTHON, str(HERE / "damage_kl.py"), str(gds), block, circuits, str(control), str(dmg)],
                       capture_output=True, text=True)
    m = re.search(r"^PAVO-DAMAGE (.*)$", p.stdout, re.M)
    if p.returncode != 0 or not m:
        sys.exit(f"damage_kl.py failed on {gds}: {(p.stdout + p.stderr)[-500:]}")
    control = lvs_of(block, control, cdl)
    damaged = lvs_of(block, dmg, cdl)
    n, rules = so.drc(block, dmg)
    return {"device": m.group(1), "control": control["ok"], "control_detail": control["detail"],
            "deck": damaged["deck"], "detail": damaged["detail"], "drc": n, "drc_rules": rules}


def port_swap(block):
    """The first two ports of the schematic netlist's .subckt line swapped."""
    gds = so.draw(block)
    cdl = so.schematic_cdl(block)
    text = re.sub(r"\n\+", " ", cdl.read_text())
    m = re.search(rf"^(\.subckt\s+{re.escape(block)}\s+)(\S+)(\s+)(\S+)", text, re.M | re.I)
    if not m:
        sys.exit(f"{cdl}: no .subckt {block} line with two ports")
    a, b = m.group(2), m.group(4)
    swapped = cdl.with_name(f"{block}_swapped.cdl")
    swapped.write_text(text[:m.start()] + m.group(1) + b + m.group(3) + a + text[m.end():])
    v = lvs_of(block, gds, swapped)
    return {"ports": [a, b], **v}


def main():
    kind, block, *args = sys.argv[1:]
    blocks.load(block)
    if kind in ("lvs", "labels"):
        gds = so.draw(block)
        out(**lvs_of(block, gds, so.schematic_cdl(block)))
    elif kind == "drc":
        gds = so.draw(block)
        n, rules = so.drc(block, gds)
        out(n=n, rules=rules, kinds={k: so.schematic_resistors(block, k) for k in ("rppd", "rhigh")})
    elif kind == "rows":
        out(**rows(block, args))
    elif kind == "wl_step":
        out(**wl_step(block))
    elif kind == "port_swap":
        out(**port_swap(block))
    else:
        sys.exit(f"unknown check {kind}")


if __name__ == "__main__":
    main()
