"""Simulation flow of one block: write the decks, run them at every corner of
a run form on a chosen view (schematic or extracted), reduce to figures."""
import json
import math
import statistics
from pathlib import Path

from . import BUILD
from . import benches, blocks, ngspice, spec as specmod

# generator names that are parts of a device's noise, not devices
NOISE_PARTS = ("_flicker", "_ibd", "_ibs", "_idid", "_ididedge", "_igd", "_igig", "_igs",
               "_rbulk", "_rdrain", "_rgate", "_rjund", "_rjuns", "_rsource", "_rwell",
               "_body", "_end", "_1overf", "_thermal")


def noise_device_sum(raw_path, f0=benches.F_NOISE):
    """Total output noise at f0 rebuilt from per-device densities (root sum of
    squares): the cross-check of ngspice's own total (KIT_NOTES: OSDI summing)."""
    raw = ngspice.read_ascii_raw(raw_path)
    freq = raw["frequency"]
    k = min(range(len(freq)), key=lambda i: abs(math.log(freq[i] / f0)))
    devices = [n for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"
               and not any(p in n[len("onoise_"):] for p in NOISE_PARTS)]
    total = math.sqrt(sum(raw[n][k] ** 2 for n in devices))
    top = sorted(((raw[n][k], n[len("onoise_"):]) for n in devices), reverse=True)[:4]
    return total, raw["onoise_spectrum"][k], top


def offset_stats(samples):
    """Input-referred offset per sample: Vout(0) over the small-signal gain."""
    os_v = [v0 / ((v1 - v0) / 1e-3) for v0, v1 in samples]
    mean = statistics.fmean(os_v)
    sd = statistics.stdev(os_v) if len(os_v) > 1 else 0.0
    return os_v, mean, sd


def simulate(block, dut, view="sch", form="short", corners=None, spec=None, benches_run=None):
    """Run a block's (a Block or its name) benches on netlist `dut`; returns {corner:
    {figure: value}}. What a run gives beyond its printed figures follows the kind of
    measurement: a Monte Carlo's samples reduce to offset statistics, the shared noise and
    CM-loop benches to their cross-checks, a transient to the edges the block declares
    (pavo.edges), and the block's own formulas (figures.py derive) come last."""
    b = blocks.get(block)
    spec = spec or specmod.load()
    # the decks go under build/: a run must not rewrite the committed tests/cases
    # (`make cases` writes those, and a test holds them to the generator)
    cases = benches.write_cases(spec, b, form, root=BUILD / "cases")
    wanted = set(c.name for c in corners) if corners else None
    # the loop-gain bench runs on the DUT with the block's probe put in (written once)
    probe = b.probe
    probe_dut = (probed(b, dut, view) if probe and (not benches_run or probe["bench"] in benches_run) else None)
    jobs, duts = [], {}
    for bench, corner, path in cases:
        if wanted and corner.name not in wanted:
            continue
        if benches_run and bench not in benches_run:
            continue
        # the short form runs some benches at fewer corners or views (block.yaml short_form)
        if view in ("sch", "pex") and (view not in b.bench_views(bench, form)
                                       or not b.bench_corners(bench, form, [corner])):
            continue
        rd = ngspice.run_dir(b.name, bench, corner.name, view)
        if bench in b.standins and bench not in duts:
            duts[bench] = standin_dut(b, dut, view, bench)
        jobs.append(((bench, corner.name), path,
                     probe_dut if probe.get("bench") == bench else duts.get(bench, dut), rd))
    raw = ngspice.run_many(jobs)
    res = {}
    for (bench, cname), figs in sorted(raw.items()):
        r = res.setdefault(cname, {})
        rd = ngspice.run_dir(b.name, bench, cname, view)
        own = (b.dir / "bench" / f"{bench}.ctl").exists()
        if "mc" in figs:          # the shared Monte Carlo: per-sample outputs, reduced here
            os_v, mean, sd = offset_stats(figs.pop("mc"))
            r["offset_mv"] = (abs(mean) + 3 * sd) * 1e3
            r["offset_mean_mv"] = mean * 1e3
            r["offset_sigma_mv"] = sd * 1e3
            r["mc_runs"] = len(os_v)
        r.update(figs)
        if bench == "noise" and not own:
            total, spectrum, top = noise_device_sum(rd / "noise.raw")
            r["noise_sum_dev"] = abs(total - spectrum) / spectrum
            # two paths to the sensor-referred figure: onoise/|H| from the ac sweep
            # and ngspice's own inoise; a wrong source or frequency shows here
            r["noise_path_dev"] = abs(figs["noise_inoise_nv"] - figs["noise_nv"]) / figs["noise_nv"]
            r["noise_top"] = [f"{n}: {v * 1e9:.1f} nV" for v, n in top]
        if bench == "cmloop" and not own:
            r.update(cmloop_figures(figs))
        if bench in b.edges:
            from . import edges     # numpy: only where a transient is read
            e = b.edges[bench]
            r.update(edges.measure_all(ngspice.read_ascii_raw(rd / e["raw"]), e["figures"],
                                       f"{b.dir / 'block.yaml'}: edges.{bench} (run in {rd})",
                                       load=lambda name, rd=rd: ngspice.read_ascii_raw(run_file(rd, name))))
    for r in res.values():
        r.update(b.derive(r))
    return res


