"""Input-pair sizing of dda_in: width, length, current and device type of the
first stage, for the best SNR referred to the sensor's dC at the chopping
frequency f0 = 1 MHz, at tt / 3.3 V. Built on pavo.devices (the device and
diode-load benches, interpolation, load sizing); dda_in's stage, its model,
the screen and the report are here.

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

Limits: the screen holds every candidate to dda_in's rows of spec/spec.yaml
(gain, bandwidth, idd, offset), read at run time by `spec_limits`; nothing
here copies them. The constants below are engineering targets inside those
rows (GAIN_TARGET, OFFSET_TARGET, I_BIAS_ALLOW, SAT_MIN) and the study's grids.

Steps (one ngspice thread per run, runs spread over PAVO_JOBS or min(3, cpu)
processes by pavo.ngspice.run_many; every run under build/dda_in/sizing/runs/):
1. device bench (pavo.devices): each input device type and L at each per-side
   current, on a coarse width grid (every other point of W_GRID), its gate
   driven through the sensor's Cs as in the stage: op (gm, gds, cgs, cgb,
   cgd, cgsol, cgdol), the gate's total capacitance Cgg from the AC divider
   (it also holds the gate-bulk overlap, which PSP reports nowhere), the
   noise charge at f0 and its 1/f part (v_pair = q / (Cs + Cgg));
   load bench (pavo.devices): the diode load (the other type, 2x L) on a
   width grid at each current: gm + gds, drain-current noise at f0, diode
   voltage;
2. the model: device data interpolated to W_GRID, the load sized for gain
   GAIN_TARGET at the model's optimum (iterated), e_sensor(W) as above;
3. an ngspice width sweep of the stage (sensor-driven, noisy 1 GOhm bias,
   CLOAD per output, ideal tail, the sized loads) on W_GRID, WINDOW steps
   either side of the model's optimum: e_sensor two ways, gain, bandwidth;
4. the recommended design, re-checked in ngspice at tt (noise, gain, BW), at
   ss_3v0 / ff_3v6 with a tail mirror (output CM level, tail headroom), and
   a MC_RUNS-run mismatch Monte Carlo of its input offset beside the Pelgrom
   estimate.

Run `python -m pavo sizing --block dda_in` (table +
build/dda_in/sizing/dda_in_sizing*.png)."""
import math

import numpy as np

from pavo import BUILD, devices
from pavo.benches import F_NOISE, mc_control
from pavo.devices import CARD, EPS_OX, KT, MODEL, device_on_grid, load_at
from pavo.sensor import Sensor, k_oc, zf_per_nv

VDD = 3.3
R_BIAS = 1e9                    # noisy sense-node bias (bench stand-in for the reset)
GAIN_TARGET = 3.3               # 10.4 dB, the seed paper's stage gain; inside the spec's gain row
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
# 3 sigma aimed at, below the spec's offset row (|mean| + 3 sigma of the MC):
# a 40-run estimate scatters (KIT_NOTES), so the Pelgrom figure keeps a margin
OFFSET_TARGET = 10e-3
SNR_TIE_DB = 0.5                # a lower current within this of the best is preferred
SAT_MIN = 0.2                   # pair Vds - Vdsat at tt 3.3 V (model)
# tail mirror of the corner check: L = 2 um, width per uA of tail current
TAIL_L = 2e-6
TAIL_W_PER_UA = {"nmos": 1.0e-6, "pmos": 3.0e-6}
MC_RUNS, MC_SEED = 40, 11
CORNERS = {"tt_3v3": ("tt", 3.3), "ss_3v0": ("ss", 3.0), "ff_3v6": ("ff", 3.6)}
RUNS = BUILD / "dda_in" / "sizing" / "runs"         # decks and run folders (pavo.devices)
# the plots are a run's output, under build/ (never the committed docs/): `make datasheet`
# copies them from build/dda_in/sizing/ into the datasheet's folder
PNG = BUILD / "dda_in" / "sizing" / "dda_in_sizing.png"
PNG_CURRENT = BUILD / "dda_in" / "sizing" / "dda_in_sizing_current.png"
# the spec rows the screen reads (spec/spec.yaml, block dda_in) and the unit each is read in
LIMIT_ROWS = {"gain": "dB", "bandwidth": "MHz", "idd": "uA", "offset": "mV"}


