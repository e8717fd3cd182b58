# planted fault for tests/test_spec.py: spec/spec.yaml with a cross-check tolerance given as text (checks.noise_sum_tol: '1 %')
noise_reference: sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp)
supply:
  vdd_nominal: 3.3
  vdd_tolerance: 0.1
system:
- id: gain_40db
  kind: binding
  quantity: gain at 40 dB setting
  unit: dB
  min: 38.5
  max: 41.5
  brief: 40 +-1.5 dB
  reason: the brief's binding row
- id: noise_1mhz
  kind: binding
  quantity: input-referred noise at 1 MHz chopping with 20 fF sensor
  unit: nV/rtHz
  max: 60
  brief: <= 60 nV/rtHz
  reason: the brief's binding row
- id: offset_mc40
  kind: binding
  quantity: residual offset |mean|+3 sigma over 40 fixed-seed MC runs
  unit: uV
  max: 200
  brief: <= 200 uV
  reason: the brief's binding row
- id: bw_unchopped
  kind: binding
  quantity: unchopped -3 dB bandwidth
  unit: MHz
  min: 3
  brief: '>= 3 MHz'
  reason: the brief's binding row
- id: idd_total
  kind: binding
  quantity: supply current
  unit: uA
  max: 400
  brief: <= 400 uA
  reason: the brief's binding row
- id: area_total
  kind: binding
  quantity: area of front end + VGA + filter capacitor
  unit: mm2
  max: 0.08
  brief: <= 0.08 mm2
  reason: the brief's binding row
- id: sensor_offset_atten
  kind: stretch
  quantity: sensor-offset attenuation
  unit: dB
  min: 26
  brief: '> 26 dB'
  reason: the brief's stretch row
- id: psrr
  kind: stretch
  quantity: PSRR
  unit: dB
  brief: measured and printed
  reason: the brief's stretch row, no figure given
- id: cmrr
  kind: stretch
  quantity: CMRR
  unit: dB
  brief: measured and printed
  reason: the brief's stretch row, no figure given
