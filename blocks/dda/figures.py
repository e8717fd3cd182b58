"""dda's own figures: what its benches (bench/ac.ctl, mc.ctl, swing.ctl) give beyond their
printed lines, the cross-checks they carry, the information printed beside the rows and
the plot panels of its waveforms. Read by pavo.blocks; nothing shared names these."""
import math

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"gain_dc": ("gain_dc_dev", "gain_dc_tol"),
         "rr_dc": ("rr_dc_dev", "rr_dc_tol")}


def derive(r):
    """Deviations of figures rebuilt by a second bench, where both exist at one corner."""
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
    return out


INFO = (("offset_in_mv", "mV", "input-referred offset |mean|+3 sigma (output offset over each sample's gain)"),
        ("cm_err3s_mv", "mV", "output CM error |mean|+3 sigma over the Monte Carlo"),
        ("gain_lf_db", "dB", "differential gain at 10 kHz"),
        ("swing_pos_v", "V", "1 % compression point, positive output"),
        ("swing_neg_v", "V", "1 % compression point, negative output"))

PLOTS = ({"bench": "ac", "raw": "ac.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("adb", "gain (dB)", "semilogx"), ("aph", "phase (deg)", "semilogx")),
          "title": "differential gain INP/INN to OUTP/OUTN"},
         {"bench": "swing", "raw": "swing.raw", "x": "v(v-sweep)", "xlabel": "differential input (V)",
          "ys": (("vod", "Vout diff (V)", "plot"), ("ratio", "Vout / (A0 Vin)", "plot")),
          "title": "static transfer and gain compression",
          "hlines": ((1, 0.99, "1 % compression"),), "ylim": ((1, 0.9, 1.02),)})
