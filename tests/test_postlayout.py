"""Every block after Magic extraction: the same benches, the same rows, and
extraction may only cost: bandwidth falls, sensor-referred noise rises."""
import pytest

from pavo import check

CI = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]


@pytest.mark.parametrize("corner", CI)
def test_extracted_meets_every_row(spec, block, pex_results, corner):
    miss = check.misses(spec, block, pex_results[corner])
    assert not miss, f"{corner} (extracted): " + "; ".join(miss)


@pytest.mark.parametrize("corner", CI)
def test_extraction_only_costs(sch_results, pex_results, corner):
    # wiring only adds capacitance: bandwidth may only drop and the sensor-referred
    # noise may only rise (README: the hv model setting of extracted devices); a block without them (offset_loop) holds its integrating capacitance,
    # which wiring can only grow (every block has at least one of the three)
    s, p = sch_results[corner], pex_results[corner]
    held = [k for k in ("bw_mhz", "noise_nv", "c_int_pf") if k in s]
    assert held
    if "bw_mhz" in s:
        assert p["bw_mhz"] <= s["bw_mhz"], (p["bw_mhz"], s["bw_mhz"])
    if "noise_nv" in s:
        assert p["noise_nv"] >= s["noise_nv"], (p["noise_nv"], s["noise_nv"])
    if "c_int_pf" in s:
        assert p["c_int_pf"] >= s["c_int_pf"], (p["c_int_pf"], s["c_int_pf"])
    # the same bias: extraction adds no DC path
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
