# Planted faults: deliberate test bugs, as patches

Every file `tests/faults/<block>/<name>.patch` is a deliberate test bug: a unified diff
against the block's sources (its `.sch`, its Magic `.tcl`, a subcell's). The product never
contains it. The harness (`tests/faults/harness.py`, run by `make faults` and by
`tests/test_faults.py` in CI) copies `blocks/`, `pavo/` and `spec/` into
`build/faults/<block>/<name>/`, applies the patch there with `git apply`, runs the steps
its header names on the copy, and fails unless the named check catches the fault. A
patch that no longer applies, a step that crashes and a header it cannot read are
failures, never skips.

## The header

The lines before the diff, each starting with `#`:

    # DELIBERATE TEST BUG: <one line: what it breaks>.
    # It is applied only to a copy under build/faults/ by tests/faults/harness.py.
    # plants: <what the patch changes, in words, with the numbers>
    # caught by: <check>
    # known miss: <why no check catches it>      (optional: a listed miss)

`<check>` is one of

| check | steps run on the copy | caught when |
|---|---|---|
| `lvs` | draw, kit LVS deck | the deck reports the netlists do not match |
| `labels` | draw, kit LVS deck, pin checks | sign-off's pin-label check fails |
| `drc <rule> ...` | draw, full DRC deck | every rule named is reported |
| `rows <row> ...` | schematic netlist, the rows' benches at tt | at least one named binding row fails |

Paths in the diff are from the repository root (`a/blocks/chop_mod/layout/chop_mod.tcl`).
`tests/faults/_kit/` holds the faults of the kit's resistor handling: they patch
`pavo/signoff.py` and run on every block that draws a kit resistor.

The two LVS damages every block must fail (a device one grid step narrower in the layout;
two ports swapped in the schematic netlist's `.subckt` line) are not patch files: the
harness makes them for every block by a fixed rule.
