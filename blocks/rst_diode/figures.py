"""rst_diode's own figures: the slower node's settling and the larger kick from the reset
transient's edges (block.yaml edges), and the noise the reset leaves on a sense node as the
figure the front end's noise bench can use: an equivalent shunt resistance at the node,
whose 4 k T / R equals the reset network's noise current there, at the chopping frequency.
Read by pavo.blocks."""
import math

K_B = 1.380649e-23
T_BENCH = 300.15        # the noise benches' 27 C: the 1 Gohm stand-in's 4 k T / R is taken there
C_NODE = 140e-15        # each sense node: 2 C0 + Cp + the DDA's 80 fF (bench/node.cir)
F_CHOP = 1e6            # where the signal sits (the chopper) and every noise row is read
T_HOLD = 16e-6          # clkgen resets every 16 chopper periods: the sample is held that long
BAND = 1e3              # the signal band around the chopper: the seed paper's test tone is 400 Hz

DERIVED = {"tran": ("settle_ns", "kick_fc", "droop_dev"),
           "rnoise": ("noise_req_gohm", "req_shot_gohm", "req_ktc_gohm", "ktc_dev")}

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"rst_droop": ("droop_dev", "rst_droop_tol"),
         "rst_ktc": ("ktc_dev", "rst_ktc_tol")}


def held_psd(v_rms, f=F_CHOP, band=BAND, t_hold=T_HOLD, n=2001):
    """Density (V^2/Hz) of a sampled value v_rms, new every t_hold and held in between (a
    zero-order hold: v^2 T sinc^2(f T)), averaged over f +- band. The reset is synchronous
    with the chopper (16 periods a frame), so at 1 MHz itself the sinc has a zero; over the
    signal band around it the density is (pi band T)^2 / 3 / (16 pi)^2 of its DC value."""
    total = 0.0
    for k in range(n):
        x = (f - band + 2 * band * k / (n - 1)) * t_hold
        total += (math.sin(math.pi * x) / (math.pi * x)) ** 2
    return v_rms ** 2 * t_hold * total / n


def derive(r):
    out = {}
    for name, keys, fn in (("settle_ns", ("settle_sp_ns", "settle_sn_ns"), max),
                           ("kick_fc", ("kick_sp_fc", "kick_sn_fc"), lambda v: max(abs(x) for x in v))):
        vals = [r[k] for k in keys if k in r]
        if vals:
            out[name] = fn(vals)
    if "droop_pct" in r and "droop_hand_pct" in r:
        # the transient's float against the leakage times the time over the capacitance
        out["droop_dev"] = abs(r["droop_pct"] - r["droop_hand_pct"]) / r["droop_hand_pct"]
    if "vn_ktc_uv" in r and "vn_ktc_hand_uv" in r:
        out["ktc_dev"] = abs(r["vn_ktc_uv"] - r["vn_ktc_hand_uv"]) / r["vn_ktc_hand_uv"]
    if all(k in r for k in ("vn_ktc_uv", "vn_shot_nv", "vn_shot_hot_nv")):
        w_c = 2 * math.pi * F_CHOP * C_NODE
        # noise currents at the node (A^2/Hz): the off switch's own (the worse of 27 and 85 C),
        # and the held kT/C sample's density in the signal band, both through the node's C
        i2_shot = (max(r["vn_shot_nv"], r["vn_shot_hot_nv"]) * 1e-9 * w_c) ** 2
        i2_ktc = held_psd(r["vn_ktc_uv"] * 1e-6) * w_c ** 2
        four_kt = 4 * K_B * T_BENCH
        out["req_shot_gohm"] = four_kt / i2_shot / 1e9
        out["req_ktc_gohm"] = four_kt / i2_ktc / 1e9
        out["noise_req_gohm"] = four_kt / (i2_shot + i2_ktc) / 1e9
    return out


INFO = (("leak_hot_pos_fa", "fA", "leakage at 85 C, node 50 mV above VR"),
        ("leak_hot_neg_fa", "fA", "leakage at 85 C, node 50 mV below VR"),
        ("droop_uv", "uV", "droop over 16 us at 85 C from 50 mV off VR"),
        ("droop_hand_pct", "%", "the same from the leakage by hand (I T / C over 14.3 mV)"),
        ("vn_ktc_uv", "uV", "kT/C the release samples (node noise, switch on, integrated)"),
        ("req_ktc_gohm", "Gohm", "equivalent shunt of the held kT/C sample, 1 MHz +- 1 kHz"),
        ("req_shot_gohm", "Gohm", "equivalent shunt of the off switch's own noise at 1 MHz"),
        ("vn_shot_nv", "nV/rtHz", "the off switch's noise on the node at 1 MHz, 27 C"))

PLOTS = ({"bench": "tran", "name": "reset", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("v(sp)", "SP (V)", "plot"), ("v(sn)", "SN (V)", "plot")),
          "xlim": (16.95e-6, 17.4e-6),
          "title": "RSTB low 17.0-17.25 us; the kick at release"},)