def _block():
    from pavo import blocks
    return blocks.load("dda_in")


def spec_limits(spec=None):
    """dda_in's limits from spec/spec.yaml (read now, never copied), in SI units:
    gain_db (min, max) in dB, bw_min in Hz, idd_max in A, offset_max in V."""
    from pavo import spec as specmod
    sp = spec or specmod.load()
    rows = {r.id: r for r in sp.rows("dda_in")}
    for rid, unit in LIMIT_ROWS.items():
        if rid not in rows:
            raise KeyError(f"{sp.path}: block dda_in has no '{rid}' row (the sizing screen reads it)")
        if rows[rid].unit != unit:
            raise ValueError(f"{sp.path}: dda_in row '{rid}' is in {rows[rid].unit}, the sizing screen reads {unit}")
    g, b, p, o = (rows[k] for k in LIMIT_ROWS)
    lim = dict(gain_db=(float(g.min), float(g.max)), bw_min=float(b.min) * 1e6,
               idd_max=float(p.max) / 1e6, offset_max=float(o.max) / 1e3)
    # the targets are aims inside the rows: a spec change that crosses one is an error here
    if not lim["gain_db"][0] <= 20 * math.log10(GAIN_TARGET) <= lim["gain_db"][1]:
        raise ValueError(f"GAIN_TARGET {GAIN_TARGET} outside the spec's dda_in gain row ({g.limit_text()} dB)")
    if OFFSET_TARGET > lim["offset_max"]:
        raise ValueError(f"OFFSET_TARGET {OFFSET_TARGET * 1e3:g} mV above the spec's dda_in offset row "
                         f"({o.limit_text()} mV)")
    return lim


def _other(dev):
    return devices.other(dev)


def _tag(dev, l, i):
    return f"{dev}_l{l * 1e6:g}_i{i * 1e6:g}".replace(".", "p")


def _combos():
    return [(d, l, i) for d in DEVICES for l in LENGTHS for i in CURRENTS]


def _run_decks(name, decks):
    """decks: [(tag, text)] -> {tag: {figure: value}}, under RUNS / name."""
    return devices._run_decks(RUNS, name, decks)


def _points(figs, keys, n):
    return devices.points(figs, keys, n)


def _dev(name, inst="xm1"):
    # PSP instance inside the kit's subckt wrapper
    return devices.inst(name, inst)


# ------------------------------------------------------- step 1: benches
def _vd_guess(dev):
    # the input device's drain at about the stage's output level (a diode load
    # of the other type at its gain-3.3 density): only gds and Cgd depend on it
    return VDD - 1.0 if dev == "nmos" else 1.2


def benches(s=Sensor()):
    """Step 1: device and load benches (pavo.devices) for every combination, in
    parallel; the device's gate driven through the sensor's Cs = 2 C0 + Cp."""
    wdev = W_GRID[::DEV_EVERY]
    cs = 2 * s.c0 + s.cp
    vcm = _block().vcm
    decks = []
    for dev, l, i in _combos():
        t = _tag(dev, l, i)
        decks.append((f"dev_{t}", devices.device_deck(dev, l, i, wdev, _vd_guess(dev), cs, F_NOISE, VDD, vcm, NG)))
        decks.append((f"load_{t}", devices.load_deck(_other(dev), 2 * l, i, WL_GRID, F_NOISE, VDD)))
    f = _run_decks("bench", decks)
    out = {}
    for dev, l, i in _combos():
        t = _tag(dev, l, i)
        out[(dev, l, i)] = dict(devices.device_data(f[f"dev_{t}"], wdev, cs),
                                load=devices.load_data(f[f"load_{t}"], WL_GRID))
    return out


