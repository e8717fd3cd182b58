"""dda_in after Magic extraction: the same benches, the same rows, and the
spec gate over both views with the sign-off rules."""
import pytest

from pavo import check

CORNERS = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_meets_every_row(spec, pex_results, corner):
    figs = pex_results[corner]
    miss = check.misses(spec, "dda_in", figs)
    assert not miss, f"{corner} (extracted): " + "; ".join(miss)


def test_extraction_moves_figures_as_parasitics_would(sch_results, pex_results):
    # wiring only adds capacitance: bandwidth may drop, never rise by more than noise of the fit
    for c in CORNERS:
        assert pex_results[c]["bw_mhz"] <= sch_results[c]["bw_mhz"] * 1.02
        assert abs(pex_results[c]["idd_ua"] - sch_results[c]["idd_ua"]) < 0.5


def test_gate_passes_and_unmet_holds_only_system_rows(spec, sch_results, pex_results, signed_off):
    lines = check.lines(spec, "dda_in")
    print(check.fmt_table(lines))
    assert check.gate(spec, lines) == 0
    rows = check.unmet(spec, lines)
    assert rows and all(rid.startswith("system.") for rid, _ in rows)
    assert check.fmt_unmet(rows).splitlines()[-1] == f"unmet: {len(rows)}"


def test_a_block_miss_fails_the_gate(spec, sch_results, pex_results, signed_off):
    lines = check.lines(spec, "dda_in")
    lines[0].ok = False
    assert check.gate(spec, lines) == 1
