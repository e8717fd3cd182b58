# PAVO specification: the one place where limits live.
#
# Every row carries the brief's own figure (`brief`) beside the limit PAVO
# holds, and a one-line engineering reason. A limit may be revised once, by a
# factor of 2 at most (6 dB, 10 degrees), with `revised: {from: <old>, reason: ...}`;
# the check prints the brief's figure next to it either way.
#
# Row fields: id, kind (binding|stretch), quantity, unit, min and/or max,
# brief, reason, and for block rows bench + figure (the measurement that holds it).

# One noise reference for every topology, so that rivals are compared alike:
# input-referred noise = output noise density / |dVout/dv_oc|, where
# v_oc = 4 dC Vm / (2 C0 + Cp) is the sensor's open-circuit differential
# voltage (the brief's Vsense with no amplifier load, both halves): a noise
# source in series with the unloaded sensor. The amplifier's input capacitance
# then costs noise as it costs signal, and a switched-capacitor front end,
# which has no sense node, is measured the same way. Benches also print the
# capacitance resolution (zF/rtHz at the bench's Vm) and the old sense-node
# figure (output noise / gain from the gate node) as information only: Miller
# feedback lowers the latter, so it never holds a limit.
noise_reference: sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp)

supply:
  vdd_nominal: 3.3
  vdd_tolerance: 0.10          # brief: 3.3 V +-10 %

# The brief's system table. No block measures these yet: they stand in the
# unmet list as "not measured" until the system benches exist.
system:
  - {id: gain_40db, kind: binding, quantity: gain at 40 dB setting, unit: dB, min: 38.5, max: 41.5,
     brief: "40 +-1.5 dB", reason: "the brief's binding row"}
  - {id: noise_1mhz, kind: binding, quantity: input-referred noise at 1 MHz chopping with 20 fF sensor, unit: nV/rtHz, max: 60,
     brief: "<= 60 nV/rtHz", reason: "the brief's binding row"}
  - {id: offset_mc40, kind: binding, quantity: residual offset |mean|+3 sigma over 40 fixed-seed MC runs, unit: uV, max: 200,
     brief: "<= 200 uV", reason: "the brief's binding row"}
  - {id: bw_unchopped, kind: binding, quantity: unchopped -3 dB bandwidth, unit: MHz, min: 3,
     brief: ">= 3 MHz", reason: "the brief's binding row"}
  - {id: idd_total, kind: binding, quantity: supply current, unit: uA, max: 400,
     brief: "<= 400 uA", reason: "the brief's binding row"}
  - {id: area_total, kind: binding, quantity: area of front end + VGA + filter capacitor, unit: mm2, max: 0.08,
     brief: "<= 0.08 mm2", reason: "the brief's binding row"}
  - {id: sensor_offset_atten, kind: stretch, quantity: sensor-offset attenuation, unit: dB, min: 26,
     brief: "> 26 dB", reason: "the brief's stretch row"}
  - {id: psrr, kind: stretch, quantity: PSRR, unit: dB,
     brief: "measured and printed", reason: "the brief's stretch row, no figure given"}
  - {id: cmrr, kind: stretch, quantity: CMRR, unit: dB,
     brief: "measured and printed", reason: "the brief's stretch row, no figure given"}

