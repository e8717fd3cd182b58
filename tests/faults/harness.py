"""The planted-fault harness: each deliberate test bug applied to a copy, and judged.

For a block it runs, in this fixed order, every patch of tests/faults/<block>/ (and of
tests/faults/_kit/ where the block draws a kit resistor), then the two LVS damages every
block must fail, made by one rule for all blocks:

  wl_step    the block's first MOS gate (lowest, then leftmost, in its own cell; in its
             first subcell with one when it has none) one 5 nm grid step narrower in the
             layout, by a notch in its Activ at the gate's end (tests/faults/damage_kl.py);
             the kit deck must report the mismatch, the full DRC deck must stay at 0, and
             the same layout with the notch left out must match (the flattening that makes
             the notch possible changes nothing LVS sees)
  port_swap  the first two ports of the schematic netlist's .subckt line swapped; LVS
             must fail with a line naming the two ports (the kit deck pairs pins by name,
             so it is sign-off's port-order check that must see it)

Every fault runs in build/faults/<block>/<name>/: a copy of blocks/, pavo/ and spec/ with the
patch applied, driven by tests/faults/steps.py with that copy's pavo. A patch that does not
apply, a header it cannot read and a step that crashes raise HarnessError with one line;
a fault the check lets through raises NotCaught.

  python tests/faults/harness.py [--block all|<block>]     (make faults)
prints one line per fault; exit 1 when one is not caught (a listed miss, `known miss:` in
its header, is printed and fails nothing), exit 2 on a bad patch or a crashed step."""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from pavo import BUILD, blocks, faults  # noqa: E402

GENERATED = ("wl_step", "port_swap")


class HarnessError(RuntimeError):
    """The fault could not be planted or judged (a patch that does not apply, a crashed step)."""


class NotCaught(AssertionError):
    """The fault was planted and the check it names let it through."""


def entries(block: str) -> list[tuple[str, faults.Fault | None]]:
    """(name, header) of every fault run on the block, in the fixed order; a generated
    damage has no header."""
    return [(f.name, f) for f in faults.of_block(block)] + [(g, None) for g in GENERATED]


def blocks_copy(dest: Path) -> Path:
    """Where the copy of the blocks' folder lies: at the same place under dest as the folder
    under the repository (blocks/, or a test's own), so that a layout script's relative
    path to pavo/magic_lib.tcl and a patch's paths from the repository root both hold."""
    return dest / blocks.BLOCKS_DIR.resolve().relative_to(ROOT)


def copy_sources(dest: Path) -> None:
    """The blocks' folder (PAVO_BLOCKS when set), pavo/ and spec/ into dest, afresh."""
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    skip = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(blocks.BLOCKS_DIR, blocks_copy(dest), ignore=skip)
    shutil.copytree(ROOT / "pavo", dest / "pavo", ignore=skip)
    shutil.copytree(ROOT / "spec", dest / "spec", ignore=skip)


