"""chop_mod's own figures, from its transient's edges (block.yaml edges), its on-resistance
bench and its Monte Carlo: the slowest settling, the largest charge on a sense node, the
heaviest clock pin; and three hand models as cross-checks. Read by pavo.blocks."""
from pavo.sensor import Sensor

F_CHOP = 1e6            # the bench's phases (bench/sensor.cir): 1 MHz
VM = 1.0                # VH - VR = VR - VL (bench/*.cir): the sensor model's amplitude
BAND = 2e-3             # the settling band of block.yaml's settle figures (V)
C_NODE = 140e-15        # each sense node: 2 C0 + Cp + the DDA's 80 fF (bench/sensor.cir)
EDGE_NS = 0.5           # the incoming gate conducts about half its 1 ns edge after mid-rail

DERIVED = {"tran": ("settle_ns", "q_sense_fc", "cg_max_ff", "c_e_ff", "q_dev", "idd_dev", "settle_dev"),
           "mc": ("q_mismatch_fc", "q_mismatch_hand_fc", "qmis_dev"),
           "cgac": ("cgac_max_ff", "cg_dev")}
PINS = ("p1", "p1b", "p2", "p2b")

# {cross-check id: (figure, spec.yaml `checks` tolerance key)}
CROSS = {"mod_q": ("q_dev", "mod_q_tol"),
         "mod_idd": ("idd_dev", "mod_idd_tol"),
         "mod_settle": ("settle_dev", "mod_settle_tol"),
         "mod_cg": ("cg_dev", "cg_ac_tol"),
         "mod_qmis": ("qmis_dev", "mod_qmis_tol")}


def _c_electrode(s=Sensor()):
    """What each electrode drives, from the bench's parts: its own load (block.yaml cload,
    200 fF) and the sensor's two caps, each in series with the rest of its sense node."""
    c_rest = C_NODE - s.c0
    series = sum(c * c_rest / (c + c_rest) for c in (s.c0 + s.dc, s.c0 - s.dc))
    return 200e-15 + series


