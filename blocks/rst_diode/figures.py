"""rst_diode's own figures: the slower node's settling and the larger kick from the reset
transient's edges (block.yaml edges), and the noise the reset leaves on a sense node as the
figure the front end's noise bench can use: an equivalent shunt resistance at the node,
whose 4 k T / R gives the same density there, at the chopping frequency, as the reset
network's noise seen through the demodulator's window. Read by pavo.blocks."""
import math

K_B = 1.380649e-23
T_BENCH = 300.15        # the noise benches' 27 C: the 1 Gohm stand-in's 4 k T / R is taken there
C_NODE = 140e-15        # each sense node: 2 C0 + Cp + the DDA's 80 fF (bench/node.cir)
F_CHOP = 1e6            # where the signal sits (the chopper) and every noise row is read
BAND = 1e3              # the signal band around the chopper: the seed paper's test tone is 400 Hz
# clkgen's frame: a reset every 16 chopper periods (its clocks rows), low for 250 ns (one
# input clock), so a released sample is held 15.75 us. The demodulator conducts 30 half
# periods of it, 15 in each phase, all inside one hold (clkgen's frame_leak row): its window
# is a whole number (15) of chopper periods, so the held sample's density has its zero at
# 1 MHz. Before issue 27 it conducted 31 (16 and 15) over 15.5 us.
T_FRAME = 16e-6
T_HOLD = 15.75e-6
T_DEMOD = 15e-6
T_DEMOD_OLD = 15.5e-6
FOUR_KT = 4 * K_B * T_BENCH
W_C = 2 * math.pi * F_CHOP * C_NODE

DERIVED = {"tran": ("settle_ns", "kick_fc", "droop_dev", "kick_dev", "settle_hand_ns", "settle_dev"),
           "rnoise": ("noise_req_gohm", "req_shot_gohm", "req_ktc_gohm", "ktc_dev"),
           "hold": ("held_dev", "hold_sigma_uv", "psd_hold_wide_model", "req_fft_dem_gohm", "req_fft_old_gohm",
                    "req_fft_hold_gohm")}

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"rst_droop": ("droop_dev", "rst_droop_tol"),
         "rst_ktc": ("ktc_dev", "rst_ktc_tol"),
         "rst_held": ("held_dev", "rst_held_tol"),
         "rst_kick": ("kick_dev", "rst_kick_tol"),
         "rst_settle": ("settle_dev", "rst_settle_tol")}
BAND_SETTLE = 1e-4      # the settle figures' band (block.yaml): 0.1 mV
STEP = 0.05             # the nodes start 50 mV off VR (bench/reset.cir)
EDGE_NS = 0.5           # RSTB's 1 ns edge: the switch conducts about half of it after mid-rail


def held_psd(v_rms, t_win, f=F_CHOP, band=BAND, t_frame=T_FRAME, n=2001):
    """One-sided density (V^2/Hz) at f +- band of a random sample of rms v_rms, drawn anew
    once a frame (t_frame) and seen for t_win of it (a zero-order hold that the
    demodulator's window cuts to t_win): 2 v^2 t_win^2 sinc^2(f t_win) / t_frame, averaged
    over the band. Its zero sits at f when t_win is a whole number of periods of f."""
    total = 0.0
    for k in range(n):
        x = (f - band + 2 * band * k / (n - 1)) * t_win
        total += (math.sin(math.pi * x) / (math.pi * x)) ** 2 if x else 1.0
    return 2 * v_rms ** 2 * t_win ** 2 * (total / n) / t_frame


def req_gohm(psd, t_win=T_DEMOD, t_frame=T_FRAME):
    """The shunt at the sense node whose noise, seen through the same window, has the same
    density at the chopper: 4 k T / R on the node's C is 4 k T / (R w^2 C^2) V^2/Hz, and a
    window of t_win in each t_frame passes t_win / t_frame of any stationary density."""
    return FOUR_KT * (t_win / t_frame) / (psd * W_C ** 2) / 1e9