def apply(patch: Path, dest: Path) -> None:
    """git apply in dest, with the repository above it hidden from git: inside a work tree
    git apply would skip, silently, every path outside the current folder."""
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(dest.parent))
    p = subprocess.run(["git", "apply", "-p1", "--whitespace=nowarn", str(Path(patch).resolve())], cwd=dest, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        why = next((l for l in p.stderr.splitlines() if l.strip()), f"rc {p.returncode}")
        raise HarnessError(f"{patch}: does not apply to {dest}: {why}")


def plant(block: str, name: str, fault: faults.Fault | None) -> dict:
    """Copy, patch, run the steps on the copy; returns what they measured."""
    dest = BUILD / "faults" / block / name
    copy_sources(dest)
    if fault is not None:
        apply(fault.path, dest)
    kind = fault.check if fault is not None else name
    args = fault.args if fault is not None else ()
    env = dict(os.environ, PYTHONPATH=str(dest), PAVO_BLOCKS=str(blocks_copy(dest)), PAVO_BUILD=str(dest / "build"),
               PAVO_SPEC=os.environ.get("PAVO_SPEC") or str(dest / "spec" / "spec.yaml"), PAVO_JOBS="1")
    p = subprocess.run([sys.executable, str(HERE / "steps.py"), kind, block, *args], cwd=dest, env=env,
                       capture_output=True, text=True)
    (dest / "steps.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    got = [l for l in p.stdout.splitlines() if l.startswith("PAVO-FAULT ")]
    if p.returncode != 0 or len(got) != 1:
        why = next((l for l in reversed(p.stderr.splitlines()) if l.strip()), f"rc {p.returncode}, no result")
        raise HarnessError(f"{block}.{name}: the steps on the copy failed: {why} (see {dest / 'steps.log'})")
    return json.loads(got[0][len("PAVO-FAULT "):])


def judge(block: str, name: str, fault: faults.Fault | None, res: dict) -> str:
    """The verdict on what the steps measured: a line saying what caught the fault, or
    NotCaught; HarnessError when a result lacks what its check needs."""
    kind = fault.check if fault is not None else name
    need = {"lvs": ("deck", "detail"), "labels": ("labels",), "drc": ("n", "rules", "kinds"),
            "rows": ("failed",), "wl_step": ("control", "deck", "drc", "device", "detail"),
            "port_swap": ("ports", "order", "ok")}[kind]
    missing = [k for k in need if k not in res]
    if missing:
        raise HarnessError(f"{block}.{name}: the {kind} result lacks {', '.join(missing)}")
    if kind == "lvs":
        if res["deck"] is not False:
            raise NotCaught(f"{block}.{name}: the LVS deck matched: {res['detail']}")
        return "LVS deck: netlists do not match"
    if kind == "labels":
        if not res["labels"]:
            raise NotCaught(f"{block}.{name}: the pin-label check found nothing")
        return "pin labels: " + "; ".join(res["labels"])
    if kind == "drc":
        want = []
        for rule in fault.args:
            r, _, kind_ = rule.partition("[")
            if not kind_ or res["kinds"].get(kind_.rstrip("]"), 0) > 0:
                want.append(r)
        lost = [r for r in want if r not in res["rules"]]
        if not want or lost:
            raise NotCaught(f"{block}.{name}: DRC did not report {', '.join(lost) or fault.args}: "
                            f"{res['n']} markers, rules {res['rules']}")
        return f"DRC {res['n']} markers, rules {', '.join(res['rules'])}"
    if kind == "rows":
        hit = [x for x in res["failed"] if x.split("@")[0] in fault.args]
        if not hit:
            raise NotCaught(f"{block}.{name}: none of the rows {', '.join(fault.args)} failed: "
                            f"{'; '.join(res['failed']) or 'every row passed'}")
        return "rows failed: " + "; ".join(hit)
    if kind == "wl_step":
        if res["control"] is not True:
            raise HarnessError(f"{block}.{name}: the flattened layout without the notch fails LVS, so the "
                               f"damage proves nothing: {res.get('control_detail', '')}")
        if res["deck"] is not False:
            raise NotCaught(f"{block}.{name}: LVS matched with {res['device']}: {res['detail']}")
        if res["drc"] != 0:
            raise NotCaught(f"{block}.{name}: the damage broke DRC ({res['drc']} markers, "
                            f"{res.get('drc_rules')}): it must fail LVS alone")
        return f"LVS deck: netlists do not match ({res['device']}); DRC 0"
    if kind == "port_swap":
        a, b = res["ports"]
        named = [o for o in res["order"] if f" {a} " in f" {o} " and f" {b} " in f" {o} "]
        if res["ok"] or not named:
            raise NotCaught(f"{block}.{name}: {a} and {b} swapped: LVS {'matched' if res['ok'] else 'failed'}, "
                            f"port order: {res['order'] or 'no problem found'}")
        return "LVS: " + named[0]
    raise HarnessError(f"{block}.{name}: unknown check {kind}")


def run(block: str, name: str) -> tuple[str, str, dict]:
    """('caught' | 'missed' | 'error', the line, what the steps measured) of one fault of
    the block's list, by name."""
    try:
        have = dict(entries(block))
    except faults.FaultError as e:
        return "error", str(e), {}
    if name not in have:
        return "error", f"{block}: no fault {name} (known: {', '.join(have)})", {}
    return run_fault(block, have[name] if have[name] is not None else name)


def run_fault(block: str, fault) -> tuple[str, str, dict]:
    """The verdict on one fault (a header, or the name of a generated damage) planted on a
    copy of the block's sources."""
    name = fault if isinstance(fault, str) else fault.name
    fault = None if isinstance(fault, str) else fault
    res = {}
    try:
        res = plant(block, name, fault)
        return "caught", judge(block, name, fault, res), res
    except NotCaught as e:
        return "missed", str(e), res
    except HarnessError as e:
        return "error", str(e), res


def run_all(names: list[str], jobs: int | None = None) -> dict[tuple[str, str], tuple[str, str, dict]]:
    """Every fault of every named block, side by side (one process per fault)."""
    # the faults that simulate first (a row fault's benches, a Monte Carlo among them, take
    # minutes; a layout check seconds): started first, they run beside the rest, not after it
    todo = [(b, n) for b in names for n, f in entries(b) if f is not None and f.check == "rows"]
    todo += [(b, n) for b in names for n, f in entries(b) if (b, n) not in todo]
    jobs = jobs or int(os.environ.get("PAVO_JOBS", 0)) or os.cpu_count() or 2
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(todo)))) as ex:
        return dict(zip(todo, ex.map(run, *zip(*todo)))) if todo else {}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plant every fault on copies and judge each")
    ap.add_argument("--block", default="all")
    a = ap.parse_args(argv)
    try:
        names = blocks.names() if a.block == "all" else [a.block]
        headers = {b: dict(entries(b)) for b in names}
    except (faults.FaultError, blocks.BlockError) as e:
        print(e)
        return 2
    rc = 0
    for (b, n), (verdict, line, _) in run_all(names).items():
        fault = headers[b].get(n)
        if verdict == "missed" and fault is not None and fault.miss:
            print(f"{b}.{n}: NOT caught, a listed miss ({fault.miss}): {line}")
            continue
        print(f"{b}.{n}: {verdict}: {line}" if verdict != "caught" else f"{b}.{n}: caught: {line}")
        if verdict == "error":
            rc = 2
        elif verdict == "missed" or (fault is not None and fault.miss):
            rc = max(rc, 1)     # a miss, or a listed miss that is caught now (its listing is stale)
    return rc


if __name__ == "__main__":
    sys.exit(main())
