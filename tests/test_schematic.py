"""Every block on its schematic at the CI corners: every row of its budget
holds, the figures are rebuilt by independent paths (the planted faults: test_faults)."""
import dataclasses
import re

import pytest

from pavo import blocks, check, flow, schematic

CI = ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]
# blocks with the shared sensor-referred noise bench (offset_loop has none: its noise at
# 1 MHz is integrated down by f_int/1 MHz and shows in amp_a's)
# the shared noise bench's blocks (a block's own noise.ctl gives its own figures: front_a)
NOISE_BLOCKS = [b for b in blocks.names() if "noise" in blocks.load(b).benches
                and not (blocks.load(b).dir / "bench" / "noise.ctl").exists()]


def test_ci_corners_are_typical_and_two_extremes(short_corners):
    assert short_corners == CI


@pytest.mark.parametrize("corner", CI)
def test_schematic_meets_every_row(spec, block, sch_results, corner):
    miss = check.misses(spec, block, sch_results[corner], corner, "sch")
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


@pytest.mark.parametrize("block", [b for b in blocks.names() if blocks.load(b).has_mc], scope="session")
def test_monte_carlo_is_repeatable(spec, block, sch_results):
    """The same seed gives the same draws: every Monte Carlo figure comes out again. A block
    whose Monte Carlo prints its first two samples alone (front_a's chopped transients, 40 of
    them some minutes) repeats the seed over those two runs: each sample comes out again."""
    first = sch_results[CI[0]]
    two = {"mc_s1_uv", "mc_s2_uv"} <= first.keys()
    again = flow.simulate(block, schematic.netlist(block), "sch_repeat", "short",
                          corners=spec.corners("short")[:1],
                          spec=dataclasses.replace(spec, mc_runs={"short": 2, "full": 2}) if two else spec,
                          benches_run=("mc",))
    figs = again[CI[0]]
    same = ("mc_s1_uv", "mc_s2_uv", "gain_mc") if two else tuple(figs)
    assert figs and all(first[k] == figs[k] for k in same), {k: (first.get(k), figs.get(k)) for k in same}
    assert figs["mc_runs"] == (2 if two else 40)
    assert first["mc_runs"] == spec.mc_runs["short"] == 40


def test_a_row_faults_misses_are_its_own(spec, block, sch_results, planted):
    """Every binding row a planted row fault (tests/faults/<block>/, `caught by: rows`) fails at
    tt passes on the clean schematic at the same corner: each miss it reports is the fault's."""
    rows = {r.id: r for r in spec.rows(block)}
    # a system row the block measures (block.yaml measures) is held on the block's figure
    b = blocks.load(block)
    rows.update({s.id: dataclasses.replace(s, figure=rows[rid].figure) for rid, sid in b.measures.items()
                 for s in spec.system if s.id == sid})
    for (b, name), (verdict, line, res) in planted.items():
        if b != block or "failed" not in res:
            continue
        for x in res["failed"]:
            rid, corner = x.split("@")[0], x.split("@")[1].split(":")[0]
            value = sch_results[corner].get(rows[rid].figure)
            assert rows[rid].passes(value), f"{block}.{name}: {rid} fails on the clean schematic too ({value} at {corner})"


KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh"}


@pytest.mark.parametrize("block", blocks.names())
def test_only_kit_devices_and_own_cells(block):
    """A signed-off block holds the kit's hv MOS, cap_cmim, rppd and rhigh and the project's
    own cells, nothing else: no ideal source, resistor or capacitor (bias from transistors
    and kit resistors), no kit macro or standard cell, and so no memory either (PAVO draws
    none: the brief's pattern test for memories has nothing to run on)."""
    text = schematic.netlist(block).read_text().replace("\n+", " ")
    # the project's own cells: its blocks, and the subcircuits the block's schematic defines
    # itself (a clock's logic gates); a kit cell would be an instance of something undefined here
    own = set(blocks.names()) | set(re.findall(r"^\.subckt (\S+)", text, re.M))
    elements = [l.split() for l in text.splitlines() if l.strip() and l.strip()[0] not in "*.+"]
    assert elements
    for tok in elements:
        assert tok[0][0].upper() == "X", f"{block}: an element that is not a subcircuit instance: {' '.join(tok)}"
        model = [t for t in tok[1:] if "=" not in t][-1]
        assert model in KIT_DEVICES | own, f"{block}: {tok[0]} is a '{model}', not a kit device or a PAVO cell"


def test_dda_in_loads_twice_the_pair_length():
    """Seed paper: the load devices have 2x the input pair's channel length (their 1/f noise
    falls with W L); dda_in's pmos diode loads XM3/XM4 against its nmos pair XM1/XM2."""
    text = schematic.netlist("dda_in").read_text()
    dev = {m.group(1): (m.group(2), float(m.group(3))) for m in
           re.finditer(r"^(XM[1-4]) .*?(sg13_hv_[np]mos) w=\S+ l=([0-9.]+)u", text, re.M)}
    assert set(dev) == {"XM1", "XM2", "XM3", "XM4"}, dev
    assert {dev["XM1"][0], dev["XM2"][0]} == {"sg13_hv_nmos"} and {dev["XM3"][0], dev["XM4"][0]} == {"sg13_hv_pmos"}
    assert dev["XM1"][1] == dev["XM2"][1] and dev["XM3"][1] == dev["XM4"][1]
    assert dev["XM3"][1] == pytest.approx(2 * dev["XM1"][1])
