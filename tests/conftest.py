"""Session fixtures, parametrised over every block (blocks/*/block.yaml): the
short form of every bench on the schematic, the layout sign-off and the same
benches on the extracted netlist, each run once per block."""
import hashlib
import json
import os
import subprocess

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from pavo import blocks, flow, schematic, spec as specmod  # noqa: E402

BLOCKS = blocks.names()


def tree_state():
    """`git status` of the working tree with the content hash of every file it lists: what
    tests/test_outputs.py holds unchanged from the session's start to its end."""
    root = blocks.ROOT
    out = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=root,
                         capture_output=True, text=True, check=True).stdout.splitlines()
    state = {}
    for line in out:
        path = root / line[3:].split(" -> ")[-1]
        state[line] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
    return state


_TREE_AT_START = tree_state()


@pytest.fixture(scope="session")
def tree_at_start():
    return _TREE_AT_START


def pytest_collection_modifyitems(items):
    """The tree check runs last, after every run of the session."""
    last = [i for i in items if i.name == "test_runs_leave_the_tree_as_found"]
    items[:] = [i for i in items if i not in last] + last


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
    return signoff.read(block)


@pytest.fixture(scope="session")
def pex_results(spec, block, signed_off):
    """The same short-form benches on the Magic-extracted netlist, recorded with the layout
    they were extracted from (the gate takes them for that layout only)."""
    from pavo import signoff
    return json.loads(signoff.step_postsim(block, "short", spec).read_text())


# The ledger's test evidence (pavo/ledger.py, `make unmet`): every test's outcome in this
# run, written to BUILD/pytest_outcomes.json at session end, failures or not. Only the
# last run's evidence counts, so the file is overwritten (a run of one file leaves the
# other tests 'not run'); a collect-only run ran nothing and leaves it alone.
_OUTCOMES = {}


def pytest_runtest_logreport(report):
    """The call phase's outcome; a failed setup or teardown counts as failed, a skip at
    setup as skipped."""
    if report.failed:
        _OUTCOMES[report.nodeid] = "failed"
    elif (report.when == "call" or report.skipped) and _OUTCOMES.get(report.nodeid) != "failed":
        _OUTCOMES[report.nodeid] = report.outcome


def pytest_sessionfinish(session, exitstatus):
    if session.config.option.collectonly or hasattr(session.config, "workerinput"):
        return                  # nothing ran, or an xdist worker: the controller writes
    from pavo import BUILD
    BUILD.mkdir(parents=True, exist_ok=True)
    tmp = BUILD / "pytest_outcomes.json.tmp"
    tmp.write_text(json.dumps(_OUTCOMES, indent=1, sort_keys=True) + "\n")
    tmp.replace(BUILD / "pytest_outcomes.json")
