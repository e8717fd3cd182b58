"""Input-pair sizing of dda_in: width, length, current and device type of the
first stage, for the best SNR referred to the sensor's dC at the chopping
frequency f0 = 1 MHz, at tt / 3.3 V.

Noise reference (spec/spec.yaml `noise_reference`, pavo/sensor.py): the
stage's input-referred noise is its output noise over |dVout/dv_oc|,
v_oc = 4 dC Vm / Cs the sensor's open-circuit voltage, Cs = 2 C0 + Cp. With
`Vm vm 0 ac 1` driving the sensor: e_sensor = inoise(Vm) * k_oc, and
dC resolution = e_sensor * zf_per_nv.

Physics (derived here, checked against the sweep; half circuit of one side):
the sense node collects the signal charge Q = 2 dC Vm and sees Cs, the gate's
Cgs (to the tail, a differential ground), Cgb and Cgd (to the drain, which
swings -A v_g). Node and drain equations with a drain-current noise i_d
(pair + load) give

    v_out = -[A Q + (i_d / gm) A Ctot + A i_R / (j w)] / (Ctot + A Cgd),
    Ctot  = Cs + Cgs + Cgb + Cgd (+ overlaps, fringe): the gate's own Cgg

so referred to the sensor charge q_n = (i_d / gm) Ctot (+ i_R / w for the
bias resistor): the Miller part A Cgd divides signal and noise alike and
costs gain, not SNR. Per side v_n^2 = v_pair^2 + i_load^2 / gm^2, and

    e_sensor^2 = 2 [v_n^2 Ctot^2 + 4kT/(R w^2)] / Cs^2      (both sides)

The noisy 1 GOhm bias resistor's term does not depend on W (it moves the
level, not the optimum). The brief's formula Vsense = 2 dC Vm / (Cs + Cgs +
Cgd), Cgs + Cgd = (2/3 L + 2 Lov) W Cox, is the same expression with the
strong-inversion capacitance: the pair sits in weak/moderate inversion where
the intrinsic Cgs is far below 2/3 W L Cox, and Cgb, absent from the
formula, is a large part of the gate load.

Steps (one ngspice thread per run, runs spread over PAVO_JOBS or min(3, cpu)
processes by pavo.ngspice.run_many; everything under build/sizing/):
1. device bench: each input device type and L at each per-side current, on a
   coarse width grid (every other point of W_GRID), its gate driven through
   the sensor's Cs as in the stage: op (gm, gds, cgs, cgb, cgd, cgsol,
   cgdol), the gate's total capacitance Cgg from the AC divider (it also
   holds the gate-bulk overlap, which PSP reports nowhere), the noise charge
   at f0 and its 1/f part (v_pair = q / (Cs + Cgg));
   load bench: the diode load (the other type, 2x L) on a width grid at each
   current: gm + gds, drain-current noise at f0, diode voltage;
2. the model: device data interpolated to W_GRID, the load sized for gain
   GAIN_TARGET at the model's optimum (iterated), e_sensor(W) as above;
3. an ngspice width sweep of the stage (sensor-driven, noisy 1 GOhm bias,
   CLOAD per output, ideal tail, the sized loads) on W_GRID, WINDOW steps
   either side of the model's optimum: e_sensor two ways, gain, bandwidth;
4. the recommended design, re-checked in ngspice at tt (noise, gain, BW), at
   ss_3v0 / ff_3v6 with a tail mirror (output CM level, tail headroom), and
   a 40-run mismatch Monte Carlo of its input offset beside the Pelgrom
   estimate.

Run `python -m pavo sizing` (table + build/dda_in/sizing/dda_in_sizing*.png)."""
import math
import os
import re

import numpy as np

from . import BUILD
from .benches import F_NOISE, mc_control
from .sensor import Sensor, k_oc, zf_per_nv

KT = 1.380649e-23 * 300.15      # 27 C, the kit's nominal temperature
VDD = 3.3
R_BIAS = 1e9                    # noisy sense-node bias (bench stand-in for the reset)
GAIN_TARGET = 3.3               # 10.4 dB; spec row 8.9..11.9 dB
GAIN_WINDOW_DB = (8.9, 11.9)
BW_MIN = 10e6
IDD_MAX = 120e-6                # the stage's supply row
I_BIAS_ALLOW = 20e-6            # kept for the tail mirror's reference branch
DEVICES = ("nmos", "pmos")      # input pair type; the diode loads are the other type
LENGTHS = (0.5e-6, 1.0e-6)
CURRENTS = (10e-6, 20e-6, 40e-6, 80e-6)     # per side
# width grid: geometric, PER_OCTAVE points per octave through 40 um, the width
# dda_in's pair is drawn at (a test holds the schematic to it); one grid step is the ratio W_STEP (19 %), the agreement target
W_REF = 40e-6
PER_OCTAVE = 4
W_STEP = 2 ** (1 / PER_OCTAVE)
K_GRID = np.arange(-16, 7)                          # 2.5 .. 113 um
W_GRID = np.round(W_REF * 2.0 ** (K_GRID / PER_OCTAVE), 8)
DEV_EVERY = 2                                       # device bench: every other grid point
WINDOW = 5                                          # stage sweep: +-5 steps around the model
NG = 4                                              # pair fingers at every width (as dda_in)
# load bench: one finger, the narrowest drawn load up in octaves (0.3 .. 38 um)
WL_MIN = 0.3e-6
WL_GRID = np.round(WL_MIN * 2.0 ** np.arange(8), 9)
# Pelgrom sigma(dVgs) [V m] (KIT_NOTES: diode-pair MC, 100 runs); pmos: upper end
A_VT = {"nmos": 10e-3 * 1e-6, "pmos": 8.4e-3 * 1e-6}
OFFSET_LIMIT = 15e-3            # spec row: |mean| + 3 sigma of 40 MC runs
OFFSET_TARGET = 10e-3           # 3 sigma aimed at: a 40-run estimate scatters (KIT_NOTES)
SNR_TIE_DB = 0.5                # a lower current within this of the best is preferred
SAT_MIN = 0.2                   # pair Vds - Vdsat at tt 3.3 V (model)
# the brief's formula, card values (sg13g2_moshv_parm.lib, pre_layout=1):
# toxo and lov of sg13g2_hv_nmos_psp / sg13g2_hv_pmos_psp
EPS_OX = 3.9 * 8.8541878e-12
CARD = {"nmos": dict(tox=7.4256e-9, lov=63.866e-9), "pmos": dict(tox=6.945e-9, lov=34.71e-9)}
# tail mirror of the corner check: L = 2 um, width per uA of tail current
TAIL_L = 2e-6
TAIL_W_PER_UA = {"nmos": 1.0e-6, "pmos": 3.0e-6}
MC_RUNS, MC_SEED = 40, 11
CORNERS = {"tt_3v3": ("tt", 3.3), "ss_3v0": ("ss", 3.0), "ff_3v6": ("ff", 3.6)}
OUT = BUILD / "sizing"
# the plots are a run's output, under build/ (never the committed docs/): `make datasheet`
# copies them from build/dda_in/sizing/ into the datasheet's folder
PNG = BUILD / "dda_in" / "sizing" / "dda_in_sizing.png"
PNG_CURRENT = BUILD / "dda_in" / "sizing" / "dda_in_sizing_current.png"
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def _block():
    from . import blocks
    return blocks.load("dda_in")


