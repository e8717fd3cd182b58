"""Layout sign-off of every block with the kit decks: the clean layout passes, its
ports are in one order and its pins labelled once on their nets, and the resistors are
visible to the decks (KIT FAULT). The planted faults are test_faults.py's."""
import shutil
import subprocess

import pytest

from pavo import blocks, pins, signoff as so


@pytest.fixture(scope="module")
def gds(block, signed_off):
    return so.build_dir(block, "layout") / f"{block}.gds"


@pytest.fixture(scope="module")
def cdl(block):
    return so.schematic_cdl(block)


def test_clean_layout_drc_zero(signed_off):
    assert signed_off["drc_errors"] == 0, signed_off["drc_rules"]


def test_clean_layout_lvs_match_pins_and_sizes(block, signed_off, cdl):
    assert signed_off["lvs_match"] is True, signed_off["lvs_detail"]
    pins = list(blocks.load(block).pins)
    assert so.subckt_pins(cdl, block) == pins
    assert sorted(signed_off["layout_pins"]) == sorted(pins)
    # the deck merges series segments: the total length proves every segment is there
    # (per resistor kind the block declares: block.yaml resistors, w and l); and a kind
    # it does not declare is not there
    declared = blocks.load(block).resistors
    for kind in ("rppd", "rhigh"):
        res = so.lvs_resistors(block, kind=kind)
        if kind not in declared:
            assert not res and so.schematic_resistors(block, kind) == 0, (kind, res)
            continue
        assert res and all(w == declared[kind]["w"] for w, _ in res)
        assert sum(l for _, l in res) == pytest.approx(so.schematic_resistors(block, kind) * declared[kind]["l"])


def test_lvs_compares_every_subcell_as_a_circuit(block, signed_off):
    """Through the hierarchy, no black box: the block and each subcell it places
    (dda_in inside dda) are paired with their schematic circuits and match."""
    circ = so.lvs_circuits(block)
    for name in [block] + so.subcells(block):
        assert name in circ, f"{name} not compared as a circuit: {circ}"
        assert circ[name] == (name.upper(), True), circ


def test_every_rppd_seen_after_fix_and_none_before(block, gds, signed_off):
    """Magic's raw GDS hides the resistors; the fixed one shows all of them (none where
    the block declares none)."""
    assert (signed_off["resistors_schematic"] > 0) == bool(blocks.load(block).resistors)
    assert signed_off["resistors_seen"] == signed_off["resistors_schematic"]
    assert so._count_rppd(gds.parent / f"{block}_magic.gds") == 0


def test_pex_runs_with_schematic_pins(block, gds, cdl, sch_results):
    spice = so.pex(block)
    assert so.subckt_pins(spice, block) == list(blocks.load(block).pins)
    assert f"pre_layout={so.PEX_PRE_LAYOUT}" in spice.read_text()
    if "op" not in blocks.load(block).benches:
        return          # no operating point to compare: its own benches run on the extracted netlist
    op = so.pex_op(block)
    sch = sch_results["tt_3v3_typ"]
    assert op["idd"] * 1e6 == pytest.approx(sch["idd_ua"], rel=0.01)
    b = blocks.load(block)
    assert list(op["vout"]) == list(b.outputs)
    if b.differential:
        # a balanced differential block at zero input: both outputs at the schematic's level
        vp, vn = op["vout"].values()
        assert vp == pytest.approx(vn, abs=5e-3)
        assert (vp + vn) / 2 == pytest.approx(sch["vout_cm"], abs=5e-3)
    else:
        assert op["vout"][b.outputs[0]] == pytest.approx(sch["vout"], abs=5e-3)


def test_truncated_drc_report_is_an_error(tmp_path):
    bad = tmp_path / "x.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(so.SignoffError):
        so.parse_lyrdb(bad)


def test_the_product_has_no_fault_switch():
    """Faults are patches on copies: the layout scripts, the Magic helpers and the sign-off
    code take no fault argument and hold no fault branch."""
    import inspect
    from pavo import ROOT
    for f in (so.draw, so.drc, so.lvs, so.pex, so.build_dir, so.fix_gds):
        assert "fault" not in inspect.signature(f).parameters and "enclosure" not in inspect.signature(f).parameters
    scripts = [ROOT / "pavo" / "magic_lib.tcl"] + [blocks.load(b).layout_script for b in blocks.names()]
    import re
    for s in scripts:
        code = "\n".join(l for l in s.read_text().splitlines() if not l.lstrip().startswith("#"))
        assert not re.search(r"\bfault", code, re.I), s
def test_clean_layout_holds_one_port_order_and_one_label_per_pin(block, signed_off):
    assert signed_off["port_order"] == [], signed_off["port_order"]
    assert signed_off["pin_labels"] == [], signed_off["pin_labels"]
    assert signed_off["lvs_deck"] is True


# ---------------------------------------------------------------- the port order, unit cases
SYM = ["VH", "VL", "P1", "P1B"]


