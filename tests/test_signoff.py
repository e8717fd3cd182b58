"""Layout sign-off of dda_in with the kit decks: clean layout passes, planted
faults are caught, and the resistors are visible to the decks (KIT FAULT)."""
import pytest

from pavo import signoff as so

BLOCK = "dda_in"
PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN"]
N_RPPD, RPPD_W, RPPD_L = 8, 0.5, 48.0

@pytest.fixture(scope="module")
def gds(signed_off):
    return so.build_dir(BLOCK, "layout") / f"{BLOCK}.gds"


@pytest.fixture(scope="module")
def cdl():
    return so.schematic_cdl(BLOCK)


def test_clean_layout_drc_zero(signed_off):
    assert signed_off["drc_errors"] == 0, signed_off["drc_rules"]


def test_clean_layout_lvs_match_pins_and_sizes(signed_off, cdl):
    assert signed_off["lvs_match"] is True, signed_off["lvs_detail"]
    assert so.subckt_pins(cdl, BLOCK) == PINS
    # the deck merges the series chain: total length proves all 8 segments
    res = so.lvs_resistors(BLOCK)
    assert all(w == RPPD_W for w, _ in res)
    assert sum(l for _, l in res) == pytest.approx(N_RPPD * RPPD_L)


def test_every_rppd_seen_after_fix_and_none_before(gds):
    """Magic's raw GDS hides the resistors; the fixed one shows all 8."""
    assert int((gds.parent / "resistors_seen").read_text()) == N_RPPD
    assert so._count_rppd(gds.parent / f"{BLOCK}_magic.gds") == 0


def test_drc_deck_checks_the_resistors(gds):
    """Planted EXTBlock enclosure 0.10 um (< 0.18): Rppd.d must fire."""
    msg = so.fault_rppd_blind(BLOCK)
    assert "Rppd.d" in msg


def test_raw_magic_gds_fails_lvs(gds, cdl):
    ok, detail = so.lvs(BLOCK, gds.parent / f"{BLOCK}_magic.gds", cdl, "raw_magic")
    assert not ok, detail


def test_fault_short_out_fails_lvs(cdl):
    ok, detail = so.lvs(BLOCK, so.draw(BLOCK, "short_out"), cdl, "short_out")
    assert not ok, detail


def test_fault_spacing_fails_drc():
    n, rules = so.drc(BLOCK, so.draw(BLOCK, "spacing"), "spacing")
    assert n > 0 and "M1.b" in rules


def test_pex_runs_with_schematic_pins(gds, cdl):
    spice = so.pex(BLOCK)
    assert so.subckt_pins(spice, BLOCK) == PINS
    op = so.pex_op(BLOCK)
    assert 15e-6 < op["idd"] < 25e-6, op  # ~19 uA at 3.3 V, inputs at 1.4 V
    assert op["voutp"] == pytest.approx(op["voutn"], abs=5e-3)


def test_truncated_drc_report_is_an_error(tmp_path):
    bad = tmp_path / "x.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(so.SignoffError):
        so.parse_lyrdb(bad)


def test_unknown_fault_is_an_error():
    with pytest.raises(so.SignoffError):
        so.draw(BLOCK, "no_such_fault")
