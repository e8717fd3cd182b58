"""Input-pair sizing of dda_in by capacitance matching (seed paper, Wu/Fedder/
Carley ISSCC 2002, and lecture notes 12): widening the input pair lowers its
thermal and 1/f noise but adds gate capacitance to the sense node, which
divides the sensor signal down. Per sense node

    Vsense(W) = 2 dC Vm / (2 C0 + Cp + Cg(W)),   Cg = (2/3 L + 2 Lov) W Cox
    SNR(W)    = Vsense^2 / (v_thermal^2(W) + v_flicker^2(W, f0))

All at tt / 3.3 V and the stage's own operating point:
1. a single-device bench (ideal current sink at the stage's per-side current,
   drain at the stage's output level) gives Cg, Cgb, gm and the gate-referred
   thermal and 1/f noise at f0 = 1 MHz per W; fitted to Cox/Lov (Cg slope),
   an EKV gm(W), 4kT gamma/gm and Kf/(W L f);
2. the paper's analytic SNR(W) on the grid -> W_opt ("analytic");
3. an ngspice width sweep of the pair in the differential stage (ideal tail,
   the stage's pmos diode loads, 200 fF loads) driven by the sensor: the noise
   referred to Vm at f0 is 1/sqrt(SNR) at fixed dC -> W_opt ("ngspice").

What the sweep taught (see `refined_noise`): the pair runs in weak inversion
(gm/Id ~ 28 at 40 um), so 1) its thermal noise hardly improves with W, which
pulls the optimum to small W; 2) the intrinsic Cgs is far below 2/3 W L Cox
while the gate-bulk capacitance, absent from the formula, is a third of the
gate load; 3) the pmos loads add ~30 % of the noise power. The paper's formula
then lands a few grid steps above the simulated optimum (on a flat peak); the
refined model (Cgb, load noise, per-W device data) agrees with the sweep.
Miller-multiplied Cgd divides the gain but not the SNR.

Run `python -m pavo.sizing` (table + docs/dda_in_sizing.png)."""
import math
import os
import re
from pathlib import Path

import numpy as np

from . import BUILD, ROOT
from .benches import CLOAD, F_NOISE, VCM
from .sensor import Sensor, gate_cap, subckt, vsense

KT = 1.380649e-23 * 300.15      # 27 C, the kit's nominal temperature
UT = KT / 1.602176634e-19
VDD = 3.3
L = 0.5e-6                      # the stage's input length (sized for 1/f, kept)
W_STEP = 2e-6                   # grid step: one grid step is the agreement target
W_GRID = np.round(np.arange(4e-6, 120e-6 + 1e-9, W_STEP), 9)
W_CHOSEN = 40e-6                # dda_in as drawn
# fingers as in dda_in (40u / ng=4) at every width: only W moves. (A fixed
# 10 um finger instead steps ng with W, and each step moves Cg by ~2 %:
# enough to shift this flat optimum by a grid step.)
NG = 4
# model card (sg13g2_moshv_parm.lib): toxo 7.4256 nm, lov 63.9 nm; for the report only
COX_CARD = 3.9 * 8.8541878e-12 / 7.4256e-9
LOV_CARD = 63.866e-9
OUT = BUILD / "sizing"
PNG = ROOT / "docs" / "dda_in_sizing.png"
LIBS = ".lib cornerMOShv.lib mos_tt\n"


def _jobs():
    return int(os.environ.get("PAVO_JOBS", 0)) or min(3, os.cpu_count() or 1)


def _chunks(seq, n):
    n = max(1, min(n, len(seq)))
    return [seq[k::n] for k in range(n)]


def _run_decks(name, decks, dut_text="* no dut\n"):
    """decks: [(tag, text)] -> merged {figure: value}; one run folder each."""
    from .ngspice import run_many
    d = OUT / name
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    dut.write_text(dut_text)
    jobs = []
    for tag, text in decks:
        # every echoed figure is expected: a missing one fails naming the deck
        names = re.findall(r"^echo PAVO (\w+) =", text, re.M)
        head, rest = text.split("\n", 1)
        text = f"{head}\n* expect: {' '.join(names)}\n{rest}"
        p = d / f"{tag}.cir"
        p.write_text(text)
        jobs.append((tag, p, dut, d / tag))
    merged = {}
    for figs in run_many(jobs, workers=_jobs()).values():
        merged.update(figs)
    return merged


