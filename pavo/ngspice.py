"""ngspice runner: one run folder per (block, bench, corner, view), one
ngspice thread per run, runs spread over a process pool of nproc workers.

A run that does not converge, exits non-zero, or prints no measurement is an
error naming the deck, never a silent pass."""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import BUILD
from .spec import check_kit

RESULT = re.compile(r"^PAVO (\w+) = (\S+)", re.M)
MC_LINE = re.compile(r"^PAVO_MC (v[01]) (\S+)", re.M)
# ngspice keeps going (exit 0) after these: treat them as failures
# An `Error:` line from the control section is an expression that did not evaluate: the
# figure it feeds may still print, stale. A failed `meas` is not in this class: its figure
# is simply not made (the `* expect:` check catches it where the figure is required; the
# sizing sweep reads a bandwidth that never falls 3 dB as 0 on purpose). A command that
# failed (`Error during 'write': no writable vector found`) left its file unwritten: a failure.
# An op whose gmin stepping failed but whose source stepping then completed has converged;
# when source stepping fails too, ngspice falls back to a transient op (a different answer,
# KIT_NOTES) and still exits 0: that is the failure.
FATAL = re.compile(r"(no convergence|source stepping failed|transient op started|"
                   r"timestep too small|simulation\(s\) aborted|fatal error|"
                   r"could not find|unknown model|unknown subckt|cannot open|^error: (?!measure).*|"
                   r"^error during '\w+'.*)", re.I | re.M)
# the lines that tell how an operating point was (not) found: a failed op is reported by
# these, not by the first symptom downstream (`&idd_ua: no such variable`)
OP_STEPS = re.compile(r"^.*(stepping (failed|completed)|transient op (started|finished)|no convergence|"
                      r"timestep too small).*$", re.I | re.M)
NONCONVERGED = re.compile(r"no convergence|source stepping failed|transient op started|timestep too small", re.I)


class SimError(RuntimeError):
    pass


def spiceinit(kit):
    # the kit's .spiceinit loads the OSDI models and the model path; ngspice
    # runs 2 OpenMP threads unless told, which oversubscribes a parallel pool
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text + "\nset num_threads=1\n"


def run_dir(block, bench, corner, view):
    return BUILD / block / bench / corner / view


def run(deck_path, dut_netlist, rundir):
    """Run one deck with the given DUT netlist; returns {figure: value} (+ 'mc')."""
    kit = check_kit()
    deck_path, rundir = Path(deck_path), Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit(kit))
    shutil.copyfile(dut_netlist, rundir / "dut.spice")
    shutil.copyfile(deck_path, rundir / "deck.cir")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    # read as it runs: a long bench's progress lines (`PAVO_PROGRESS ...`, a Monte Carlo's
    # runs done of total) go to stderr at once, named by the run folder (bench, corner, view)
    # (stderr to a file of its own: merged into stdout, the models' warnings split printed
    # figure lines in two, and a figure read as no number)
    with open(rundir / "ngspice.stderr", "w+") as err:
        p = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=rundir, env=env,
                             stdout=subprocess.PIPE, stderr=err, text=True)
        lines = []
        for line in p.stdout:
            lines.append(line)
            if line.startswith("PAVO_PROGRESS "):
                print(f"{rundir}: {line[len('PAVO_PROGRESS '):].strip()}", file=sys.stderr, flush=True)
        p.wait()
        err.seek(0)
        out = "".join(lines) + err.read()
    (rundir / "ngspice.log").write_text(out)
    where = f"{deck_path} (run in {rundir})"
    if p.returncode != 0:
        raise SimError(f"{where}: ngspice exited {p.returncode}: {_tail(out)}")
    if NONCONVERGED.search(out):
        steps = "; ".join(dict.fromkeys(m.group(0).strip() for m in OP_STEPS.finditer(out)))
        raise SimError(f"{where}: the operating point did not converge ({steps})")
    bad = FATAL.search(out)
    if bad:
        raise SimError(f"{where}: ngspice reported '{bad.group(0)}': {_tail(out)}")
    figures = {}
    for name, val in RESULT.findall(out):
        try:
            figures[name] = float(val)
        except ValueError:
            raise SimError(f"{where}: measurement '{name}' printed no number ('{val}')")
        if not math.isfinite(figures[name]):
            raise SimError(f"{where}: measurement '{name}' is {val}")
    expect = re.search(r"^\* expect: (.*)$", deck_path.read_text(), re.M)
    for name in (expect.group(1).split() if expect else []):
        if name not in figures:
            raise SimError(f"{where}: no measurement '{name}' printed: {_tail(out)}")
    mc = MC_LINE.findall(out)
    if mc:
        v0 = [float(v) for k, v in mc if k == "v0"]
        v1 = [float(v) for k, v in mc if k == "v1"]
        if len(v0) != len(v1) or not v0:
            raise SimError(f"{where}: Monte Carlo printed {len(v0)} v0 and {len(v1)} v1 samples")
        figures["mc"] = list(zip(v0, v1))
    return figures


def _tail(out, n=6):
    lines = [l for l in out.splitlines() if l.strip()]
    return " | ".join(lines[-n:])


def _job(args):
    key, deck_path, dut, rundir = args
    try:
        return key, run(deck_path, dut, rundir), None
    except Exception as e:        # carried back to the parent, which raises it
        return key, None, f"{type(e).__name__}: {e}"


def run_many(jobs, workers=None):
    """jobs: [(key, deck_path, dut_netlist, rundir)] -> {key: figures}; the
    first failure is raised after every run has finished (nothing is lost)."""
    workers = workers or int(os.environ.get("PAVO_JOBS", 0)) or os.cpu_count() or 2
    results, errors = {}, []
    with ProcessPoolExecutor(max_workers=min(workers, max(1, len(jobs)))) as ex:
        for key, figs, err in ex.map(_job, jobs):
            if err:
                errors.append(err)
            else:
                results[key] = figs
    if errors:
        raise SimError(f"{len(errors)} of {len(jobs)} runs failed; first: {errors[0]}")
    return results


def read_ascii_raw(path):
    """ngspice ascii raw -> {vector name: [values]} (real vectors only)."""
    lines = Path(path).read_text().splitlines()
    names, i = [], 0
    while not lines[i].startswith("Variables:"):
        i += 1
    i += 1
    while not lines[i].startswith("Values:"):
        parts = lines[i].strip().split("\t")
        names.append(parts[1])
        i += 1
    vals = [float(x.split()[-1].split(",")[0]) for x in lines[i + 1:] if x.strip()]
    n = len(names)
    return {name: vals[k::n] for k, name in enumerate(names)}