def derive(r):
    out = {}
    settle = [r[k] for k in ("settle_vm_vl_ns", "settle_vm_vh_ns", "settle_vmn_vh_ns", "settle_vmn_vl_ns") if k in r]
    if settle:
        out["settle_ns"] = max(settle)
    q = [r[k] for k in ("q_sp_p1_fc", "q_sp_p2_fc", "q_sn_p1_fc", "q_sn_p2_fc") if k in r]
    if q:
        out["q_sense_fc"] = max(q)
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
    if all(k in r for k in ("qd1_mean_fc", "qd1_sigma_fc", "qd2_mean_fc", "qd2_sigma_fc", "qd_p1_fc", "qd_p2_fc")):
        # the switches' mismatch alone: per edge, the Monte Carlo's mean less the same edge's
        # mismatch-free differential charge (the sensor's dC times the switches' designed
        # asymmetry), plus 3 sigma; the worse edge
        out["q_mismatch_fc"] = max(abs(r["qd1_mean_fc"] - r["qd_p1_fc"]) + 3 * r["qd1_sigma_fc"],
                                   abs(r["qd2_mean_fc"] - r["qd_p2_fc"]) + 3 * r["qd2_sigma_fc"])
    s = Sensor()
    need = ("ed1_mean_mv", "ed1_sigma_mv", "ed2_mean_mv", "ed2_sigma_mv", "dvm_p1_mv", "dvmn_p1_mv",
            "dvm_p2_mv", "dvmn_p2_mv")
    if all(k in r for k in need) and "q_mismatch_fc" in out:
        # the same figure from the electrodes: a sense node's differential charge is 2 dC times
        # the electrodes' differential move (charge conservation on the floating nodes), so
        # the mismatch figure is 2 dC (|mean move - mismatch-free move| + 3 sigma), worse edge
        k_fc = 2 * s.dc * 1e-3 * 1e15          # fC per mV of VM - VMN
        hand = max(abs(r["ed1_mean_mv"] - (r["dvm_p1_mv"] - r["dvmn_p1_mv"])) + 3 * r["ed1_sigma_mv"],
                   abs(r["ed2_mean_mv"] - (r["dvm_p2_mv"] - r["dvmn_p2_mv"])) + 3 * r["ed2_sigma_mv"]) * k_fc
        out["q_mismatch_hand_fc"] = hand
        out["qmis_dev"] = abs(out["q_mismatch_fc"] - hand) / hand
    if all(k in r for k in ("dvm_p1_mv", "dvmn_p1_mv", "q_sp_p1_first_fc")):
        # charge conservation on the floating sense node SP: what its two sensor caps carried
        # in from the electrodes' moves in the gap, against its move times its capacitance
        q_hand = ((s.c0 + s.dc) * r["dvm_p1_mv"] + (s.c0 - s.dc) * r["dvmn_p1_mv"]) * 1e-3 * 1e15
        out["q_dev"] = abs(r["q_sp_p1_first_fc"] - q_hand) / abs(q_hand)
    if "idd_ua" in r:
        # each period raises each electrode once by 2 Vm from VH: 4 f Vm C_e; the measured
        # C_e (switch junctions and wiring beside the bench's parts) the settling model uses
        out["c_e_ff"] = r["idd_ua"] * 1e-6 / (4 * F_CHOP * VM) * 1e15
        out["idd_dev"] = abs(r["idd_ua"] - 4 * F_CHOP * VM * _c_electrode(s) * 1e6) / r["idd_ua"]
    if all(k in r for k in ("ron_vh_kohm", "ron_vl_kohm", "settle_vm_vh_ns", "settle_vm_vl_ns", "idd_ua")):
        # first-order settling into the band from a 2 Vm step through the gate's resistance
        # at the level it settles to: Ron C_e ln(2 Vm / band), plus half the gate's edge
        import math
        c_e = r["idd_ua"] * 1e-6 / (4 * F_CHOP * VM)
        dev = []
        for ron, got in ((r["ron_vh_kohm"], r["settle_vm_vh_ns"]), (r["ron_vl_kohm"], r["settle_vm_vl_ns"])):
            hand = ron * 1e3 * c_e * math.log(2 * VM / BAND) * 1e9 + EDGE_NS
            dev.append(abs(got - hand) / hand)
        out["settle_dev"] = max(dev)
    return out


INFO = (("ron_vh_kohm", "kOhm", "on-resistance of the gates to VH"),
        ("cgac_max_ff", "fF", "heaviest clock pin from its ac admittance averaged over the swing (second method)"),
        ("ron_vl_kohm", "kOhm", "on-resistance of the gates to VL"),
        ("c_e_ff", "fF", "what each electrode drives, from the supply current (4 f Vm C_e)"),
        ("qcm_mean_fc", "fC", "common-mode charge per edge on the sense nodes, Monte Carlo mean"),
        ("qdiff_mean_fc", "fC", "differential charge per edge, Monte Carlo mean (the sensor's dC = 1 fF carries it)"),
        ("qdiff_sigma_fc", "fC", "differential charge per edge, Monte Carlo sigma (the switches' mismatch)"),
        ("dvm_p1_mv", "mV", "VM's move in the gap after P1 falls (its gate to VH injecting)"),
        ("dvmn_p1_mv", "mV", "VMN's move in the gap after P1 falls (its gate to VL injecting)"),
        ("idd_static_na", "nA", "static supply current (junctions)"))

PLOTS = ({"bench": "tran", "name": "edges", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("v(vm)", "VM (V)", "plot"), ("v(vmn)", "VMN (V)", "plot")),
          "xlim": (0.04e-6, 0.08e-6),
          "title": "P1 falls, P2 rises 6 ns later"},
         {"bench": "tran", "raw": "tran.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("v(sp)", "SP (V)", "plot"), ("v(sn)", "SN (V)", "plot")),
          "title": "sense nodes over a period (dC = 1 fF)"})
