"""offset_loop: the capacitor-against-transconductance sweep that chose the design.

The servo's filter corner is f_int = gm / (2 pi C). It is fixed by amp_a's
high-pass corner (f_int times the DDA's AUX1 gain A k1, about 1.66): the drawn
design sits at 28 kHz at tt, 46 kHz closed-loop. Holding f_int, a smaller
capacitor needs a smaller gm, and the pair's gm is set by its degeneration,
gm ~ 1 / (n Rs), n the body-effect factor (the nmos sources ride ~1.4 V above
the substrate). The linear range must hold the DDA's full-scale square wave
(the spec's lin row), so the tail current follows I Rs = V_LIN: the smaller gm
costs resistor length, not current, and the current falls with it.

cap_cmim is built in Metal5/TopMetal1 and sits over the transistors and the
rhigh strings (the drawn layout stacks them), so the silicon is the larger of
the two floors:   A(C) = max(A_cap(C), A_R(Rs(C)) + A_dev),
cap_cmim at 1.5 fF/um2 plus its margin (and the two fixed CM caps) against
rhigh at its drawn area per MOhm plus the devices. Rs(C) comes
from ngspice: the pair (10u/2u, the drawn size) with rhigh strings of each
length on a grid, its tail at V_LIN / Rs, outputs held, gm from a 10 mV step;
gm against Rs is interpolated (log-log) at gm = 2 pi f_int C.

Run: `python -m pavo sizing --block offset_loop` (table,
build/offset_loop/sizing/offset_loop_sweep.png and sweep.json; `make datasheet`
copies the plot beside the datasheet)."""
import json
import math

import numpy as np

from pavo import BUILD, ngspice

F_INT = 28e3            # Hz: the drawn design's filter corner at tt (inside the spec's f_int row)
V_LIN = 1.07            # V: I Rs of the drawn design (tail 1.06 uA, Rs 2 x 1.02 MOhm)
C_AREA = 1.5e-15        # F/um2, cap_cmim (cornerCAP.lib cap_typ)
MIM_EDGE = 1.2          # um added to each plate side (the drawn 25 um plates' cells are 26.2 um)
A_CC = 2 * 11.2 ** 2    # um2: the two 10 um CM compensation caps, as drawn
R_AREA = 371.0          # um2 per MOhm of rhigh: a drawn string column is 9.08 x 45.58 um for 1.115 MOhm
A_DEV = 1588.0          # um2 under the caps besides the strings: transistors, rings, routing (the
                        # drawn 53.00 x 45.58 um less its two string columns)
L_GRID = [40e-6, 80e-6, 160e-6, 344e-6, 600e-6, 1000e-6, 1600e-6, 2500e-6]   # rhigh per string
C_GRID = [0.5e-12, 0.75e-12, 1e-12, 1.5e-12, 2e-12, 2.5e-12, 3e-12, 4e-12, 5e-12, 8e-12, 12e-12]
OUT = BUILD / "offset_loop" / "sizing"
# a run's output stays under build/ (never the committed docs/): `make datasheet` copies it
PNG = OUT / "offset_loop_sweep.png"
DRAWN = {"c_pf": 1.98, "gm_ua_v": 0.349, "r_mohm": 2.23}   # at tt: C and gm from the ac and gm benches, Rs from this sweep at 344u

BENCH = """* PAVO offset_loop sizing: degenerated pair, rhigh strings of {l:.4g} m, tail {i:.4g} A (written by blocks/offset_loop/sizing.py)
* expect: gm r
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include dut.spice
.option rshunt=1e12
Vcm vcmo 0 2.3
Vid vid 0 0
Ep inp vcmo vid 0 0.5
En inn vcmo vid 0 -0.5
XM1 outn inp sp 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XM2 outp inn sn 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XR1 sp tail 0 rhigh w=0.5e-6 l={l:.6g} m=1 b=0
XR2 sn tail 0 rhigh w=0.5e-6 l={l:.6g} m=1 b=0
It tail 0 {i:.6g}
Vop outp vcmo 0
Von outn vcmo 0
.control
set num_threads=1
setplot const
let keep = vector(2)
op
let keep[0] = (i(vop)-i(von))/2
let keep[1] = (v(sp)-v(tail))/@n.xm1.nsg13_hv_nmos[ids]
alter vid dc=10m
op
let gm = ((i(vop)-i(von))/2 - keep[0])/10m
let r = keep[1]
echo PAVO gm = $&gm
echo PAVO r = $&r
.endc
.end
"""


def rhigh_ohm(l):
    """rhigh string resistance from the kit's sheet (1360 ohm/sq, effective width 0.42 um);
    the sweep's first op measures it, this sets the tail current before it runs."""
    return 1360.0 * l / 0.42e-6


def sweep():
    """gm (A/V) and Rs (ohm, both strings) of the pair over L_GRID, from ngspice."""
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "dut.spice").write_text("* the sweep's devices are in the deck\n")
    jobs = []
    for k, l in enumerate(L_GRID):
        rs = 2 * rhigh_ohm(l)
        deck = OUT / f"l{k}.cir"
        deck.write_text(BENCH.format(l=l, i=2 * V_LIN / rs))
        jobs.append((k, deck, OUT / "dut.spice", OUT / f"l{k}"))
    res = ngspice.run_many(jobs)
    return [(L_GRID[k], res[k]["gm"], 2 * res[k]["r"]) for k in sorted(res)]


