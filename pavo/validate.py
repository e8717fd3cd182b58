"""What one input file names must exist in another: every spec row's bench is one of its
block's benches and its figure one that bench prints; every planted fault's header, datasheet
pairing and subcell names a row, rule or block that is there. A name that points
nowhere is bad input (one line naming the file and field, exit 2): `bench: acx` once
loaded in silence, and its row then failed as 'not measured' at every corner."""
import re

from . import benches, blocks, faults, kinds, signoff
from .schema import SpecError

DRC_RULE = re.compile(r"^[A-Za-z0-9]+\.[A-Za-z0-9_]+$")      # e.g. M1.b, MIM.b, Rppd.d
# layout rows read their figure from signoff.json: its numbers
LAYOUT_FIGURES = tuple(k for k, v in signoff.FIELDS.items() if v in ("number", "integer"))


def figures(block, bench, spec):
    """The figures a bench of a block gives: its deck's `* expect:` line, what the flow
    derives from a shared bench's output (the Monte Carlo's offset statistics, the noise
    and CM-loop cross-check deviations), and the edges the block reads from its waveforms."""
    b = blocks.get(block)
    if bench == "layout":
        return set(LAYOUT_FIGURES)
    text = benches.deck(b, bench, spec.corners("short")[0], mc_runs=spec.mc_runs["short"], seed=spec.mc_seed)
    names = set(re.search(r"^\* expect: (.*)$", text, re.M).group(1).split())
    own = (b.dir / "bench" / f"{bench}.ctl").exists()
    if "PAVO_MC" in text:
        names |= set(kinds.MC_FIGURES)
    if bench == "noise" and not own:
        names |= set(kinds.NOISE_FIGURES)
    if bench == "cmloop" and not own:
        names |= set(kinds.CMLOOP_FIGURES)
    names |= set(b.edges.get(bench, {}).get("figures", {}))
    names |= set(b.derived(bench))
    return names


def check(spec):
    """Raise SpecError at the first name that points nowhere (spec/spec.yaml, block.yaml)."""
    have = blocks.names()
    used = {blocks.load(b).cross_table()[rid][1] for b in have for rid in blocks.load(b).cross}
    for key in spec.checks:
        if key not in used:
            raise SpecError(f"{spec.path}: checks.{key}: unknown key: no block holds a cross-check to this "
                            f"tolerance (block.yaml cross; known: {', '.join(sorted(used)) or 'none'})")
    for b in spec.blocks:
        if b not in have:
            raise SpecError(f"{spec.path}: blocks.{b}: no folder blocks/{b}/ with a block.yaml")
    for b in have:
        blk = blocks.load(b)
        src = blk.dir / "block.yaml"
        if b not in spec.blocks:
            raise SpecError(f"{src}: block {b} has no rows in {spec.path} (blocks.{b}.rows)")
        table = blk.cross_table()
        for rid in blk.cross:
            if table[rid][1] not in spec.checks:
                raise SpecError(f"{src}: cross: {rid} is held to the tolerance '{table[rid][1]}', "
                                f"which {spec.path} does not give (checks.{table[rid][1]})")
        for bench, front in blk.benches.items():
            if bench not in benches.BENCHES and not (blk.dir / "bench" / f"{bench}.ctl").exists():
                raise SpecError(f"{src}: benches.{bench}: neither a shared bench ({', '.join(benches.BENCHES)}) "
                                f"nor a bench of the block's own (bench/{bench}.ctl)")
            if not (blk.dir / "bench" / f"{front}.cir").exists():
                raise SpecError(f"{src}: benches.{bench}: no front end bench/{front}.cir")
        rows = {r.id: r for r in spec.rows(b)}
        printed = {}
        for r in rows.values():
            where = f"{spec.path}: blocks.{b} row {r.id}"
            if r.bench != "layout" and r.bench not in blk.benches:
                raise SpecError(f"{where}: bench '{r.bench}' is not one of block {b}'s benches "
                                f"({', '.join(blk.benches)}, or layout)")
            if r.bench not in printed:
                printed[r.bench] = figures(b, r.bench, spec)
            if r.figure not in printed[r.bench]:
                raise SpecError(f"{where}: figure '{r.figure}' is not given by bench '{r.bench}' "
                                f"(it gives: {', '.join(sorted(printed[r.bench]))})")
        # the planted faults' headers (tests/faults/): a row a patch must fail is a binding row
        # of the block, a DRC rule looks like one
        for f in faults.of_block(b):
            if f.check == "rows":
                measured = {sid for sid in blk.measures.values()}
                bad = [x for x in f.args if (x not in rows or rows[x].kind != "binding") and x not in measured]
                if bad:
                    raise SpecError(f"{f.path}: caught by: rows {' '.join(bad)}: not a binding row of block {b}")
            if f.check == "drc":
                bad = [x for x in f.args if not DRC_RULE.match(x.split("[")[0])]
                if bad:
                    raise SpecError(f"{f.path}: caught by: drc {' '.join(bad)}: not a DRC rule name")
        for sub in blk.layout.get("subcells", []):
            if sub not in have or sub == b:
                raise SpecError(f"{src}: layout.subcells: '{sub}' is not another block")
        system = {r.id for r in spec.system}
        for rid, sid in blk.measures.items():
            if rid not in rows or sid not in system:
                raise SpecError(f"{src}: measures.{rid}: '{rid}' must be a spec row of block {b} and '{sid}' "
                                f"a system row of {spec.path}")
        for rid, sid in blk.system.items():
            sid = sid if isinstance(sid, str) else sid[0]
            if rid not in rows or sid not in system:
                raise SpecError(f"{src}: system.{rid}: '{rid}' must be a spec row of block {b} and '{sid}' "
                                f"a system row of {spec.path}")
        for rid, (sub, sub_rid, _) in blk.versus.items():
            if rid not in rows or sub not in spec.blocks or sub_rid not in {r.id for r in spec.rows(sub)}:
                raise SpecError(f"{src}: versus.{rid}: needs a row of block {b} and a row of block '{sub}'")