# ---------------------------------------------------------------- stage bias
def stage_bias():
    """The drawn stage's tail current and output common mode (tt, 3.3 V, inputs
    at VCM): the single-device bench reproduces this per-side operating point."""
    from . import schematic
    deck = f"""* PAVO sizing: dda_in operating point (written by pavo.sizing)
{LIBS}.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
Vdd vdd 0 {VDD}
Vp inp 0 {VCM}
Vn inn 0 {VCM}
X1 vdd 0 inp inn outp outn dda_in
.control
set num_threads=1
op
let itail = @n.x1.xm5.nsg13_hv_nmos[ids]
let vout = v(outp)
echo PAVO itail = $&itail
echo PAVO vout = $&vout
.endc
.end
"""
    figs = _run_decks("bias", [("op", deck)], Path(schematic.netlist("dda_in")).read_text())
    return figs["itail"], figs["vout"]


# ------------------------------------------------------- step 1: one device
def _device_deck(points, ids, vd):
    """points: [(k, W)]; op and noise at f0 at each width.
    The source is held by an ideal current sink (the tail) and AC-grounded by
    1 F; the drain sits at the stage's output level through a noiseless 1 kohm,
    so inoise is the device's own gate-referred noise."""
    body = []
    for k, w in points:
        body.append(f"""alterparam wn={w:.6g}
reset
op
let cg = @n.xm1.nsg13_hv_nmos[cgs]+@n.xm1.nsg13_hv_nmos[cgd]+@n.xm1.nsg13_hv_nmos[cgsol]+@n.xm1.nsg13_hv_nmos[cgdol]
let cov = @n.xm1.nsg13_hv_nmos[cgsol]+@n.xm1.nsg13_hv_nmos[cgdol]
let gds = @n.xm1.nsg13_hv_nmos[gds]
let cgb = @n.xm1.nsg13_hv_nmos[cgb]
let cgdx = @n.xm1.nsg13_hv_nmos[cgd]+@n.xm1.nsg13_hv_nmos[cgdol]
let gm = @n.xm1.nsg13_hv_nmos[gm]
let id = @n.xm1.nsg13_hv_nmos[ids]
echo PAVO cg_{k} = $&cg
echo PAVO cov_{k} = $&cov
echo PAVO gds_{k} = $&gds
echo PAVO cgb_{k} = $&cgb
echo PAVO cgd_{k} = $&cgdx
echo PAVO gm_{k} = $&gm
echo PAVO id_{k} = $&id
noise v(d) vg lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
let vin = inoise_spectrum
let gain = onoise_spectrum/inoise_spectrum
let vfl = onoise_n.xm1.nsg13_hv_nmos_flicker/gain
echo PAVO vin_{k} = $&vin
echo PAVO vfl_{k} = $&vfl
destroy all""")
    return f"""* PAVO sizing: single sg13_hv_nmos, ideal current bias (written by pavo.sizing)
{LIBS}.param wn=40u
Vg g 0 dc {VCM} ac 1
Vd dd 0 {vd:.6g}
Rd dd d 1k noisy=0
XM1 d g s 0 sg13_hv_nmos w={{wn}} l={L:g} ng={NG}
Is s 0 {ids:.6g}
Cs s 0 1
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


def extract(ids, vd):
    """Per-W device data at L: caps, gm, gds, thermal and 1/f input noise."""
    pts = list(enumerate(W_GRID))
    decks = [(f"dev{c}", _device_deck(ch, ids, vd)) for c, ch in enumerate(_chunks(pts, _jobs()))]
    f = _run_decks("device", decks)
    col = lambda key: np.array([f[f"{key}_{i}"] for i in range(len(W_GRID))])
    vin2, vfl2 = col("vin") ** 2, col("vfl") ** 2
    # "thermal" is everything white: PSP splits the channel noise into idid
    # and the part correlated with the induced gate noise (igig), plus rgate/rbulk
    return dict(cg=col("cg"), cov=col("cov"), cgb=col("cgb"), cgd=col("cgd"), gm=col("gm"),
                gds=col("gds"), id=col("id"), vth2=vin2 - vfl2, vfl2=vfl2)


def load_device(ids):
    """The stage's pmos diode load (4u/1u) at the same current: gm, gds and its
    gate-referred noise at f0 (needed only by the refined model)."""
    deck = f"""* PAVO sizing: pmos diode load at the stage current (written by pavo.sizing)
{LIBS}Vdd vdd 0 {VDD} ac 1
XM3 d d vdd vdd sg13_hv_pmos w=4u l=1u ng=1
Is d 0 {ids:.6g}
.control
set num_threads=1
op
let gmp = @n.xm3.nsg13_hv_pmos[gm]
let gdsp = @n.xm3.nsg13_hv_pmos[gds]
echo PAVO gmp = $&gmp
echo PAVO gdsp = $&gdsp
noise v(d) vdd lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
* a diode node: v = i_n / (gm + gds); gate-referred = i_n / gm
let vnp = onoise_spectrum * (op1.gmp + op1.gdsp) / op1.gmp
echo PAVO vnp = $&vnp
.endc
.end
"""
    return _run_decks("load", [("pmos", deck)])


def fit(d, ids):
    """Fitted coefficients of the analytic model."""
    from scipy.optimize import curve_fit
    # Cg = (2/3 L + 2 Lov) W Cox: one slope over W (least squares through the
    # origin, as the formula has no offset). A single length cannot separate
    # Cox from Lov; the split uses the model's own overlap + fringe charge
    # (cgsol + cgdol = 2 Lov W Cox), the rest is the intrinsic (2/3 L W Cox).
    k = float(d["cg"] @ W_GRID / (W_GRID @ W_GRID))
    kov = float(d["cov"] @ W_GRID / (W_GRID @ W_GRID))
    cox = (k - kov) / (2 / 3 * L)
    lov = kov / (2 * cox)
    # gm(W) at fixed current: EKV interpolation between weak inversion
    # (gm = Id / n UT: no gain from width) and strong (gm ~ sqrt(W))
    def gm_ekv(w, n, ispec):
        ic = ids / (ispec * np.asarray(w) / L)
        return ids / (n * UT) * 2 / (1 + np.sqrt(1 + 4 * ic))
    # fitted as gm/Id * UT (order 1) against log10(Ispec): well scaled for the solver
    (n, lg), _ = curve_fit(lambda w, n, lg: gm_ekv(w, n, 10 ** lg) * UT / ids, W_GRID,
                           d["gm"] * UT / ids, p0=(1.3, -6), bounds=([1.0, -9], [3.0, -3]))
    ispec = 10 ** lg
    # white channel noise: 4 kT gamma / gm (gamma ~ n/2 in weak inversion)
    gamma = float(np.median(d["vth2"] * d["gm"] / (4 * KT)))
    # 1/f: v^2 = Kf / (W L f) (the lecture's form; Cox folded into Kf)
    kf = float(np.exp(np.median(np.log(d["vfl2"] * W_GRID * L * F_NOISE))))
    return dict(k=k, cox=cox, lov=lov, n=n, ispec=ispec, gamma=gamma, kf=kf, gm_ekv=gm_ekv)


# ------------------------------------------------------ step 2: the model
def _pair_v2(w, p):
    return (4 * KT * p["gamma"] / p["gm_ekv"](w, p["n"], p["ispec"])
            + p["kf"] / (np.asarray(w) * L * F_NOISE))


def _to_vm(v2, cin, s):
    # differential: two devices' noise (2 v^2) against twice the per-node
    # signal; per unit Vm, i.e. the noise referred to the modulation amplitude
    sig = np.array([vsense(s, c) for c in np.atleast_1d(cin)]) / s.vm
    return np.sqrt(2 * v2) / (2 * sig)


def model_noise(w, p, s=Sensor()):
    """The paper's model: sensor-referred noise (V/rtHz per unit Vm) of the pair
    alone, gate load Cgs + Cgd = (2/3 L + 2 Lov) W Cox."""
    w = np.asarray(w, float)
    return _to_vm(_pair_v2(w, p), gate_cap(w, L, p["lov"], p["cox"]), s)


def refined_noise(d, p, ld, s=Sensor()):
    """The model with what the paper's formula leaves out, on the grid:
    - the sense node also sees the gate-bulk capacitance Cgb, large in weak
      inversion where this pair sits (the formula's Cgs + Cgd is the strong-
      inversion picture);
    - the pmos diode loads' noise, referred to the gate: v_p^2 (gmp/gm)^2,
      which falls as the pair's gm grows with W.
    Cgd is NOT Miller-multiplied here. The Miller charge (1 + A) Cgd divides the
    signal at the gate (the ngspice divider measures it, `cin_gain`), but the
    drain noise fed back through the same Cgd is divided alike: referred to the
    sensor charge, signal and noise both see 2C0 + Cp + Cgs + Cgb + Cgd."""
    gm = d["gm"]
    a = d["gm"] / (ld["gmp"] + ld["gdsp"] + d["gds"])
    cin_snr = d["cg"] + d["cgb"]
    cin_gain = cin_snr + a * d["cgd"]
    v2 = d["vth2"] + d["vfl2"] + ld["vnp"] ** 2 * (ld["gmp"] / gm) ** 2
    return _to_vm(v2, cin_snr, s), cin_gain


def snr(noise_vm):
    """SNR at fixed dC and Vm is 1/noise^2; returned normalised to its peak."""
    x = 1 / np.asarray(noise_vm) ** 2
    return x / x.max()


# ------------------------------------------------ step 3: ngspice width sweep
def _pair_netlist(itail, s):
    # sizing-only stage: the dda_in pair and loads, ideal tail at the stage's
    # measured tail current (the bias chain is not part of this question)
    return subckt(s) + f"""* PAVO sizing pair (written by pavo.sizing)