# ------------------------------------------------------- step 2: the model
def size_load(ld, g_target, clip=False):
    """Load width for gm + gds = g_target (pavo.devices.size_load), at least WL_MIN."""
    return devices.size_load(ld, g_target, clip=clip, w_min=WL_MIN)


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
    d = device_on_grid(b, W_GRID)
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
    from pavo.sensor import subckt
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
            f"(written by blocks/dda_in/sizing.py)\n.lib cornerMOShv.lib mos_tt\n.param wn=40u\nVdd vdd 0 {VDD}\n"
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
    return (f"* PAVO sizing: recommended stage at {corner}, tail mirror (written by blocks/dda_in/sizing.py)\n"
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
    return (f"* PAVO sizing: recommended stage, input offset MC (written by blocks/dda_in/sizing.py)\n"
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


def screen(models, sw, s=Sensor(), lim=None):
    """Per combination: the drawn width (W_opt, or the first grid width above it
    whose Pelgrom 3 sigma <= OFFSET_TARGET) and why a combination is out:
    I budget (2 I + I_BIAS_ALLOW over the spec's idd row), G gain or B bandwidth
    outside the spec's rows at the sweep's optimum, S the pair's saturation
    margin < SAT_MIN, O no width of the grid meets the offset target.
    lim: spec_limits() (read from the spec when not given)."""
    lim = lim or spec_limits()
    lo_db, hi_db = lim["gain_db"]
    rows = {}
    for key, mo in models.items():
        dev, l, i = key
        st = sw[key]
        j = int(np.argmin(st["e"]))
        trade = offset_trade(mo, dev, l, s)
        draw = next((p for p in trade if p["offset3s"] <= OFFSET_TARGET), None)
        why = ""
        why += "I" if 2 * i + I_BIAS_ALLOW > lim["idd_max"] else ""
        why += "G" if not lo_db <= st["gain"][j] <= hi_db else ""
        why += "B" if st["bw"][j] < lim["bw_min"] else ""
        why += "S" if mo["sat"][mo["k"]] < SAT_MIN else ""
        why += "O" if draw is None else ""
        rows[key] = dict(key=key, ok=not why, why=why, trade=trade, draw=draw,
                         e_draw=draw["e"] if draw else math.inf)
    return rows


def recommend(models, sw, s=Sensor(), lim=None):
    """Among the combinations that pass `screen`, the lowest e_sensor at the
    drawn width; but the lowest current whose e_sensor is within SNR_TIE_DB of
    that (more current buys little once the bias resistor and 1/f dominate).
    The drawn width is rounded to 0.1 um, the load re-sized at it.
    lim: spec_limits() (read from the spec when not given)."""
    lim = lim or spec_limits()
    rows = screen(models, sw, s, lim)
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
                        f"{I_BIAS_ALLOW * 1e6:g} uA <= {lim['idd_max'] * 1e6:g} uA, gain and BW in their rows, "
                        f"pair saturated, 3 sigma offset <= {OFFSET_TARGET * 1e3:g} mV; then the lowest "
                        f"current within {SNR_TIE_DB} dB of that"))


# ------------------------------------------------------------------ report
def device_flicker_share(b, w=W_REF):
    """1/f share of a device's own noise power at f0, at width w (bench grid)."""
    return devices.device_flicker_share(b, w)


def analyse(s=Sensor()):
    """The whole study; returns a dict. Its "recommendation" holds the design:
    device, W, L, ng, i_side, W_load / L_load / ng_load, e_sensor (model, and
    the ngspice check per corner), zF/rtHz, the SNR penalty of the drawn
    width, Pelgrom and MC offset, and the brief's formula's optimum and error."""
    lim = spec_limits()         # the spec's rows first: a bad spec fails before any run
    b = benches(s)
    models = {}
    for key, bb in b.items():
        models[key] = model(bb, *key, s=s)
        models[key]["bench"] = bb
    sw = sweeps(models, s)
    rec = recommend(models, sw, s, lim)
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
    return dict(benches=b, models=models, sweeps=sw, recommendation=rec, sensor=s, limits=lim,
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
    idd_max = r["limits"]["idd_max"]
    ax.axvline((idd_max - I_BIAS_ALLOW) / 2 * 1e6, color="gray", ls=":", lw=0.9,
               label=f"stage budget: 2 I + {I_BIAS_ALLOW * 1e6:g} uA <= {idd_max * 1e6:g} uA")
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
          f" Wdraw: W_opt or the first grid W with 3 sigma <= {OFFSET_TARGET * 1e3:g} mV; out: I over budget,"
          f" G gain, B bandwidth, S pair saturation margin < {SAT_MIN:g} V, O offset)")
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
          f" (Pelgrom 3 sigma {rec['offset3s'] * 1e3:.1f} mV; row {r['limits']['offset_max'] * 1e3:g} mV)")
    print(f"{r['n_points']} ngspice points; {PNG}, {PNG_CURRENT} written;"
          f" {time.time() - t0:.1f} s")
    return r


if __name__ == "__main__":
    main()
