# an evidence kind pavo/ledger.py does not know (`figure` for `row`)
- id: sys_gain_40db
  brief: "Gain at 40 dB setting: 40 ±1.5 dB."
  evidence:
    - row: system.gain_40db
    - figure: system.gain_40db