.subckt sizing_pair vdd inp inn outp outn
XM1 outn inp tail 0 sg13_hv_nmos w={{wn}} l={L:g} ng={NG}
XM2 outp inn tail 0 sg13_hv_nmos w={{wn}} l={L:g} ng={NG}
XM3 outn outn vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XM4 outp outp vdd vdd sg13_hv_pmos w=4u l=1u ng=1
It tail 0 {itail:.6g}
.ends sizing_pair
"""


def _stage_deck(points, s):
    body = []
    for k, w in points:
        body.append(f"""alterparam wn={w:.6g}
reset
op
* the gate load the sense node really sees: from the divider Vdiff = 4 dC Vm / Ctot
ac lin 1 {F_NOISE:g} {F_NOISE:g}
let cin = {4 * s.dc * s.vm:.6g}/mag(v(inp)-v(inn)) - {2 * s.c0 + s.cp:.6g}
echo PAVO cin_{k} = $&cin
noise v(outp,outn) vm lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
let nvm = inoise_spectrum
let npair = sqrt(onoise_n.x1.xm1.nsg13_hv_nmos^2+onoise_n.x1.xm2.nsg13_hv_nmos^2)/onoise_spectrum
echo PAVO nvm_{k} = $&nvm
echo PAVO pairfrac_{k} = $&npair
destroy all""")
    return f"""* PAVO sizing: pair width sweep, sensor-referred noise at f0 (written by pavo.sizing)
{LIBS}.include dut.spice
.param wn=40u
Vdd vdd 0 {VDD}
Vcm vcm 0 {VCM}
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
* sense nodes biased by a noiseless 1 Tohm (stand-in for the periodic reset)
Rbp inp vcm 1e12 noisy=0
Rbn inn vcm 1e12 noisy=0
X1 vdd inp inn outp outn sizing_pair
CLp outp 0 {CLOAD:g}
CLn outn 0 {CLOAD:g}
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