blocks:
  dda_in:
    description: noise-optimised first stage of the topology A DDA (nmos pair, pmos diode loads at 2x L, rppd-referenced tail mirror)
    rows:
      - {id: gain, kind: binding, quantity: differential gain at 1 MHz, unit: dB, min: 8.9, max: 11.9,
         bench: ac, figure: gain_db, brief: "stage budget of the 40 +-1.5 dB chain",
         reason: "gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's noise; +-1.5 dB is the brief's gain tolerance"}
      - {id: noise, kind: binding, quantity: "input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node bias", unit: nV/rtHz, max: 40,
         bench: noise, figure: noise_nv, brief: "60 nV/rtHz for the whole chain",
         reason: "on the sensor's v_oc, the reference of the brief's system row, the first stage gets 40^2/60^2 = 44 % of the chain's noise power; the rest is left for stage 2 and its aux ports, the reset network beyond the 1 Gohm stand-in, chopper residue and the VGA",
         revised: {from: 45, reason: "the row moved from the loaded sense node (lowered by Miller feedback, blind to the input divider) to the sensor's v_oc; 45 nV/rtHz at the node was 56 % of the chain's power, 40 on v_oc leaves stage 2 room for its aux ports (issue 5)"}}
      - {id: bandwidth, kind: binding, quantity: -3 dB bandwidth into 200 fF per output, unit: MHz, min: 10,
         bench: ac, figure: bw_mhz, brief: ">= 3 MHz unchopped for the chain",
         reason: "the stage sits inside a 1 MHz chopper loop: its pole must sit well above the 3rd chopping harmonic and the chain's 3 MHz"}
      - {id: idd, kind: binding, quantity: supply current, unit: uA, max: 120,
         bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "its share of the brief's 400 uA; the second stage and output get the most current (seed paper)"}
      - {id: offset, kind: binding, quantity: "input offset |mean|+3 sigma, mismatch MC", unit: mV, max: 15,
         bench: mc, figure: offset_mv, brief: "<= 200 uV residual after chopping",
         reason: "before chopping; the chopper and DC loop remove it, but 15 mV x gain must not clip stage 2"}
      - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
         bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
         reason: "reported, no limit yet: the area budget is set once topology B is drawn"}

  dda:
    description: "topology A's two-stage differential difference amplifier: dda_in, then a main pair and two auxiliary pairs summed into pmos cascode loads, gain set by rppd resistors, CMFB to a replica of stage 1's load (one bias generator, dda_in's NB)"
    rows:
      - {id: gain, kind: binding, quantity: "differential gain INP/INN to OUTP/OUTN at 1 MHz", unit: dB, min: 29.5, max: 32.5,
         bench: ac, figure: gain_db, brief: "40 +-1.5 dB for the chain at the 40 dB setting",
         reason: "the DDA takes 31 dB of the chain's 40 (stage 1 x3.4 as the seed paper, stage 2 x10.5, inside the lecture's 10-20), the VGA ~9 dB as a capacitor ratio; the chain's +-1.5 dB is the DDA's, since the VGA's gain does not move over corners"}
      - {id: k1, kind: binding, quantity: "AUX1 (DC-offset loop) port gain relative to the DDA's input port INP/INN, 1 MHz", unit: dB, min: -28, max: -24,
         bench: ac, figure: k1_db, brief: "a DC-offset loop with a low-gm gm-C filter (no figure)",
         reason: "out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]; k1 >= 0.04: the offset servo's output range (0.6 V, offset_loop out_range) through k1 must reach past the DDA's offset (the reach itself is the aux1_range row); k1 <= 0.063: the aux pair's noise referred to the input and the servo's high-pass corner grow with k1"}
      - {id: k2, kind: binding, quantity: "AUX2 (AC sensor-offset injection) port gain relative to the DDA's input port INP/INN, 1 MHz", unit: dB, min: -31, max: -20,
         bench: ac, figure: k2_db, brief: "sensor-offset attenuation > 26 dB (stretch)",
         reason: "k2 >= 0.028: a 1 V injection cancels 1 fF of sensor mismatch (67 mV of v_oc, 29 mV at the sense nodes) through the switched attenuator; k2 <= 0.1 keeps the injection path's noise below a third of the input's"}
      - {id: aux1_range, kind: binding, quantity: "AUX1 reach: output shift with AUX1 driven to +-1 V differential (smaller polarity)", unit: V, min: 0.55,
         bench: ac, figure: aux1_range_v, brief: "a DC-offset loop with a low-gm gm-C filter (no figure)",
         reason: "the offset servo cancels no more output offset than the AUX1 pair's tail current times the load: 0.55 V is the DDA's worst open-loop offset (410 mV, |mean|+3 sigma over 45 corners) plus a third. Added in issue 7: with the half-unit tail of issue 6 the reach was 0.23-0.30 V and amp_a's Monte Carlo found the servo saturated in a 3-sigma sample"}
      - {id: bandwidth, kind: binding, quantity: "-3 dB bandwidth into 300 fF per output (demodulator + VGA input)", unit: MHz, min: 6,
         bench: ac, figure: bw_mhz, brief: ">= 3 MHz unchopped for the chain",
         reason: "with the VGA's pole also at >= 6 MHz the chain keeps >= 3.9 MHz (two poles), and the 1 MHz square wave's third harmonic passes at -1 dB"}
      - {id: noise, kind: binding, quantity: "input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node bias", unit: nV/rtHz, max: 45,
         bench: noise, figure: noise_nv, brief: "<= 60 nV/rtHz for the whole chain",
         reason: "stage 1 holds 40 (dda_in), stage 2 and its aux ports add 20.6 in power (45^2 - 40^2); the DDA takes 56 % of the chain's noise power, leaving 44 % to the reset network beyond the 1 Gohm stand-in, chopper residue, the demodulator and the VGA"}
      - {id: swing, kind: binding, quantity: "differential output amplitude at 1 % gain compression (smaller of the two polarities)", unit: V, min: 0.4,
         bench: swing, figure: swing_v, brief: "the largest signal at the 40 dB setting plus the residual offset",
         reason: "the chain's full scale is 1 V differential peak at its output at the 40 dB setting: 1 V over the VGA's ~9 dB is 0.35 V at the DDA output, plus 0.05 V of offset left by the DC loop (its own transconductor's offset appears at the output)"}
      - {id: cm_err, kind: binding, quantity: "|output common mode - VCM| at the operating point", unit: mV, max: 50,
         bench: op, figure: cm_err_mv, brief: "common-mode feedback (no figure)",
         reason: "VCM sits at stage 1's output level, so the main pair runs at Vgd ~ 0 and the pmos cascodes keep 1 V; 50 mV is an eighth of the 0.2 V each output swings"}
      - {id: cm_pm, kind: binding, quantity: "common-mode loop phase margin (Middlebrook/Tian double injection at the CMFB input)", unit: deg, min: 45,
         bench: cmloop, figure: cm_pm_deg, brief: "a stable CMFB (no figure)",
         reason: "45 degrees: the CM step settles with under 25 % overshoot and the CM sensitivity peaks below 2.5 dB, so chopper edges do not ring the output level"}
      - {id: offset_out, kind: binding, quantity: "output offset |mean|+3 sigma before the DC loop, mismatch MC on every pair and mirror", unit: mV, max: 600,
         bench: mc, figure: offset_out_mv, brief: "<= 200 uV residual after chopping and the DC loop",
         reason: "the DC servo cancels it through AUX1, whose reach is the aux1_range row (>= 0.55 V); 600 mV was written against the servo's output range, which the AUX1 pair's saturation undercut (issue 7): the reach row now holds the margin"}
      - {id: idd, kind: binding, quantity: supply current, unit: uA, max: 240,
         bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "60 % of the chain's 400 uA, most of it in the two stages (seed paper: a large part to the output stage for bandwidth); 160 uA are left for the offset loop, the VGA, the clocks and the switches' drivers"}
      - {id: psrr_1k, kind: stretch, quantity: "PSRR at 1 kHz (smallest over the MC runs)", unit: dB,
         bench: mc, figure: psrr_1k_db, brief: "PSRR, measured and printed", reason: "the brief's stretch row, no figure given: baseband, where chopping does not help"}
      - {id: psrr_1m, kind: stretch, quantity: "PSRR at 1 MHz (smallest over the MC runs)", unit: dB,
         bench: mc, figure: psrr_1m_db, brief: "PSRR, measured and printed", reason: "the brief's stretch row: at the chopping frequency supply ripple is demodulated into the band"}
      - {id: cmrr_1k, kind: stretch, quantity: "CMRR at 1 kHz (smallest over the MC runs)", unit: dB,
         bench: mc, figure: cmrr_1k_db, brief: "CMRR, measured and printed", reason: "the brief's stretch row, no figure given"}
      - {id: cmrr_1m, kind: stretch, quantity: "CMRR at 1 MHz (smallest over the MC runs)", unit: dB,
         bench: mc, figure: cmrr_1m_db, brief: "CMRR, measured and printed", reason: "the brief's stretch row, no figure given"}
      - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
         bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
         reason: "reported: the offset loop's capacitor will dominate the brief's area row"}

  offset_loop:
    description: "topology A's DC-offset servo: an nmos pair degenerated by rhigh strings (gm ~ 1/(n Rs)) integrating onto a floating cap_cmim, outputs to the DDA's AUX1 port at the DDA's VCM (two-pair CMFB, CM-only compensation caps); every current mirrors dda_in's NB"
    rows:
      - {id: gm, kind: binding, quantity: "integrator transconductance: current into the integrating capacitor per differential input volt, outputs held, DC slope at 0", unit: uA/V, min: 0.2, max: 0.6,
         bench: gm, figure: gm_ua_v, brief: "a low-gm gm-C filter (lecture: a few uA/V with 20 pF)",
         reason: "the sweep (docs/offset_loop.md) puts the least silicon (cap_cmim + rhigh) near 0.35 uA/V with 1.9 pF, a tenth of the lecture's 20 pF; gm ~ 1/(n Rs) spreads with the rhigh corner (+-25 %) and the body factor n: 0.2-0.6 holds that spread and catches a degeneration string cut to a quarter (gm x 3)"}
      - {id: f_int, kind: binding, quantity: "filter corner gm/(2 pi C): the integrator's unity-gain frequency, outputs free", unit: kHz, min: 15, max: 76,
         bench: ac, figure: f_int_khz, brief: "lecture: a gm-C low-pass with its corner about 50 kHz",
         reason: "amp_a's high-pass corner is f_int times the DDA's AUX1-to-output gain A k1 (4.4 +-1.5 dB: 1.40-1.97); 15-76 kHz keeps it inside amp_a's 20-150 kHz window"}
      - {id: a0, kind: binding, quantity: "integrator DC gain (OUTP-OUTN)/(INP-INN) at 0.1 Hz, outputs free", unit: dB, min: 34,
         bench: ac, figure: a0_db, brief: "a DC-offset loop (no figure)",
         reason: "the loop's DC gain is a0 A k1: with a0 >= 50 and A k1 >= 1.4 the DDA's worst open-loop offset (410 mV) leaves under 6 mV at its output, an eighth of amp_a's 50 mV"}
      - {id: lin, kind: binding, quantity: "input linear range: differential input where the output current falls 10 % below gm vid (smaller polarity)", unit: V, min: 0.45,
         bench: gm, figure: lin_v, brief: "the largest signal at the 40 dB setting",
         reason: "the servo sees the DDA's full-scale chopped square wave (0.4 V, the dda swing row) on top of the residual offset: clipped, the two half-periods' currents cancel and the loop loses its DC gain"}
      - {id: out_range, kind: binding, quantity: "differential output range: output where the integrator's static slope falls to half its peak (smaller polarity)", unit: V, min: 0.6,
         bench: range, figure: out_range_v, brief: "a DC-offset loop (no figure)",
         reason: "cancelling the DDA's worst 410 mV output offset through A k1 >= 1.4 takes 0.3 V at AUX1; twice that for the loop's own offset, drift and the reset steps"}
      - {id: cm_err, kind: binding, quantity: "|output common mode - VCM| at the operating point", unit: mV, max: 50,
         bench: op, figure: cm_err_mv, brief: "level shifters keep the auxiliary input in range (lecture)",
         reason: "the outputs bias the DDA's AUX1 pair, whose tail and the dda's k1 rows assume VCM; 50 mV is a sixth of the AUX1 pair's 0.3 V differential range"}
      - {id: cm_pm, kind: binding, quantity: "common-mode loop phase margin (double injection at the CMFB-driven loads' gates)", unit: deg, min: 45,
         bench: cmloop, figure: cm_pm_deg, brief: "a stable CMFB (no figure)",
         reason: "45 degrees: a CM step settles with under 25 % overshoot; without the CM-only caps CC1/CC2 the margin was near 20 degrees (sensitivity peak 3.2)"}
      - {id: offset, kind: binding, quantity: "input offset |mean|+3 sigma, mismatch MC on every device, outputs held", unit: mV, max: 40,
         bench: mc, figure: offset_mv, brief: "<= 200 uV residual after chopping",
         reason: "with the loop closed the DDA's output settles at minus this offset (amp_a's closed-loop row is 50 mV): 40 mV leaves 10 mV for the DDA's residual over the loop gain"}
      - {id: idd, kind: binding, quantity: supply current, unit: uA, max: 10,
         bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "the servo works at DC: a few uA (the lecture's 'low sink current'); 10 uA is 6 % of what the dda leaves for the loop, the VGA, the clocks and the switch drivers"}
      - {id: cap, kind: report, quantity: "integrating capacitance, measured (differential current at 100 kHz)", unit: pF,
         bench: ac, figure: c_int_pf, brief: "front end + VGA + filter capacitor <= 0.08 mm2",
         reason: "reported beside the area: the capacitor is the filter's silicon"}
      - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
         bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
         reason: "reported: the sweep chose the capacitance for the least silicon"}

  amp_a:
    description: "topology A's amplifier: the dda with its DC-offset servo (offset_loop) closed around it through AUX1, one hierarchical cell (XDDA, XOL)"
    rows:
      - {id: gain, kind: binding, quantity: "closed-loop differential gain INP/INN to OUTP/OUTN at the 1 MHz chopping frequency", unit: dB, min: 29.5, max: 32.5,
         bench: ac, figure: gain_db, brief: "40 +-1.5 dB for the chain at the 40 dB setting",
         reason: "the dda's gain row, held with the servo closed: the chopped signal sees the DDA's gain untouched"}
      - {id: gain_dev, kind: binding, quantity: "|closed-loop over open-loop gain| at 1 MHz, 20 log |1/(1+T)| from the servo's loop gain", unit: dB, max: 0.1,
         bench: loop, figure: gain_dev_db, brief: "40 +-1.5 dB (the servo must not move the modulated signal)",
         reason: "the issue's figure: the modulated signal passes the servo untouched; 0.1 dB is 7 % of the chain's 1.5 dB tolerance"}
      - {id: hp, kind: binding, quantity: "closed-loop high-pass corner (-3 dB from the response's maximum)", unit: kHz, min: 20, max: 150,
         bench: ac, figure: hp_khz, brief: "lecture: the offset loop's corner about 50 kHz",
         reason: "max 150 kHz: a first-order corner stays 0.1 dB off at 1 MHz; min 20 kHz: the loop's time constant (8 us) stays under the 16-clock reset period, so each reset's step decays before the next"}
      - {id: bandwidth, kind: binding, quantity: "upper -3 dB corner into 300 fF per output", unit: MHz, min: 6,
         bench: ac, figure: bw_mhz, brief: ">= 3 MHz unchopped for the chain",
         reason: "the dda's bandwidth row, held with the servo closed"}
      - {id: k2, kind: binding, quantity: "AUX2 (AC sensor-offset injection) port gain relative to the input port at 1 MHz, servo closed", unit: dB, min: -31, max: -20,
         bench: ac, figure: k2_db, brief: "sensor-offset attenuation > 26 dB (stretch)",
         reason: "the dda's k2 row: the injection port must still work with the servo closed"}
      - {id: loop_pm, kind: binding, quantity: "servo loop phase margin (differential double injection at the DDA's AUX1 gates)", unit: deg, min: 45,
         bench: loop, figure: loop_pm_deg, brief: "loop stability: phase margin >= 45 deg or no peaking above 1 dB",
         reason: "the issue's figure: 45 degrees keeps the closed-loop peaking under 2.5 dB and the reset steps free of ringing"}
      - {id: offset_out, kind: binding, quantity: "output offset |mean|+3 sigma with the servo closed, 40-run mismatch MC over every device of the DDA and the servo", unit: mV, max: 50,
         bench: mc, figure: offset_out_mv, brief: "<= 200 uV residual after chopping",
         reason: "what the demodulator and VGA can take: the DDA's output swing budget (dda swing row, 0.4 V) holds 0.35 V of signal and 0.05 V of offset; the demodulator turns the offset into a 1 MHz square wave the VGA must pass unclipped"}
      - {id: noise, kind: binding, quantity: "input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node bias, servo closed", unit: nV/rtHz, max: 45,
         bench: noise, figure: noise_nv, brief: "<= 60 nV/rtHz for the whole chain",
         reason: "the dda's noise row: at 1 MHz the servo's noise is integrated down by f_int/1 MHz and must add nothing visible"}
      - {id: cm_err, kind: binding, quantity: "|output common mode - VCM| at the operating point", unit: mV, max: 50,
         bench: op, figure: cm_err_mv, brief: "common-mode feedback (no figure)",
         reason: "the dda's cm_err row, with the servo's outputs on AUX1"}
      - {id: idd, kind: binding, quantity: supply current, unit: uA, max: 250,
         bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "the dda's 240 uA and the servo's 10 uA"}
      - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
         bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
         reason: "reported against the brief's system row: the DDA, the servo and its capacitor"}

