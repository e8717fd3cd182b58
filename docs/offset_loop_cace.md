## full


# CACE Summary for offset_loop

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Idd                  | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |        10 uA |   2.149 uA |   Pass ✅    |
| CM error             | ngspice              | cm_err               |               ​ |          ​ |            ​ |          ​ |        50 mV |   6.901 mV |   Pass ✅    |
| Vout,cm              | ngspice              | vout_cm              |               ​ |          ​ |          any |    2.295 V |            ​ |          ​ |   Pass ✅    |
| V(NB)                | ngspice              | vnb                  |               ​ |          ​ |          any |    0.849 V |            ​ |          ​ |   Pass ✅    |
| gm                   | ngspice              | gm                   |        0.2 uA/V | 0.275 uA/V |            ​ |          ​ |     0.6 uA/V | 0.469 uA/V |   Pass ✅    |
| Input linear range   | ngspice              | lin                  |          0.45 V |    1.239 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Linear range (positive) | ngspice              | lin_pos              |               ​ |          ​ |          any |    1.687 V |            ​ |          ​ |   Pass ✅    |
| Linear range (negative) | ngspice              | lin_neg              |               ​ |          ​ |          any |   -1.685 V |            ​ |          ​ |   Pass ✅    |
| gm (ac, 1 kHz)       | ngspice              | gm_ac                |               ​ |          ​ |          any | 0.349 uA/V |            ​ |          ​ |   Pass ✅    |
| Filter corner        | ngspice              | f_int                |          15 kHz | 20.118 kHz |            ​ |          ​ |       76 kHz | 41.767 kHz |   Pass ✅    |
| DC gain              | ngspice              | a0                   |           34 dB |  44.364 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Integrating capacitance | ngspice              | c_int                |               ​ |          ​ |          any |   1.984 pF |            ​ |          ​ |   Pass ✅    |
| Output range         | ngspice              | out_range            |           0.6 V |    0.746 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Output range (positive) | ngspice              | out_pos              |               ​ |          ​ |          any |    0.857 V |            ​ |          ​ |   Pass ✅    |
| Output range (negative) | ngspice              | out_neg              |               ​ |          ​ |          any |   -0.857 V |            ​ |          ​ |   Pass ✅    |
| Peak static gain     | ngspice              | slope_max            |               ​ |          ​ |          any | 181.981882 |            ​ |          ​ |   Pass ✅    |
| Input offset abs(mean)+3 sigma | ngspice              | offset_3s            |               ​ |          ​ |            ​ |          ​ |        40 mV |  23.187 mV |   Pass ✅    |
| Input offset mean    | ngspice              | offset_mean          |               ​ |          ​ |          any |   0.897 mV |            ​ |          ​ |   Pass ✅    |
| Input offset sigma   | ngspice              | offset_sigma         |               ​ |          ​ |          any |   5.942 mV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| DRC errors           | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| LVS errors           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

