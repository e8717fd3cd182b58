"""clkgen's own figures, from the edges its transient gives (block.yaml edges): the duty of
each phase, their asymmetry, the interlock margins as the least of the gate pairs, the
slowest output edges; a hand model of the timing the counter sets as the cross-check.
Read by pavo.blocks."""

OUTPUTS = ("p1", "p1b", "p2", "p2b", "d1", "d1b", "d2", "d2b", "rst", "rstb")
CLK_NS = 250.0          # the bench's input clock period (bench/clocked.cir): 4 MHz

# the figures derive() makes from the transients' edges: spec rows may hold them
DERIVED = {"tran": ("duty_p1_pct", "duty_p2_pct", "duty_d1_pct", "duty_d2_pct", "asym_p_pct", "asym_d_pct",
                    "t_a_ns", "t_b_ns", "timing_dev", "frame_dev", "leak_hand_pct", "phase_dev"),
           "edges": ("rise_ns", "fall_ns", "edge_dev")}

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"clk_timing": ("timing_dev", "clk_timing_tol"),
         "clk_frame": ("frame_dev", "clk_frame_tol"),
         "clk_edges": ("edge_dev", "clk_edges_tol"),
         "clk_phases": ("phase_dev", "clk_phases_tol")}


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
    need = [f"gap_{x}{y}_ns" for x in "pd" for y in ("12", "21")] + [f"w_{p}_ns" for p in ("p1", "p2", "d1", "d2")]
    if all(k in r for k in need + ["nol_p_min_ns", "nol_d_min_ns", "period_ns"]):
        # each pair of phases two ways: the least non-overlap against the lesser of the two
        # least gaps read as delays; and the period against a cycle rebuilt from its parts,
        # one high time of each phase and the two gaps between them (a width read on the
        # wrong phase, halved or doubled, or a gap read across the held half period shows)
        devs = []
        for x in "pd":
            gaps = (r[f"gap_{x}12_ns"], r[f"gap_{x}21_ns"])
            devs.append(abs(r[f"nol_{x}_min_ns"] - min(gaps)) / min(gaps))
            cycle = r[f"w_{x}1_ns"] + r[f"w_{x}2_ns"] + sum(gaps)
            devs.append(abs(cycle - r["period_ns"]) / r["period_ns"])
        out["phase_dev"] = max(devs)
    pairs = [(r[f"{k}_{o}_ns"], r[f"{k}c_{o}_ns"]) for o in OUTPUTS for k in "rf"
             if f"{k}_{o}_ns" in r and f"{k}c_{o}_ns" in r]
    if len(pairs) == 2 * len(OUTPUTS):
        # each edge resolved (bench edges) against the same edge as the long transient draws
        # it with a few samples (a chord reads it slow by some %): output by output, the worst
        out["edge_dev"] = max(abs(coarse - fine) / fine for fine, coarse in pairs)
    if all(k in r for k in ("frame_ns", "period_ns", "clocks_min", "clocks_max", "d1_pulses", "d2_pulses",
                            "d1_pulses_max", "d2_pulses_max", "w_d1_ns", "w_d2_ns", "frame_leak_pct")):
        # the frame two ways: the chopper clocks counted between resets against the reset's
        # period over the chopper's; and the demodulator's leak from its pulses per frame times
        # their mean widths against the leak summed frame by frame (the balance measure): a
        # pulse more or less, a width wrong by a factor, or one phase read twice shows
        n1, n2 = r["d1_pulses"], r["d2_pulses"]
        hand = 100 * abs(n1 * r["w_d1_ns"] - n2 * r["w_d2_ns"]) / (n1 * r["w_d1_ns"] + n2 * r["w_d2_ns"])
        out["leak_hand_pct"] = hand
        frames = r["frame_ns"] / r["period_ns"]
        devs = [abs(r[k] - frames) / frames for k in ("clocks_min", "clocks_max")]
        devs += [abs(r["d1_pulses_max"] - n1) / n1, abs(r["d2_pulses_max"] - n2) / n2]
        # the leak: two ways to a share of about 0.03 %, compared on the scale of the frame_leak
        # row's 0.5 % (a relative comparison of two near-zero shares would read their noise)
        devs.append(abs(r["frame_leak_pct"] - hand) / 0.5)
        out["frame_dev"] = max(devs)
    if all(k in r for k in ("period_ns", "rst_w_min_ns", "rst_w_max_ns")) and ta and tb:
        # the hand model: the chopper period is four input clocks, the reset register holds
        # for one (rising and falling on the input clock's falling edges), and the reset sits
        # half an input clock inside the held half period on each side; every edge adds a few
        # gate delays, far below the 10 % tolerance. The worst of the four deviations.
        pairs = ((r["period_ns"], 4 * CLK_NS), (r["rst_w_min_ns"], CLK_NS), (r["rst_w_max_ns"], CLK_NS),
                 (min(ta), CLK_NS / 2), (min(tb), CLK_NS / 2))
        out["timing_dev"] = max(abs(v - want) / want for v, want in pairs)
    return out


INFO = (("d1_pulses", "", "D1 pulses per frame (between two resets), the fewest"),
        ("d2_pulses", "", "D2 pulses per frame, the fewest"),
        ("leak_hand_pct", "%", "the demodulator's frame leak from its pulses per frame times their mean widths"),
        ("frame_ns", "ns", "the frame: the reset's period"),
        ("w_p1_ns", "ns", "P1 high time, mean over the pulses"),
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
