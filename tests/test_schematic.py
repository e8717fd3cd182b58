"""Every block on its schematic at the CI corners: every row of its budget
holds, the figures are rebuilt by independent paths, the planted faults fail."""
import pytest

from pavo import blocks, check, faults, flow, schematic

CI = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]
# blocks with the shared sensor-referred noise bench (offset_loop has none: its noise at
# 1 MHz is integrated down by f_int/1 MHz and shows in amp_a's)
NOISE_BLOCKS = [b for b in blocks.names() if "noise" in blocks.load(b).benches]


def test_ci_corners_are_typical_and_two_extremes(short_corners):
    assert short_corners == CI


@pytest.mark.parametrize("corner", CI)
def test_schematic_meets_every_row(spec, block, sch_results, corner):
    miss = check.misses(spec, block, sch_results[corner])
    assert not miss, f"{corner}: " + "; ".join(miss)


@pytest.mark.parametrize("block", NOISE_BLOCKS, scope="session")
@pytest.mark.parametrize("corner", CI)
def test_noise_total_matches_device_sum(spec, block, sch_results, corner):
    # KIT_NOTES: an OSDI noise-summing fault is fixed only in ngspice 48
    assert sch_results[corner]["noise_sum_dev"] < spec.checks["noise_sum_tol"]


@pytest.mark.parametrize("block", NOISE_BLOCKS, scope="session")
@pytest.mark.parametrize("corner", CI)
def test_sensor_referred_noise_two_paths(spec, block, sch_results, corner):
    """onoise/|dVout/dVm| x k_oc from the ac sweep equals ngspice's inoise x k_oc;
    the sense-node figure is far lower (Miller), so it cannot stand in for it."""
    f = sch_results[corner]
    assert f["noise_path_dev"] < spec.checks["noise_path_tol"]
    assert f["noise_node_nv"] < 0.8 * f["noise_nv"]
    # zF/rtHz = nV/rtHz x (2 C0 + Cp) / (4 Vm) = x 60 fF / 4 V
    assert f["noise_zf"] == pytest.approx(f["noise_nv"] * 0.015, rel=1e-4)


def test_monte_carlo_is_repeatable(spec, block, sch_results):
    """The same seed gives the same draws: every Monte Carlo figure comes out again."""
    again = flow.simulate(block, schematic.netlist(block), "sch_repeat", "short",
                          corners=spec.corners("short")[:1], spec=spec, benches_run=("mc",))
    figs = again[CI[0]]
    assert figs and all(sch_results[CI[0]][k] == v for k, v in figs.items()), figs
    assert sch_results[CI[0]]["mc_runs"] == spec.mc_runs["short"] == 40


def test_planted_schematic_faults_are_caught(spec, block):
    for name, f in blocks.load(block).faults.items():
        caught = faults.plant(block, name, spec)
        assert caught and all(c.split("@")[0] in f["catch"] for c in caught), caught
