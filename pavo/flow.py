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
# figures the flow derives from a deck's output: a Monte Carlo's per-sample lines
# (PAVO_MC) reduce to the offset statistics, the shared noise bench to its cross-checks
MC_FIGURES = ("offset_mv", "offset_mean_mv", "offset_sigma_mv", "mc_runs")
NOISE_FIGURES = ("noise_sum_dev", "noise_path_dev", "noise_top")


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
    """Run the block's benches on netlist `dut`; returns {corner: {figure: value}}."""
    spec = spec or specmod.load()
    # the decks go under build/: a run must not rewrite the committed tests/cases
    # (`make cases` writes those, and a test holds them to the generator)
    cases = benches.write_cases(spec, block, form, root=BUILD / "cases")
    wanted = set(c.name for c in corners) if corners else None
    # the loop-gain bench runs on the DUT with the block's probe put in (written once)
    probe = blocks.load(block).probe
    probe_dut = (probed(block, dut, view, probe)
                 if probe and (not benches_run or probe["bench"] in benches_run) else None)
    jobs = []
    for bench, corner, path in cases:
        if wanted and corner.name not in wanted:
            continue
        if benches_run and bench not in benches_run:
            continue
        rd = ngspice.run_dir(block, bench, corner.name, view)
        jobs.append(((bench, corner.name), path, probe_dut if probe.get("bench") == bench else dut, rd))
    raw = ngspice.run_many(jobs)
    res = {}
    for (bench, cname), figs in sorted(raw.items()):
        r = res.setdefault(cname, {})
        if "mc" in figs:          # the shared Monte Carlo: per-sample outputs, reduced here
            os_v, mean, sd = offset_stats(figs["mc"])
            r["offset_mv"] = (abs(mean) + 3 * sd) * 1e3
            r["offset_mean_mv"] = mean * 1e3
            r["offset_sigma_mv"] = sd * 1e3
            r["mc_runs"] = len(os_v)
        else:
            r.update(figs)
        if bench == "noise":
            rd = ngspice.run_dir(block, bench, cname, view)
            total, spectrum, top = noise_device_sum(rd / "noise.raw")
            r["noise_sum_dev"] = abs(total - spectrum) / spectrum
            # two paths to the sensor-referred figure: onoise/|H| from the ac sweep
            # and ngspice's own inoise; a wrong source or frequency shows here
            r["noise_path_dev"] = abs(figs["noise_inoise_nv"] - figs["noise_nv"]) / figs["noise_nv"]
            r["noise_top"] = [f"{n}: {v * 1e9:.1f} nV" for v, n in top]
    for r in res.values():
        r.update(cross_figures(r))
    return res


def cross_figures(r):
    """Deviations of figures rebuilt by a second bench (check.CROSS), where both exist."""
    out = {}
    if "gain_db" in r and "gain_dc" in r and "bw_mhz" in r:
        # the ac gain at 1 MHz, lifted by its single pole, against the DC transfer's slope
        a_ac = 10 ** (r["gain_db"] / 20) * math.sqrt(1 + (1 / r["bw_mhz"]) ** 2)
        # (abs in the denominator: an inverted transfer must read as a 200 % miss, not as negative)
        out["gain_dc_dev"] = abs(a_ac - r["gain_dc"]) / abs(r["gain_dc"])
    if all(k in r for k in ("cmrr_1k_db", "cmrr_dc_db", "psrr_1k_db", "psrr_dc_db")):
        # the worst CMRR and PSRR over the Monte Carlo, from ac at 1 kHz and from DC steps
        out["rr_dc_dev"] = max(abs(10 ** ((r[a] - r[d]) / 20) - 1)
                               for a, d in (("cmrr_1k_db", "cmrr_dc_db"), ("psrr_1k_db", "psrr_dc_db")))
    if all(k in r for k in ("f_int_khz", "gm_ua_v", "c_int_pf")):
        # the integrator's unity-gain frequency (outputs free) against gm / (2 pi C), gm from
        # the held-output bench and C from a differential current: three runs, one figure
        f_hand = r["gm_ua_v"] * 1e-6 / (2 * math.pi * r["c_int_pf"] * 1e-12) / 1e3
        out["fint_dev"] = abs(r["f_int_khz"] - f_hand) / f_hand
    if "hp_khz" in r and "loop_fu_khz" in r:
        # a servo loop: the closed-loop high-pass corner (ac bench) against the loop gain's
        # unity crossing (loop bench), equal for a first-order loop; and |T| at 1 MHz
        # against the corner over 1 MHz, the size of T where the gain_dev row reads it
        out["hp_dev"] = abs(r["hp_khz"] - r["loop_fu_khz"]) / r["loop_fu_khz"]
        if "loop_t1m" in r:
            out["t1m_dev"] = abs(r["loop_t1m"] - r["hp_khz"] / 1e3) / (r["hp_khz"] / 1e3)
    if "cm_t0_db" in r and "cm_t0_dc" in r:
        # the CM loop's gain from Tian's T at 1 kHz against two DC operating points (signed:
        # a loop that turned positive reads as a miss of over 100 %)
        t0 = 10 ** (r["cm_t0_db"] / 20)
        out["cm_t0_dev"] = abs(t0 - r["cm_t0_dc"]) / t0
    if "cm_peak_tian" in r and "cm_peak_inj" in r:
        out["cm_peak_dev"] = abs(r["cm_peak_tian"] - r["cm_peak_inj"]) / r["cm_peak_tian"]
    return out


def probed(block, dut, view, probe):
    """The DUT netlist with the block's loop-gain probe (block.yaml `probe`)."""
    out = BUILD / block / "netlist" / f"{view}_probe.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(benches.insert_probe(Path(dut).read_text(), block, probe["net"], probe["instances"], where=str(dut)))
    return out


def run_view(block, dut, view, form, spec=None):
    """Simulate one view and save its figures. The old figures go first: a run
    that fails leaves the view 'not measured', never the last run's pass."""
    p = BUILD / block / f"results_{view}.json"
    p.unlink(missing_ok=True)
    return save(block, view, simulate(block, dut, view, form, spec=spec))


def save(block, view, res):
    p = BUILD / block / f"results_{view}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(res, indent=1, sort_keys=True))
    return p


def load_results(block, view):
    p = BUILD / block / f"results_{view}.json"
    return json.loads(p.read_text()) if p.exists() else None