@pytest.mark.parametrize("other, want", [
    (["VH", "VL", "P1", "P1B"], []),
    (["VL", "VH", "P1", "P1B"], ["ports VL and VH swapped"]),
    (["VH", "VL", "P1B", "P1"], ["ports P1B and P1 swapped"]),
    (["VH", "P1", "VL", "P1B"], ["ports P1 and VL swapped"]),
    (["P1B", "VH", "VL", "P1"], ["ports P1B VH VL P1 out of order"]),
    (["VH", "VL", "P1"], ["lacks P1B"]),
    (["VH", "VL", "P1", "P1B", "X"], ["has pins X"]),
])
def test_port_order_names_the_ports(other, want):
    """Against the first list (the symbol's): a swap of two names both ports, in either
    place of the line; more moved ports are listed; a missing or extra pin is named."""
    got = pins.order_problems({"symbol": SYM, "schematic netlist": other, "layout": SYM})
    assert len(got) == len(want)
    for g, w in zip(got, want):
        assert g.startswith("schematic netlist") and w in g, (g, w)
    # the same list judged as the layout's: the line names the layout
    got = pins.order_problems({"symbol": SYM, "schematic netlist": SYM, "layout": other})
    assert all(g.startswith("layout") for g in got) and len(got) == len(want)


def test_symbol_pins_in_box_order():
    assert pins.symbol_pins(blocks.load("chop_mod").schematic.with_suffix(".sym")) == list(blocks.load("chop_mod").pins)


# ---------------------------------------------------------------- pin labels, on a copy of a signed-off layout
EDIT = """
import sys, klayout.db as db
gds, out, how = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout(); ly.read(gds); top = ly.cell("chop_mod")
txt = ly.layer(10, 25); m2 = ly.layer(10, 0)
p1 = [s for s in top.shapes(txt).each() if s.is_text() and s.text_string == "P1"][0]
if how == "second":        # a second P1 label on P1's own drop, higher up
    top.shapes(txt).insert(db.DText("P1", db.DTrans(1.605, 0.945)))
elif how == "off_metal":   # the label moved where no metal 2 lies
    top.shapes(txt).insert(db.DText("P1", db.DTrans(-1.0, -1.0))); top.shapes(txt).erase(p1)
elif how == "stub":        # the label moved onto a piece of metal 2 that reaches nothing
    top.shapes(m2).insert(db.DBox(-2.0, 0.0, -1.5, 0.5))
    top.shapes(txt).insert(db.DText("P1", db.DTrans(-1.75, 0.25))); top.shapes(txt).erase(p1)
ly.write(out)
"""


def labels_of(src, how, lef_edit=None):
    """pin_labels() of chop_mod's layout (drawn in `src`) after one edit, in a folder of its own."""
    d = src.parent / "label_cases" / (how + ("_lef" if lef_edit else ""))
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    lef = (src / "chop_mod.lef").read_text()
    (d / "chop_mod.lef").write_text(lef_edit(lef) if lef_edit else lef)
    (d / "edit.py").write_text(EDIT)
    p = subprocess.run([so.KL_PYTHON, d / "edit.py", src / "chop_mod.gds", d / "chop_mod.gds", how],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return so.pin_labels("chop_mod", d / "chop_mod.gds", list(blocks.load("chop_mod").pins))


def p2_rect_for_p1(lef):
    """The LEF with P1's port rectangle replaced by P2's (metal 2 of another net)."""
    import re
    p2 = re.search(r"PIN P2\n(?:.*\n)*?\s*RECT ([^;]*);", lef).group(1)
    return re.sub(r"(PIN P1\n(?:.*\n)*?\s*RECT )[^;]*;", lambda m: m.group(1) + p2 + ";", lef, count=1)


@pytest.fixture(scope="module")
def chop_mod_drawn(tmp_path_factory):
    """chop_mod drawn in a build folder of the module's own (the flow's own layout and its
    verdicts stay as they are)."""
    import pavo.signoff as signoff
    keep = signoff.BUILD
    signoff.BUILD = tmp_path_factory.mktemp("labels")
    try:
        return signoff.draw("chop_mod").parent
    finally:
        signoff.BUILD = keep


@pytest.mark.parametrize("how, lef_edit, want", [
    ("none", None, None),
    ("second", None, "P1: 2 labels of the name"),
    ("off_metal", None, "P1: label on Metal2 at (-1.000, -1.000) is on no Metal2 shape"),
    ("stub", None, "P1: label on Metal2 at (-1.750, 0.250) is on a net that reaches no device"),
    ("none", p2_rect_for_p1, "P1: LEF port Metal2"),
])
def test_pin_label_check_fails_the_one_pin(chop_mod_drawn, how, lef_edit, want):
    """One pin spoilt, the other nine as drawn: the check names that pin alone."""
    got = labels_of(chop_mod_drawn, how, lef_edit)
    if want is None:
        assert got == []
    else:
        assert len(got) == 1 and got[0].startswith(want), got


def test_lvs_without_the_layouts_port_order_fails(tmp_path):
    """A GDS with no Magic extraction beside it: the layout's port order is unknown, so LVS
    is an error before the deck runs, never a match judged on less."""
    (tmp_path / "chop_mod.gds").write_bytes(b"")
    with pytest.raises(so.SignoffError, match="no Magic extraction"):
        so.lvs("chop_mod", tmp_path / "chop_mod.gds", tmp_path / "chop_mod.cdl")


def test_pin_label_check_that_cannot_run_fails(tmp_path):
    """No LEF beside the GDS, or a GDS KLayout cannot read: an error, never a pass."""
    with pytest.raises(so.SignoffError, match="no LEF"):
        so.pin_labels("chop_mod", tmp_path / "chop_mod.gds", ["P1"])
    (tmp_path / "chop_mod.lef").write_text("MACRO chop_mod\nEND chop_mod\n")
    (tmp_path / "chop_mod.gds").write_bytes(b"not a gds")
    with pytest.raises(so.SignoffError, match="did not finish"):
        so.pin_labels("chop_mod", tmp_path / "chop_mod.gds", ["P1"])
