## full


# CACE Summary for dda_in

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Idd                  | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |       120 uA |  77.987 uA |   Pass ✅    |
| Vout,cm              | ngspice              | vout_cm              |               ​ |          ​ |          any |    2.296 V |            ​ |          ​ |   Pass ✅    |
| Gain @1 MHz          | ngspice              | gain_1m              |          8.9 dB |  10.151 dB |      10.4 dB |  10.662 dB |      11.9 dB |  11.162 dB |   Pass ✅    |
| -3 dB bandwidth      | ngspice              | bw                   |          10 MHz | 76.574 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gain from v_oc @1 MHz | ngspice              | gain_oc              |               ​ |          ​ |          any |   2.474 dB |            ​ |          ​ |   Pass ✅    |
| Input noise density  | ngspice              | vn_in                |               ​ |          ​ |            ​ |          ​ |    40 nV/√Hz | 26.047 nV/√Hz |   Pass ✅    |
| Sense-node noise density | ngspice              | vn_node              |               ​ |          ​ |          any | 9.788 nV/√Hz |            ​ |          ​ |   Pass ✅    |
| Capacitance resolution | ngspice              | cn_in                |               ​ |          ​ |          any | 0.377 zF/√Hz |            ​ |          ​ |   Pass ✅    |
| Offset abs(mean)+3 sigma | ngspice              | offset_3s            |               ​ |          ​ |            ​ |          ​ |        15 mV |  10.371 mV |   Pass ✅    |
| Offset mean          | ngspice              | offset_mean          |               ​ |          ​ |          any |  -0.310 mV |            ​ |          ​ |   Pass ✅    |
| Offset sigma         | ngspice              | offset_sigma         |               ​ |          ​ |          any |   3.017 mV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| DRC errors           | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| LVS errors           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

