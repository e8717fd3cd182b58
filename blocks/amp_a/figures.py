"""amp_a's own figures (bench/ac.ctl, loop.ctl): the servo loop's cross-checks, the information
printed beside the rows and the plot panels of its waveforms."""

CROSS = {"hp_fu": ("hp_dev", "hp_fu_tol"),
         "t1m": ("t1m_dev", "t1m_tol")}


def derive(r):
    out = {}
    if "hp_khz" in r and "loop_fu_khz" in r:
        # a servo loop: the closed-loop high-pass corner (ac bench) against the loop gain's
        # unity crossing (loop bench), equal for a first-order loop; and |T| at 1 MHz
        # against the corner over 1 MHz, the size of T where the gain_dev row reads it
        out["hp_dev"] = abs(r["hp_khz"] - r["loop_fu_khz"]) / r["loop_fu_khz"]
        if "loop_t1m" in r:
            out["t1m_dev"] = abs(r["loop_t1m"] - r["hp_khz"] / 1e3) / (r["hp_khz"] / 1e3)
    return out


INFO = (("gain_max_db", "dB", "maximum of the closed-loop response"),
        ("loop_fu_khz", "kHz", "servo loop crossover frequency"),
        ("loop_t0_db", "dB", "servo loop gain at 0.1 Hz"),
        ("loop_pm_v_deg", "deg", "servo phase margin from the voltage injection alone"),
        ("loop_peak", "", "servo sensitivity peak max|1/(1+T)|"),
        ("loop_t1m", "", "|T| of the servo loop at 1 MHz"))

PLOTS = ({"bench": "ac", "raw": "ac.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("adb", "gain (dB)", "semilogx"), ("aph", "phase (deg)", "semilogx")),
          "title": "differential gain INP/INN to OUTP/OUTN"},
         {"bench": "loop", "raw": "loop.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("tdb", "loop gain (dB)", "semilogx"), ("tph", "phase (deg)", "semilogx")),
          "title": "servo loop gain T (differential double injection)",
          "hlines": ((0, 0.0, None), (1, -135.0, "-135 deg (45 deg margin)"))})
