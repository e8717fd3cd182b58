## full


# CACE Summary for dda

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Idd                  | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |       240 uA | 215.560 uA |   Pass ✅    |
| CM error             | ngspice              | cm_err               |               ​ |          ​ |            ​ |          ​ |        50 mV |  12.282 mV |   Pass ✅    |
| Vout,cm              | ngspice              | vout_cm              |               ​ |          ​ |          any |    2.282 V |            ​ |          ​ |   Pass ✅    |
| V(VCM)               | ngspice              | vcm_ref              |               ​ |          ​ |          any |    2.287 V |            ​ |          ​ |   Pass ✅    |
| Gain @1 MHz          | ngspice              | gain_1m              |         29.5 dB |  29.720 dB |          any |  31.067 dB |      32.5 dB |  32.283 dB |   Pass ✅    |
| -3 dB bandwidth      | ngspice              | bw                   |           6 MHz |  9.389 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| AUX1 gain k1         | ngspice              | k1                   |          -28 dB | -27.406 dB |            ​ |          ​ |       -24 dB | -26.245 dB |   Pass ✅    |
| AUX2 gain k2         | ngspice              | k2                   |          -31 dB | -27.050 dB |            ​ |          ​ |       -20 dB | -26.137 dB |   Pass ✅    |
| Gain @10 kHz         | ngspice              | gain_lf              |               ​ |          ​ |          any |  31.106 dB |            ​ |          ​ |   Pass ✅    |
| AUX1 reach           | ngspice              | aux1_range           |          0.55 V |    0.684 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| AUX1 reach (+1 V)    | ngspice              | aux1_pos             |               ​ |          ​ |          any |    0.785 V |            ​ |          ​ |   Pass ✅    |
| AUX1 reach (-1 V)    | ngspice              | aux1_neg             |               ​ |          ​ |          any |   -0.785 V |            ​ |          ​ |   Pass ✅    |
| Input noise density  | ngspice              | vn_in                |               ​ |          ​ |            ​ |          ​ |    45 nV/√Hz | 29.370 nV/√Hz |   Pass ✅    |
| Sense-node noise density | ngspice              | vn_node              |               ​ |          ​ |          any | 10.896 nV/√Hz |            ​ |          ​ |   Pass ✅    |
| Capacitance resolution | ngspice              | cn_in                |               ​ |          ​ |          any | 0.420 zF/√Hz |            ​ |          ​ |   Pass ✅    |
| Output offset abs(mean)+3 sigma | ngspice              | offset_3s            |               ​ |          ​ |            ​ |          ​ |       600 mV | 363.525 mV |   Pass ✅    |
| Output offset mean   | ngspice              | offset_mean          |               ​ |          ​ |          any |  -3.560 mV |            ​ |          ​ |   Pass ✅    |
| Output offset sigma  | ngspice              | offset_sigma         |               ​ |          ​ |          any |  87.897 mV |            ​ |          ​ |   Pass ✅    |
| Input offset abs(mean)+3 sigma | ngspice              | offset_in_3s         |               ​ |          ​ |          any |   7.472 mV |            ​ |          ​ |   Pass ✅    |
| CM error abs(mean)+3 sigma | ngspice              | cm_err_3s            |               ​ |          ​ |          any |  53.281 mV |            ​ |          ​ |   Pass ✅    |
| Swing at 1 % compression | ngspice              | swing                |           0.4 V |    0.437 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Swing (positive)     | ngspice              | swing_pos            |               ​ |          ​ |          any |    0.497 V |            ​ |          ​ |   Pass ✅    |
| Swing (negative)     | ngspice              | swing_neg            |               ​ |          ​ |          any |   -0.497 V |            ​ |          ​ |   Pass ✅    |
| DC gain              | ngspice              | gain_dc              |               ​ |          ​ |          any |   35.91837 |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| DRC errors           | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| LVS errors           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

