"""offset_loop's own figures (bench/ac.ctl, gm.ctl, range.ctl): the filter corner's cross-check,
the information printed beside the rows and the plot panels of its waveforms."""
import math

CROSS = {"fint": ("fint_dev", "fint_tol")}


def derive(r):
    out = {}
    if all(k in r for k in ("f_int_khz", "gm_ua_v", "c_int_pf")):
        # the integrator's unity-gain frequency (outputs free) against gm / (2 pi C), gm from
        # the held-output bench and C from a differential current: three runs, one figure
        f_hand = r["gm_ua_v"] * 1e-6 / (2 * math.pi * r["c_int_pf"] * 1e-12) / 1e3
        out["fint_dev"] = abs(r["f_int_khz"] - f_hand) / f_hand
    return out


INFO = (("gm_ac_ua_v", "uA/V", "transconductance from an ac run at 1 kHz, outputs held"),
        ("lin_pos_v", "V", "input where the current falls 10 % below gm vid, positive"),
        ("lin_neg_v", "V", "the same, negative"),
        ("out_pos_v", "V", "output range, positive"),
        ("out_neg_v", "V", "output range, negative"))

PLOTS = ({"bench": "ac", "raw": "ac.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("adb", "gain (dB)", "semilogx"), ("aph", "phase (deg)", "semilogx")),
          "title": "integrator response INP/INN to OUTP/OUTN"},
         {"bench": "gm", "raw": "gm.raw", "x": "v(v-sweep)", "xlabel": "differential input (V)",
          "ys": (("iint", "current into C (A)", "plot"), ("ratio", "I / (gm Vin)", "plot")),
          "title": "transconductor, outputs held",
          "hlines": ((1, 0.9, "10 % compression"),), "ylim": ((1, 0.8, 1.02),)},
         {"bench": "range", "raw": "range.raw", "x": "v(v-sweep)", "xlabel": "differential input (V)",
          "ys": (("vod", "Vout diff (V)", "plot"), ("rel", "slope / peak slope", "plot")),
          "title": "integrator static transfer, outputs free",
          "hlines": ((1, 0.5, "half the peak slope"),)})
