## full


# CACE Summary for chop_demod

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron (largest)        | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |       5 kOhm | 2.399 kOhm |   Pass ✅    |
| Ron at 1.8 V         | ngspice              | ron_lo               |               ​ |          ​ |          any | 1.371 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron at 2.3 V         | ngspice              | ron_mid              |               ​ |          ​ |          any | 1.749 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron at 2.8 V         | ngspice              | ron_hi               |               ​ |          ​ |          any | 1.425 kOhm |            ​ |          ​ |   Pass ✅    |
| Offset abs(mean)+3 sigma | ngspice              | offset               |               ​ |          ​ |            ​ |          ​ |        20 uV |   0.700 uV |   Pass ✅    |
| Output offset abs(mean)+3 sigma | ngspice              | offset_out           |               ​ |          ​ |          any |   7.992 uV |            ​ |          ​ |   Pass ✅    |
| Output offset mean   | ngspice              | offset_out_mean      |               ​ |          ​ |          any |  -0.600 uV |            ​ |          ​ |   Pass ✅    |
| Output offset sigma  | ngspice              | offset_out_sigma     |               ​ |          ​ |          any |   2.408 uV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |

