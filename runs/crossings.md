| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 62 | 65.148 | dBOhm | ss_bcs_hot | 65.148 | 65.745 | met on the schematic |
| bandwidth | at least 1 | 1.1687 | GHz | ss_bcs_hot | 1.1687 | 1.6756 | met on the schematic |
| noise | at most 7 | 6.369 | pA/rtHz | ss_bcs_hot | 5.0824 | 6.369 | met on the schematic |
| eye | at least 0.75 | 0.96564 |  | ff_hot_low | 0.96564 | 0.99554 | met on the schematic |
| stability | at least 45 | 57.31 | deg | ff_wcs_cold | 57.31 | 64.207 | met on the schematic |
| mirror_loop | at most 0.7 | 0.30241 |  | ff_wcs_cold | 0.22947 | 0.30241 | met on the schematic |
| psrr | at most 50 | 28.509 | uA/V | ss_bcs_hot | 20.554 | 28.509 | met on the schematic |
