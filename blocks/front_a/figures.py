"""front_a's own formulas: the figures its benches' outputs combine into (block.yaml, spec).

- noise_comp_nv: the chopped noise computed from the circuit (bench resp): the reset's share
  (noise_reset_nv: the responses to a unit kT/C level held over one frame, times the node's
  kT/C variance from its own capacitance c_node_ff) and the amplifier's (noise_amp_nv: the
  held .noise through the demodulator's pattern), in power, referred to the sensor's v_oc by
  the chopped gain of the same runs; noise_comp_zf the same as capacitance resolution at
  Vm = 1 V, (2 C0 + Cp)/(4 Vm) = 15 fF/V. It holds the system row noise_1mhz.
- noise_chop_nv: the requirements' chopped transient FFT, a random record (bench chop) at the
  demodulator's output DP-DN, referred to v_oc by the chopped gain the same run measures; its
  second method: noise_record_dev, the record against its own kT/C levels through bench resp's
  responses plus the computed amplifier share.
- trn_err_db: the transient-noise check, the larger of |10 log(FFT density / .noise density)|
  over the two bands (0.5-1.5 MHz, bench trn; 5-15 kHz, bench trnlf).
- offset_uv: the residual offset, |mean| + 3 sigma of the output's DC over the Monte Carlo's
  runs, over the chopped gain the same bench reads first (bench mc); offset_pre_uv the
  amplifier's own output offset (AP-AN over the same frame) over the same gain: the offset a
  readout without the choppers would show; suppression their ratio.
"""
import math

from pavo.sensor import Sensor

DERIVED = {"resp": ("noise_comp_nv", "noise_comp_zf", "noise_reset_nv", "noise_amp_nv", "c_node_ff", "ktc_node_uv",
                    "c_node_dev", "amp_share_hand_nv", "amp_share_dev"),
           "trnlf": ("trn_err_db",),
           "mc": ("offset_uv", "offset_pre_uv", "offset_suppression", "chop_gain_dev"),
           "chop": ("noise_chop_nv", "noise_chop_zf", "noise_paths_dev", "noise_rec_pred_nv", "noise_record_dev",
                    "noise_rec_ratio")}
# cross-checks (block.yaml cross): the held noise at 1 MHz referred through the sensor and
# k_oc (bench noise: P1 and D1 held) against the same referred through the lumped source
# (bench chop's .noise in the frame's state at t = 0, P2 and D2, its input Vnt: the circuit
# is symmetric, the two states alike); the chopped gain read by the chopped-noise bench against the
# Monte Carlo's test run (another deck, one mismatch draw)
# the node's capacitance from its step in the response runs against an ac current (bench resp);
# the amplifier's chopped share against a hand model from the held .noise at 1 MHz (bench noise);
# the random record's density against what its own kT/C levels give through the computed
# responses plus the computed amplifier share (bench chop against bench resp, same corner and view)
CROSS = {"fa_noise_paths": ("noise_paths_dev", "noise_path_tol"),
         "fa_chop_gain": ("chop_gain_dev", "fa_gain_tol"),
         "fa_c_node": ("c_node_dev", "c_node_tol"),
         "fa_amp_share": ("amp_share_dev", "amp_share_tol"),
         "fa_noise_record": ("noise_record_dev", "noise_record_tol")}
ZF_PER_NV = 0.015       # (2 C0 + Cp)/(4 Vm) in zF per nV (pavo.sensor.zf_per_nv at Vm = 1 V)
KT = 1.380649e-23 * 300.15      # the benches run at ngspice's 27 C
CS = 2 * Sensor().c0 + Sensor().cp   # the sensor's side of each sense node (60 fF)


