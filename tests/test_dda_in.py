"""dda_in on its schematic at the CI corners: every row of its budget holds."""
import pytest

from pavo import check, faults

CORNERS = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_meets_every_row(spec, sch_results, corner):
    figs = sch_results[corner]
    miss = check.misses(spec, "dda_in", figs)
    assert not miss, f"{corner}: " + "; ".join(miss)


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_total_matches_device_sum(sch_results, corner):
    # KIT_NOTES: an OSDI noise-summing fault is fixed only in ngspice 48
    assert sch_results[corner]["noise_sum_dev"] < 0.01


def test_monte_carlo_is_repeatable(spec, sch_results):
    from pavo import flow, schematic
    again = flow.simulate("dda_in", schematic.netlist("dda_in"), "sch_repeat", "short",
                          corners=spec.corners("short")[:1], spec=spec, benches_run=("mc",))
    assert again["tt_3v3_typ"]["offset_mv"] == sch_results["tt_3v3_typ"]["offset_mv"]
    assert sch_results["tt_3v3_typ"]["mc_runs"] == spec.mc_runs["short"]


def test_fault_tail_quarter_fails_noise_or_bandwidth(spec):
    caught = faults.tail_quarter("dda_in", spec)
    assert caught and all(c.startswith(("noise", "bandwidth")) for c in caught)
