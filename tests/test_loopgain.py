"""The loop-gain bench (a block's `probe` in block.yaml, benches.insert_probe, and the
double injection in blocks/<block>/bench/<bench>.ctl) on a loop of known gain, and the
probe's placement in the real netlists."""
import cmath
import math

import numpy as np
import pytest

from pavo import CASES, benches, blocks, ngspice, schematic

PROBED = [b for b in blocks.names() if blocks.load(b).probe]


def toy_t(f):
    """tests/cases/runner/toy_cmloop.spice: T = 10/(1+jf/px) x 10/(1+jf/po)."""
    px = 1 / (2 * math.pi * 10e3 * 133e-15)
    po = 1 / (2 * math.pi * 100e3 * (1.3e-12 + 300e-15))      # Co + the bench's CL
    return 10 / (1 + 1j * f / px) * 10 / (1 + 1j * f / po)


@pytest.mark.sim
def test_double_injection_on_a_known_loop(spec, tmp_path):
    """The dda's cmloop deck, run on a toy DUT of known T: DC loop gain, crossover,
    phase margin and the sensitivity peak from the closed-loop injection agree."""
    b = blocks.load("dda")
    dut = tmp_path / "toy.spice"
    dut.write_text(benches.insert_probe((CASES / "runner" / "toy_cmloop.spice").read_text(), "dda",
                                        b.probe["net"], b.probe["instances"]))
    deck = benches.case_path("dda", b.probe["bench"], spec.corners("short")[0])
    got = ngspice.run(deck, dut, tmp_path / "run")
    f = np.logspace(3, 10, 20001)
    t = toy_t(f)
    fu = f[np.argmin(np.abs(np.abs(t) - 1))]
    pm = 180 + math.degrees(cmath.phase(toy_t(fu)))
    peak = np.max(np.abs(1 / (1 + t)))
    assert got["cm_t0_db"] == pytest.approx(20 * math.log10(abs(toy_t(1e3))), abs=0.05)
    assert got["cm_fu_mhz"] == pytest.approx(fu / 1e6, rel=0.01)
    assert got["cm_pm_deg"] == pytest.approx(pm, abs=0.5)
    # the gate of XMC1 draws no current: voltage injection alone is exact here
    assert got["cm_pm_v_deg"] == pytest.approx(pm, abs=0.5)
    assert got["cm_peak_tian"] == pytest.approx(peak, rel=0.01)
    assert got["cm_peak_inj"] == pytest.approx(peak, rel=0.02)
    # the DC loop gain from two operating points (the cm_t0 cross-check's second path)
    assert got["cm_t0_dc"] == pytest.approx(abs(toy_t(0)), rel=0.01)


@pytest.mark.parametrize("block", PROBED)
def test_probe_moves_only_the_named_instances(block):
    p = blocks.load(block).probe
    nets = [p["net"]] if isinstance(p["net"], str) else p["net"]
    text = schematic.netlist(block).read_text()
    out = benches.insert_probe(text, block, p["net"], p["instances"])
    for net in nets:
        moved = [l for l in out.splitlines() if f"{net}_PRB".lower() in l.lower().split()
                 and not l.startswith(("Vprobe", "Iprobe"))]
        assert moved and all(l.lower().startswith(p["instances"].lower()) for l in moved)
    if isinstance(p["net"], str):
        assert f"Vprobe {p['net']}_PRB {p['net']} dc 0 ac 1" in out and f"Iprobe 0 {p['net']} dc 0 ac 0" in out
    else:       # a differential loop: one pair per net, all off for the bench to drive
        for net in nets:
            assert f"Vprobe_{net} {net}_PRB {net} dc 0 ac 0" in out and f"Iprobe_{net} 0 {net} dc 0 ac 0" in out
    # nothing else changed
    strip = lambda s: [l for l in s.splitlines() if not l.startswith(("Vprobe", "Iprobe"))]
    assert len(strip(out)) == len(strip(text.replace("\n+", " ")))


def test_differential_probe_moves_each_net_once():
    """A differential loop broken on two nets of one instance: both terminals move, the
    other instances on those nets stay, and a missing net names itself."""
    text = (".subckt top a b c\nXAMP a b c amp\nXSRV a b c srv\n.ends\n")
    out = benches.insert_probe(text, "top", ["A", "B"], "XAMP")
    assert "XAMP a_PRB b_PRB c amp" in out and "XSRV a b c srv" in out
    with pytest.raises(blocks.BlockError, match="connects to net D"):
        benches.insert_probe(text, "top", ["A", "D"], "XAMP", where="toy")


def test_probe_without_its_instance_is_an_error():
    with pytest.raises(blocks.BlockError, match="no instance 'XNOPE\\*'.*net CS"):
        benches.insert_probe((CASES / "runner" / "toy_cmloop.spice").read_text(), "dda", "CS", "XNOPE", where="toy")