def computed_noise(f):
    """The chopped noise computed from the circuit (bench resp, block.yaml edges.resp): the
    reset's share from the responses to a unit series level held over one frame, whose
    density per unit variance is psd_reset_unit, times the level's variance s^2 = kT Ctot/Cs^2
    (a series level D moves the floating node by D Cs/Ctot, so s gives the node its kT/C;
    Ctot = Cs/node_step, the node's own step in the same runs); the amplifier's share from
    the held .noise through the demodulator's pattern (psd_amp_chop). Both densities are at
    DP-DN, referred to v_oc by the chopped gain of the same runs (gain_resp); they add in
    power (independent sources)."""
    out = {}
    if not {"psd_reset_unit", "psd_amp_chop", "node_step", "gain_resp"} <= f.keys():
        return out
    if not (f["node_step"] > 0 and f["gain_resp"] and f["psd_reset_unit"] >= 0 and f["psd_amp_chop"] >= 0):
        return {"noise_comp_nv": math.nan}
    c_node = CS / f["node_step"]
    var = KT * c_node / CS ** 2
    g = abs(f["gain_resp"])
    out["c_node_ff"] = c_node * 1e15
    out["ktc_node_uv"] = math.sqrt(KT / c_node) * 1e6
    out["noise_reset_nv"] = math.sqrt(f["psd_reset_unit"] * var) / g * 1e9
    out["noise_amp_nv"] = math.sqrt(f["psd_amp_chop"]) / g * 1e9
    out["noise_comp_nv"] = math.hypot(out["noise_reset_nv"], out["noise_amp_nv"])
    out["noise_comp_zf"] = out["noise_comp_nv"] * ZF_PER_NV
    if f.get("c_node_ac_ff"):
        out["c_node_dev"] = abs(out["c_node_ff"] - f["c_node_ac_ff"]) / f["c_node_ac_ff"]
    if f.get("noise_static_nv") and f.get("gain_oc_1m"):
        # a hand model of the amplifier's share: a +-1 pattern that rests a share r = 1/16 of
        # the frame keeps a white density's level times (1 - r)/(1 - r)^2 = 16/15 in power; the
        # held density at 1 MHz (bench noise, referred to v_oc through the held gain) is the
        # level the chopper brings down, here referred by the chopped gain instead
        hand = f["noise_static_nv"] * f["gain_oc_1m"] / g * math.sqrt(16 / 15)
        out["amp_share_hand_nv"] = hand
        out["amp_share_dev"] = abs(out["noise_amp_nv"] - hand) / hand
    return out


def record_check(f):
    """The random record (bench chop) against the computed figure: its density at DP-DN
    against what its own kT/C levels give through bench resp's responses (psd_chop_pred) plus
    the computed amplifier share; both at DP-DN, so no gain enters. The relative difference
    in power is what the amplifier's random part and its cross term with the reset's leave
    (spec checks noise_record_tol); noise_rec_ratio is the record over the computed figure,
    whose spread follows the record's length (the design notes)."""
    out = {}
    if {"psd_chop_vd", "psd_chop_pred", "psd_amp_chop", "gain_chop"} <= f.keys() and f["gain_chop"]:
        want = f["psd_chop_pred"] + f["psd_amp_chop"]
        out["noise_rec_pred_nv"] = math.sqrt(want) / abs(f["gain_chop"]) * 1e9
        out["noise_record_dev"] = abs(f["psd_chop_vd"] - want) / want if want > 0 else math.nan
    if out.get("noise_rec_pred_nv") is not None and f.get("noise_comp_nv") and "psd_chop" in f:
        out["noise_rec_ratio"] = math.sqrt(max(f["psd_chop"], 0.0)) / f["noise_comp_nv"]
    return out


def _db(a, b):
    return abs(10 * math.log10(a / b)) if a and b and a > 0 and b > 0 else math.nan