blocks:
  dda_in:
    description: noise-optimised first stage of the topology A DDA (nmos pair, pmos diode loads at 2x L, rppd-referenced tail
      mirror)
    rows:
    - id: gain
      kind: binding
      quantity: differential gain at 1 MHz
      unit: dB
      min: 8.9
      max: 11.9
      bench: ac
      figure: gain_db
      brief: stage budget of the 40 +-1.5 dB chain
      reason: gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's noise; +-1.5 dB is the brief's gain tolerance
    - id: noise
      kind: binding
      quantity: input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node
        bias
      unit: nV/rtHz
      max: 40
      bench: noise
      figure: noise_nv
      brief: 60 nV/rtHz for the whole chain
      reason: on the sensor's v_oc, the reference of the brief's system row, the first stage gets 40^2/60^2 = 44 % of the
        chain's noise power; the rest is left for stage 2 and its aux ports, the reset network beyond the 1 Gohm stand-in,
        chopper residue and the VGA
      revised:
        from: 45
        reason: the row moved from the loaded sense node (lowered by Miller feedback, blind to the input divider) to the sensor's
          v_oc; 45 nV/rtHz at the node was 56 % of the chain's power, 40 on v_oc leaves stage 2 room for its aux ports (issue
          5)
    - id: bandwidth
      kind: binding
      quantity: -3 dB bandwidth into 200 fF per output
      unit: MHz
      min: 10
      bench: ac
      figure: bw_mhz
      brief: '>= 3 MHz unchopped for the chain'
      reason: 'the stage sits inside a 1 MHz chopper loop: its pole must sit well above the 3rd chopping harmonic and the
        chain''s 3 MHz'
    - id: idd
      kind: binding
      quantity: supply current
      unit: uA
      max: 120
      bench: op
      figure: idd_ua
      brief: <= 400 uA for the chain
      reason: its share of the brief's 400 uA; the second stage and output get the most current (seed paper)
    - id: offset
      kind: binding
      quantity: input offset |mean|+3 sigma, mismatch MC
      unit: mV
      max: 15
      bench: mc
      figure: offset_mv
      brief: <= 200 uV residual after chopping
      reason: before chopping; the chopper and DC loop remove it, but 15 mV x gain must not clip stage 2
    - id: area
      kind: report
      quantity: layout area (bounding box)
      unit: um2
      bench: layout
      figure: area_um2
      brief: <= 0.08 mm2 for front end + VGA + filter cap
      reason: 'reported, no limit yet: the area budget is set once topology B is drawn'
  dda:
    description: 'topology A''s two-stage differential difference amplifier: dda_in, then a main pair and two auxiliary pairs
      summed into pmos cascode loads, gain set by rppd resistors, CMFB to a replica of stage 1''s load (one bias generator,
      dda_in''s NB)'
    rows:
    - id: gain
      kind: binding
      quantity: differential gain INP/INN to OUTP/OUTN at 1 MHz
      unit: dB
      min: 29.5
      max: 32.5
      bench: ac
      figure: gain_db
      brief: 40 +-1.5 dB for the chain at the 40 dB setting
      reason: the DDA takes 31 dB of the chain's 40 (stage 1 x3.4 as the seed paper, stage 2 x10.5, inside the lecture's 10-20),
        the VGA ~9 dB as a capacitor ratio; the chain's +-1.5 dB is the DDA's, since the VGA's gain does not move over corners
    - id: k1
      kind: binding
      quantity: AUX1 (DC-offset loop) port gain relative to the DDA's input port INP/INN, 1 MHz
      unit: dB
      min: -28
      max: -24
      bench: ac
      figure: k1_db
      brief: a DC-offset loop with a low-gm gm-C filter (no figure)
      reason: 'out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]; k1 >= 0.04: the offset servo''s output range (0.6 V, offset_loop
        out_range) through k1 must reach past the DDA''s offset (the reach itself is the aux1_range row); k1 <= 0.063: the
        aux pair''s noise referred to the input and the servo''s high-pass corner grow with k1'
    - id: k2
      kind: binding
      quantity: AUX2 (AC sensor-offset injection) port gain relative to the DDA's input port INP/INN, 1 MHz
      unit: dB
      min: -31
      max: -20
      bench: ac
      figure: k2_db
      brief: sensor-offset attenuation > 26 dB (stretch)
      reason: 'k2 >= 0.028: a 1 V injection cancels 1 fF of sensor mismatch (67 mV of v_oc, 29 mV at the sense nodes) through
        the switched attenuator; k2 <= 0.1 keeps the injection path''s noise below a third of the input''s'
    - id: aux1_range
      kind: binding
      quantity: 'AUX1 reach: output shift with AUX1 driven to +-1 V differential (smaller polarity)'
      unit: V
      min: 0.55
      bench: ac
      figure: aux1_range_v
      brief: a DC-offset loop with a low-gm gm-C filter (no figure)
      reason: 'the offset servo cancels no more output offset than the AUX1 pair''s tail current times the load: 0.55 V is
        the DDA''s worst open-loop offset (410 mV, |mean|+3 sigma over 45 corners) plus a third. Added in issue 7: with the
        half-unit tail of issue 6 the reach was 0.23-0.30 V and amp_a''s Monte Carlo found the servo saturated in a 3-sigma
        sample'
    - id: bandwidth
      kind: binding
      quantity: -3 dB bandwidth into 300 fF per output (demodulator + VGA input)
      unit: MHz
      min: 6
      bench: ac
      figure: bw_mhz
      brief: '>= 3 MHz unchopped for the chain'
      reason: with the VGA's pole also at >= 6 MHz the chain keeps >= 3.9 MHz (two poles), and the 1 MHz square wave's third
        harmonic passes at -1 dB
    - id: noise
      kind: binding
      quantity: input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node
        bias
      unit: nV/rtHz
      max: 45
      bench: noise
      figure: noise_nv
      brief: <= 60 nV/rtHz for the whole chain
      reason: stage 1 holds 40 (dda_in), stage 2 and its aux ports add 20.6 in power (45^2 - 40^2); the DDA takes 56 % of
        the chain's noise power, leaving 44 % to the reset network beyond the 1 Gohm stand-in, chopper residue, the demodulator
        and the VGA
    - id: swing
      kind: binding
      quantity: differential output amplitude at 1 % gain compression (smaller of the two polarities)
      unit: V
      min: 0.4
      bench: swing
      figure: swing_v
      brief: the largest signal at the 40 dB setting plus the residual offset
      reason: 'the chain''s full scale is 1 V differential peak at its output at the 40 dB setting: 1 V over the VGA''s ~9
        dB is 0.35 V at the DDA output, plus 0.05 V of offset left by the DC loop (its own transconductor''s offset appears
        at the output)'
    - id: cm_err
      kind: binding
      quantity: '|output common mode - VCM| at the operating point'
      unit: mV
      max: 50
      bench: op
      figure: cm_err_mv
      brief: common-mode feedback (no figure)
      reason: VCM sits at stage 1's output level, so the main pair runs at Vgd ~ 0 and the pmos cascodes keep 1 V; 50 mV is
        an eighth of the 0.2 V each output swings
    - id: cm_pm
      kind: binding
      quantity: common-mode loop phase margin (Middlebrook/Tian double injection at the CMFB input)
      unit: deg
      min: 45
      bench: cmloop
      figure: cm_pm_deg
      brief: a stable CMFB (no figure)
      reason: '45 degrees: the CM step settles with under 25 % overshoot and the CM sensitivity peaks below 2.5 dB, so chopper
        edges do not ring the output level'
    - id: offset_out
      kind: binding
      quantity: output offset |mean|+3 sigma before the DC loop, mismatch MC on every pair and mirror
      unit: mV
      max: 600
      bench: mc
      figure: offset_out_mv
      brief: <= 200 uV residual after chopping and the DC loop
      reason: 'the DC servo cancels it through AUX1, whose reach is the aux1_range row (>= 0.55 V); 600 mV was written against
        the servo''s output range, which the AUX1 pair''s saturation undercut (issue 7): the reach row now holds the margin'
    - id: idd
      kind: binding
      quantity: supply current
      unit: uA
      max: 240
      bench: op
      figure: idd_ua
      brief: <= 400 uA for the chain
      reason: '60 % of the chain''s 400 uA, most of it in the two stages (seed paper: a large part to the output stage for
        bandwidth); 160 uA are left for the offset loop, the VGA, the clocks and the switches'' drivers'
    - id: psrr_1k
      kind: stretch
      quantity: PSRR at 1 kHz (smallest over the MC runs)
      unit: dB
      bench: mc
      figure: psrr_1k_db
      brief: PSRR, measured and printed
      reason: 'the brief''s stretch row, no figure given: baseband, where chopping does not help'
    - id: psrr_1m
      kind: stretch
      quantity: PSRR at 1 MHz (smallest over the MC runs)
      unit: dB
      bench: mc
      figure: psrr_1m_db
      brief: PSRR, measured and printed
      reason: 'the brief''s stretch row: at the chopping frequency supply ripple is demodulated into the band'
    - id: cmrr_1k
      kind: stretch
      quantity: CMRR at 1 kHz (smallest over the MC runs)
      unit: dB
      bench: mc
      figure: cmrr_1k_db
      brief: CMRR, measured and printed
      reason: the brief's stretch row, no figure given
    - id: cmrr_1m
      kind: stretch
      quantity: CMRR at 1 MHz (smallest over the MC runs)
      unit: dB
      bench: mc
      figure: cmrr_1m_db
      brief: CMRR, measured and printed
      reason: the brief's stretch row, no figure given
    - id: area
      kind: report
      quantity: layout area (bounding box)
      unit: um2
      bench: layout
      figure: area_um2
      brief: <= 0.08 mm2 for front end + VGA + filter cap
      reason: 'reported: the offset loop''s capacitor will dominate the brief''s area row'
  offset_loop:
    description: 'topology A''s DC-offset servo: an nmos pair degenerated by rhigh strings (gm ~ 1/(n Rs)) integrating onto
      a floating cap_cmim, outputs to the DDA''s AUX1 port at the DDA''s VCM (two-pair CMFB, CM-only compensation caps); every
      current mirrors dda_in''s NB'
    rows:
    - id: gm
      kind: binding
      quantity: 'integrator transconductance: current into the integrating capacitor per differential input volt, outputs
        held, DC slope at 0'
      unit: uA/V
      min: 0.2
      max: 0.6
      bench: gm
      figure: gm_ua_v
      brief: 'a low-gm gm-C filter (lecture: a few uA/V with 20 pF)'
      reason: 'the sweep (docs/offset_loop.md) puts the least silicon (cap_cmim + rhigh) near 0.35 uA/V with 1.9 pF, a tenth
        of the lecture''s 20 pF; gm ~ 1/(n Rs) spreads with the rhigh corner (+-25 %) and the body factor n: 0.2-0.6 holds
        that spread and catches a degeneration string cut to a quarter (gm x 3)'
    - id: f_int
      kind: binding
      quantity: 'filter corner gm/(2 pi C): the integrator''s unity-gain frequency, outputs free'
      unit: kHz
      min: 15
      max: 76
      bench: ac
      figure: f_int_khz
      brief: 'lecture: a gm-C low-pass with its corner about 50 kHz'
      reason: 'amp_a''s high-pass corner is f_int times the DDA''s AUX1-to-output gain A k1 (4.4 +-1.5 dB: 1.40-1.97); 15-76
        kHz keeps it inside amp_a''s 20-150 kHz window'
    - id: a0
      kind: binding
      quantity: integrator DC gain (OUTP-OUTN)/(INP-INN) at 0.1 Hz, outputs free
      unit: dB
      min: 34
      bench: ac
      figure: a0_db
      brief: a DC-offset loop (no figure)
      reason: 'the loop''s DC gain is a0 A k1: with a0 >= 50 and A k1 >= 1.4 the DDA''s worst open-loop offset (410 mV) leaves
        under 6 mV at its output, an eighth of amp_a''s 50 mV'
    - id: lin
      kind: binding
      quantity: 'input linear range: differential input where the output current falls 10 % below gm vid (smaller polarity)'
      unit: V
      min: 0.45
      bench: gm
      figure: lin_v
      brief: the largest signal at the 40 dB setting
      reason: 'the servo sees the DDA''s full-scale chopped square wave (0.4 V, the dda swing row) on top of the residual
        offset: clipped, the two half-periods'' currents cancel and the loop loses its DC gain'
    - id: out_range
      kind: binding
      quantity: 'differential output range: output where the integrator''s static slope falls to half its peak (smaller polarity)'
      unit: V
      min: 0.6
      bench: range
      figure: out_range_v
      brief: a DC-offset loop (no figure)
      reason: cancelling the DDA's worst 410 mV output offset through A k1 >= 1.4 takes 0.3 V at AUX1; twice that for the
        loop's own offset, drift and the reset steps
    - id: cm_err
      kind: binding
      quantity: '|output common mode - VCM| at the operating point'
      unit: mV
      max: 50
      bench: op
      figure: cm_err_mv
      brief: level shifters keep the auxiliary input in range (lecture)
      reason: the outputs bias the DDA's AUX1 pair, whose tail and the dda's k1 rows assume VCM; 50 mV is a sixth of the AUX1
        pair's 0.3 V differential range
    - id: cm_pm
      kind: binding
      quantity: common-mode loop phase margin (double injection at the CMFB-driven loads' gates)
      unit: deg
      min: 45
      bench: cmloop
      figure: cm_pm_deg
      brief: a stable CMFB (no figure)
      reason: '45 degrees: a CM step settles with under 25 % overshoot; without the CM-only caps CC1/CC2 the margin was near
        20 degrees (sensitivity peak 3.2)'
    - id: offset
      kind: binding
      quantity: input offset |mean|+3 sigma, mismatch MC on every device, outputs held
      unit: mV
      max: 40
      bench: mc
      figure: offset_mv
      brief: <= 200 uV residual after chopping
      reason: 'with the loop closed the DDA''s output settles at minus this offset (amp_a''s closed-loop row is 50 mV): 40
        mV leaves 10 mV for the DDA''s residual over the loop gain'
    - id: idd
      kind: binding
      quantity: supply current
      unit: uA
      max: 10
      bench: op
      figure: idd_ua
      brief: <= 400 uA for the chain
      reason: 'the servo works at DC: a few uA (the lecture''s ''low sink current''); 10 uA is 6 % of what the dda leaves
        for the loop, the VGA, the clocks and the switch drivers'
    - id: cap
      kind: report
      quantity: integrating capacitance, measured (differential current at 100 kHz)
      unit: pF
      bench: ac
      figure: c_int_pf
      brief: front end + VGA + filter capacitor <= 0.08 mm2
      reason: 'reported beside the area: the capacitor is the filter''s silicon'
    - id: area
      kind: report
      quantity: layout area (bounding box)
      unit: um2
      bench: layout
      figure: area_um2
      brief: <= 0.08 mm2 for front end + VGA + filter cap
      reason: 'reported: the sweep chose the capacitance for the least silicon'
  amp_a:
    description: 'topology A''s amplifier: the dda with its DC-offset servo (offset_loop) closed around it through AUX1, one
      hierarchical cell (XDDA, XOL)'
    rows:
    - id: gain
      kind: binding
      quantity: closed-loop differential gain INP/INN to OUTP/OUTN at the 1 MHz chopping frequency
      unit: dB
      min: 29.5
      max: 32.5
      bench: ac
      figure: gain_db
      brief: 40 +-1.5 dB for the chain at the 40 dB setting
      reason: 'the dda''s gain row, held with the servo closed: the chopped signal sees the DDA''s gain untouched'
    - id: gain_dev
      kind: binding
      quantity: '|closed-loop over open-loop gain| at 1 MHz, 20 log |1/(1+T)| from the servo''s loop gain'
      unit: dB
      max: 0.1
      bench: loop
      figure: gain_dev_db
      brief: 40 +-1.5 dB (the servo must not move the modulated signal)
      reason: 'the issue''s figure: the modulated signal passes the servo untouched; 0.1 dB is 7 % of the chain''s 1.5 dB
        tolerance'
    - id: hp
      kind: binding
      quantity: closed-loop high-pass corner (-3 dB from the response's maximum)
      unit: kHz
      min: 20
      max: 150
      bench: ac
      figure: hp_khz
      brief: 'lecture: the offset loop''s corner about 50 kHz'
      reason: 'max 150 kHz: a first-order corner stays 0.1 dB off at 1 MHz; min 20 kHz: the loop''s time constant (8 us) stays
        under the 16-clock reset period, so each reset''s step decays before the next'
    - id: bandwidth
      kind: binding
      quantity: upper -3 dB corner into 300 fF per output
      unit: MHz
      min: 6
      bench: ac
      figure: bw_mhz
      brief: '>= 3 MHz unchopped for the chain'
      reason: the dda's bandwidth row, held with the servo closed
    - id: k2
      kind: binding
      quantity: AUX2 (AC sensor-offset injection) port gain relative to the input port at 1 MHz, servo closed
      unit: dB
      min: -31
      max: -20
      bench: ac
      figure: k2_db
      brief: sensor-offset attenuation > 26 dB (stretch)
      reason: 'the dda''s k2 row: the injection port must still work with the servo closed'
    - id: loop_pm
      kind: binding
      quantity: servo loop phase margin (differential double injection at the DDA's AUX1 gates)
      unit: deg
      min: 45
      bench: loop
      figure: loop_pm_deg
      brief: 'loop stability: phase margin >= 45 deg or no peaking above 1 dB'
      reason: 'the issue''s figure: 45 degrees keeps the closed-loop peaking under 2.5 dB and the reset steps free of ringing'
    - id: offset_out
      kind: binding
      quantity: output offset |mean|+3 sigma with the servo closed, 40-run mismatch MC over every device of the DDA and the
        servo
      unit: mV
      max: 50
      bench: mc
      figure: offset_out_mv
      brief: <= 200 uV residual after chopping
      reason: 'what the demodulator and VGA can take: the DDA''s output swing budget (dda swing row, 0.4 V) holds 0.35 V of
        signal and 0.05 V of offset; the demodulator turns the offset into a 1 MHz square wave the VGA must pass unclipped'
    - id: noise
      kind: binding
      quantity: input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node
        bias, servo closed
      unit: nV/rtHz
      max: 45
      bench: noise
      figure: noise_nv
      brief: <= 60 nV/rtHz for the whole chain
      reason: 'the dda''s noise row: at 1 MHz the servo''s noise is integrated down by f_int/1 MHz and must add nothing visible'
    - id: cm_err
      kind: binding
      quantity: '|output common mode - VCM| at the operating point'
      unit: mV
      max: 50
      bench: op
      figure: cm_err_mv
      brief: common-mode feedback (no figure)
      reason: the dda's cm_err row, with the servo's outputs on AUX1
    - id: idd
      kind: binding
      quantity: supply current
      unit: uA
      max: 250
      bench: op
      figure: idd_ua
      brief: <= 400 uA for the chain
      reason: the dda's 240 uA and the servo's 10 uA
    - id: area
      kind: report
      quantity: layout area (bounding box)
      unit: um2
      bench: layout
      figure: area_um2
      brief: <= 0.08 mm2 for front end + VGA + filter cap
      reason: 'reported against the brief''s system row: the DDA, the servo and its capacitor'
checks:
  noise_sum_tol: 1 %
  noise_path_tol: 0.01
  gain_dc_tol: 0.03
  rr_dc_tol: 0.05
  cm_peak_tol: 0.15
  cm_t0_tol: 0.05
  fint_tol: 0.05
  hp_fu_tol: 0.05
  t1m_tol: 0.1
corners:
  short:
  - tt_3v3_typ
  - ss_3v0_wcs
  - ff_3v6_bcs
  full:
    mos:
    - tt
    - ss
    - ff
    - sf
    - fs
    vdd:
    - 3.0
    - 3.3
    - 3.6
    cap:
    - typ
    - bcs
    - wcs
  mc_runs:
    short: 40
    full: 40
  mc_seed: 11