def derive(r):
    out = {}
    for name, keys, fn in (("settle_ns", ("settle_sp_ns", "settle_sn_ns"), max),
                           ("kick_fc", ("kick_sp_fc", "kick_sn_fc"), lambda v: max(abs(x) for x in v))):
        vals = [r[k] for k in keys if k in r]
        if vals:
            out[name] = fn(vals)
    if all(k in r for k in ("kick_sp_fc", "kick_sn_fc", "kick_q_sp_fc", "kick_q_sn_fc")):
        # each node's kick two ways: its move x 140 fF against the charge its switch pushed in
        out["kick_dev"] = max(abs(r[f"kick_{n}_fc"] - r[f"kick_q_{n}_fc"]) / abs(r[f"kick_q_{n}_fc"])
                              for n in ("sp", "sn"))
    if all(k in r for k in ("ron_on_kohm", "settle_sp_ns", "settle_sn_ns")):
        # first-order settling of the node's 140 fF through the switch's on-resistance, from
        # 50 mV into the 0.1 mV band, plus half the gate's edge; the slower node
        hand = r["ron_on_kohm"] * 1e3 * C_NODE * math.log(STEP / BAND_SETTLE) * 1e9 + EDGE_NS
        out["settle_hand_ns"] = hand
        out["settle_dev"] = abs(max(r["settle_sp_ns"], r["settle_sn_ns"]) - hand) / hand
    if "droop_pct" in r and "droop_hand_pct" in r:
        # the transient's float against the leakage times the time over the capacitance
        out["droop_dev"] = abs(r["droop_pct"] - r["droop_hand_pct"]) / r["droop_hand_pct"]
    if "vn_ktc_uv" in r and "vn_ktc_hand_uv" in r:
        out["ktc_dev"] = abs(r["vn_ktc_uv"] - r["vn_ktc_hand_uv"]) / r["vn_ktc_hand_uv"]
    if all(k in r for k in ("vn_ktc_uv", "vn_shot_nv", "vn_shot_hot_nv")):
        # two noises at the node, each as an equivalent shunt: the off switch's own (the worse
        # of 27 and 85 C; stationary, so its window cancels), and the held kT/C sample's
        # density in the signal band through the demodulator's window; together in parallel
        r_shot = FOUR_KT / (max(r["vn_shot_nv"], r["vn_shot_hot_nv"]) * 1e-9 * W_C) ** 2 / 1e9
        r_ktc = req_gohm(held_psd(r["vn_ktc_uv"] * 1e-6, T_DEMOD))
        out["req_shot_gohm"] = r_shot
        out["req_ktc_gohm"] = r_ktc
        out["noise_req_gohm"] = 1 / (1 / r_shot + 1 / r_ktc)
    if all(k in r for k in ("hold_sigma", "psd_hold_wide")):
        # the transient's random samples held through the real switch (bench/hold.ctl): the
        # node's density through the whole hold over 1 MHz +- 0.5 MHz against the hand
        # formula with the samples' own spread (a one-sided/two-sided slip is a factor 2)
        model = held_psd(r["hold_sigma"], T_HOLD, band=0.5e6) * 1e18       # nV^2/Hz, as the edges'
        out["psd_hold_wide_model"] = model
        out["held_dev"] = abs(r["psd_hold_wide"] - model) / model
        out["hold_sigma_uv"] = r["hold_sigma"] * 1e6
        if "vn_ktc_uv" in r:
            # the transient's density in the signal band, scaled from its samples' spread to
            # kT/C, as an equivalent shunt through each window
            k2 = (r["vn_ktc_uv"] * 1e-6 / r["hold_sigma"]) ** 2
            for fig, psd, t_win in (("req_fft_dem_gohm", "psd_dem_fc", T_DEMOD),
                                    ("req_fft_old_gohm", "psd_old_fc", T_DEMOD_OLD),
                                    ("req_fft_hold_gohm", "psd_hold_fc", T_HOLD)):
                if psd in r:
                    out[fig] = req_gohm(r[psd] * 1e-18 * k2, t_win)
    return out


INFO = (("leak_hot_pos_fa", "fA", "leakage at 85 C, node 50 mV above VR"),
        ("leak_hot_neg_fa", "fA", "leakage at 85 C, node 50 mV below VR"),
        ("droop_uv", "uV", "droop over 16 us at 85 C from 50 mV off VR"),
        ("droop_hand_pct", "%", "the same from the leakage by hand (I T / C over 14.3 mV)"),
        ("vn_ktc_uv", "uV", "kT/C the release samples (node noise, switch on, integrated)"),
        ("req_ktc_gohm", "Gohm", "equivalent shunt of the held kT/C sample, 1 MHz +- 1 kHz, the demodulator's 15 us window"),
        ("req_fft_dem_gohm", "Gohm", "the same from the transient's FFT (64 random resets, scaled to kT/C)"),
        ("req_fft_old_gohm", "Gohm", "the same through the frame before issue 27 (31 half periods, 15.5 us)"),
        ("req_fft_hold_gohm", "Gohm", "the same through the whole 15.75 us hold (no window)"),
        ("hold_sigma_uv", "uV", "spread of the transient's held samples (1 mV rms at the reset level)"),
        ("req_shot_gohm", "Gohm", "equivalent shunt of the off switch's own noise at 1 MHz"),
        ("vn_shot_nv", "nV/rtHz", "the off switch's noise on the node at 1 MHz, 27 C"),
        ("ron_on_kohm", "kOhm", "the switch's on-resistance about VR, 27 C"),
        ("settle_hand_ns", "ns", "settling by hand: Ron x 140 fF x ln(50 mV / 0.1 mV) + half the gate's edge"),
        ("kick_q_sp_fc", "fC", "the kick at release as the charge the switch pushes into SP"))

PLOTS = ({"bench": "tran", "name": "reset", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("v(sp)", "SP (V)", "plot"), ("v(sn)", "SN (V)", "plot")),
          "xlim": (16.95e-6, 17.4e-6),
          "title": "RSTB low 17.0-17.25 us; the kick at release"},)