def derive(f):
    out = computed_noise(f)
    out.update(record_check({**f, **out}))
    if {"psd_trn_1m", "psd_noise_1m", "psd_trn_10k", "psd_noise_10k"} <= f.keys():
        out["trn_err_1m_db"] = _db(f["psd_trn_1m"], f["psd_noise_1m"])
        out["trn_err_10k_db"] = _db(f["psd_trn_10k"], f["psd_noise_10k"])
        out["trn_err_db"] = max(out["trn_err_1m_db"], out["trn_err_10k_db"])
    if {"psd_chop", "gain_chop"} <= f.keys():
        out["noise_chop_nv"] = math.sqrt(f["psd_chop"]) if f["psd_chop"] >= 0 else math.nan
        out["noise_chop_zf"] = out["noise_chop_nv"] * ZF_PER_NV
    if {"off_out_mean_uv", "off_out_sigma_uv", "gain_mc"} <= f.keys():
        out["offset_uv"] = (abs(f["off_out_mean_uv"]) + 3 * f["off_out_sigma_uv"]) / abs(f["gain_mc"])
    if {"off_amp_mean_uv", "off_amp_sigma_uv", "gain_mc"} <= f.keys():
        out["offset_pre_uv"] = (abs(f["off_amp_mean_uv"]) + 3 * f["off_amp_sigma_uv"]) / abs(f["gain_mc"])
    if "offset_uv" in out and "offset_pre_uv" in out and out["offset_uv"] > 0:
        out["offset_suppression"] = out["offset_pre_uv"] / out["offset_uv"]
    if {"noise_static_nv", "ch_e1m_nv"} <= f.keys() and f["noise_static_nv"]:
        out["noise_paths_dev"] = abs(f["ch_e1m_nv"] - f["noise_static_nv"]) / f["noise_static_nv"]
    if {"gain_chop", "gain_mc"} <= f.keys() and f["gain_chop"]:
        out["chop_gain_dev"] = abs(f["gain_mc"] - f["gain_chop"]) / abs(f["gain_chop"])
    return out


INFO = (("amp_share_hand_nv", "nV/rtHz", "the amplifier's share by hand: the held density at 1 MHz, white, through a +-1 pattern resting 1/16 of the frame"),
        ("c_node_ac_ff", "fF", "the sense node's capacitance from a differential ac current at 1 MHz (held, the frame's state at t = 0)"),
        ("ktc_node_uv", "uV", "the reset's kT/C on each sense node, sqrt(kT/Ctot), Ctot from the node's step"),
        ("noise_rec_pred_nv", "nV/rtHz", "the record's own kT/C levels through the computed responses, with the computed amplifier share"),
        ("noise_rec_ratio", "x", "the random record's figure over the computed one (8 frames spread 0.45-2.1x at 99 % of seeds, 64 frames 0.67-1.33x)"),
        ("gain_resp", "V/V", "the chopped gain of the response runs (bench resp)"),
        ("idd_clk_ua", "uA", "the clock stand-in's charge into the switches' gates over a frame, as a supply current"),
        ("gain_out_db", "dB", "held gain from v_oc to the output after the low-pass at 10 kHz"),
        ("noise_static_10k_nv", "nV/rtHz", ".noise at 10 kHz, held (the servo's high-pass lifts it)"),
        ("e1m_nv", "nV/rtHz", "the transient's sources' white density: .noise at 1 MHz referred through the lumped source"),
        ("ch_e1m_nv", "nV/rtHz", "the same in the chopped bench's held state at t = 0 (P2, D2)"),
        ("trn_err_1m_db", "dB", "transient sources against .noise, 0.5-1.5 MHz"),
        ("trn_err_10k_db", "dB", "transient sources against .noise, 5-15 kHz"),
        ("off_out_mean_uv", "uV", "Monte Carlo: mean of the output's DC (before referral)"),
        ("off_out_sigma_uv", "uV", "Monte Carlo: sigma of the output's DC"),
        ("off_amp_mean_uv", "uV", "Monte Carlo: mean of the amplifier's output DC (AP-AN)"),
        ("off_amp_sigma_uv", "uV", "Monte Carlo: sigma of the amplifier's output DC"))

PLOTS = ({"bench": "kick", "name": "kick", "raw": "kick.raw", "x": "time", "xlabel": "time (s)",
          "ys": (("n_rstb", "RSTB / VDD", "plot"), ("spn", "(SP+SN)/2 (V)", "plot"), ("spd", "SP-SN (V)", "plot"),
                 ("vout", "OUTP-OUTN (V)", "plot")),
          "xlim": (0.4e-6, 3.0e-6),
          "title": "reset 627-877 ns, release kick"},)