# Cross-checks: each figure is rebuilt by an independent path, and the two
# must agree within these tolerances (relative), at every corner and view.
  clkgen:
    description: "Topology A's clock: from one 4 MHz input clock, the 1 MHz chopper's two non-overlapping phases and complements for the modulator and the demodulator, and a reset every 16 chopper clocks with its complement, the modulation held around it (seed paper 000, Fig. 26.2.2)"
    rows:
      - {id: clocks_min, kind: binding, quantity: "chopper clocks (P1 rises) between two resets, the fewest over the transient", unit: clocks, min: 16, max: 16,
         bench: tran, figure: clocks_min, brief: "seed paper: the sensing nodes reset to a DC level every 16 clock cycles",
         reason: "exactly 16 at every reset: rst_diode's droop and the chopped signal's averaging are budgeted over a frame of 16 chopper clocks; one fewer or more is a counter fault"}
      - {id: clocks_max, kind: binding, quantity: "chopper clocks between two resets, the most over the transient", unit: clocks, min: 16, max: 16,
         bench: tran, figure: clocks_max, brief: "seed paper: every 16 clock cycles",
         reason: "the other side of clocks_min: every interval of the transient holds exactly 16"}
      - {id: period, kind: binding, quantity: chopper period (P1 rise to rise), unit: ns, min: 999, max: 1001,
         bench: tran, figure: period_ns, brief: "chopping at 1 MHz (the noise row's frequency)",
         reason: "four input clocks of 250 ns: the counter divides by four exactly, so the chopper sits at the 1 MHz where every noise and gain row is read"}
      - {id: rst_width_min, kind: binding, quantity: "reset pulse width at mid-rail, the narrowest", unit: ns, min: 150,
         bench: tran, figure: rst_w_min_ns, brief: "the sensing nodes reset to a DC level",
         reason: "the reset must settle the sense node (60 fF of sensor and gate through a pMOS diode switch of tens of kOhm at most: tens of ns); 150 ns leaves margin for rst_diode's settling row"}
      - {id: rst_width_max, kind: binding, quantity: "reset pulse width at mid-rail, the widest", unit: ns, max: 350,
         bench: tran, figure: rst_w_max_ns, brief: "the modulation is disabled during the bias reset",
         reason: "the reset and both interlock margins (t_a, t_b >= 50 ns) must fit in the one held half period of 500 ns"}
      - {id: nol_mod_min, kind: binding, quantity: "non-overlap of the modulator's phases P1, P2 at mid-rail, the least", unit: ns, min: 1.5,
         bench: tran, figure: nol_p_min_ns, brief: "square-wave modulation from transmission gates",
         reason: "the two switch pairs of a drive electrode must never conduct together (they would short +Vm to -Vm): with edges of 1 ns at most (rise, fall rows) a gap of 1.5 ns at mid-rail keeps both gates below threshold between them"}
      - {id: nol_mod_max, kind: binding, quantity: "non-overlap P2 fall to P1 rise at mid-rail, the largest (the other way spans the held half period)", unit: ns, max: 20,
         bench: tran, figure: nol_p_max_ns, brief: "square-wave modulation",
         reason: "while both are off the drive electrode floats: 20 ns is 2 % of the half period, and the duty rows hold what it costs"}
      - {id: nol_demod_min, kind: binding, quantity: "non-overlap of the demodulator's phases D1, D2 at mid-rail, the least", unit: ns, min: 1.5,
         bench: tran, figure: nol_d_min_ns, brief: "a passive mixer demodulates",
         reason: "the cross-coupled gates of chop_demod must not short the DDA's two outputs: as nol_mod_min"}
      - {id: nol_demod_max, kind: binding, quantity: "non-overlap D2 fall to D1 rise at mid-rail, the largest", unit: ns, max: 20,
         bench: tran, figure: nol_d_max_ns, brief: "a passive mixer demodulates",
         reason: "while both are off the next stage's input holds: as nol_mod_max"}
      - {id: duty_p1, kind: binding, quantity: "P1 high time over the chopper period, mean", unit: "%", min: 48, max: 50.5,
         bench: tran, figure: duty_p1_pct, brief: "square-wave modulation",
         reason: "50 % less the non-overlap (at most 20 ns, 2 %): a square wave whose two halves the asymmetry rows hold to each other"}
      - {id: duty_p2, kind: binding, quantity: "P2 high time over the chopper period, mean", unit: "%", min: 48, max: 50.5,
         bench: tran, figure: duty_p2_pct, brief: "square-wave modulation", reason: "as duty_p1"}
      - {id: duty_d1, kind: binding, quantity: "D1 high time over the chopper period, mean", unit: "%", min: 48, max: 50.5,
         bench: tran, figure: duty_d1_pct, brief: "a passive mixer demodulates", reason: "as duty_p1"}
      - {id: duty_d2, kind: binding, quantity: "D2 high time over the chopper period, mean", unit: "%", min: 48, max: 50.5,
         bench: tran, figure: duty_d2_pct, brief: "a passive mixer demodulates", reason: "as duty_p1"}
      - {id: duty_asym_demod, kind: binding, quantity: "|D1 - D2| high time over the period", unit: "%", max: 0.5,
         bench: tran, figure: asym_d_pct, brief: "residual offset <= 200 uV (system row offset_mc40)",
         reason: "a demodulator whose phases conduct for different times turns the amplifier's output offset into DC: amp_a's 50 mV (its offset_out row) times the asymmetry, over its ~16x gain from v_oc, must stay within a tenth of the 200 uV residual: 20 uV x 16 / 50 mV = 0.64 %"}
      - {id: frame_leak, kind: binding, quantity: "the demodulator's DC leak over a frame: |sum of D1 high times - sum of D2 high times| / their total, between two resets, the largest", unit: "%", max: 0.5,
         bench: tran, figure: frame_leak_pct, brief: "residual offset <= 200 uV (system row offset_mc40)",
         reason: "over a frame the demodulator passes this share of any DC at its input (amp_a's output offset, the reset's held kT/C and kick): as duty_asym_demod, amp_a's 50 mV times the leak over its ~16x gain from v_oc must stay within a tenth of the 200 uV residual, 0.64 %, held at 0.5 %; a frame of 16 D1 and 15 D2 half periods passes 1/31 = 3.2 %"}
      - {id: duty_asym_mod, kind: binding, quantity: "|P1 - P2| high time over the period", unit: "%", max: 0.5,
         bench: tran, figure: asym_p_pct, brief: "square-wave modulation",
         reason: "a modulator's asymmetry puts a DC part on the drive (the sensor's mismatch times it), which the demodulator moves away from DC; held as the demodulator's, the same generator draws both"}
      - {id: t_a, kind: binding, quantity: "interlock before the reset: modulator gates off (P1 < 10 %, P1B > 90 %) to the reset gates turning on (RST > 10 %, RSTB < 90 %), the least", unit: ns, min: 50,
         bench: tran, figure: t_a_ns, brief: "the modulation is disabled during the bias reset",
         reason: "the last modulation edge's charge must have settled through the DDA (about 10 MHz: 3 time constants are 50 ns) before the reset samples the sense node"}
      - {id: t_b, kind: binding, quantity: "interlock after the reset: reset gates off (RST < 10 %, RSTB > 90 %) to the modulator gates turning on again, the least", unit: ns, min: 50,
         bench: tran, figure: t_b_ns, brief: "the reset is turned off before the modulation is turned on again",
         reason: "the reset's release kicks charge into the sense node; it must be off and settled (as t_a) before the first modulation edge"}
      - {id: rise, kind: binding, quantity: "10-90 % rise time, resolved (4 samples or more inside each edge), of every output into its load of 20 fF (block.yaml cload: the switches' gates, held to 10 fF per pin by chop_mod's and chop_demod's cg rows, and 10 fF of wiring; issue 16 held it into a 100 fF estimate), the slowest", unit: ns, max: 1.0,
         bench: edges, figure: rise_ns, brief: "large CMOS transmission gates as the switches",
         reason: "an edge must finish within the 1.5 ns least non-overlap, and the switches' charge injection is held with edges of about 1 ns (KIT_NOTES)"}
      - {id: fall, kind: binding, quantity: "90-10 % fall time, resolved, of every output into its load, the slowest", unit: ns, max: 1.0,
         bench: edges, figure: fall_ns, brief: "large CMOS transmission gates as the switches", reason: "as rise"}
      - {id: idd, kind: binding, quantity: "supply current, averaged over two chopper periods at 1 MHz", unit: uA, max: 30,
         bench: tran, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "amp_a takes up to 250 of the chain's 400 uA; the clock is allowed a fifth of the rest (150 uA) for the VGA and the switches' own needs"}
      - {id: area, kind: report, quantity: layout bounding box, unit: um2, bench: layout, figure: area_um2,
         brief: "<= 0.08 mm2 for the front end", reason: "reported: the front end's area row holds the sum"}

  chop_mod:
    description: "topology A's passive modulator: four CMOS transmission gates (nmos 1.5u/0.45, pmos 2.5u/0.4) switch the sensor's two drive electrodes VM, VMN between VH and VL (VR +- Vm) on clkgen's phases P1/P1B, P2/P2B (seed paper 000: square-wave modulation, large CMOS transmission gates)"
    rows:
      - {id: ron, kind: binding, quantity: "on-resistance of a conducting gate at VH and VL, 1 uA step, the largest", unit: kOhm, max: 10,
         bench: ron, figure: ron_kohm, brief: "large CMOS transmission gates as the switches",
         reason: "through 10 kOhm an electrode's 250 fF (its own 200 fF and the sensor) settles 0.1 % in 17 ns, inside the settle row's 25 ns; the gates are drawn 5-10x below it so that an electrode's parasitic, an estimate until front_a is drawn, may be several times larger"}
      - {id: settle, kind: binding, quantity: "drive electrode settling into 2 mV (0.1 % of its 2 Vm step) after the incoming phase's mid-rail edge, the slowest of the four", unit: ns, max: 25,
         bench: tran, figure: settle_ns, brief: "square-wave modulation at 1 MHz",
         reason: "5 % of the 500 ns half period: the sense nodes carry the settled square wave for 95 % of each half, and the DDA (about 10 MHz) has settled it before the demodulator's next edge"}
      - {id: q_sense, kind: binding, quantity: "charge an outgoing phase's edge leaves on a sense node while the electrodes float in the gap (140 fF x the node's move), the largest", unit: fC, max: 1.0,
         bench: tran, figure: q_sense_fc, brief: "large CMOS transmission gates; the modulation is interlocked with the reset",
         reason: "mostly common mode: 1 fC is 7 mV on the 140 fF node for the gap (<= 20 ns, clkgen) and the settling, a tenth of the DDA input pair's common-mode room; it returns when the incoming gate re-drives the electrode"}
      - {id: q_mismatch, kind: binding, quantity: "differential charge per edge on the sense nodes from the switches' mismatch: |mean - the mismatch-free value| + 3 sigma over the mismatch Monte Carlo (sensor dC = 1 fF), the worse edge", unit: fC, max: 0.1,
         bench: mc, figure: q_mismatch_fc, brief: "residual offset <= 200 uV; the offset bench uses mismatch Monte Carlo on switches and pairs",
         reason: "with a balanced bridge the electrodes' injection reaches the two sense nodes alike: what is differential scales with the sensor's dC (2 dC x the electrodes' difference) and alternates with the phase, as the signal does; the switches' designed asymmetry (VM's gate to VH, VMN's to VL) is taken out with the mismatch-free value, so the row holds their mismatch; 0.1 fC held for the gap is under 0.2 % of the 8 fC a 1 fF signal moves per edge"}
      - {id: q_resolved, kind: binding, quantity: "move of the q_mismatch Monte Carlo's |mean| + 3 sigma (first 10 samples) when the simulator's reltol is tightened from 1e-6 to 1e-7, the worse edge", unit: fC, max: 0.005,
         bench: mc, figure: qdiff_conv_fc, brief: "the offset bench uses mismatch Monte Carlo on switches and pairs",
         reason: "a figure read from a transient carries the simulator's integration error: 5 % of the q_mismatch limit, so that a tighter tolerance could not move its verdict"}
      - {id: cg, kind: binding, quantity: "charge a clock pin draws per rise, per volt of its swing (its load on clkgen), the heaviest pin", unit: fF, max: 10,
         bench: tran, figure: cg_max_ff, brief: "the phases come from one on-chip clock",
         reason: "clkgen's rows are held into 20 fF per output (its cload): 10 fF of gates leaves 10 fF for the wiring"}
      - {id: idd, kind: binding, quantity: "supply current: what VH delivers to raise the electrodes and VDD's, averaged over one chopper period", unit: uA, max: 5,
         bench: tran, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "4 f Vm C_e = 1 uA for the electrodes' 250 fF; 5 uA leaves room for an electrode parasitic five times the estimate, a few % of what amp_a leaves (150 uA) for the VGA, the clock and the switches"}
      - {id: area, kind: report, quantity: layout bounding box, unit: um2, bench: layout, figure: area_um2,
         brief: "<= 0.08 mm2 for the front end", reason: "reported: the front end's area row holds the sum"}

  rst_diode:
    description: "topology A's reset of the sense nodes: one hv pMOS 0.5u/0.4 per node, each in an n-well of its own with its body at its source, the reset level VR; gate RSTB from clkgen (seed paper 000: low-leakage pMOS diodes as the bias reset switches)"
    rows:
      - {id: leak, kind: binding, quantity: "leakage of an off switch into its sense node held 50 mV above or below VR, 27 C, the largest", unit: fA, max: 100,
         bench: leak, figure: leak_fa, brief: "low-leakage pMOS diodes as the bias reset switches",
         reason: "a tenth of what the droop row allows (1.25 pA: 1 % of the 1 fF signal over 16 us on 140 fF), and 1/500 of the 52 pA whose shot noise equals the 1 Gohm stand-in the DDA's noise rows were budgeted with"}
      - {id: leak_hot, kind: binding, quantity: "the same at the hot end, 85 C (the top of the industrial range), the largest", unit: fA, max: 100,
         bench: leak, figure: leak_hot_fa, brief: "low-leakage pMOS diodes; the shot noise of bias leakage current is one of the noise floor's terms (seed paper)",
         reason: "as leak: the junction's leakage grows about 100x from 27 to 85 C, and the row holds at the hot end the same figure"}
      - {id: droop, kind: binding, quantity: "sense-node droop over 16 chopper periods at 85 C from 50 mV off VR, as a share of the 1 fF signal at the node (14.3 mV)", unit: "%", max: 1,
         bench: tran, figure: droop_pct, brief: "periodic reset of the sensing nodes every 16 clocks",
         reason: "the node's drift between resets is a ramp the chopper sees as a slowly moving offset; 1 % of the smallest signal the brief reads keeps it far below the DC loop's reach"}
      - {id: settle, kind: binding, quantity: "reset settling into 0.1 mV from 50 mV off, after RSTB's mid-rail fall, the slower node", unit: ns, max: 100,
         bench: tran, figure: settle_ns, brief: "the sensing nodes reset to a DC level",
         reason: "clkgen's narrowest reset is 150 ns (its rst_width_min row): 100 ns leaves a third of it"}
      - {id: kickback, kind: binding, quantity: "charge kicked into a sense node at the release (140 fF x the node's move), the larger", unit: fC, max: 2,
         bench: tran, figure: kick_fc, brief: "the kickback from reset is shown in a transient",
         reason: "2 fC is 14 mV of common mode on the DDA's inputs at every reset, a tenth of its input pair's room; its differential part (the two switches' mismatch) is a DC the chopper moves away from the signal"}
      - {id: noise, kind: binding, quantity: "the reset's noise at a sense node as an equivalent shunt resistance: the held kT/C sample's one-sided density over 1 MHz +- 1 kHz, seen through the demodulator's window in clkgen's frame (15 us of each 16 us), with the off switch's own noise at 1 MHz", unit: Gohm, min: 1,
         bench: rnoise, figure: noise_req_gohm, brief: "<= 60 nV/rtHz; shot noise of bias leakage current (seed paper)",
         reason: "the DDA's, dda_in's and amp_a's noise rows stand the reset in as a noisy 1 Gohm at each sense node: the real reset must be no noisier there, so that those rows hold with it in place"}
      - {id: area, kind: report, quantity: layout bounding box, unit: um2, bench: layout, figure: area_um2,
         brief: "<= 0.08 mm2 for the front end", reason: "reported: the front end's area row holds the sum"}

  chop_demod:
    description: "topology A's passive demodulator at the DDA's outputs: cross-coupled CMOS transmission gates (nmos 2u/0.45, pmos 2.5u/0.4) on clkgen's phases D1/D1B, D2/D2B (seed paper 000: a passive mixer demodulates)"
    rows:
      - {id: ron, kind: binding, quantity: "on-resistance of a conducting gate with the inputs at 1.8, 2.3 and 2.8 V, 1 uA step, the largest", unit: kOhm, max: 5,
         bench: ron, figure: ron_kohm, brief: "a passive mixer demodulates",
         reason: "into the VGA's 200 fF, 5 kOhm is a 1 ns time constant, 5 % of the DDA's own (67 kOhm x 300 fF): it costs the DDA what 15 fF would, a sixth of the demodulator's share (the load row)"}
      - {id: load, kind: binding, quantity: "the demodulator's load on the DDA: the capacitance beside the VGA's 200 fF that gives the measured pole on the DDA's 67 kOhm (its junctions, wiring and Ron CL / 67 kOhm)", unit: fF, max: 100,
         bench: ac, figure: c_eq_ff, brief: ">= 3 MHz unchopped for the chain",
         reason: "the dda's and amp_a's bandwidth rows are held into 300 fF per output for the demodulator and the VGA's input: the VGA takes 200 fF, the demodulator the other 100"}
      - {id: offset, kind: binding, quantity: "output offset from the switches' mismatch (|mean| + 3 sigma over the Monte Carlo, the DDA at rest), referred to the sensor's v_oc through the DDA's 15.4", unit: uV, max: 20,
         bench: mc, figure: offset_uv, brief: "residual offset <= 200 uV over 40 fixed-seed Monte Carlo runs",
         reason: "the demodulator's share of the 200 uV residual, a tenth: what it leaves is DC after the DC loop and goes straight to the output"}
      - {id: offset_resolved, kind: binding, quantity: "move of the offset Monte Carlo's |mean| + 3 sigma (first 10 samples) when the simulator's reltol is tightened from 1e-6 to 1e-7, referred to the sensor as the offset row", unit: uV, max: 1.0,
         bench: mc, figure: offset_conv_sensor_uv, brief: "residual offset <= 200 uV over 40 fixed-seed Monte Carlo runs",
         reason: "a few uV read from a transient carry the simulator's integration error (about 1 uV per sample at the default reltol 1e-3): 5 % of the offset row's 20 uV, so that a tighter tolerance could not move its verdict"}
      - {id: cg, kind: binding, quantity: "charge a clock pin draws per rise, per volt of its swing (its load on clkgen), the heaviest pin", unit: fF, max: 10,
         bench: tran, figure: cg_max_ff, brief: "the phases come from one on-chip clock",
         reason: "as chop_mod's cg row: clkgen's 20 fF per output less 10 fF of wiring"}
      - {id: area, kind: report, quantity: layout bounding box, unit: um2, bench: layout, figure: area_um2,
         brief: "<= 0.08 mm2 for the front end", reason: "reported: the front end's area row holds the sum"}

