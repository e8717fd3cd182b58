"""The planted faults: every patch of tests/faults/ and the two LVS damages, on every block,
each applied to a copy and judged by the check its header names (tests/faults/harness.py).
Then the harness's own edges: a patch that does not apply, a header it cannot read, a
step that crashes, a verdict just inside and just past each check."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pavo import ROOT, blocks, faults

sys.path.insert(0, str(ROOT / "tests" / "faults"))
import harness  # noqa: E402

CASES = ROOT / "tests" / "cases" / "faults"
ENTRIES = [(b, name) for b in blocks.names() for name, _ in harness.entries(b)]


@pytest.mark.signoff
@pytest.mark.parametrize("fblock, name", ENTRIES)
def test_fault_is_caught(planted, fblock, name):
    """Caught by the check its header names; a listed miss (`known miss:`) is an expected
    failure, and fails when it is caught after all. (A row fault's failing rows are held
    against the clean schematic in test_schematic.py.)"""
    fault = dict(harness.entries(fblock)).get(name)
    verdict, line, res = planted[(fblock, name)]
    assert verdict != "error", line
    if fault is not None and fault.miss:
        assert verdict == "missed", f"{fblock}.{name} is caught now: drop its `known miss:` ({line})"
        pytest.xfail(f"listed miss: {fault.miss}")
    assert verdict == "caught", line


def test_every_block_has_both_lvs_damages():
    """The generated damages are in every block's fixed list, after its patches."""
    for b in blocks.names():
        names = [n for n, _ in harness.entries(b)]
        assert names[-2:] == list(harness.GENERATED), (b, names)


# ---------------------------------------------------------------- bad patches and headers

@pytest.mark.parametrize("case, field", [("no_first_line", "first line"), ("no_caught_by", "caught by"),
                                         ("unknown_check", "caught by"), ("rows_without_rows", "caught by"),
                                         ("lvs_with_words", "caught by"), ("no_diff", "diff"),
                                         ("plants_twice", "plants")])
def test_a_bad_header_names_the_patch_and_field(case, field):
    path = CASES / "headers" / f"{case}.patch"
    with pytest.raises(faults.FaultError) as e:
        faults.read(path)
    msg = str(e.value)
    assert msg.startswith(f"{path}: {field}") and "\n" not in msg, msg


def test_a_missing_patch_is_an_error():
    with pytest.raises(faults.FaultError, match=r"no_such\.patch: unreadable"):
        faults.read(CASES / "no_such.patch")


def test_a_patch_naming_a_device_the_source_lacks_is_one_line():
    """Its context names XMP9, which rst_diode's script does not hold: git apply refuses it,
    and the harness says so in one line naming the patch (never a traceback, never a skip)."""
    fault = faults.read(CASES / "rst_diode" / "no_such_device.patch")
    verdict, line, _ = harness.run_fault("rst_diode", fault)
    assert verdict == "error" and "no_such_device.patch: does not apply" in line and "\n" not in line, line


def test_a_crashed_step_is_an_error():
    """A patch that breaks the Tcl script: Magic fails, the steps exit non-zero, and the
    verdict is an error naming the fault, not a pass and not a miss."""
    fault = faults.read(CASES / "rst_diode" / "breaks_script.patch")
    verdict, line, _ = harness.run_fault("rst_diode", fault)
    assert verdict == "error" and "the steps on the copy failed" in line and "\n" not in line, line


def test_make_faults_exits_2_on_a_bad_header(tmp_path):
    """The command line reads every header before it plants anything: one line, exit 2."""
    env = dict(os.environ, PAVO_FAULTS=str(CASES / "cli"))
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "harness.py"), "--block", "rst_diode"],
                       env=env, capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stdout.strip().count("\n") == 0 and "garbled.patch: first line" in p.stdout, p.stdout
    assert "Traceback" not in p.stderr


# ---------------------------------------------------------------- the verdicts at their edges

def hdr(check, *args, miss=""):
    return faults.Fault(Path("x.patch"), "b", "f", "something", check, tuple(args), miss)


LVS = {"deck": True, "detail": "netlists match"}


@pytest.mark.parametrize("fault, res, caught", [
    (hdr("lvs"), {**LVS, "deck": False}, True),
    (hdr("lvs"), LVS, False),
    (hdr("labels"), {"labels": ["P1: 2 labels of the name"]}, True),
    (hdr("labels"), {"labels": []}, False),
    # every rule named must be reported; a rule bound to a resistor kind only where the block draws it
    (hdr("drc", "M1.b"), {"n": 1, "rules": ["M1.b"], "kinds": {}}, True),
    (hdr("drc", "M1.b"), {"n": 1, "rules": ["M2.b"], "kinds": {}}, False),
    (hdr("drc", "M1.b", "M2.b"), {"n": 1, "rules": ["M2.b"], "kinds": {}}, False),
    (hdr("drc", "M1.b", "M2.b"), {"n": 1, "rules": ["M1.b"], "kinds": {}}, False),
    (hdr("drc", "Rppd.d[rppd]", "Rhi.e[rhigh]"), {"n": 2, "rules": ["Rppd.d"], "kinds": {"rppd": 8, "rhigh": 0}}, True),
    (hdr("drc", "Rppd.d[rppd]", "Rhi.e[rhigh]"), {"n": 2, "rules": ["Rppd.d"], "kinds": {"rppd": 8, "rhigh": 16}},
     False),
    (hdr("drc", "Rppd.d[rppd]", "Rhi.e[rhigh]"), {"n": 2, "rules": ["Rhi.e"], "kinds": {"rppd": 8, "rhigh": 16}},
     False),
    (hdr("drc", "Rppd.d[rppd]"), {"n": 0, "rules": [], "kinds": {"rppd": 0}}, False),
    (hdr("rows", "gain", "noise"), {"failed": ["gain@tt_3v3_typ: 8.3 dB"]}, True),
    (hdr("rows", "gain", "noise"), {"failed": ["bandwidth@tt_3v3_typ: 2 MHz"]}, False),
    (hdr("rows", "gain"), {"failed": []}, False),
])
def test_verdicts(fault, res, caught):
    if caught:
        assert harness.judge("b", "f", fault, res)
    else:
        with pytest.raises(harness.NotCaught):
            harness.judge("b", "f", fault, res)


WL = {"control": True, "deck": False, "drc": 0, "device": "XM1", "detail": "netlists MISMATCH"}


@pytest.mark.parametrize("res, outcome", [
    (WL, "caught"),
    ({**WL, "deck": True}, "missed"),               # LVS blind to one grid step
    ({**WL, "drc": 1}, "missed"),                   # the damage must fail LVS alone
    ({**WL, "control": False}, "error"),            # the copies alone fail: the damage proves nothing
])
def test_wl_step_verdict(res, outcome):
    if outcome == "caught":
        assert "netlists do not match" in harness.judge("b", "wl_step", None, res)
    else:
        with pytest.raises(harness.NotCaught if outcome == "missed" else harness.HarnessError):
            harness.judge("b", "wl_step", None, res)


PS = {"ports": ["VH", "VL"], "ok": False,
      "order": ["schematic netlist's .subckt line: ports VL and VH swapped against the symbol (...)"]}


@pytest.mark.parametrize("res, caught", [
    (PS, True),
    ({**PS, "ok": True}, False),
    ({**PS, "order": []}, False),
    ({**PS, "order": ["block.yaml pins: ports VH and VMN swapped against the symbol"]}, False),
])
def test_port_swap_verdict(res, caught):
    if caught:
        assert "VL and VH" in harness.judge("b", "port_swap", None, res)
    else:
        with pytest.raises(harness.NotCaught):
            harness.judge("b", "port_swap", None, res)


@pytest.mark.parametrize("kind", ["lvs", "labels", "drc", "rows", "wl_step", "port_swap"])
def test_a_result_lacking_its_figures_is_an_error(kind):
    fault = hdr(kind, "M1.b") if kind in ("drc", "rows") else (hdr(kind) if kind in ("lvs", "labels") else None)
    with pytest.raises(harness.HarnessError, match="result lacks"):
        harness.judge("b", kind if fault is None else "f", fault, {})
