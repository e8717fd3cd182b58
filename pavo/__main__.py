"""Command line: python -m pavo <step> [--block B|all] [--form short|full].

`--block all` (the default) runs a step for every block, subcells first; check and
unmet then hold one list over all blocks.

Steps: sizing, cases, sim, layout, drc, lvs, pex, postsim, check, unmet,
datasheet, bench, study (everything in order). Exit 0 on success, 1 when a
gate finds a miss (spec row, DRC, LVS, cross-check), 2 on bad input (unknown block,
bad spec row, missing tool, failed run). Planted faults are the tests' (make faults:
tests/faults/harness.py); `unmet` lists those their patches mark as known misses."""
import argparse
import sys
import time

from . import BUILD, blocks, check, flow, schematic, spec as specmod, tools, validate
from .ngspice import SimError


def cmd_cases(a, spec):
    from . import benches, cace_sheet
    why = cace_sheet.cace_dir(a.block) / "README.md"
    if not cace_sheet.template_path(a.block).exists() and why.exists():
        # a block with no CACE bench yet says why (tests/test_cace.py holds it as a listed miss)
        print(f"{a.block}: no CACE sheet: {why.read_text().strip().splitlines()[0]}")
    else:
        print("wrote", ", ".join(str(p) for p in cace_sheet.write(spec, a.block)))
    for form in ("short", "full"):
        n = len(benches.write_cases(spec, a.block, form))
        print(f"{a.block}: {n} decks ({form}) in tests/cases/{a.block}/")


def cmd_sim(a, spec):
    dut = a.netlist or schematic.netlist(a.block)
    print(f"wrote {flow.run_view(a.block, dut, 'sch', a.form, spec=spec)}")


def cmd_postsim(a, spec):
    from . import signoff
    print(f"wrote {signoff.step_postsim(a.block, a.form, spec)}")


def cmd_layout(a, spec):
    from . import signoff
    signoff.step_layout(a.block)


def cmd_drc(a, spec):
    from . import signoff
    return 1 if signoff.step_drc(a.block) else 0


def cmd_lvs(a, spec):
    from . import signoff
    return 0 if signoff.step_lvs(a.block) else 1


def cmd_pex(a, spec):
    from . import signoff
    signoff.step_pex(a.block)


def _lines(a, spec):
    return [l for b in a.names for l in check.lines(spec, b, a.form)]


def _not_built(a, spec, lines):
    """The brief's ledger items whose evidence is missing or failing; it reads every
    block's lines, whatever --block asks to print."""
    from . import ledger
    if set(a.names) != set(blocks.names()):
        lines = [l for b in blocks.names() for l in check.lines(spec, b, a.form)]
    return ledger.not_built(ledger.load(), lines, ledger.outcomes())


def cmd_check(a, spec):
    from . import faults
    lines = _lines(a, spec)
    not_built = _not_built(a, spec, lines)
    print(check.fmt_table(lines))
    print()
    missed = faults.missed()
    print(check.fmt_unmet(check.unmet(spec, lines), not_built, missed))
    return check.gate(spec, lines, not_built, missed)


def cmd_unmet(a, spec):
    from . import faults
    lines = _lines(a, spec)
    print(check.fmt_unmet(check.unmet(spec, lines), _not_built(a, spec, lines), faults.missed()))
    return 0


def cmd_datasheet(a, spec):
    from . import cace_sheet, report
    why = cace_sheet.cace_dir(a.block) / "README.md"
    if not cace_sheet.template_path(a.block).exists() and why.exists():
        # a block with no CACE bench yet: the summary says why, and make unmet lists it
        summary = f"# {a.block}: CACE\n\n{why.read_text()}"
    else:
        summary = cace_sheet.run(spec, a.block, a.form)
    # beside the datasheet: docs/ for the full form, build/docs for the short one
    folder = report.docs_dir(a.form)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{a.block}_cace.md").write_text(summary)
    print(f"wrote {report.datasheet(a.block, spec, a.form)}")


