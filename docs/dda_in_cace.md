
# CACE Summary for dda_in

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Idd                  | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |       120 uA |  24.268 uA |   Pass ✅    |
| Vout,cm              | ngspice              | vout_cm              |               ​ |          ​ |          any |    2.443 V |            ​ |          ​ |   Pass ✅    |
| Gain @1 MHz          | ngspice              | gain_1m              |          8.9 dB |   9.641 dB |      10.4 dB |  10.369 dB |      11.9 dB |  11.086 dB |   Pass ✅    |
| -3 dB bandwidth      | ngspice              | bw                   |          10 MHz | 16.171 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Input noise density  | ngspice              | vn_in                |               ​ |          ​ |            ​ |          ​ |    45 nV/√Hz | 16.267 nV/√Hz |   Pass ✅    |
| Offset abs(mean)+3 sigma | ngspice              | offset_3s            |               ​ |          ​ |            ​ |          ​ |        15 mV |  10.415 mV |   Pass ✅    |
| Offset mean          | ngspice              | offset_mean          |               ​ |          ​ |          any |  -0.211 mV |            ​ |          ​ |   Pass ✅    |
| Offset sigma         | ngspice              | offset_sigma         |               ​ |          ​ |          any |   3.075 mV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| DRC errors           | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| LVS errors           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

