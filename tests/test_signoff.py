"""Layout sign-off of every block with the kit decks: the clean layout passes,
planted faults are caught, and the resistors are visible to the decks (KIT FAULT)."""
import pytest

from pavo import blocks, signoff as so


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
    # (per resistor kind the block draws: block.yaml layout.rppd / layout.rhigh, w and l)
    lay = blocks.load(block).layout
    kinds = [k for k in ("rppd", "rhigh") if k in lay]
    assert kinds or not signed_off["resistors_schematic"]
    for kind in kinds:
        res = so.lvs_resistors(block, kind=kind)
        assert res and all(w == lay[kind]["w"] for w, _ in res)
        assert sum(l for _, l in res) == pytest.approx(so.schematic_resistors(block, kind) * lay[kind]["l"])


def test_lvs_compares_every_subcell_as_a_circuit(block, signed_off):
    """Through the hierarchy, no black box: the block and each subcell it places
    (dda_in inside dda) are paired with their schematic circuits and match."""
    circ = so.lvs_circuits(block)
    for name in [block] + so.subcells(block):
        assert name in circ, f"{name} not compared as a circuit: {circ}"
        assert circ[name] == (name.upper(), True), circ


def test_every_rppd_seen_after_fix_and_none_before(block, gds, signed_off):
    """Magic's raw GDS hides the resistors; the fixed one shows all of them."""
    assert signed_off["resistors_schematic"] > 0
    assert signed_off["resistors_seen"] == signed_off["resistors_schematic"]
    assert so._count_rppd(gds.parent / f"{block}_magic.gds") == 0


def test_drc_deck_checks_the_resistors(block, gds):
    """Planted EXTBlock enclosure 0.10 um (< 0.18): Rppd.d must fire over rppd, Rhi.e
    over rhigh."""
    caught = so.fault_rppd_blind(block)
    for rule, kind in (("Rppd.d", "rppd"), ("Rhi.e", "rhigh")):
        if so.schematic_resistors(block, kind):
            assert rule in caught, caught


def test_raw_magic_gds_fails_lvs(block, gds, cdl):
    ok, detail = so.lvs(block, gds.parent / f"{block}_magic.gds", cdl, "raw_magic")
    assert not ok, detail


def test_planted_layout_faults_are_caught(block, gds):
    for fault, catcher in blocks.load(block).layout["faults"].items():
        msg = so.fault_layout(block, fault)
        assert ("LVS mismatch" in msg) if catcher == "lvs" else (catcher in msg), msg


def test_pex_runs_with_schematic_pins(block, gds, cdl, sch_results):
    spice = so.pex(block)
    assert so.subckt_pins(spice, block) == list(blocks.load(block).pins)
    assert f"pre_layout={so.PEX_PRE_LAYOUT}" in spice.read_text()
    op = so.pex_op(block)
    assert op["idd"] * 1e6 == pytest.approx(sch_results["tt_3v3_typ"]["idd_ua"], rel=0.01)
    assert op["voutp"] == pytest.approx(op["voutn"], abs=5e-3)


def test_truncated_drc_report_is_an_error(tmp_path):
    bad = tmp_path / "x.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(so.SignoffError):
        so.parse_lyrdb(bad)


def test_unknown_fault_is_an_error(block):
    with pytest.raises(so.SignoffError):
        so.draw(block, "no_such_fault")
