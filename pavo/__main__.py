"""Command line: python -m pavo <step> [--block B] [--form short|full].

Steps: sizing, cases, sim, layout, drc, lvs, pex, postsim, check, unmet, faults,
datasheet, study (everything in order)."""
import argparse
import sys

from . import check, flow, schematic, spec as specmod


def cmd_cases(a, spec):
    from . import benches, cace_sheet
    print("wrote", ", ".join(str(p) for p in cace_sheet.write(spec, a.block)))
    for form in ("short", "full"):
        n = len(benches.write_cases(spec, a.block, form))
        print(f"{a.block}: {n} decks ({form}) in tests/cases/{a.block}/")


def cmd_sim(a, spec):
    res = flow.simulate(a.block, schematic.netlist(a.block), "sch", a.form, spec=spec)
    print(f"wrote {flow.save(a.block, 'sch', res)}")


def cmd_postsim(a, spec):
    from . import signoff
    res = flow.simulate(a.block, signoff.pex_netlist(a.block), "pex", a.form, spec=spec)
    print(f"wrote {flow.save(a.block, 'pex', res)}")


def cmd_signoff(step):
    def run(a, spec):
        from . import signoff
        getattr(signoff, "step_" + step)(a.block)
    return run


def cmd_check(a, spec):
    lines = check.lines(spec, a.block)
    print(check.fmt_table(lines))
    print()
    print(check.fmt_unmet(check.unmet(spec, lines)))
    return check.gate(spec, lines)


def cmd_unmet(a, spec):
    lines = check.lines(spec, a.block)
    print(check.fmt_unmet(check.unmet(spec, lines)))
    return 0


def cmd_faults(a, spec):
    from . import faults, signoff
    print("tail_quarter caught:", "; ".join(faults.tail_quarter(a.block, spec)))
    print("short_out caught:", signoff.fault_short_out(a.block))
    print("spacing caught:", signoff.fault_spacing(a.block))
    print("rppd seen by the DRC deck:", signoff.fault_rppd_blind(a.block))


def cmd_datasheet(a, spec):
    from . import cace_sheet, report
    summary = cace_sheet.run(spec, a.block, a.form)
    (report.DOCS / f"{a.block}_cace.md").write_text(summary)
    print(f"wrote {report.datasheet(a.block, spec)}")


def cmd_sizing(a, spec):
    from . import sizing
    sizing.main()


def cmd_study(a, spec):
    steps = ["sizing", "cases", "sim", "layout", "drc", "lvs", "pex", "postsim", "faults", "datasheet", "check"]
    rc = 0
    for s in steps:
        print(f"== {s}", flush=True)
        rc = COMMANDS[s](a, spec) or 0
    return rc


COMMANDS = {"sizing": cmd_sizing, "cases": cmd_cases, "sim": cmd_sim, "postsim": cmd_postsim,
            "layout": cmd_signoff("layout"), "drc": cmd_signoff("drc"),
            "lvs": cmd_signoff("lvs"), "pex": cmd_signoff("pex"),
            "check": cmd_check, "unmet": cmd_unmet, "faults": cmd_faults,
            "datasheet": cmd_datasheet, "study": cmd_study}


def main(argv=None):
    p = argparse.ArgumentParser(prog="pavo")
    p.add_argument("step", choices=COMMANDS)
    p.add_argument("--block", default="dda_in")
    p.add_argument("--form", default="short", choices=("short", "full"))
    a = p.parse_args(argv)
    try:
        specmod.check_kit()
        spec = specmod.load()
        return COMMANDS[a.step](a, spec) or 0
    except (specmod.SpecError, specmod.KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
