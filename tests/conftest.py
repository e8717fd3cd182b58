"""Session fixtures, parametrised over every block (blocks/*/block.yaml): the
short form of every bench on the schematic, the layout sign-off and the same
benches on the extracted netlist, each run once per block."""
import hashlib
import json
import os
import subprocess
import time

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


# Tiers of the suite, dearest first: a test belongs to the dearest tier of the session
# fixtures it uses, or to the tier its module or function is marked with (pyproject.toml
# registers the markers); the rest is `gate` (unit tests and the gate's own edges).
# `pytest -m "not cace"` and the like select by tier; `make test-times` prints the time of
# each test and each tier (conftest writes build/pytest_times.json).
TIERS = ("cace", "pex", "signoff", "sim", "gate")
FIXTURE_TIER = {"cace_short": "cace", "pex_results": "pex", "signed_off": "signoff", "gds": "signoff", "planted": "signoff",
                "sch_results": "sim"}


def tier(item):
    marked = {m.name for m in item.iter_markers()} & set(TIERS)
    used = {FIXTURE_TIER[f] for f in item.fixturenames if f in FIXTURE_TIER}
    return next((t for t in TIERS if t in marked | used), "gate")


def item_block(item):
    """The block a test is parametrised with (None for a test of no block)."""
    return getattr(getattr(item, "callspec", None), "params", {}).get("block")


_SESSION_BLOCKS = []


def pytest_collection_modifyitems(items):
    """Every test carries its tier's marker; the tree check runs last, after every run of
    the session. The blocks the selected tests ask for are the ones signed off."""
    for i in items:
        i.add_marker(getattr(pytest.mark, tier(i)))
    last = [i for i in items if i.name == "test_runs_leave_the_tree_as_found"]
    items[:] = [i for i in items if i not in last] + last
    _SESSION_BLOCKS[:] = [b for b in BLOCKS if any(item_block(i) == b for i in items)]


# Time per test (setup + call + teardown), and of each shared fixture apart, in its tier
# and with its block: the first test to use sch_results does not pay for it alone
_TIMES = {}
_FIXTURE_TIMES = []


class _FixtureClock:
    """A plugin of the whole session (a conftest hook sees only fixtures of nodes below it,
    not the session-scoped ones); a fixture is set up in the setup of the test that first
    needs it, whose time it is taken out of."""
    test = None

    @pytest.hookimpl(tryfirst=True)
    def pytest_runtest_setup(self, item):
        self.test = item.nodeid

    @pytest.hookimpl(hookwrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        t0 = time.perf_counter()
        yield
        if fixturedef.argname in FIXTURE_TIER:
            _FIXTURE_TIMES.append((fixturedef.argname, _param_block(request), FIXTURE_TIER[fixturedef.argname],
                                   time.perf_counter() - t0, self.test))


def _param_block(request):
    """The block of the test a fixture is set up for (None when it has none): read from the
    test's parameters, never by asking for the `block` fixture, which a test without it lacks."""
    item = getattr(request, "_pyfuncitem", None)
    return item_block(item) if item is not None else None


def pytest_configure(config):
    config.pluginmanager.register(_FixtureClock(), "pavo-fixture-clock")
    # tests write only under build/: pytest's own temporary folders too (a fresh clone has no
    # build/ yet, and pytest makes the base folder without its parents)
    if not config.option.basetemp:
        from pavo import BUILD
        BUILD.mkdir(parents=True, exist_ok=True)
        config.option.basetemp = str(BUILD / "pytest-tmp")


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


def _sign_off(block):
    from pavo import signoff
    t0 = time.perf_counter()
    signoff.step_layout(block)
    signoff.step_drc(block)
    signoff.step_lvs(block)
    signoff.step_pex(block)
    return time.perf_counter() - t0


_SIGNED = {}
SIGNOFF_TIMES = {}          # block -> its chain's share of the pool's wall time (pytest_times.json)


def _sign_off_every_block():
    """Layout, DRC, LVS and extraction of the session's blocks at once, over PAVO_JOBS
    processes (or the machine's cores): each block's chain runs on one thread (the DRC
    deck's threaded mode crashed, signoff.DRC_THREADS), so on CI's two cores two blocks go
    side by side. A block's failure is kept for that block's tests alone."""
    from concurrent.futures import ProcessPoolExecutor
    jobs = int(os.environ.get("PAVO_JOBS", 0)) or os.cpu_count() or 2
    todo = _SESSION_BLOCKS or BLOCKS
    t0 = time.perf_counter()
    with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as ex:
        # the dearest (hierarchical) first, so that the pool ends together
        order = sorted(todo, key=lambda b: -len(blocks.load(b).layout.get("subcells", [])))
        futures = {b: ex.submit(_sign_off, b) for b in order}
    wall = time.perf_counter() - t0
    chains = {b: f.result() for b, f in futures.items() if f.exception() is None}
    for b, f in futures.items():
        _SIGNED[b] = f.exception()
        if b in chains:
            SIGNOFF_TIMES[b] = wall * chains[b] / sum(chains.values())


@pytest.fixture(scope="session")
def signed_off(block):
    """Layout, full-deck DRC, deep LVS and extraction, once (every block of the session
    together, the first time one is asked for); figures recorded in
    build/<block>/signoff.json (the gate reads them)."""
    from pavo import signoff
    if block not in _SIGNED:
        _sign_off_every_block()
    if _SIGNED[block] is not None:
        raise _SIGNED[block]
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
    _TIMES[report.nodeid] = _TIMES.get(report.nodeid, 0.0) + report.duration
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
    # the times of this run: a test's own (its setup less the shared fixtures it built) and
    # each shared fixture's, with their tiers and blocks (printed by `python -m pavo.testtimes`);
    # the sign-off pool's wall time is shared out over its blocks by their chains' lengths
    items = {i.nodeid: i for i in session.items}
    fixtures = [{"fixture": f, "block": b, "tier": t, "s": round(s, 2), "first_user": n}
                for f, b, t, s, n in _FIXTURE_TIMES]
    own = dict(_TIMES)
    for f in fixtures:
        own[f["first_user"]] = own.get(f["first_user"], 0.0) - f["s"]
    for f in fixtures:
        if f["fixture"] == "signed_off" and f["block"] in SIGNOFF_TIMES:
            f["s"] = round(SIGNOFF_TIMES[f["block"]], 2)
    tests = [{"test": n, "tier": tier(items[n]) if n in items else "gate",
              "block": item_block(items[n]) if n in items else None, "s": round(max(s, 0.0), 2)}
             for n, s in own.items()]
    (BUILD / "pytest_times.json").write_text(json.dumps({"tests": tests, "fixtures": fixtures}, indent=1) + "\n")


@pytest.fixture(scope="session")
def planted():
    """Every planted fault of every block (tests/faults/), side by side over PAVO_JOBS
    processes, each on a copy: {(block, fault): (verdict, line, what its steps measured)}."""
    import sys
    sys.path.insert(0, str(blocks.ROOT / "tests" / "faults"))
    import harness
    return harness.run_all(blocks.names())
