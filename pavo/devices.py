"""Device characterisation for any block's sizing study (hv MOS of the kit, tt).

Two benches, each a self-contained ngspice deck that steps one width parameter
with `alterparam` (one ngspice thread per deck, decks spread over processes by
pavo.ngspice.run_many):

- the device bench (`device_deck`): one hv MOS device at a given current, its
  gate driven through a capacitance `cs` from an AC source (as a sense node is
  driven by a sensor), biased at `vcm` by a noiseless 1 TOhm, its source held
  by an ideal current source and AC grounded, its drain at a set level. Per
  width: the op parameters (gm, gds, cgs, cgb, cgd, cgsol, cgdol, vgs, vds,
  vdsat), the gate's total capacitance Cgg from the AC divider
  |v(g)/v(vg)| = cs / (cs + Cgg) (it also holds the gate-bulk overlap, which
  PSP reports nowhere), and the noise charge q = inoise(vg) cs at a frequency
  f with its 1/f part;
- the diode-load bench (`load_deck`): a diode-connected device at a current,
  per width its node conductance gm + gds, drain-current noise at f (onoise
  times the conductance: the node's capacitance is negligible at f), its 1/f
  part, the diode voltage and its Cgg.

The caller names the folder the runs go to (under pavo.BUILD, e.g.
BUILD / <block> / "sizing" / "runs") and owns every block parameter: the
drive capacitance, the frequency, the supply, the common mode, the fingers.
Interpolation helpers put bench data on any width grid (cubic in log W) and
size a diode load for a conductance.

This module names no block and reads no spec: it imports nothing of
pavo.blocks, pavo.check or pavo.spec (pavo.ngspice, which loads the spec
module, is imported only when decks are run)."""
import math
import os
import re

import numpy as np

KT = 1.380649e-23 * 300.15      # 27 C, the kit's nominal temperature
# kit model names of the hv devices (sg13g2_moshv: the PSP instance sits in a subckt wrapper)
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
# card values (sg13g2_moshv_parm.lib, pre_layout=1): toxo and lov of
# sg13g2_hv_nmos_psp / sg13g2_hv_pmos_psp, for strong-inversion hand formulas
EPS_OX = 3.9 * 8.8541878e-12
CARD = {"nmos": dict(tox=7.4256e-9, lov=63.866e-9), "pmos": dict(tox=6.945e-9, lov=34.71e-9)}

DEV_KEYS = ("gm", "gds", "cgs", "cgb", "cgd", "cgsol", "cgdol", "vgs", "vds", "vdss",
            "cac", "qn", "qfl")
LOAD_KEYS = ("gl", "inl", "infl", "vdiode", "cgg")


def other(dev):
    """The other device type: 'pmos' for 'nmos' and back."""
    return "pmos" if dev == "nmos" else "nmos"


def jobs():
    """Processes for a batch of runs: PAVO_JOBS, else min(3, cpu)."""
    return int(os.environ.get("PAVO_JOBS", 0)) or min(3, os.cpu_count() or 1)


def inst(model, name="xm1"):
    """ngspice name of the PSP instance inside the kit's subckt wrapper `name`."""
    return f"n.{name}.n{model}"


def points(figs, keys, n):
    """{key: array of figs['key_0'] .. figs['key_{n-1}']}: one bench's stepped figures."""
    return {k: np.array([figs[f"{k}_{j}"] for j in range(n)]) for k in keys}


def _run_decks(out, name, decks):
    """decks: [(tag, text)] -> {tag: {figure: value}}; the decks and one run folder
    each under out / name (out: the caller's run folder under pavo.BUILD)."""
    from .ngspice import run_many
    d = out / name
    d.mkdir(parents=True, exist_ok=True)
    dut = d / "dut.spice"
    dut.write_text("* no dut: every deck is self-contained\n")
    job_list = []
    for tag, text in decks:
        # every echoed figure is expected: a missing one fails naming the deck
        names = re.findall(r"^echo PAVO (\w+) =", text, re.M)
        head, rest = text.split("\n", 1)
        p = d / f"{tag}.cir"
        p.write_text(f"{head}\n* expect: {' '.join(names)}\n{rest}")
        job_list.append((tag, p, dut, d / tag))
    return run_many(job_list, workers=jobs())


