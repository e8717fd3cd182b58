"""Session fixtures, parametrised over every block (blocks/*/block.yaml): the
short form of every bench on the schematic, the layout sign-off and the same
benches on the extracted netlist, each run once per block."""
import json
import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from pavo import blocks, flow, schematic, spec as specmod  # noqa: E402

BLOCKS = blocks.names()


@pytest.fixture(scope="session")
def spec():
    return specmod.load()


@pytest.fixture(scope="session", params=BLOCKS)
def block(request):
    return request.param


@pytest.fixture(scope="session")
def short_corners(spec):
    return [c.name for c in spec.corners("short")]


@pytest.fixture(scope="session")
def sch_results(spec, block):
    """Short form of every bench on the schematic netlist (CI corners, 40 MC runs)."""
    return json.loads(flow.run_view(block, schematic.netlist(block), "sch", "short", spec=spec).read_text())


@pytest.fixture(scope="session")
def signed_off(block):
    """Layout, full-deck DRC, deep LVS and extraction, once; figures recorded in
    build/<block>/signoff.json (the gate reads them)."""
    from pavo import signoff
    signoff.step_layout(block)
    signoff.step_drc(block)
    signoff.step_lvs(block)
    signoff.step_pex(block)
    return json.loads(signoff._json_path(block).read_text())


@pytest.fixture(scope="session")
def pex_results(spec, block, signed_off):
    """The same short-form benches on the Magic-extracted netlist."""
    from pavo import signoff
    return json.loads(flow.run_view(block, signoff.pex_netlist(block), "pex", "short", spec=spec).read_text())
