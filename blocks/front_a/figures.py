"""front_a's own formulas: the figures its benches' outputs combine into (block.yaml, spec).

- trn_err_db: the transient-noise check, the larger of |10 log(FFT density / .noise density)|
  over the two bands (0.5-1.5 MHz, bench trn; 5-15 kHz, bench trnlf).
- noise_chop_nv: the chopped transient's output density after the demodulator and the
  low-pass, referred to the sensor's v_oc by the chopped gain the same run measures
  (bench chop; the FFT in block.yaml edges.chop gives (nV)^2/Hz); noise_chop_zf the same as
  capacitance resolution at Vm = 1 V, (2 C0 + Cp)/(4 Vm) = 15 fF/V.
- offset_uv: the residual offset, |mean| + 3 sigma of the output's DC over the Monte Carlo's
  runs, over the chopped gain the same bench reads first (bench mc); offset_pre_uv the
  amplifier's own output offset (AP-AN over the same frame) over the same gain: the offset a
  readout without the choppers would show; suppression their ratio.
"""
import math

DERIVED = {"trnlf": ("trn_err_db",),
           "mc": ("offset_uv", "offset_pre_uv", "offset_suppression", "chop_gain_dev"),
           "chop": ("noise_chop_nv", "noise_chop_zf", "noise_paths_dev")}
# cross-checks (block.yaml cross): the held noise at 1 MHz referred through the sensor and
# k_oc (bench noise: P1 and D1 held) against the same referred through the lumped source
# (bench chop's .noise in the frame's state at t = 0, P2 and D2, its input Vnt: the circuit
# is symmetric, the two states alike); the chopped gain read by the chopped-noise bench against the
# Monte Carlo's test run (another deck, one mismatch draw)
CROSS = {"fa_noise_paths": ("noise_paths_dev", "noise_path_tol"),
         "fa_chop_gain": ("chop_gain_dev", "fa_gain_tol")}
ZF_PER_NV = 0.015       # (2 C0 + Cp)/(4 Vm) in zF per nV (pavo.sensor.zf_per_nv at Vm = 1 V)


def _db(a, b):
    return abs(10 * math.log10(a / b)) if a and b and a > 0 and b > 0 else math.nan


def derive(f):
    out = {}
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


INFO = (("idd_clk_ua", "uA", "the clock stand-in's charge into the switches' gates over a frame, as a supply current"),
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