# ------------------------------------------------------------------ benches
def device_deck(dev, l, i, widths, vd, cs, f, vdd, vcm, ng):
    """The device bench: one device of type dev at length l and current i, per
    width of `widths` (ng fingers), its gate driven through cs from Vg (ac 1),
    biased at vcm by a noiseless 1 TOhm. Source held by an ideal current source
    (a tail), AC grounded by 1 F; drain at vd through 10 ohm (noiseless, so no
    Miller): op, the gate's total capacitance from the divider
    |v(g)/v(vg)| = cs / (cs + Cgg), and the noise charge at f,
    q = inoise(Vg) cs, with its 1/f part. The capacitive drive matters: PSP's
    induced-gate (igig) term is lower with a capacitive source than with an
    ideal one (3 % at 40/0.5, 20 uA, cs = 60 fF), and a sense node's gate is
    capacitive."""
    m, d = MODEL[dev], inst(MODEL[dev])
    if dev == "nmos":
        fet = f"XM1 d g s 0 {m} w={{wn}} l={l:g} ng={ng}\nIs s 0 {i:.6g}"
    else:       # well tied to the source: no body effect
        fet = f"XM1 d g s s {m} w={{wn}} l={l:g} ng={ng}\nIs vdd s {i:.6g}"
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
""" + "".join(f"echo PAVO {k}_{j} = $&{k}\n" for k in DEV_KEYS[:10]) + f"""ac lin 1 {f:g} {f:g}
let cac = {cs:.6g}*(1/mag(v(g)) - 1)
echo PAVO cac_{j} = $&cac
noise v(d) vg lin 1 {f:g} {f:g} 1
setplot noise1
let qn = inoise_spectrum*{cs:.6g}
let g = onoise_spectrum/inoise_spectrum
let qfl = onoise_n.xm1.n{m}_flicker/g*{cs:.6g}
echo PAVO qn_{j} = $&qn
echo PAVO qfl_{j} = $&qfl
destroy all""")
    return f"""* PAVO sizing: device bench {dev} L={l:g} I={i:g} (written by pavo.devices)
.lib cornerMOShv.lib mos_tt
.param wn=40u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm:g}
Vg vg 0 dc 0 ac 1
Cc vg g {cs:.6g}
* noiseless by intent: this bench isolates the device's own noise; the gate's
* DC path (1 Tohm) and the drain's 10 ohm sense resistor are bench parts
Rg g vcm 1e12 noisy=0
Vd dd 0 {vd:.6g}
Rd dd d 10 noisy=0
{fet}
Cs s 0 1
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


def load_deck(dev, l, i, widths, f, vdd):
    """The diode-load bench: a diode-connected device of type dev at length l
    and current i (one finger), per width of `widths`: node conductance
    gm + gds, drain-current noise at f (onoise x conductance, the node's
    capacitance is negligible at f), its 1/f part, diode voltage, Cgg."""
    m, d = MODEL[dev], inst(MODEL[dev], "xl")
    if dev == "pmos":
        fet = f"Vdd vdd 0 dc {vdd} ac 1\nXL d d vdd vdd {m} w={{wl}} l={l:g} ng=1\nIs d 0 {i:.6g}"
        src = "vdd"
    else:
        fet = (f"Vdd vdd 0 dc {vdd}\nVs sl 0 dc 0 ac 1\nXL d d sl sl {m} w={{wl}} l={l:g} ng=1\n"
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
noise v(d) {src} lin 1 {f:g} {f:g} 1
setplot noise1
let inl = onoise_spectrum*op1.gl
let infl = onoise_n.xl.n{m}_flicker*op1.gl
echo PAVO inl_{j} = $&inl
echo PAVO infl_{j} = $&infl
destroy all""")
    return f"""* PAVO sizing: diode load bench {dev} L={l:g} I={i:g} (written by pavo.devices)
.lib cornerMOShv.lib mos_tt
.param wl=1u
{fet}
.control
set num_threads=1
""" + "\n".join(body) + "\n.endc\n.end\n"


def device_data(figs, widths, cs):
    """A device bench's figures -> {w, cs, gm, gds, ..., qfl} (arrays over widths)."""
    return dict(w=widths, cs=cs, **points(figs, DEV_KEYS, len(widths)))


def load_data(figs, widths):
    """A load bench's figures -> {w, gl, inl, infl, vdiode, cgg} (arrays over widths)."""
    return dict(w=widths, **points(figs, LOAD_KEYS, len(widths)))


# ---------------------------------------------------------- interpolation
def _spline(x, y, xq, log_y=True):
    from scipy.interpolate import CubicSpline
    lx = np.log(np.asarray(x, float))
    yy = np.log(np.asarray(y, float)) if log_y else np.asarray(y, float)
    s = CubicSpline(lx, yy)(np.log(np.asarray(xq, float)))
    return np.exp(s) if log_y else s


def device_on_grid(b, w):
    """Device bench data b (device_data) interpolated (cubic in log W) to the widths w."""
    cgdt = b["cgd"] + b["cgdol"]
    return dict(w=np.asarray(w, float),
                gm=_spline(b["w"], b["gm"], w), gds=_spline(b["w"], b["gds"], w),
                ctot=_spline(b["w"], b["cac"], w),              # the gate's total Cgg
                cgdt=_spline(b["w"], cgdt, w),                  # Cgd incl. cgdol: Miller
                cgs=_spline(b["w"], b["cgs"] + b["cgsol"], w),  # Cgs incl. cgsol
                cgb=_spline(b["w"], b["cgb"], w),
                # the device's noise as an equivalent gate voltage: q / (Cs + Cgg)
                vn2=_spline(b["w"], (b["qn"] / (b["cs"] + b["cac"])) ** 2, w),
                vfl2=_spline(b["w"], (b["qfl"] / (b["cs"] + b["cac"])) ** 2, w),
                vgs=_spline(b["w"], b["vgs"], w, log_y=False),
                vdss=_spline(b["w"], b["vdss"], w, log_y=False))


def load_at(ld, wl):
    """Load bench data ld (load_data) at width wl (cubic in log W_L)."""
    return {k: float(_spline(ld["w"], ld[k], wl, log_y=(k != "vdiode"))) for k in LOAD_KEYS}


def size_load(ld, g_target, clip=False, w_min=None, step=0.05e-6):
    """Load width whose gm + gds equals g_target (monotone: cubic in log-log),
    rounded to `step`, at least w_min (default: the bench's narrowest width).
    Below the narrowest load's conductance the narrowest load is drawn (the
    gain then exceeds its target); above the bench's widest, an error unless
    clip (first guesses only)."""
    lg, lw = np.log(ld["gl"]), np.log(ld["w"])
    if g_target <= ld["gl"][0]:
        return float(ld["w"][0])
    if clip:
        g_target = min(g_target, float(ld["gl"][-1]))
    if math.log(g_target) > lg[-1]:
        raise ValueError(f"load conductance {g_target:.3g} S above the load bench's widest "
                         f"({ld['gl'][-1]:.3g} S): extend the load bench's width grid")
    from scipy.interpolate import CubicSpline
    wl = float(np.exp(CubicSpline(lg, lw)(math.log(g_target))))
    w_min = float(ld["w"][0]) if w_min is None else w_min
    return max(w_min, round(wl / step) * step)


def device_flicker_share(b, w):
    """1/f share of a device's own noise power at the bench's frequency, at the
    bench width nearest w."""
    k = int(np.argmin(abs(b["w"] - w)))
    return float((b["qfl"][k] / b["qn"][k]) ** 2)
