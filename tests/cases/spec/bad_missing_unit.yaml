# planted fault for tests/test_spec.py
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
    description: noise-optimised first stage of the topology A DDA (nmos pair, pmos
      diode loads at 2x L, rppd-referenced tail mirror)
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
      reason: gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's
        noise; +-1.5 dB is the brief's gain tolerance
    - id: noise
      kind: binding
      quantity: input-referred noise density at 1 MHz with the sensor on the inputs
      max: 45
      bench: noise
      figure: noise_nv
      brief: 60 nV/rtHz for the whole chain
      reason: 45^2/60^2 = 56 % of the brief's noise power goes to the first stage;
        the rest is left for stage 2, switches and VGA
    - id: bandwidth
      kind: binding
      quantity: -3 dB bandwidth into 200 fF per output
      unit: MHz
      min: 10
      bench: ac
      figure: bw_mhz
      brief: '>= 3 MHz unchopped for the chain'
      reason: 'the stage sits inside a 1 MHz chopper loop: its pole must sit well
        above the 3rd chopping harmonic and the chain''s 3 MHz'
    - id: idd
      kind: binding
      quantity: supply current
      unit: uA
      max: 120
      bench: op
      figure: idd_ua
      brief: <= 400 uA for the chain
      reason: its share of the brief's 400 uA; the second stage and output get the
        most current (seed paper)
    - id: offset
      kind: binding
      quantity: input offset |mean|+3 sigma, mismatch MC
      unit: mV
      max: 15
      bench: mc
      figure: offset_mv
      brief: <= 200 uV residual after chopping
      reason: before chopping; the chopper and DC loop remove it, but 15 mV x gain
        must not clip stage 2
    - id: area
      kind: report
      quantity: layout area (bounding box)
      unit: um2
      bench: layout
      figure: area_um2
      brief: <= 0.08 mm2 for front end + VGA + filter cap
      reason: 'reported, no limit yet: the area budget is set once topology B is drawn'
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
    short: 10
    full: 40
  mc_seed: 11