def area(c, rs_ohm):
    """(capacitor floor, resistor + device floor, the block: the larger)"""
    plate = math.sqrt(c / 2 / C_AREA)                   # two plates, antiparallel halves
    a_cap = 2 * (plate + MIM_EDGE) ** 2 + A_CC
    a_r = R_AREA * rs_ohm / 1e6 + A_DEV
    return a_cap, a_r, max(a_cap, a_r)


def table(points):
    """Per capacitance: the gm it needs, the Rs that gives it (interpolated on the
    sweep), the tail current at V_LIN, and the areas."""
    lg = np.log([g for _, g, _ in points])[::-1]       # gm falls with Rs: ascending for interp
    lr = np.log([r for _, _, r in points])[::-1]
    rows = []
    for c in C_GRID:
        gm = 2 * math.pi * F_INT * c
        if not lg[0] <= math.log(gm) <= lg[-1]:
            continue                                    # outside the simulated range: no extrapolation
        rs = math.exp(np.interp(math.log(gm), lg, lr))
        a_cap, a_r, tot = area(c, rs)
        rows.append({"c_pf": c * 1e12, "gm_ua_v": gm * 1e6, "rs_mohm": rs / 1e6,
                     "i_tail_ua": 2 * V_LIN / rs * 1e6, "a_cap": a_cap, "a_r": a_r, "a_total": tot})
    return rows


def plot(rows, best):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = [r["c_pf"] for r in rows]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    ax1.semilogx(c, [r["a_total"] for r in rows], "k-o", label="block: the larger floor")
    ax1.semilogx(c, [r["a_cap"] for r in rows], "b--", label="cap_cmim floor (Metal5/TopMetal1)")
    ax1.semilogx(c, [r["a_r"] for r in rows], "g--", label="rhigh strings + devices floor")
    a_drawn = area(DRAWN["c_pf"] * 1e-12, DRAWN["r_mohm"] * 1e6)[2]
    ax1.semilogx([DRAWN["c_pf"]], [a_drawn], "r*", ms=12, label=f"drawn: {DRAWN['c_pf']} pF (model)")
    if drawn_area():
        ax1.semilogx([DRAWN["c_pf"]], [drawn_area()], "rx", ms=10, label="drawn: the layout's bounding box")
    ax1.axvline(best["c_pf"], color="grey", lw=0.6)
    ax1.set_ylabel("area (um2)")
    ax1.set_title(f"offset_loop: silicon at f_int = {F_INT / 1e3:g} kHz, I Rs = {V_LIN} V (tt)")
    ax2.loglog(c, [r["gm_ua_v"] for r in rows], "k-o", label="gm needed (uA/V)")
    ax2.loglog(c, [r["rs_mohm"] for r in rows], "g-s", label="Rs, both strings (MOhm)")
    ax2.loglog(c, [r["i_tail_ua"] for r in rows], "m-^", label="tail current (uA)")
    ax2.set_xlabel("integrating capacitance C (pF)")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PNG, dpi=90)
    plt.close(fig)


def drawn_area():
    """The drawn layout's bounding box, when signoff.json holds one for today's layout."""
    from pavo import check
    return check.evidence("offset_loop")[0].get("area_um2")


def main():
    points = sweep()
    rows = table(points)
    best = min(rows, key=lambda r: r["a_total"])
    a_drawn = area(DRAWN["c_pf"] * 1e-12, DRAWN["r_mohm"] * 1e6)[2]
    print(f"offset_loop sweep at f_int {F_INT / 1e3:g} kHz, I Rs = {V_LIN} V, tt 3.3 V")
    print("pair + rhigh (ngspice):  l/string  gm (uA/V)  Rs (MOhm)")
    for l, g, r in points:
        print(f"                         {l * 1e6:7.0f}u  {g * 1e6:9.4f}  {r / 1e6:9.3f}")
    print(f"{'C (pF)':>7} {'gm (uA/V)':>10} {'Rs (MOhm)':>10} {'tail (uA)':>10} {'cap um2':>8} {'R+dev um2':>9} {'block um2':>9}")
    for r in rows:
        print(f"{r['c_pf']:7.2f} {r['gm_ua_v']:10.3f} {r['rs_mohm']:10.3f} {r['i_tail_ua']:10.3f} "
              f"{r['a_cap']:8.0f} {r['a_r']:9.0f} {r['a_total']:9.0f}" + ("  <- least" if r is best else ""))
    print(f"drawn: C {DRAWN['c_pf']} pF, gm {DRAWN['gm_ua_v']} uA/V, Rs {DRAWN['r_mohm']} MOhm: "
          f"{a_drawn:.0f} um2 by the model, {100 * (a_drawn / best['a_total'] - 1):+.1f} % over the least")
    if drawn_area():
        print(f"drawn layout (bounding box): {drawn_area():.0f} um2")
    plot(rows, best)
    (OUT / "sweep.json").write_text(json.dumps({"points": points, "rows": rows, "best": best,
                                                "drawn_model_um2": a_drawn}, indent=1))
    print(f"wrote {PNG}")
    return rows, best


if __name__ == "__main__":
    main()
