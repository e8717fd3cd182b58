## full


# CACE Summary for chop_demod

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron (largest)        | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |       5 kOhm | 3.607 kOhm |   Pass ✅    |
| Ron at 1.8 V         | ngspice              | ron_lo               |               ​ |          ​ |          any | 1.587 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron at 2.3 V         | ngspice              | ron_mid              |               ​ |          ​ |          any | 2.594 kOhm |            ​ |          ​ |   Pass ✅    |
| Ron at 2.8 V         | ngspice              | ron_hi               |               ​ |          ​ |          any | 2.228 kOhm |            ​ |          ​ |   Pass ✅    |
| Offset abs(mean)+3 sigma | ngspice              | offset               |               ​ |          ​ |            ​ |          ​ |        20 uV |   0.381 uV |   Pass ✅    |
| Output offset abs(mean)+3 sigma | ngspice              | offset_out           |               ​ |          ​ |          any |   4.890 uV |            ​ |          ​ |   Pass ✅    |
| Output offset mean   | ngspice              | offset_out_mean      |               ​ |          ​ |          any |  -0.382 uV |            ​ |          ​ |   Pass ✅    |
| Output offset sigma  | ngspice              | offset_out_sigma     |               ​ |          ​ |          any |   1.502 uV |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |

