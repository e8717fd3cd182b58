"""offset_loop's capacitor-against-gm sweep (blocks/offset_loop/sizing.py): the
drawn design is where the sweep puts the least silicon, the sweep's pair obeys
the degeneration hand model, and its gm at the drawn string length is the gm the
block's own bench measures."""
import math
import runpy

import pytest

from pavo import blocks

pytestmark = pytest.mark.sim

SWEEP = runpy.run_path(str(blocks.load("offset_loop").dir / "sizing.py"))


@pytest.fixture(scope="module")
def result():
    """The study once (main() runs the sweep, tables and plots it); its points are read back
    from the sweep.json it writes, not swept again."""
    import json
    rows, best = SWEEP["main"]()
    points = [tuple(p) for p in json.loads((SWEEP["OUT"] / "sweep.json").read_text())["points"]]
    return rows, best, points


def test_drawn_design_is_near_the_least_silicon(result):
    rows, best, _ = result
    drawn = SWEEP["area"](SWEEP["DRAWN"]["c_pf"] * 1e-12, SWEEP["DRAWN"]["r_mohm"] * 1e6)[2]
    assert drawn <= 1.10 * best["a_total"]
    # the least is inside the grid, not at an end (the trade has a bottom)
    assert rows[0]["a_total"] > best["a_total"] < rows[-1]["a_total"]


def test_pair_follows_the_degeneration_model(result):
    """gm = 1 / (n (Rs + 2/gm_m)): with I Rs held, gm_m Rs is fixed, so gm Rs is a constant
    1/(n (1 + 2 n UT/(I Rs/2) ...)) between 0.6 and 0.85 over the whole grid."""
    _, _, points = result
    for l, gm, rs in points:
        assert 0.6 < gm * rs < 0.85, (l, gm, rs)


@pytest.mark.parametrize("block", ["offset_loop"], scope="session")
def test_sweep_gm_is_the_blocks_gm(block, sch_results, result):
    """At the drawn string (8 x 43u = 344u) the sweep's pair and the block's gm bench (with
    its real mirrors and loads) agree within 5 % at tt."""
    points = result[2]
    gm = [g for l, g, _ in points if math.isclose(l, 344e-6)][0]
    assert gm * 1e6 == pytest.approx(sch_results["tt_3v3_typ"]["gm_ua_v"], rel=0.05)