def _other(dev):
    return "pmos" if dev == "nmos" else "nmos"


def _jobs():
    return int(os.environ.get("PAVO_JOBS", 0)) or min(3, os.cpu_count() or 1)


def _tag(dev, l, i):
    return f"{dev}_l{l * 1e6:g}_i{i * 1e6:g}".replace(".", "p")


def _combos():
    return [(d, l, i) for d in DEVICES for l in LENGTHS for i in CURRENTS]


def _run_decks(name, decks):
    """decks: [(tag, text)] -> {tag: {figure: value}}; one run folder each."""
    from .ngspice import run_many
    d = OUT / name
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    dut.write_text("* no dut: every deck is self-contained\n")
    jobs = []
    for tag, text in decks:
        # every echoed figure is expected: a missing one fails naming the deck
        names = re.findall(r"^echo PAVO (\w+) =", text, re.M)
        head, rest = text.split("\n", 1)
        p = d / f"{tag}.cir"
        p.write_text(f"{head}\n* expect: {' '.join(names)}\n{rest}")
        jobs.append((tag, p, dut, d / tag))
    return run_many(jobs, workers=_jobs())


def _points(figs, keys, n):
    return {k: np.array([figs[f"{k}_{j}"] for j in range(n)]) for k in keys}


def _dev(name, inst="xm1"):
    # PSP instance inside the kit's subckt wrapper
    return f"n.{inst}.n{name}"


# ------------------------------------------------------- step 1: benches
DEV_KEYS = ("gm", "gds", "cgs", "cgb", "cgd", "cgsol", "cgdol", "vgs", "vds", "vdss",
            "cac", "qn", "qfl")