def cmd_sizing(a, spec):
    """A block's own sizing study, beside its schematic (blocks/<block>/sizing.py main())."""
    b = blocks.load(a.block)
    if not b.sizing_script:
        print(f"{a.block}: no sizing study (no blocks/{a.block}/sizing.py)")
        return 0
    import runpy
    runpy.run_path(str(b.sizing_script))["main"]()
    return 0


def cmd_bench(a, spec):
    """Speed, printed (never asserted): each bench of the short form at tt."""
    from . import benches, ngspice
    t0 = time.perf_counter()
    dut = schematic.netlist(a.block)
    print(f"xschem netlist: {time.perf_counter() - t0:.2f} s")
    tt = spec.corners("short")[0]
    b = blocks.load(a.block)
    root = BUILD / "cases"          # the flow's own decks, never the committed ones
    benches.write_cases(spec, b, "short", root=root)
    for bench in b.benches:
        path = benches.case_path(a.block, bench, tt, spec.mc_runs["short"], root=root,
                                 frames=spec.record_frames["short"])
        t0 = time.perf_counter()
        # the loop-gain bench runs on the DUT with the block's probe put in, as in the flow
        run_dut = flow.probed(b, dut, "bench") if b.probe.get("bench") == bench else dut
        ngspice.run(path, run_dut, ngspice.run_dir(a.block, bench, tt.name, "bench"))
        dt = time.perf_counter() - t0
        extra = f" ({dt / spec.mc_runs['short'] * 1e3:.0f} ms per sample)" if bench == "mc" else ""
        print(f"{bench:<6} {tt.name}: {dt:.2f} s{extra}")
    t0 = time.perf_counter()
    flow.simulate(b, dut, "bench", "short", spec=spec)
    print(f"short form, every bench and corner over the process pool: {time.perf_counter() - t0:.2f} s")


def cmd_study(a, spec):
    # no "cases": the flow writes its own decks under build/, and the committed
    # tests/cases and CACE sheets change only by `make cases`
    steps = ["sizing", "sim", "layout", "drc", "lvs", "pex", "postsim", "datasheet", "check"]
    rc = 0
    for s in steps:
        print(f"== {s}", flush=True)
        rc = max(rc, COMMANDS[s](a, spec) or 0)
    return rc


COMMANDS = {"sizing": cmd_sizing, "cases": cmd_cases, "sim": cmd_sim, "postsim": cmd_postsim,
            "layout": cmd_layout, "drc": cmd_drc, "lvs": cmd_lvs, "pex": cmd_pex,
            "check": cmd_check, "unmet": cmd_unmet,
            "datasheet": cmd_datasheet, "bench": cmd_bench, "study": cmd_study}


def main(argv=None):
    p = argparse.ArgumentParser(prog="pavo")
    p.add_argument("step", choices=COMMANDS)
    p.add_argument("--block", default="all")
    p.add_argument("--form", default="short", choices=("short", "full"))
    p.add_argument("--netlist", help="sim: run the benches on this netlist instead of the schematic's")
    a = p.parse_args(argv)
    from . import signoff
    try:
        a.names = blocks.ordered() if a.block == "all" else [a.block]
        for b in a.names:
            blocks.load(b)
        specmod.check_kit()
        tools.require(a.step)
        spec = specmod.load()
        validate.check(spec)
        if a.step in ("check", "unmet") or len(a.names) == 1:
            a.block = a.names[0]
            return COMMANDS[a.step](a, spec) or 0
        rc = 0
        for b in a.names:
            print(f"==== {b}", flush=True)
            rc = max(rc, COMMANDS[a.step](argparse.Namespace(**{**vars(a), "block": b, "names": [b]}), spec) or 0)
        return rc
    except (specmod.SpecError, specmod.KitError, tools.ToolError, SimError,
            signoff.SignoffError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