def run_file(rundir, name):
    """A raw file a measure names (edges `file`): `name` in the run folder, or `bench:name`
    in another bench's run at the same corner and view (build/<block>/<bench>/<corner>/<view>)."""
    rundir = Path(rundir)
    if ":" in name:
        bench, name = name.split(":", 1)
        return rundir.parents[2] / bench / rundir.parent.name / rundir.name / name
    return rundir / name


def cmloop_figures(r):
    """The shared CM-loop bench's cross-checks: the loop gain from Tian's T at 1 kHz
    against two DC operating points (signed: a loop that turned positive reads as a miss
    of over 100 %), and the sensitivity peak from T against a CM current injection."""
    t0 = 10 ** (r["cm_t0_db"] / 20)
    return {"cm_t0_dev": abs(t0 - r["cm_t0_dc"]) / t0,
            "cm_peak_dev": abs(r["cm_peak_tian"] - r["cm_peak_inj"]) / r["cm_peak_tian"]}


def probed(block, dut, view):
    """The DUT netlist with the block's loop-gain probe (block.yaml `probe`)."""
    b = blocks.get(block)
    out = BUILD / b.name / "netlist" / f"{view}_probe.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(benches.insert_probe(Path(dut).read_text(), b.name, b.probe["net"], b.probe["instances"],
                                        where=str(dut)))
    return out


def standin_dut(block, dut, view, bench):
    """The DUT netlist with the bench's stand-ins (block.yaml standins: the body of each
    named subckt replaced by bench/<stand-in>.sub, its port line kept)."""
    b = blocks.get(block)
    text = Path(dut).read_text()
    for sub, stem in b.standins[bench].items():
        text = benches.insert_standin(text, sub, (b.dir / "bench" / f"{stem}.sub").read_text(), where=str(dut))
    out = BUILD / b.name / "netlist" / f"{view}_{bench}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def run_view(block, dut, view, form, spec=None):
    """Simulate one view and save its figures. The old figures go first: a run
    that fails leaves the view 'not measured', never the last run's pass."""
    b = blocks.get(block)
    p = BUILD / b.name / f"results_{view}.json"
    p.unlink(missing_ok=True)
    return save(b.name, view, simulate(b, dut, view, form, spec=spec))


def save(block, view, res):
    p = BUILD / block / f"results_{view}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(res, indent=1, sort_keys=True))
    return p


def load_results(block, view):
    p = BUILD / block / f"results_{view}.json"
    return json.loads(p.read_text()) if p.exists() else None