checks:
  noise_sum_tol: 0.01     # per-device RSS of .noise vs ngspice's total (KIT_NOTES: OSDI noise summing)
  noise_path_tol: 0.01    # onoise/|dVout/dVm| vs ngspice's inoise, both times k_oc
  gain_dc_tol: 0.03       # ac gain at 1 MHz vs the slope of the DC transfer at 0 (swing bench), corrected for the pole
  rr_dc_tol: 0.05         # worst CMRR and PSRR (1 kHz ac) vs the same from DC steps of the input CM and VDD, linear
  cm_peak_tol: 0.15       # CM sensitivity peak max|1/(1+T)| from Tian's T vs from a CM current injection without the probe
  cm_t0_tol: 0.05         # CM loop gain at 0.1 Hz from Tian's T vs from two DC operating points with the probe stepped
  fint_tol: 0.05          # integrator unity-gain frequency vs gm/(2 pi C), gm with outputs held and C measured
  hp_fu_tol: 0.05            # a servo's closed-loop high-pass corner (ac) vs its loop gain's unity crossing (double injection)
  t1m_tol: 0.1            # |T| at 1 MHz (double injection) vs the first-order hand model: high-pass corner / 1 MHz
  clk_timing_tol: 0.1     # clkgen: chopper period, reset width and interlock margins vs the counter's hand model (4, 1 and 1/2 input clocks)
  clk_frame_tol: 0.05     # clkgen: chopper clocks per frame vs the reset's period over the chopper's; D pulses per frame alike in every frame; the frame leak vs pulses x mean widths (on the scale of its 0.5 % row)
  clk_phases_tol: 0.02    # clkgen: least non-overlap vs the least gaps read as delays; the period vs one high time of each phase plus the two gaps
  clk_edges_tol: 0.15     # clkgen: each output's 10-90 % edges resolved (20 ps steps) vs the long transient's few-sample ones (4-8 % slow seen)
  mod_q_tol: 0.02         # chop_mod: a sense node's charge (140 fF x its move) vs the charge its sensor caps carry in from the electrodes' moves
  mod_qmis_tol: 0.3       # chop_mod: q_mismatch from the sense nodes vs 2 dC x the electrodes' differential move (charge conservation); the mismatch-free moves come from the tran bench at the default reltol, some uV off: 0.3-20 % seen on a 0.0008 fC figure
  mod_idd_tol: 0.2        # chop_mod: supply current vs 4 f Vm C_e from the bench's parts (the switches' junctions and wiring on top)
  mod_settle_tol: 0.3     # chop_mod: settling vs Ron C_e ln(2 Vm / band) + half the gate's edge
  rst_droop_tol: 0.05     # rst_diode: the transient's droop vs the leakage x 16 us / 140 fF
  rst_ktc_tol: 0.02       # rst_diode: the node's integrated noise with the switch on vs sqrt(kT/C)
  rst_kick_tol: 0.05      # rst_diode: the kick at release as the node's move x 140 fF vs the charge its switch pushes in (the current through a 0 V source)
  rst_settle_tol: 0.3     # rst_diode: reset settling vs Ron C ln(50 mV / 0.1 mV) + half the gate's edge
  rst_held_tol: 0.3       # rst_diode: the held node's one-sided density (transient FFT, 64 random resets, 1 MHz +- 0.5 MHz) vs 2 s^2 T_w^2 sinc^2 / T with the samples' own s; 64 samples set its scatter (about 1/sqrt(64) = 12 %; up to 9 % seen): a one-sided/two-sided slip is 100 %
  demod_ron_tol: 0.15     # chop_demod: on-resistance from the ac bench's current at 10 MHz vs the op bench's 1 uA step
  demod_load_tol: 0.1     # chop_demod: its load from the ac bench's pole vs its input capacitance at 100 kHz less the VGA's 200 fF plus Ron x 200 fF / 67 kOhm
  cg_ac_tol: 0.05         # chop_mod, chop_demod: each clock pin's charge per volt over its whole edge (transient) vs its ac admittance Im(Y)/w averaged over the swing (1.1 % seen)

# Corners. A corner name is <mos>_<vdd>_<cap>; the rppd/rhigh corner follows
# the cap corner (typ/bcs/wcs) because both are the passives' process spread.
corners:
  short: [tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs]
  full:
    mos: [tt, ss, ff, sf, fs]
    vdd: [3.0, 3.3, 3.6]
    cap: [typ, bcs, wcs]
  mc_runs: {short: 40, full: 40}
  mc_seed: 11
