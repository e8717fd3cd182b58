## full


# CACE Summary for amp_a

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Idd                  | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |       250 uA | 217.710 uA |   Pass ✅    |
| CM error             | ngspice              | cm_err               |               ​ |          ​ |            ​ |          ​ |        50 mV |  12.275 mV |   Pass ✅    |
| Vout,cm              | ngspice              | vout_cm              |               ​ |          ​ |          any |    2.282 V |            ​ |          ​ |   Pass ✅    |
| V(VCM)               | ngspice              | vcm_ref              |               ​ |          ​ |          any |    2.287 V |            ​ |          ​ |   Pass ✅    |
| Gain @1 MHz          | ngspice              | gain_1m              |         29.5 dB |  29.732 dB |          any |  31.074 dB |      32.5 dB |  32.286 dB |   Pass ✅    |
| High-pass corner     | ngspice              | hp                   |          20 kHz | 30.717 kHz |            ​ |          ​ |      150 kHz | 70.647 kHz |   Pass ✅    |
| -3 dB bandwidth      | ngspice              | bw                   |           6 MHz |  8.921 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| AUX2 gain k2         | ngspice              | k2                   |          -31 dB | -27.050 dB |            ​ |          ​ |       -20 dB | -26.137 dB |   Pass ✅    |
| Peak gain            | ngspice              | gain_max             |               ​ |          ​ |          any |  31.087 dB |            ​ |          ​ |   Pass ✅    |
| Input noise density  | ngspice              | vn_in                |               ​ |          ​ |            ​ |          ​ |    45 nV/√Hz | 29.397 nV/√Hz |   Pass ✅    |
| Sense-node noise density | ngspice              | vn_node              |               ​ |          ​ |          any | 10.912 nV/√Hz |            ​ |          ​ |   Pass ✅    |
| Capacitance resolution | ngspice              | cn_in                |               ​ |          ​ |          any | 0.420 zF/√Hz |            ​ |          ​ |   Pass ✅    |
| Output offset abs(mean)+3 sigma | ngspice              | offset_3s            |               ​ |          ​ |            ​ |          ​ |        50 mV |  25.134 mV |   Pass ✅    |
| Output offset mean   | ngspice              | offset_mean          |               ​ |          ​ |          any |   0.500 mV |            ​ |          ​ |   Pass ✅    |
| Output offset sigma  | ngspice              | offset_sigma         |               ​ |          ​ |          any |   6.544 mV |            ​ |          ​ |   Pass ✅    |
| Servo output abs(mean)+3 sigma | ngspice              | aux1_3s              |               ​ |          ​ |          any |    0.239 V |            ​ |          ​ |   Pass ✅    |
| CM error abs(mean)+3 sigma | ngspice              | cm_err_3s            |               ​ |          ​ |          any |  46.410 mV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| DRC errors           | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| LVS errors           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

