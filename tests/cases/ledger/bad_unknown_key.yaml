# a misspelt key: `evidnce` for `evidence`
- id: sensor_model
  brief: "A sensor model ..."
  evidnce:
    - file: pavo/sensor.py
