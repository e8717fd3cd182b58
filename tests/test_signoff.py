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


def per_resistor_kind():
    """One block per kit resistor kind any block declares: the one with the fewest subcells
    (then by name). The kit fault is the decks' blindness to a kind of resistor, so one
    block of each kind proves the decks see it; every block's own count of resistors seen
    is held by its rppd_seen line (check.signoff_rows) and by the test above."""
    out = []
    for kind in sorted({k for b in blocks.names() for k in blocks.load(b).resistors}):
        have = [b for b in blocks.names() if kind in blocks.load(b).resistors]
        pick = min(have, key=lambda b: (len(so.subcells(b)), b))
        if pick not in out:
            out.append(pick)
    return out


KIT_FAULT_BLOCKS = per_resistor_kind()


def test_every_resistor_kind_has_its_kit_fault_block():
    kinds = {k for b in blocks.names() for k in blocks.load(b).resistors}
    assert kinds and kinds <= {k for b in KIT_FAULT_BLOCKS for k in blocks.load(b).resistors}, KIT_FAULT_BLOCKS


@pytest.mark.parametrize("block", KIT_FAULT_BLOCKS, scope="session")
def test_drc_deck_checks_the_resistors(block, gds):
    """Planted EXTBlock enclosure 0.10 um (< 0.18): Rppd.d must fire over rppd, Rhi.e
    over rhigh (`make faults` runs it on every block that declares resistors)."""
    caught = so.fault_rppd_blind(block)
    for rule, kind in (("Rppd.d", "rppd"), ("Rhi.e", "rhigh")):
        if so.schematic_resistors(block, kind):
            assert rule in caught, caught


@pytest.mark.parametrize("block", KIT_FAULT_BLOCKS, scope="session")
def test_raw_magic_gds_fails_lvs(block, gds, cdl):
    """Magic's own GDS (no EXTBlock over the resistors) loses them in LVS: one block per
    resistor kind."""
    ok, detail = so.lvs(block, gds.parent / f"{block}_magic.gds", cdl, "raw_magic")
    assert not ok, detail


def test_planted_layout_faults_are_caught(block, gds):
    """Each planted layout fault redrawn and judged by the check that must catch it, the
    block's faults side by side (each is one Magic run and one single-threaded deck)."""
    import os
    from concurrent.futures import ProcessPoolExecutor
    faults = blocks.load(block).layout["faults"]
    jobs = int(os.environ.get("PAVO_JOBS", 0)) or os.cpu_count() or 2
    with ProcessPoolExecutor(max_workers=min(jobs, len(faults))) as ex:
        caught = dict(zip(faults, ex.map(so.fault_layout, [block] * len(faults), faults)))
    for fault, catcher in faults.items():
        msg = caught[fault]
        assert ("LVS mismatch" in msg) if catcher == "lvs" else (catcher in msg), msg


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


def test_unknown_fault_is_an_error(block):
    with pytest.raises(so.SignoffError):
        so.draw(block, "no_such_fault")
