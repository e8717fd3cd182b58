"""Every block after Magic extraction: the same benches, the same rows, and
extraction may only cost: bandwidth falls, sensor-referred noise rises."""
import re

import pytest

from pavo import blocks, check

CI = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]


@pytest.mark.parametrize("corner", CI)
def test_extracted_meets_every_row(spec, block, pex_results, corner):
    miss = check.misses(spec, block, pex_results[corner])
    assert not miss, f"{corner} (extracted): " + "; ".join(miss)


@pytest.mark.parametrize("corner", CI)
def test_extraction_only_costs(block, sch_results, pex_results, corner):
    """Wiring only adds capacitance: what the block declares it may only move one way does
    (block.yaml extraction, e.g. bandwidth falls, sensor-referred noise rises: README, the
    hv model setting of extracted devices; an integrating capacitance rises)."""
    s, p = sch_results[corner], pex_results[corner]
    for fig, way in blocks.load(block).extraction.items():
        assert fig in s and fig in p, f"{block}: extraction.{fig} names a figure the benches do not give"
        ok = p[fig] <= s[fig] if way == "falls" else p[fig] >= s[fig]
        assert ok, f"{block}: {fig} {way} under extraction, seen {s[fig]} -> {p[fig]} at {corner}"
    # the same bias: extraction adds no DC path (where the current is a DC figure; a block
    # whose current is dynamic declares it under extraction)
    if "idd_ua" in s and "idd_ua" not in blocks.load(block).extraction:
        assert p["idd_ua"] == pytest.approx(s["idd_ua"], rel=0.01)


def test_gate_passes_and_no_figure_is_unmet(spec, block, sch_results, pex_results, signed_off):
    """Signed off and simulated in both views, the block's every gated line passes: the
    gate exits 0 and the block leaves nothing on the list of unmet figures (what the
    brief asks beyond it is the ledger's)."""
    lines = check.lines(spec, block)
    print(check.fmt_table(lines))
    assert lines and check.gate(spec, lines) == 0
    assert check.unmet(spec, lines) == []
    assert check.fmt_unmet([]).splitlines()[-1] == "unmet: 0 (0 figures, 0 not built)"


def test_extracted_netlist_keeps_the_blocks_shunts(block, pex_results):
    """The extracted netlist puts 1 Tohm from every node to ground (Magic's floating rppd
    bodies) only where the block allows it: a block of femtoamp figures (block.yaml rshunt:
    false) gets none, and its substrate, where it draws no tie, is ground, not a floating node."""
    from pavo import signoff
    text = signoff.pex_netlist(block).read_text()
    top = text[text.index(f".subckt {block} "):]
    top = top[:top.index(".ends")]
    if blocks.load(block).rshunt:
        assert "\n.option rshunt=1e12\n" in text
    else:
        assert not re.search(r"^\.option.*rshunt", text, re.M | re.I)
        assert " sub " not in f" {top} ".replace("\n", " "), f"{block}: a floating substrate node in the extracted top cell"
