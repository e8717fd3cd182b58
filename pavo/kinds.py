"""The shared kinds of measurement and what each one gives beside its deck's printed
figures: the cross-checks it carries and the figures a datasheet prints as information.
A block's own benches bring their own (blocks/<block>/figures.py: CROSS, INFO, PLOTS,
derive); nothing here names a block or one of its figures.

This module imports nothing of PAVO's: the block loader, the bench generator and the
gate all read it."""

# the benches pavo.benches writes itself; any other bench is a block's own
# (blocks/<block>/bench/<bench>.ctl), `tran` among them, read by the edge kind (pavo.edges)
SHARED_BENCHES = ("op", "ac", "noise", "mc", "cmloop")

# Cross-checks a shared bench carries: {id: (figure, spec.yaml `checks` tolerance key)}.
# noise: the total against the root sum of per-device densities, and the sensor-referred
# figure by two paths (onoise/|H| and ngspice's inoise); cmloop: the loop gain from Tian's
# T against two DC operating points, and the sensitivity peak against a CM injection.
CROSS = {"noise_sum": ("noise_sum_dev", "noise_sum_tol"),
         "noise_path": ("noise_path_dev", "noise_path_tol"),
         "cm_t0": ("cm_t0_dev", "cm_t0_tol"),
         "cm_peak": ("cm_peak_dev", "cm_peak_tol")}

# figures the flow derives from a shared bench's output (validate: a row may hold them)
MC_FIGURES = ("offset_mv", "offset_mean_mv", "offset_sigma_mv", "mc_runs")
NOISE_FIGURES = ("noise_sum_dev", "noise_path_dev", "noise_top")
CMLOOP_FIGURES = ("cm_t0_dev", "cm_peak_dev")

# figures of the shared benches printed beside the rows, never held: (figure, unit, what)
INFO = (("noise_zf", "zF/rtHz", "capacitance resolution: the sensor-referred noise x (2C0+Cp)/(4 Vm), Vm = 1 V"),
        ("noise_node_nv", "nV/rtHz", "output noise / gain from the sense nodes: lowered by Miller feedback, "
                                     "not the reference"),
        ("gain_oc_db", "dB", "gain from the sensor's open-circuit voltage v_oc (input divider included)"),
        ("offset_mean_mv", "mV", "offset mean of the Monte Carlo"),
        ("offset_sigma_mv", "mV", "offset sigma of the Monte Carlo"),
        ("vout_cm", "V", "output common mode at the operating point"),
        ("vout", "V", "output level at the operating point"),
        ("cm_fu_mhz", "MHz", "CM loop crossover frequency"),
        ("cm_t0_db", "dB", "CM loop gain at 0.1 Hz"),
        ("cm_pm_v_deg", "deg", "CM phase margin from the voltage injection alone (Tian's form corrects its loading)"),
        ("cm_peak_tian", "", "CM sensitivity peak max|1/(1+T)| from the loop gain"),
        ("cm_peak_inj", "", "the same from a CM current injection, loop closed"),
        ("cm_t0_dc", "", "CM loop gain from two DC operating points (the cm_t0 cross-check)"))

# plot panels of the shared benches where their runs leave waveforms (pavo.report): the
# same form as a block's PLOTS
PLOTS = ({"bench": "cmloop", "raw": "cmloop.raw", "x": "frequency", "xlabel": "frequency (Hz)",
          "ys": (("tdb", "CM loop gain (dB)", "semilogx"), ("tph", "phase (deg)", "semilogx")),
          "title": "CM loop gain T (double injection)",
          "hlines": ((0, 0.0, None), (1, -135.0, "-135 deg (45 deg margin)"))},)
