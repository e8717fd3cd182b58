"""clkgen's own figures, from the edges its transient gives (block.yaml edges): the duty of
each phase, their asymmetry, the interlock margins as the least of the gate pairs, the
slowest output edges; a hand model of the timing the counter sets as the cross-check.
Read by pavo.blocks."""

OUTPUTS = ("p1", "p1b", "p2", "p2b", "d1", "d1b", "d2", "d2b", "rst", "rstb")
CLK_NS = 250.0          # the bench's input clock period (bench/clocked.cir): 4 MHz

# the figures derive() makes from the transient's edges: spec rows may hold them
DERIVED = {"tran": ("duty_p1_pct", "duty_p2_pct", "duty_d1_pct", "duty_d2_pct", "asym_p_pct", "asym_d_pct",
                    "t_a_ns", "t_b_ns", "rise_ns", "fall_ns", "timing_dev")}

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"clk_timing": ("timing_dev", "clk_timing_tol")}


def derive(r):
    out = {}
    if "period_ns" in r:
        for ph in ("p1", "p2", "d1", "d2"):
            if f"w_{ph}_ns" in r:
                out[f"duty_{ph}_pct"] = 100 * r[f"w_{ph}_ns"] / r["period_ns"]
        # a demodulator whose two phases conduct for different times turns the amplifier's
        # output offset into a DC error: the asymmetry is what the offset budget reads
        if "w_p1_ns" in r and "w_p2_ns" in r:
            out["asym_p_pct"] = 100 * abs(r["w_p1_ns"] - r["w_p2_ns"]) / r["period_ns"]
        if "w_d1_ns" in r and "w_d2_ns" in r:
            out["asym_d_pct"] = 100 * abs(r["w_d1_ns"] - r["w_d2_ns"]) / r["period_ns"]
    ta = [r[f"ta_{k}_ns"] for k in range(1, 5) if f"ta_{k}_ns" in r]
    tb = [r[f"tb_{k}_ns"] for k in range(1, 5) if f"tb_{k}_ns" in r]
    if ta:
        out["t_a_ns"] = min(ta)
    if tb:
        out["t_b_ns"] = min(tb)
    rises = [r[f"r_{o}_ns"] for o in OUTPUTS if f"r_{o}_ns" in r]
    falls = [r[f"f_{o}_ns"] for o in OUTPUTS if f"f_{o}_ns" in r]
    if rises:
        out["rise_ns"] = max(rises)
    if falls:
        out["fall_ns"] = max(falls)
    if all(k in r for k in ("period_ns", "rst_w_min_ns", "rst_w_max_ns")) and ta and tb:
        # the hand model: the chopper period is four input clocks, the reset register holds
        # for one (rising and falling on the input clock's falling edges), and the reset sits
        # half an input clock inside the held half period on each side; every edge adds a few
        # gate delays, far below the 10 % tolerance. The worst of the four deviations.
        pairs = ((r["period_ns"], 4 * CLK_NS), (r["rst_w_min_ns"], CLK_NS), (r["rst_w_max_ns"], CLK_NS),
                 (min(ta), CLK_NS / 2), (min(tb), CLK_NS / 2))
        out["timing_dev"] = max(abs(v - want) / want for v, want in pairs)
    return out


INFO = (("w_p1_ns", "ns", "P1 high time, mean over the pulses"),
        ("w_p2_ns", "ns", "P2 high time, mean over the pulses"),
        ("w_d1_ns", "ns", "D1 high time, mean over the pulses"),
        ("w_d2_ns", "ns", "D2 high time, mean over the pulses"),
        ("period_ns", "ns", "chopper period (P1 rise to rise)"),
        ("resets", "", "resets in the transient (two: one whole interval)"),
        ("nol_p_max_ns", "ns", "largest modulator non-overlap"),
        ("nol_d_max_ns", "ns", "largest demodulator non-overlap"))

# the timing diagram around the second reset (the counter starts from rest at every corner:
# the resets rise at 0.63 and 16.63 us; phase 1 resumes at 17.0 us), and the whole transient
PLOTS = ({"bench": "tran", "name": "timing", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("n_clk", "CLK", "plot"), ("n_p1", "P1", "plot"), ("n_p2", "P2", "plot"),
                 ("n_d1", "D1", "plot"), ("n_d2", "D2", "plot"), ("n_rst", "RST", "plot"), ("n_rstb", "RSTB", "plot")),
          "xlim": (16.3e-6, 17.2e-6),
          "title": "the second reset: P2 held, RST inside (/ VDD)"},
         {"bench": "tran", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("n_p1", "P1 / VDD", "plot"), ("n_rst", "RST / VDD", "plot")),
          "title": "modulator phase 1 and the reset over the transient"})
