"""chop_demod's own figures: the heaviest clock pin (block.yaml edges), the offset referred
to the sensor, and the on-resistance cross-check. Read by pavo.blocks."""

# the gain from the sensor's open-circuit voltage v_oc (the noise reference) to the DDA's
# output, where the demodulator sits: the DDA's 31 dB (its gain row's centre) times the
# input divider (2 C0 + Cp) / (2 C0 + Cp + C_in) = 60 / 138 fF (dda_in at tt): 15.4
G_OC = 10 ** (31 / 20) * 60 / 138

PINS = ("d1", "d1b", "d2", "d2b")

DERIVED = {"tran": ("cg_max_ff", "offset_nom_sensor_uv"),
           "cgac": ("cgac_max_ff", "cg_dev"),
           "mc": ("offset_uv", "offset_mean_sensor_uv", "offset_conv_sensor_uv"),
           "ac": ("ron_dev", "c_eq_hand_ff", "load_dev")}

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"demod_ron": ("ron_dev", "demod_ron_tol"),
         "demod_cg": ("cg_dev", "cg_ac_tol"),
         "demod_load": ("load_dev", "demod_load_tol")}
R_DDA = 67e3            # the DDA model's output resistance (bench/driven.cir)
C_VGA = 200e-15         # the VGA's input on each output (block.yaml cload)


def derive(r):
    out = {}
    cg = [r[f"cg_{p}_ff"] for p in PINS if f"cg_{p}_ff" in r]
    if cg:
        out["cg_max_ff"] = max(cg)
    cgac = [r[f"cgac_{p}_ff"] for p in PINS if f"cgac_{p}_ff" in r]
    if cgac:
        out["cgac_max_ff"] = max(cgac)
    if all(f"cg_{p}_ff" in r and f"cgac_{p}_ff" in r for p in PINS):
        # each pin's charge per volt from its edge (the transient) against its capacitance
        # averaged over the swing (the ac admittance), pin by pin: the worst
        out["cg_dev"] = max(abs(r[f"cg_{p}_ff"] - r[f"cgac_{p}_ff"]) / r[f"cgac_{p}_ff"] for p in PINS)
    if "offset_out_uv" in r:
        # what the demodulator's switches leave at its output, referred to the sensor
        out["offset_uv"] = r["offset_out_uv"] / G_OC
        out["offset_mean_sensor_uv"] = r["offset_out_mean_uv"] / G_OC
    if "offset_conv_uv" in r:
        # how far the figure moved when the simulator's tolerance was tightened tenfold
        out["offset_conv_sensor_uv"] = r["offset_conv_uv"] / G_OC
    if "offset_nom_uv" in r:
        out["offset_nom_sensor_uv"] = r["offset_nom_uv"] / G_OC
    if all(k in r for k in ("c_in_ff", "ron_mid_kohm", "c_eq_ff")):
        # the pole on the DDA's 67 kohm, first order: its input's capacitance (junctions,
        # wiring and the VGA's 200 fF) plus the VGA's 200 fF seen through the gate's Ron
        hand = r["c_in_ff"] - C_VGA * 1e15 + r["ron_mid_kohm"] * 1e3 * C_VGA / R_DDA * 1e15
        out["c_eq_hand_ff"] = hand
        out["load_dev"] = abs(r["c_eq_ff"] - hand) / hand
    if "ron_ac_kohm" in r and "ron_mid_kohm" in r:
        # the conducting gate's resistance from the ac bench's 10 MHz current (the outputs at
        # 2.28 V) against the op bench's 1 uA step at 2.3 V (the worst of the four gates)
        out["ron_dev"] = abs(r["ron_ac_kohm"] - r["ron_mid_kohm"]) / r["ron_mid_kohm"]
    return out


INFO = (("cgac_max_ff", "fF", "heaviest clock pin from its ac admittance averaged over the swing (second method)"),
        ("ron_lo_kohm", "kOhm", "on-resistance, inputs at 1.8 V"),
        ("ron_mid_kohm", "kOhm", "on-resistance, inputs at 2.3 V"),
        ("ron_hi_kohm", "kOhm", "on-resistance, inputs at 2.8 V"),
        ("ron_ac_kohm", "kOhm", "on-resistance from the ac bench at 10 MHz"),
        ("bw_mhz", "MHz", "bandwidth of the DDA model (67 kOhm) through the demodulator into the VGA's 200 fF"),
        ("offset_out_uv", "uV", "output offset |mean|+3 sigma at the demodulator's output"),
        ("offset_out_sigma_uv", "uV", "output offset sigma at the demodulator's output"),
        ("offset_mean_sensor_uv", "uV", "offset mean referred to the sensor"),
        ("offset_nom_sensor_uv", "uV", "offset without mismatch referred to the sensor"))

PLOTS = ({"bench": "ac", "raw": "ac.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("hdb", "gain (dB)", "semilogx"),),
          "title": "DDA model, demodulator, VGA input"},
         {"bench": "tran", "name": "edges", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("vo", "OUTP - OUTN (V)", "plot"),),
          "xlim": (0.49e-6, 0.56e-6),
          "title": "output at the phase change"})