def _device_deck(dev, l, i, widths, vd, s):
    """One input device at per-side current i, its gate driven as the stage's
    is: through the sensor's Cs = 2 C0 + Cp from Vg (ac 1), biased at Vcm by a
    noiseless 1 TOhm. Source held by an ideal current source (the tail), AC
    grounded by 1 F; drain at the expected output level through 10 ohm
    (noiseless, so no Miller): op, the gate's total capacitance from the
    divider |v(g)/v(vg)| = Cs / (Cs + Cgg), and the noise charge at f0,
    q = inoise(Vg) Cs, with its 1/f part. The capacitive drive matters: PSP's
    induced-gate (igig) term is lower with a capacitive source than with an
    ideal one (3 % at 40/0.5, 20 uA), and the stage's gate is capacitive."""
    m, d = MODEL[dev], _dev(MODEL[dev])
    cs = 2 * s.c0 + s.cp
    if dev == "nmos":
        fet = f"XM1 d g s 0 {m} w={{wn}} l={l:g} ng={NG}\nIs s 0 {i:.6g}"
    else:       # well tied to the source: no body effect, as the pmos pair is drawn
        fet = f"XM1 d g s s {m} w={{wn}} l={l:g} ng={NG}\nIs vdd s {i:.6g}"
    body = []
    for j, w in enumerate(widths):
        body.append(f"""alterparam wn={w:.6g}
reset
op
let gm = @{d}[gm]
let gds = @{d}[gds]
let cgs = @{d}[cgs]
let cgb = @{d}[cgb]
let cgd = @{d}[cgd]
let cgsol = @{d}[cgsol]
let cgdol = @{d}[cgdol]
let vgs = abs(@{d}[vgs])
let vds = abs(@{d}[vds])
let vdss = abs(@{d}[vdss])
""" + "".join(f"echo PAVO {k}_{j} = $&{k}\n" for k in DEV_KEYS[:10]) + f"""ac lin 1 {F_NOISE:g} {F_NOISE:g}
let cac = {cs:.6g}*(1/mag(v(g)) - 1)
echo PAVO cac_{j} = $&cac
noise v(d) vg lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
let qn = inoise_spectrum*{cs:.6g}
let g = onoise_spectrum/inoise_spectrum
let qfl = onoise_n.xm1.n{m}_flicker/g*{cs:.6g}
echo PAVO qn_{j} = $&qn
echo PAVO qfl_{j} = $&qfl
destroy all""")
    return f"""* PAVO sizing: device bench {dev} L={l:g} I={i:g} (written by pavo.sizing)
.lib cornerMOShv.lib mos_tt
.param wn=40u
Vdd vdd 0 {VDD}
Vcm vcm 0 {_block().vcm:g}
Vg vg 0 dc 0 ac 1
Cc vg g {cs:.6g}
* noiseless by intent: this bench isolates the device's own noise; the gate's
* DC path (1 Tohm) and the drain's 10 ohm sense resistor are bench parts, and
* the stage sweep carries the real, noisy 1 Gohm bias
Rg g vcm 1e12 noisy=0
Vd dd 0 {vd:.6g}
Rd dd d 10 noisy=0
{fet}
Cs s 0 1
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


LOAD_KEYS = ("gl", "inl", "infl", "vdiode", "cgg")


def _load_deck(dev, l, i, widths):
    """Diode load of type dev (the pair's other type) at length l and current i:
    node conductance gm + gds, drain-current noise at f0 (onoise x conductance,
    the node's capacitance is negligible at f0), its 1/f part, diode voltage."""
    m, d = MODEL[dev], _dev(MODEL[dev], "xl")
    if dev == "pmos":
        fet = f"Vdd vdd 0 dc {VDD} ac 1\nXL d d vdd vdd {m} w={{wl}} l={l:g} ng=1\nIs d 0 {i:.6g}"
        src = "vdd"
    else:
        fet = (f"Vdd vdd 0 dc {VDD}\nVs sl 0 dc 0 ac 1\nXL d d sl sl {m} w={{wl}} l={l:g} ng=1\n"
               f"Is vdd d {i:.6g}")
        src = "vs"
    body = []
    for j, w in enumerate(widths):
        body.append(f"""alterparam wl={w:.6g}
reset
op
let gl = @{d}[gm]+@{d}[gds]
let vdiode = abs(@{d}[vgs])
let cgg = @{d}[cgg]+@{d}[cgsol]+@{d}[cgdol]
echo PAVO gl_{j} = $&gl
echo PAVO vdiode_{j} = $&vdiode
echo PAVO cgg_{j} = $&cgg
noise v(d) {src} lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
let inl = onoise_spectrum*op1.gl
let infl = onoise_n.xl.n{m}_flicker*op1.gl
echo PAVO inl_{j} = $&inl
echo PAVO infl_{j} = $&infl
destroy all""")
    return f"""* PAVO sizing: diode load bench {dev} L={l:g} I={i:g} (written by pavo.sizing)
.lib cornerMOShv.lib mos_tt
.param wl=1u
{fet}
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


def _vd_guess(dev):
    # the input device's drain at about the stage's output level (a diode load
    # of the other type at its gain-3.3 density): only gds and Cgd depend on it
    return VDD - 1.0 if dev == "nmos" else 1.2


def benches(s=Sensor()):
    """Step 1: device and load benches for every combination, in parallel."""
    wdev = W_GRID[::DEV_EVERY]
    decks = []
    for dev, l, i in _combos():
        t = _tag(dev, l, i)
        decks.append((f"dev_{t}", _device_deck(dev, l, i, wdev, _vd_guess(dev), s)))
        decks.append((f"load_{t}", _load_deck(_other(dev), 2 * l, i, WL_GRID)))
    f = _run_decks("bench", decks)
    out = {}
    for dev, l, i in _combos():
        t = _tag(dev, l, i)
        out[(dev, l, i)] = dict(w=wdev, cs=2 * s.c0 + s.cp, **_points(f[f"dev_{t}"], DEV_KEYS, len(wdev)),
                                load=dict(w=WL_GRID,
                                          **_points(f[f"load_{t}"], LOAD_KEYS, len(WL_GRID))))
    return out


# ------------------------------------------------------- step 2: the model
def _spline(x, y, xq, log_y=True):
    from scipy.interpolate import CubicSpline
    lx = np.log(np.asarray(x, float))
    yy = np.log(np.asarray(y, float)) if log_y else np.asarray(y, float)
    s = CubicSpline(lx, yy)(np.log(np.asarray(xq, float)))
    return np.exp(s) if log_y else s


def device_on_grid(b, w=W_GRID):
    """Device data interpolated (cubic in log W) from the bench's coarse grid."""
    cgdt = b["cgd"] + b["cgdol"]
    return dict(w=np.asarray(w, float),
                gm=_spline(b["w"], b["gm"], w), gds=_spline(b["w"], b["gds"], w),
                ctot=_spline(b["w"], b["cac"], w),              # the gate's total Cgg
                cgdt=_spline(b["w"], cgdt, w),                  # Cgd incl. cgdol: Miller
                cgs=_spline(b["w"], b["cgs"] + b["cgsol"], w),  # Cgs incl. cgsol
                cgb=_spline(b["w"], b["cgb"], w),
                # the pair's noise as an equivalent gate voltage: q / (Cs + Cgg)
                vn2=_spline(b["w"], (b["qn"] / (b["cs"] + b["cac"])) ** 2, w),
                vfl2=_spline(b["w"], (b["qfl"] / (b["cs"] + b["cac"])) ** 2, w),
                vgs=_spline(b["w"], b["vgs"], w, log_y=False),
                vdss=_spline(b["w"], b["vdss"], w, log_y=False))


def load_at(ld, wl):
    """Load data at width wl (cubic in log W_L)."""
    return {k: float(_spline(ld["w"], ld[k], wl, log_y=(k != "vdiode"))) for k in LOAD_KEYS}


def size_load(ld, g_target, clip=False):
    """Load width whose gm + gds equals g_target (monotone: cubic in log-log).
    Below the narrowest load's conductance the narrowest load is drawn (the
    gain then exceeds the target: the sweep reports it); above the bench's
    widest, an error unless clip (first guesses only)."""
    lg, lw = np.log(ld["gl"]), np.log(ld["w"])
    if g_target <= ld["gl"][0]:
        return float(ld["w"][0])
    if clip:
        g_target = min(g_target, float(ld["gl"][-1]))
    if math.log(g_target) > lg[-1]:
        raise ValueError(f"load conductance {g_target:.3g} S above the load bench's widest "
                         f"({ld['gl'][-1]:.3g} S): extend WL_GRID")
    from scipy.interpolate import CubicSpline
    wl = float(np.exp(CubicSpline(lg, lw)(math.log(g_target))))
    return max(WL_MIN, round(wl / 0.05e-6) * 0.05e-6)


def e_sensor(d, lo, s=Sensor(), ctot=None, f=F_NOISE):
    """Sensor-referred noise density (V/rtHz of v_oc) of the stage on grid d with
    load data lo: 2 [v_n^2 Ctot^2 + 4kT/(R w^2)] / Cs^2, v_n^2 = v_pair^2 +
    i_load^2 / gm^2. ctot overrides the gate's capacitance (the formula)."""
    cs = 2 * s.c0 + s.cp
    c = cs + (d["ctot"] if ctot is None else ctot)
    vn2 = d["vn2"] + lo["inl"] ** 2 / d["gm"] ** 2
    qr2 = 4 * KT / R_BIAS / (2 * math.pi * f) ** 2
    return np.sqrt(2 * (vn2 * c ** 2 + qr2)) / cs


def e_parts(d, lo, s=Sensor(), f=F_NOISE):
    """Noise power split (pair thermal, pair 1/f, load, bias resistor) of e_sensor^2."""
    cs = 2 * s.c0 + s.cp
    c = cs + d["ctot"]
    sc = 2 / cs ** 2
    return dict(pair_white=sc * (d["vn2"] - d["vfl2"]) * c ** 2, pair_flicker=sc * d["vfl2"] * c ** 2,
                load=sc * lo["inl"] ** 2 / d["gm"] ** 2 * c ** 2,
                rbias=sc * 4 * KT / R_BIAS / (2 * math.pi * f) ** 2 * np.ones_like(c))


def formula_cap(dev, l, w):
    """The brief's Cgs + Cgd = (2/3 L + 2 Lov) W Cox, card tox and lov."""
    c = CARD[dev]
    return (2 / 3 * l + 2 * c["lov"]) * np.asarray(w, float) * EPS_OX / c["tox"]


def gate_gain(d, lo):
    """Low-frequency gain from the gates: gm / (gm_L + gds_L + gds)."""
    return d["gm"] / (lo["gl"] + d["gds"])


def pelgrom_3sigma(dev, l, w, wl, gain):
    """3 sigma input offset: pair sigma(dVgs) plus the load's, scaled by
    gm_L / gm_in ~ 1 / gain, A_VT / sqrt(W L) for each."""
    s_in = A_VT[dev] / np.sqrt(np.asarray(w) * l)
    s_ld = A_VT[_other(dev)] / math.sqrt(wl * 2 * l) / np.asarray(gain)
    return 3 * np.sqrt(s_in ** 2 + s_ld ** 2)


def model(b, dev, l, i, s=Sensor()):
    """The model on W_GRID for one (device, L, current): the load sized for
    GAIN_TARGET at the model's own optimum (iterated), e_sensor(W), the brief's
    formula's curve with the same noise."""
    d = device_on_grid(b)
    ld = b["load"]
    # start: the load re-sized at every W (gain 3.3 everywhere) -> optimum
    g_t = d["gm"] / GAIN_TARGET - d["gds"]
    per_w = [load_at(ld, size_load(ld, g, clip=True)) for g in g_t]
    e0 = np.array([e_sensor({k: v[n] for k, v in d.items()}, lo, s) for n, lo in enumerate(per_w)])
    k = int(np.argmin(e0))
    seen = []
    while k not in seen:        # fixed load at the optimum, until the optimum stays
        seen.append(k)
        wl = size_load(ld, float(g_t[k]))
        lo = load_at(ld, wl)
        e = e_sensor(d, lo, s)
        k = int(np.argmin(e))
    ef = e_sensor(d, lo, s, ctot=formula_cap(dev, l, d["w"]))
    kf = int(np.argmin(ef))
    a = gate_gain(d, lo)
    # the pair's saturation margin at the sized load: output at the diode level,
    # tail at Vcm -/+ Vgs
    vcm = _block().vcm
    vout = VDD - lo["vdiode"] if dev == "nmos" else lo["vdiode"]
    vtail = vcm - d["vgs"] if dev == "nmos" else vcm + d["vgs"]
    sat = np.abs(vout - vtail) - d["vdss"]
    return dict(d=d, ld=ld, wl=wl, lo=lo, e=e, sat=sat, vout=vout, k=k, w_opt=float(d["w"][k]), e_min=float(e[k]),
                parts=e_parts(d, lo, s), gain=a, cin_gain=d["ctot"] + a * d["cgdt"],
                formula=dict(e=ef, k=kf, w_opt=float(d["w"][kf]),
                             steps=kf - k,
                             # SNR lost by drawing the formula's width (model)
                             cost_db=float(20 * math.log10(e[kf] / e[k])),
                             # the formula's own SNR error at the true optimum
                             snr_err_db=float(20 * math.log10(e[k] / ef[k])),
                             cap_true=float(d["ctot"][k]), cap_formula=float(formula_cap(dev, l, d["w"][k]))),
                offset3s=pelgrom_3sigma(dev, l, d["w"], wl, a))


# ------------------------------------------------ step 3: the stage sweep
def _core(dev, l, i, wl, wname="{wn}", ng=NG, ngl=1, tail="ideal"):
    """The pair, its diode loads of the other type at 2 L, the tail (ideal, or a
    1:1 mirror from an ideal reference) and CLOAD per output."""
    m, ml = MODEL[dev], MODEL[_other(dev)]
    it, wt = 2 * i, TAIL_W_PER_UA[dev] * 2 * i * 1e6
    if dev == "nmos":
        rail, bulk, lrail = "0", "0", "vdd"
        tails = (f"It tail 0 {it:.6g}\n" if tail == "ideal" else
                 f"XM5 tail nb 0 0 {m} w={wt:.4g} l={TAIL_L:g} ng=1\n"
                 f"XM6 nb nb 0 0 {m} w={wt:.4g} l={TAIL_L:g} ng=1\nIref vdd nb {it:.6g}\n")
    else:       # pmos pair: well tied to the common source (no body effect)
        rail, bulk, lrail = "vdd", "tail", "0"
        tails = (f"It vdd tail {it:.6g}\n" if tail == "ideal" else
                 f"XM5 tail nb vdd vdd {m} w={wt:.4g} l={TAIL_L:g} ng=1\n"
                 f"XM6 nb nb vdd vdd {m} w={wt:.4g} l={TAIL_L:g} ng=1\nIref nb 0 {it:.6g}\n")
    return (f"XM1 outn inp tail {bulk} {m} w={wname} l={l:g} ng={ng}\n"
            f"XM2 outp inn tail {bulk} {m} w={wname} l={l:g} ng={ng}\n"
            f"XM3 outn outn {lrail} {lrail} {ml} w={wl:.6g} l={2 * l:g} ng={ngl}\n"
            f"XM4 outp outp {lrail} {lrail} {ml} w={wl:.6g} l={2 * l:g} ng={ngl}\n"
            + tails + f"CLp outp 0 {_block().cload:g}\nCLn outn 0 {_block().cload:g}\n")


def _sensor_front(s):
    """Sensor-driven sense nodes with the benches' noisy 1 GOhm bias to Vcm."""
    from .sensor import subckt
    return subckt(s) + f"""Vcm vcm 0 {_block().vcm:g}
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
* sense-node bias: 1 GOhm each, NOISY (the benches' stand-in for the reset)
Rbp inp vcm {R_BIAS:g}
Rbn inn vcm {R_BIAS:g}
"""


STAGE_KEYS = ("vout", "vtail", "gm1", "gl", "glf", "gain", "bw", "hvm", "cin", "ko",
              "nvm", "onoise", "npair", "nflk", "nload", "nrb", "nsum")


def _stage_point(dev, j, s, tail="ideal"):
    m, ml = MODEL[dev], MODEL[_other(dev)]
    d1, d3 = _dev(m, "xm1"), _dev(ml, "xm3")
    cs = 2 * s.c0 + s.cp
    dev_noise = lambda x, mm: f"onoise_n.{x}.n{mm}"
    pair = f"{dev_noise('xm1', m)}^2+{dev_noise('xm2', m)}^2"
    load = f"{dev_noise('xm3', ml)}^2+{dev_noise('xm4', ml)}^2"
    tailn = ""
    if tail != "ideal":
        tailn = f"+{dev_noise('xm5', m)}^2+{dev_noise('xm6', m)}^2"
    return f"""op
let vout = (v(outp)+v(outn))/2
let vtail = v(tail)
let gm1 = @{d1}[gm]
let gl = @{d3}[gm]+@{d3}[gds]
echo PAVO vout_{j} = $&vout
echo PAVO vtail_{j} = $&vtail
echo PAVO gm1_{j} = $&gm1
echo PAVO gl_{j} = $&gl
ac dec 20 1e4 1e9
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
let adb = db(vo/vi)
let vomag = mag(vo)
let vimag = mag(vi)
meas ac glf find adb at=1e4
meas ac gain find adb at={F_NOISE:g}
meas ac hvm find vomag at={F_NOISE:g}
meas ac vim find vimag at={F_NOISE:g}
let g3 = glf - 3
* bw stays 0 when the response never falls 3 dB inside 10 kHz..1 GHz
let bw = 0
meas ac bw when adb=g3 fall=1
* the gate load the sense node shows the signal (Miller included): 4 dC Vm / |vi| - Cs
let cin = {4 * s.dc:.6g}/vim - {cs:.6g}
* sensor-referred figure, path 2: onoise / |dVout/dVm| * k_oc (path 1: inoise * k_oc)
let ko = {k_oc(s):.6g}/hvm
echo PAVO glf_{j} = $&glf
echo PAVO gain_{j} = $&gain
echo PAVO bw_{j} = $&bw
echo PAVO hvm_{j} = $&hvm
echo PAVO cin_{j} = $&cin
echo PAVO ko_{j} = $&ko
noise v(outp,outn) vm lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
let nvm = inoise_spectrum
let onoise = onoise_spectrum
let npair = sqrt({pair})
let nflk = sqrt({dev_noise('xm1', m)}_flicker^2+{dev_noise('xm2', m)}_flicker^2)
let nload = sqrt({load})
let nrb = sqrt(onoise_rbp^2+onoise_rbn^2)
let nsum = sqrt({pair}+{load}+onoise_rbp^2+onoise_rbn^2{tailn})
echo PAVO nvm_{j} = $&nvm
echo PAVO onoise_{j} = $&onoise
echo PAVO npair_{j} = $&npair
echo PAVO nflk_{j} = $&nflk
echo PAVO nload_{j} = $&nload
echo PAVO nrb_{j} = $&nrb
echo PAVO nsum_{j} = $&nsum
destroy all"""


def _stage_deck(dev, l, i, wl, widths, s, title="width sweep"):
    body = [f"alterparam wn={w:.6g}\nreset\n" + _stage_point(dev, j, s) for j, w in enumerate(widths)]
    return (f"* PAVO sizing: stage {title} {dev} L={l:g} I={i:g}/side, load W={wl:.6g} "
            f"(written by pavo.sizing)\n.lib cornerMOShv.lib mos_tt\n.param wn=40u\nVdd vdd 0 {VDD}\n"
            + _sensor_front(s) + _core(dev, l, i, wl) + ".control\nset num_threads=1\n"
            + "\n".join(body) + "\n.endc\n.end\n")


def _stage_figures(f, n, s=Sensor()):
    r = _points(f, STAGE_KEYS, n)
    r["e"] = r["nvm"] * k_oc(s)                     # path 1: inoise(Vm) * k_oc
    r["e_cross"] = r["onoise"] * r["ko"]            # path 2: onoise / |H_vm| * k_oc
    r["gain_lin"] = 10 ** (r["gain"] / 20)
    for part in ("npair", "nflk", "nload", "nrb"):
        r[part.replace("n", "share_", 1)] = (r[part] / r["onoise"]) ** 2
    return r


def sweeps(models, s=Sensor()):
    """Step 3: the stage's width sweep for every combination, WINDOW grid steps
    either side of its model optimum (clipped to the grid)."""
    decks, idx = [], {}
    for key, mo in models.items():
        lo, hi = max(0, mo["k"] - WINDOW), min(len(W_GRID) - 1, mo["k"] + WINDOW)
        idx[key] = np.arange(lo, hi + 1)
        decks.append((f"stage_{_tag(*key)}", _stage_deck(*key, mo["wl"], W_GRID[idx[key]], s)))
    f = _run_decks("stage", decks)
    out = {}
    for key in models:
        r = _stage_figures(f[f"stage_{_tag(*key)}"], len(idx[key]), s)
        r["idx"] = idx[key]
        r["w"] = W_GRID[idx[key]]
        r["k"] = int(idx[key][np.argmin(r["e"])])
        r["w_opt"] = float(W_GRID[r["k"]])
        out[key] = r
    return out


# ------------------------------------------ step 4: the recommended design
def _corner_deck(dev, l, i, w, ng, wl, ngl, corner, s):
    mos, vdd = CORNERS[corner]
    m = MODEL[dev]
    d1, d3, d5 = _dev(m, "xm1"), _dev(MODEL[_other(dev)], "xm3"), _dev(m, "xm5")
    return (f"* PAVO sizing: recommended stage at {corner}, tail mirror (written by pavo.sizing)\n"
            f".lib cornerMOShv.lib mos_{mos}\nVdd vdd 0 {vdd:g}\n"
            + _sensor_front(s) + _core(dev, l, i, wl, f"{w:.6g}", ng, ngl, tail="mirror")
            + f""".control
set num_threads=1
op
let idd = abs(i(vdd))
let itail = abs(@{d5}[ids])
let tail_vds = abs(@{d5}[vds])
let tail_vdss = abs(@{d5}[vdss])
let pair_vds = abs(@{d1}[vds])
let pair_vdss = abs(@{d1}[vdss])
let pair_vgs = abs(@{d1}[vgs])
let load_vgs = abs(@{d3}[vgs])
echo PAVO idd = $&idd
echo PAVO itail = $&itail
echo PAVO tail_vds = $&tail_vds
echo PAVO tail_vdss = $&tail_vdss
echo PAVO pair_vds = $&pair_vds
echo PAVO pair_vdss = $&pair_vdss
echo PAVO pair_vgs = $&pair_vgs
echo PAVO load_vgs = $&load_vgs
""" + _stage_point(dev, 0, s, tail="mirror").split("\n", 1)[1] + "\n.endc\n.end\n")


def _mc_deck(dev, l, i, w, ng, wl, ngl):
    """Input offset MC: the stage (ideal tail) driven by an ideal differential
    source around Vcm; per sample the output at vid = 0 and 1 mV."""
    return (f"* PAVO sizing: recommended stage, input offset MC (written by pavo.sizing)\n"
            f".lib cornerMOShv.lib mos_tt_mismatch\nVdd vdd 0 {VDD}\nVcm vcm 0 {_block().vcm:g}\n"
            f"Vid vid 0 0\nEp inp vcm vid 0 0.5\nEn inn vcm vid 0 -0.5\n"
            + _core(dev, l, i, wl, f"{w:.6g}", ng, ngl)
            + mc_control(MC_RUNS, MC_SEED) + ".end\n")


def check_design(rec, s=Sensor()):
    """tt (noise, gain, BW) and ss_3v0 / ff_3v6 ops of the recommended design
    with a 1:1 tail mirror, plus a 40-run mismatch MC of its input offset."""
    args = (rec["device"], rec["L"], rec["i_side"], rec["W"], rec["ng"], rec["W_load"], rec["ng_load"])
    decks = [(c, _corner_deck(*args, c, s)) for c in CORNERS] + [("mc", _mc_deck(*args))]
    f = _run_decks("design", decks)
    out = {}
    for c in CORNERS:
        r = f[c]
        fig = {k: r[k] for k in ("idd", "itail", "tail_vds", "tail_vdss", "pair_vds", "pair_vdss",
                                 "pair_vgs", "load_vgs")}
        fig.update({k: v[0] for k, v in _stage_figures({f"{k}_0": r[f"{k}_0"] for k in STAGE_KEYS}, 1, s).items()})
        fig["tail_headroom"] = fig["tail_vds"] - fig["tail_vdss"]
        fig["pair_headroom"] = fig["pair_vds"] - fig["pair_vdss"]
        out[c] = fig
    mc = np.array(f["mc"]["mc"])
    a = (mc[:, 1] - mc[:, 0]) / 1e-3
    vos = mc[:, 0] / a                                  # input-referred offset per sample
    out["mc"] = dict(vos=vos, mean=float(np.mean(vos)), sigma=float(np.std(vos, ddof=1)),
                     figure=float(abs(np.mean(vos)) + 3 * np.std(vos, ddof=1)), gain=float(np.mean(a)))
    return out


def design_point(mo, dev, l, w, s=Sensor()):
    """The model at any width w (device data interpolated), the load re-sized
    for GAIN_TARGET there: e_sensor, its SNR penalty against the combination's
    optimum, load width, gain, Pelgrom 3 sigma, the pair's saturation margin."""
    d = device_on_grid(mo["bench"], [w])
    wl = size_load(mo["ld"], float(d["gm"][0] / GAIN_TARGET - d["gds"][0]))
    lo = load_at(mo["ld"], wl)
    e = float(e_sensor(d, lo, s)[0])
    a = float(gate_gain(d, lo)[0])
    vcm = _block().vcm
    vout = VDD - lo["vdiode"] if dev == "nmos" else lo["vdiode"]
    vtail = vcm - d["vgs"][0] if dev == "nmos" else vcm + d["vgs"][0]
    # penalty against the grid optimum; a width between grid points can sit a
    # hair below it: held at 0
    return dict(W=float(w), e=e, penalty_db=max(0.0, 20 * math.log10(e / mo["e_min"])), W_load=wl, gain=a,
                offset3s=float(pelgrom_3sigma(dev, l, w, wl, a)),
                sat=float(abs(vout - vtail) - d["vdss"][0]))


def offset_trade(mo, dev, l, s=Sensor(), steps=8):
    """Grid widths from the optimum up: Pelgrom 3 sigma against SNR penalty."""
    return [design_point(mo, dev, l, W_GRID[k], s) for k in range(mo["k"], min(len(W_GRID), mo["k"] + steps + 1))]


def screen(models, sw, s=Sensor()):
    """Per combination: the drawn width (W_opt, or the first grid width above it
    whose Pelgrom 3 sigma <= OFFSET_TARGET) and why a combination is out:
    I budget (2 I + I_BIAS_ALLOW > IDD_MAX), G gain or B bandwidth outside the
    rows at the sweep's optimum, S the pair's saturation margin < SAT_MIN,
    O no width of the grid meets the offset target."""
    rows = {}
    for key, mo in models.items():
        dev, l, i = key
        st = sw[key]
        j = int(np.argmin(st["e"]))
        trade = offset_trade(mo, dev, l, s)
        draw = next((p for p in trade if p["offset3s"] <= OFFSET_TARGET), None)
        why = ""
        why += "I" if 2 * i + I_BIAS_ALLOW > IDD_MAX else ""
        why += "G" if not GAIN_WINDOW_DB[0] <= st["gain"][j] <= GAIN_WINDOW_DB[1] else ""
        why += "B" if st["bw"][j] < BW_MIN else ""
        why += "S" if mo["sat"][mo["k"]] < SAT_MIN else ""
        why += "O" if draw is None else ""
        rows[key] = dict(key=key, ok=not why, why=why, trade=trade, draw=draw,
                         e_draw=draw["e"] if draw else math.inf)
    return rows


def recommend(models, sw, s=Sensor()):
    """Among the combinations that pass `screen`, the lowest e_sensor at the
    drawn width; but the lowest current whose e_sensor is within SNR_TIE_DB of
    that (more current buys little once the bias resistor and 1/f dominate).
    The drawn width is rounded to 0.1 um, the load re-sized at it."""
    rows = screen(models, sw, s)
    feas = [r for r in rows.values() if r["ok"]]
    if not feas:
        raise RuntimeError("no candidate meets budget, gain, bandwidth, saturation and offset")
    best = min(feas, key=lambda r: r["e_draw"])
    close = [r for r in feas if 20 * math.log10(r["e_draw"] / best["e_draw"]) <= SNR_TIE_DB]
    pick = min(close, key=lambda r: (r["key"][2], r["e_draw"]))
    dev, l, i = pick["key"]
    mo = models[pick["key"]]
    w = round(pick["draw"]["W"] / 0.1e-6) * 0.1e-6
    p = design_point(mo, dev, l, w, s)
    return dict(device=dev, L=l, i_side=i, W=w, ng=NG, W_load=p["W_load"], L_load=2 * l, ng_load=1,
                w_opt=mo["w_opt"], k_opt=mo["k"], e_sensor=p["e"], zf=p["e"] * zf_per_nv(s) * 1e21,
                penalty_db=p["penalty_db"], offset3s=p["offset3s"], gain=p["gain"], sat=p["sat"],
                offset_driven=pick["draw"]["W"] > mo["w_opt"], idd_stage=2 * i, screen=rows,
                best=best["key"], trade=pick["trade"],
                drawn=design_point(mo, dev, l, W_REF, s) if dev == "nmos" and l == 0.5e-6 else None,
                reason=(f"lowest e_sensor at the drawn width among candidates with 2 I + "
                        f"{I_BIAS_ALLOW * 1e6:g} uA <= {IDD_MAX * 1e6:g} uA, gain and BW in their rows, "
                        f"pair saturated, 3 sigma offset <= {OFFSET_TARGET * 1e3:g} mV; then the lowest "
                        f"current within {SNR_TIE_DB} dB of that"))


# ------------------------------------------------------------------ report
def device_flicker_share(b, w=W_REF):
    """1/f share of a device's own noise power at f0, at width w (bench grid)."""
    k = int(np.argmin(abs(b["w"] - w)))
    return float((b["qfl"][k] / b["qn"][k]) ** 2)


def analyse(s=Sensor()):
    """The whole study; returns a dict. Its "recommendation" holds the design:
    device, W, L, ng, i_side, W_load / L_load / ng_load, e_sensor (model, and
    the ngspice check per corner), zF/rtHz, the SNR penalty of the drawn
    width, Pelgrom and MC offset, and the brief's formula's optimum and error."""
    b = benches(s)
    models = {}
    for key, bb in b.items():
        models[key] = model(bb, *key, s=s)
        models[key]["bench"] = bb
    sw = sweeps(models, s)
    rec = recommend(models, sw, s)
    rec["check"] = check_design(rec, s)
    key = (rec["device"], rec["L"], rec["i_side"])
    mo, st = models[key], sw[key]
    fo = dict(mo["formula"], w_opt_model=mo["w_opt"], w_opt_sweep=st["w_opt"])
    # the formula's width on the sweep, when the sweep reached it
    if fo["k"] in st["idx"]:
        j = int(np.where(st["idx"] == fo["k"])[0][0])
        fo["cost_db_sweep"] = float(20 * math.log10(st["e"][j] / st["e"].min()))
    rec["formula"] = fo
    n_points = (sum(len(bb["w"]) + len(bb["load"]["w"]) for bb in b.values())
                + sum(len(v["w"]) for v in sw.values()) + len(CORNERS) + 2 * MC_RUNS)
    return dict(benches=b, models=models, sweeps=sw, recommendation=rec, sensor=s,
                n_points=n_points, key=key, table=table(models, sw, rec["screen"], s))


def table(models, sw, screen_rows, s=Sensor()):
    """One row per (device, L, I) at the sweep's optimum: model and sweep W_opt,
    e_sensor, zF, gain, BW, noise shares, Pelgrom 3 sigma, the brief's formula."""
    rows = []
    for key, mo in models.items():
        st = sw[key]
        j = int(np.argmin(st["e"]))
        sc = screen_rows[key]
        rows.append(dict(device=key[0], L=key[1], i_side=key[2], w_opt_model=mo["w_opt"],
                         w_opt_sweep=st["w_opt"], steps=int(st["k"] - mo["k"]),
                         interior=bool(st["idx"][0] < st["k"] < st["idx"][-1]), e_model=mo["e_min"],
                         e_sweep=float(st["e"][j]), zf=float(st["e"][j] * zf_per_nv(s) * 1e21),
                         gain_db=float(st["gain"][j]), bw=float(st["bw"][j]), wl=mo["wl"],
                         offset3s=float(mo["offset3s"][mo["k"]]), sat=float(mo["sat"][mo["k"]]),
                         flicker_share=float(st["share_flk"][j]), rb_share=float(st["share_rb"][j]),
                         load_share=float(st["share_load"][j]), vout=float(st["vout"][j]),
                         w_formula=mo["formula"]["w_opt"], formula_cost_db=mo["formula"]["cost_db"],
                         w_draw=sc["draw"]["W"] if sc["draw"] else math.nan, why=sc["why"]))
    return rows


def plot(r, path=PNG, path_current=PNG_CURRENT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rec = r["recommendation"]
    i = rec["i_side"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path_current.parent.mkdir(parents=True, exist_ok=True)
    colors = {("nmos", 0.5e-6): "C0", ("nmos", 1e-6): "C1", ("pmos", 0.5e-6): "C2", ("pmos", 1e-6): "C3"}
    fig, ax = plt.subplots(figsize=(9.0, 5.0))
    tops = []
    for dev in DEVICES:
        for l in LENGTHS:
            key, c = (dev, l, i), colors[(dev, l)]
            mo, st = r["models"][key], r["sweeps"][key]
            lab = f"{dev} pair L={l * 1e6:g}"
            ax.plot(W_GRID * 1e6, mo["e"] * 1e9, color=c, lw=1.5,
                    label=f"{lab}: model (W_opt {mo['w_opt'] * 1e6:.1f})")
            ax.plot(st["w"] * 1e6, st["e"] * 1e9, "o", color=c, ms=5, mfc="none",
                    label=f"{lab}: ngspice stage (W_opt {st['w_opt'] * 1e6:.1f})")
            ax.plot(W_GRID * 1e6, mo["formula"]["e"] * 1e9, ":", color=c, lw=1.1,
                    label=f"{lab}: brief's formula (W_opt {mo['formula']['w_opt'] * 1e6:.1f})")
            tops.append(mo["e_min"])
    ax.plot(rec["W"] * 1e6, rec["e_sensor"] * 1e9, "k*", ms=14, zorder=5,
            label=f"chosen: {rec['device']} {rec['W'] * 1e6:.1f}/{rec['L'] * 1e6:g} um")
    ax.axvline(W_REF * 1e6, color="gray", ls="--", lw=0.8, label="dda_in as drawn, W = 40 um")
    ax.set_xscale("log")
    ax.set_xlim(W_GRID[0] * 1e6 * 0.95, W_GRID[-1] * 1e6 * 1.05)
    lo_, hi_ = min(tops) * 1e9, max(tops) * 1e9
    ax.set_ylim(lo_ * 0.97, hi_ * 1.2)
    ax.set_xlabel(f"input device W [um]  (L as labelled, ng = {NG}; grid step x{W_STEP:.3f})")
    ax.set_ylabel("e_sensor at 1 MHz [nV/rtHz of v_oc]")
    ax.set_title(f"dda_in input pair, {i * 1e6:g} uA/side, tt 3.3 V: noise referred to the sensor's v_oc\n"
                 f"(noisy 1 GOhm bias incl.; loads at 2 L for gain {GAIN_TARGET}; formula curves: same noise,\n"
                 f"Cgs+Cgd = (2/3 L + 2 Lov) W Cox)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)
    # the best e_sensor against current
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for dev in DEVICES:
        for l in LENGTHS:
            ks = [(dev, l, ii) for ii in CURRENTS]
            ok = [r["recommendation"]["screen"][k]["ok"] or "I" == r["recommendation"]["screen"][k]["why"]
                  for k in ks]
            x = [k[2] * 1e6 for k in ks]
            y = [r["sweeps"][k]["e"].min() * 1e9 for k in ks]
            ax.plot(x, y, "-", color=colors[(dev, l)], lw=1.2, label=f"{dev} pair L={l * 1e6:g}")
            ax.plot([a for a, o in zip(x, ok) if o], [b for b, o in zip(y, ok) if o], "o",
                    color=colors[(dev, l)], ms=5)
            ax.plot([a for a, o in zip(x, ok) if not o], [b for b, o in zip(y, ok) if not o], "x",
                    color=colors[(dev, l)], ms=7)
    s = r["sensor"]
    rb = math.sqrt(2 * 4 * KT / R_BIAS) / (2 * math.pi * F_NOISE) / (2 * s.c0 + s.cp)
    ax.axhline(rb * 1e9, color="k", ls="--", lw=0.8, label="noisy 1 GOhm bias alone")
    ax.axvline((IDD_MAX - I_BIAS_ALLOW) / 2 * 1e6, color="gray", ls=":", lw=0.9,
               label=f"stage budget: 2 I + {I_BIAS_ALLOW * 1e6:g} uA <= {IDD_MAX * 1e6:g} uA")
    ax.plot(rec["i_side"] * 1e6, rec["check"]["tt_3v3"]["e"] * 1e9, "k*", ms=13, label="chosen (ngspice)")
    ax.set_xscale("log")
    ax.set_xticks([ii * 1e6 for ii in CURRENTS], [f"{ii * 1e6:g}" for ii in CURRENTS])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("per-side current [uA]")
    ax.set_ylabel("min e_sensor at 1 MHz [nV/rtHz]")
    ax.set_title("dda_in input pair: best sensor-referred noise vs current (ngspice, W at its optimum)\n"
                 "(x: pair out of saturation or gain outside the row)", fontsize=9)
    ax.set_ylim(0, None)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path_current, dpi=120)
    plt.close(fig)


def main():
    import time
    t0 = time.time()
    r = analyse()
    plot(r)
    s = r["sensor"]
    rec = r["recommendation"]
    print(f"dda_in input pair sizing, tt 3.3 V, f0 = {F_NOISE / 1e6:g} MHz; sensor C0 {s.c0 * 1e15:g} fF,"
          f" dC {s.dc * 1e15:g} fF, Cp {s.cp * 1e15:g} fF, Vm {s.vm:g} V; noisy {R_BIAS:.0e} ohm bias per node;"
          f" {_block().cload * 1e15:g} fF per output")
    print(f"e = inoise(Vm) x k_oc ({k_oc(s):.5g}) [nV/rtHz of v_oc]; zF/rtHz = e x (2C0+Cp)/(4Vm);"
          f" W grid x{W_STEP:.3f}/step, pair ng={NG}; diode loads (other type, 2 L, one finger) sized for"
          f" gain {GAIN_TARGET} at W_opt")
    print(f"{'dev':5s}{'L':>4s}{'I/side':>7s}{'Wopt mod':>9s}{'Wopt sim':>9s}{'e nV':>7s}{'zF':>6s}"
          f"{'gain dB':>8s}{'BW MHz':>7s}{'3s off':>7s}{'W_L':>6s}{'pair1/f':>8s}{'load':>5s}{'Rb':>4s}"
          f"{'Wformula':>9s}{'dB':>5s}{'Wdraw':>6s}  out")
    for x in r["table"]:
        print(f"{x['device']:5s}{x['L'] * 1e6:4.1f}{x['i_side'] * 1e6:7.0f}{x['w_opt_model'] * 1e6:9.2f}"
              f"{x['w_opt_sweep'] * 1e6:9.2f}{x['e_sweep'] * 1e9:7.2f}{x['zf']:6.3f}{x['gain_db']:8.2f}"
              f"{x['bw'] / 1e6:7.1f}{x['offset3s'] * 1e3:7.1f}{x['wl'] * 1e6:6.2f}"
              f"{x['flicker_share'] * 100:7.0f}%{x['load_share'] * 100:4.0f}%{x['rb_share'] * 100:3.0f}%"
              f"{x['w_formula'] * 1e6:9.2f}{x['formula_cost_db']:5.2f}{x['w_draw'] * 1e6:6.1f}  {x['why'] or '-'}")
    print("  (3s off: Pelgrom 3 sigma input offset [mV] at W_opt, pair + load x gm_L/gm_in; shares of the"
          " output noise power at the sweep's optimum; dB: SNR lost by drawing the formula's W (model);"
          " Wdraw: W_opt or the first grid W with 3 sigma <= 10 mV; out: I over budget, G gain, B bandwidth,"
          " S pair saturation margin < 0.2 V, O offset)")
    print("device 1/f share of its own noise at 1 MHz, W = 40 um (device bench, tt):")
    for l in LENGTHS:
        print(f"  L={l * 1e6:g}: " + ", ".join(
            f"{ii * 1e6:g} uA nmos {device_flicker_share(r['benches'][('nmos', l, ii)]) * 100:.0f} %"
            f" / pmos {device_flicker_share(r['benches'][('pmos', l, ii)]) * 100:.0f} %" for ii in CURRENTS))
    key = r["key"]
    fo = rec["formula"]
    print(f"brief's formula at ({key[0]}, L={key[1] * 1e6:g} um, {key[2] * 1e6:g} uA/side): W_opt"
          f" {fo['w_opt'] * 1e6:.2f} um vs {fo['w_opt_model'] * 1e6:.2f} um model /"
          f" {fo['w_opt_sweep'] * 1e6:.2f} um ngspice ({fo['steps']:+d} grid steps,"
          f" x{fo['w_opt'] / fo['w_opt_model']:.2f}); drawing it costs {fo['cost_db']:.2f} dB of SNR (model)"
          + (f", {fo['cost_db_sweep']:.2f} dB (ngspice)" if "cost_db_sweep" in fo else "")
          + f"; at W_opt it puts {fo['cap_formula'] * 1e15:.1f} fF on the gate where the kit model has"
          f" {fo['cap_true'] * 1e15:.1f} fF (Cgs+Cgb+Cgd+overlaps), so it predicts"
          f" {abs(fo['snr_err_db']):.2f} dB {'less' if fo['snr_err_db'] < 0 else 'more'} SNR there")
    c = rec["check"]
    print(f"RECOMMENDED: {rec['device']} pair W={rec['W'] * 1e6:.1f} um L={rec['L'] * 1e6:g} um ng={rec['ng']},"
          f" {rec['i_side'] * 1e6:g} uA/side ({rec['idd_stage'] * 1e6:g} uA tail); diode loads"
          f" {_other(rec['device'])} W={rec['W_load'] * 1e6:.2f} um L={rec['L_load'] * 1e6:g} um"
          f" ng={rec['ng_load']}")
    print(f"  model: e_sensor {rec['e_sensor'] * 1e9:.2f} nV/rtHz = {rec['zf']:.3f} zF/rtHz at Vm = {s.vm:g} V;"
          f" W_opt {rec['w_opt'] * 1e6:.2f} um; SNR penalty of the drawn W {rec['penalty_db']:.2f} dB"
          f" ({'offset-driven' if rec['offset_driven'] else 'the optimum, rounded to 0.1 um'});"
          f" gain {20 * math.log10(rec['gain']):.2f} dB; Pelgrom 3 sigma {rec['offset3s'] * 1e3:.1f} mV")
    print(f"  why: {rec['reason']}; best in budget was {rec['best'][0]} L={rec['best'][1] * 1e6:g}"
          f" {rec['best'][2] * 1e6:g} uA/side")
    print("  wider for offset (model, load re-sized for gain 3.3): " + ", ".join(
        f"{p['W'] * 1e6:.1f} um {p['offset3s'] * 1e3:.1f} mV {p['penalty_db']:+.2f} dB" for p in rec["trade"]))
    if rec["drawn"]:
        p = rec["drawn"]
        print(f"  DRAWN (blocks/dda_in): W = {W_REF * 1e6:g} um, kept for offset margin and free in area (the"
              f" bbox is set by the rppd column); at this current: 3 sigma {p['offset3s'] * 1e3:.1f} mV,"
              f" SNR penalty {p['penalty_db']:.2f} dB")
    for cn in CORNERS:
        x = c[cn]
        print(f"  ngspice {cn} (1:1 tail mirror): e_sensor {x['e'] * 1e9:.2f} nV/rtHz (onoise/|H_vm| path"
              f" {x['e_cross'] * 1e9:.2f}), gain {x['gain']:.2f} dB, BW {x['bw'] / 1e6:.1f} MHz, Idd"
              f" {x['idd'] * 1e6:.1f} uA; out CM {x['vout']:.3f} V, tail node {x['vtail']:.3f} V, tail"
              f" Vds-Vdsat {x['tail_headroom']:.3f} V, pair Vds-Vdsat {x['pair_headroom']:.3f} V")
    m = c["mc"]
    print(f"  offset MC ({MC_RUNS} runs, mos_tt_mismatch, seed {MC_SEED}, ideal tail): mean"
          f" {m['mean'] * 1e3:.2f} mV, sigma {m['sigma'] * 1e3:.2f} mV, |mean|+3 sigma {m['figure'] * 1e3:.2f} mV"
          f" (Pelgrom 3 sigma {rec['offset3s'] * 1e3:.1f} mV; row {OFFSET_LIMIT * 1e3:g} mV)")
    print(f"{r['n_points']} ngspice points; {PNG}, {PNG_CURRENT} written;"
          f" {time.time() - t0:.1f} s")
    return r


if __name__ == "__main__":
    main()
