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


@pytest.fixture(scope="session")
def signed_off():
    """Layout, full-deck DRC, deep LVS and extraction, once; each step raises on a miss
    and records its figures in build/dda_in/signoff.json."""
    import json
    from pavo import signoff
    signoff.step_layout("dda_in")
    signoff.step_drc("dda_in")
    signoff.step_lvs("dda_in")
    signoff.step_pex("dda_in")
    return json.loads((signoff.ROOT / "build" / "dda_in" / "signoff.json").read_text())


@pytest.fixture(scope="session")
def pex_results(spec, signed_off):
    """The same short-form benches on the Magic-extracted netlist."""
    from pavo import signoff
    res = flow.simulate("dda_in", signoff.pex_netlist("dda_in"), "pex", "short", spec=spec)
    flow.save("dda_in", "pex", res)
    return res