def sweep(itail, s=Sensor()):
    pts = list(enumerate(W_GRID))
    decks = [(f"stage{c}", _stage_deck(ch, s)) for c, ch in enumerate(_chunks(pts, _jobs()))]
    f = _run_decks("stage", decks, _pair_netlist(itail, s))
    col = lambda key: np.array([f[f"{key}_{i}"] for i in range(len(W_GRID))])
    return dict(noise=col("nvm"), pairfrac=col("pairfrac"), cin=col("cin"))


# ------------------------------------------------------------------ report
def _wopt(noise):
    return float(W_GRID[int(np.argmin(noise))])


def _penalty_db(noise, w=W_CHOSEN):
    # SNR penalty of width w against the grid optimum (noise is 1/sqrt(SNR))
    k = int(np.argmin(abs(W_GRID - w)))
    return 20 * math.log10(noise[k] / noise.min())


def analyse():
    itail, vout = stage_bias()
    d = extract(itail / 2, vout)
    ld = load_device(itail / 2)
    p = fit(d, itail / 2)
    r = dict(itail=itail, vout=vout, dev=d, fit=p, load=ld, sim=sweep(itail))
    r["curves"] = {"analytic": model_noise(W_GRID, p)}
    r["curves"]["refined"], r["cin_refined"] = refined_noise(d, p, ld)
    r["curves"]["ngspice"] = r["sim"]["noise"]
    r["wopt"] = {k: _wopt(v) for k, v in r["curves"].items()}
    r["penalty_db"] = {k: _penalty_db(v) for k, v in r["curves"].items()}
    return r


