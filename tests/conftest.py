import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from pavo import flow, schematic, spec as specmod  # noqa: E402


@pytest.fixture(scope="session")
def spec():
    return specmod.load()


@pytest.fixture(scope="session")
def sch_results(spec):
    """Short form of every bench on the schematic netlist (CI corners, 10 MC runs)."""
    res = flow.simulate("dda_in", schematic.netlist("dda_in"), "sch", "short", spec=spec)
    flow.save("dda_in", "sch", res)
    return res
