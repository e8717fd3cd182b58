"""Every block after Magic extraction: the same benches, the same rows, and
extraction may only cost: bandwidth falls, sensor-referred noise rises."""
import re

import pytest

from pavo import blocks, check

CI = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]


@pytest.mark.parametrize("corner", CI)
def test_extracted_meets_every_row(spec, block, pex_results, corner):
    miss = check.misses(spec, block, pex_results[corner], corner, "pex")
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
    brief asks beyond it is the ledger's, and a system row the block measures is the
    system's line: listed, gating only after a release)."""
    lines = check.lines(spec, block)
    print(check.fmt_table(lines))
    assert lines and check.gate(spec, lines) == 0
    assert check.unmet(spec, [l for l in lines if l.block == block]) == []
    assert check.fmt_unmet([]).splitlines()[-1] == "unmet: 0 (0 figures, 0 not built, 0 missed)"


def test_extracted_netlist_keeps_the_blocks_shunts(block, pex_results):
    """The extracted netlist carries no global rshunt (a block whose benches need one gets it
    in their decks), but 1 Tohm to ground on its capacitor-only nodes alone (an rppd cell's
    inner nodes, a body: no DC path) and on no node that a device holds at DC; the substrate,
    where the block draws no tie, is ground, not a floating node."""
    from pavo import signoff
    text = signoff.pex_netlist(block).read_text()
    top = text[text.index(f".subckt {block} "):]
    top = top[:top.index(".ends")]
    assert not re.search(r"^\.option.*rshunt", text, re.M | re.I)
    assert " sub " not in f" {top} ".replace("\n", " "), f"{block}: a floating substrate node in the extracted top cell"
    # the nodes the shunts were put on, found again in the netlist without them
    lonely = signoff.cap_only_nodes("\n".join(l for l in text.splitlines() if not l.startswith("Rshunt_")))
    for sub, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S):
        shunts = sorted(l.split()[1] for l in body.splitlines() if l.startswith("Rshunt_"))
        assert shunts == sorted(lonely.get(sub, [])), sub


def test_shunts_go_on_capacitor_only_nodes_alone():
    """A node that only capacitors, gates and resistor bodies touch gets 1 Tohm; a MOS drain,
    source or bulk, a resistor's end, or a port that a child holds at DC does not; a port
    that nothing inside holds is left to the parent's net; an unknown model fails."""
    from pavo import signoff
    text = """.subckt cell A B body
X0 A B body rppd w=0.5u l=2u
C0 a_1# A 1f
C1 a_1# body 1f
.ends
.subckt top P Q
Xc P n1 nb cell
X1 n1 g P 0 sg13_hv_nmos w=1u l=0.45u
C2 g 0 1f
C3 nb 0 1f
C4 lone P 1f
.ends
"""
    lonely = signoff.cap_only_nodes(text)
    assert lonely == {"cell": ["a_1#"], "top": ["g", "lone", "nb"]}
    out, n = signoff.add_shunts(text)
    assert n == 4 and "Rshunt_0 a_1# 0 1e12\n.ends" in out and "Rshunt_2 nb 0 1e12" in out
    with pytest.raises(signoff.SignoffError, match="unknown device model 'mystery'"):
        signoff.cap_only_nodes(".subckt t A\nX0 A B mystery\n.ends\n")