def plot(r, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    w = W_GRID * 1e6
    style = {"analytic": dict(label="analytic: paper's model (pair, (2/3L+2Lov)W Cox)"),
             "refined": dict(ls="--", label="refined: + Cgb, pmos load noise, per-W device data"),
             "ngspice": dict(ls="", marker="o", ms=3, label="ngspice width sweep (Vm-referred)")}
    for k, c in r["curves"].items():
        line, = ax.plot(w, 10 * np.log10(snr(c)), **style[k])
        ax.axvline(r["wopt"][k] * 1e6, color=line.get_color(), lw=0.8, alpha=0.6)
    ax.axvline(W_CHOSEN * 1e6, color="k", ls=":", label="dda_in as drawn, W = 40 um")
    ax.set_xlabel(f"input device W [um]  (L = {L*1e6:g} um, grid step {W_STEP*1e6:g} um)")
    ax.set_ylabel("SNR / SNR_max  [dB]")
    ax.set_title(f"dda_in input pair: capacitance matching, noise at {F_NOISE/1e6:g} MHz")
    ax.set_ylim(-5, 0.3)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7.5, loc="lower right")
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def main():
    import time
    t0 = time.time()
    r = analyse()
    plot(r)
    p, d, ld, sim = r["fit"], r["dev"], r["load"], r["sim"]
    k40 = int(np.argmin(abs(W_GRID - W_CHOSEN)))
    print(f"dda_in input pair sizing, tt 3.3 V, f0 = {F_NOISE/1e6:g} MHz, L = {L*1e6:g} um")
    print(f"  bias: tail {r['itail']*1e6:.3f} uA ({r['itail']*5e5:.3f} uA/side), Vout {r['vout']:.3f} V")
    print(f"  Cgs+Cgd (incl. ov) per W: fit {p['k']*1e9:.3f} fF/um; at 40u {d['cg'][k40]/W_CHOSEN*1e9:.3f}"
          f" (grid range {min(d['cg']/W_GRID)*1e9:.3f}-{max(d['cg']/W_GRID)*1e9:.3f}); Cgb at 40u"
          f" {d['cgb'][k40]*1e15:.1f} fF")
    print(f"  split: overlap+fringe {np.median(d['cov']/W_GRID)*1e9:.3f} fF/um (card 2 Lov Cox ="
          f" {2*LOV_CARD*COX_CARD*1e9:.3f}), intrinsic {np.median((d['cg']-d['cov'])/W_GRID)*1e9:.3f}"
          f" fF/um (strong-inversion 2/3 L Cox = {2/3*L*COX_CARD*1e9:.3f})")
    print(f"  fit: Cox_eff {p['cox']*1e3:.3f} fF/um2, Lov_eff {p['lov']*1e6:.4f} um; EKV n {p['n']:.3f},"
          f" Ispec {p['ispec']*1e9:.0f} nA/sq; gamma {p['gamma']:.3f}; Kf {p['kf']:.3e} V2m2")
    print(f"  at 40u: gm {d['gm'][k40]*1e6:.1f} uS, v_th {math.sqrt(d['vth2'][k40])*1e9:.2f},"
          f" v_1/f {math.sqrt(d['vfl2'][k40])*1e9:.2f} nV/rtHz; load gmp {ld['gmp']*1e6:.1f} uS,"
          f" v_p {ld['vnp']*1e9:.1f} nV/rtHz")
    print(f"  sense-node load at 40u: formula Cgs+Cgd {gate_cap(W_CHOSEN, L, p['lov'], p['cox'])*1e15:.1f} fF;"
          f" for SNR Cgs+Cgd+Cgb {(d['cg'][k40]+d['cgb'][k40])*1e15:.1f} fF"
          f" ({(d['cg'][k40]+d['cgb'][k40])/W_CHOSEN*1e9:.3f} fF/um);"
          f" for gain (+ Miller) {r['cin_refined'][k40]*1e15:.1f} fF, ngspice divider {sim['cin'][k40]*1e15:.1f} fF")
    print(f"  grid {W_GRID[0]*1e6:g}..{W_GRID[-1]*1e6:g} um, step {W_STEP*1e6:g} um")
    print(f"  {'':12s}{'W_opt um':>10s}{'min noise nV/rtHz(Vm)':>24s}{'W=40u SNR penalty dB':>22s}")
    for k, c in r["curves"].items():
        print(f"  {k:12s}{r['wopt'][k]*1e6:10.0f}{c.min()*1e9:24.1f}{r['penalty_db'][k]:22.2f}")
    k = int(np.argmin(abs(W_GRID - r["wopt"]["analytic"])))
    print(f"  ngspice SNR at the paper model's W_opt ({r['wopt']['analytic']*1e6:.0f} um):"
          f" {20*math.log10(sim['noise'][k]/sim['noise'].min()):.2f} dB below the simulated optimum")
    print(f"  pair's share of output noise power at 40u: {sim['pairfrac'][k40]**2*100:.0f} %")
    print(f"  {PNG.relative_to(ROOT)} written; {time.time()-t0:.1f} s")
    return r


if __name__ == "__main__":
    main()
