## full


# CACE Summary for rst_diode

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Leakage (largest)    | ngspice              | leak                 |               ​ |          ​ |            ​ |          ​ |       100 fA |   1.936 fA |   Pass ✅    |
| Leakage, node above VR | ngspice              | leak_pos             |               ​ |          ​ |          any |   0.080 fA |            ​ |          ​ |   Pass ✅    |
| Leakage, node below VR | ngspice              | leak_neg             |               ​ |          ​ |          any |   0.070 fA |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |

