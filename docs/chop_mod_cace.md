## full


# CACE Summary for chop_mod

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron (largest)        | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |      10 kOhm | 2.179 kOhm |   Pass ✅    |
| Ron to VH            | ngspice              | ron_vh               |               ​ |          ​ |          any | 1.663 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron to VL            | ngspice              | ron_vl               |               ​ |          ​ |          any | 0.808 kOhm |            ​ |          ​ |   Pass ✅    |
| Static Idd           | ngspice              | idd_static           |               ​ |          ​ |          any |   0.057 nA |            ​ |          ​ |   Pass ✅    |
| q diff abs(mean)+3 sigma | ngspice              | q_mis                |               ​ |          ​ |            ​ |          ​ |       0.1 fC |   0.052 fC |   Pass ✅    |
| q diff mean          | ngspice              | q_mean               |               ​ |          ​ |          any |   0.047 fC |            ​ |          ​ |   Pass ✅    |
| q diff sigma         | ngspice              | q_sigma              |               ​ |          ​ |          any |   0.000 fC |            ​ |          ​ |   Pass ✅    |
| q common mode        | ngspice              | q_cm                 |               ​ |          ​ |          any |   0.111 fC |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |

