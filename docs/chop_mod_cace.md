## full


# CACE Summary for chop_mod

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron (largest)        | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |      10 kOhm | 3.408 kOhm |   Pass ✅    |
| Ron to VH            | ngspice              | ron_vh               |               ​ |          ​ |          any | 2.594 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron to VL            | ngspice              | ron_vl               |               ​ |          ​ |          any | 1.090 kOhm |            ​ |          ​ |   Pass ✅    |
| Static Idd           | ngspice              | idd_static           |               ​ |          ​ |          any |   0.000 nA |            ​ |          ​ |   Pass ✅    |
| q diff abs(mean)+3 sigma | ngspice              | q_mis                |               ​ |          ​ |          any |   0.035 fC |            ​ |          ​ |   Pass ✅    |
| q diff mean          | ngspice              | q_mean               |               ​ |          ​ |          any |   0.034 fC |            ​ |          ​ |   Pass ✅    |
| q diff sigma         | ngspice              | q_sigma              |               ​ |          ​ |          any |   0.000 fC |            ​ |          ​ |   Pass ✅    |
| q common mode        | ngspice              | q_cm                 |               ​ |          ​ |          any |   0.002 fC |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |

