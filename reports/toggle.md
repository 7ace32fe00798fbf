<!-- written by benches/toggle_rate.py study; do not edit -->
# Toggle rate against the kit's divider

Made by `python3 benches/toggle_rate.py study --jobs 3`, every cell in the same run, on the netlists that `signoff extract` writes
unless the command names another.
Grid 1.0 to 10.0 GHz in 0.1 GHz steps; the rate is the lowest over 45%, 50%, 55% clock duty, with every lower point passing.

| cell | wiring | typ GHz | typ / kit | slow GHz | slow / kit |
|---|---|---|---|---|---|
| lo_tspc_div2_1 | divider | 5.0 | 1.79 | 3.3 | 1.94 |
| lo_tspc_dfsbp_1 | Q_N to D | 4.0 | 1.43 | 2.5 | 1.47 |
| lo_mtspc_dfsbp_1 | Q_N to D | 3.2 | 1.14 | 2.0 | 1.18 |
| sg13g2_dfrbp_1 | Q_N to D | 2.8 | 1.00 | 1.7 | 1.00 |

Each duty on its own, and the swing of `c` at the rate (GHz, V):

| cell | corner | 45% | 50% | 55% | c low | c high |
|---|---|---|---|---|---|---|
| lo_tspc_div2_1 | typ | 5.0 | 5.2 | 6.1 | 0.07 | 1.10 |
| lo_tspc_div2_1 | slow | 3.3 | 3.4 | 3.5 | 0.03 | 0.98 |
| lo_tspc_dfsbp_1 | typ | 4.1 | 4.0 | 4.0 | -0.01 | 1.14 |
| lo_tspc_dfsbp_1 | slow | 2.5 | 2.5 | 2.5 | -0.01 | 1.01 |
| lo_mtspc_dfsbp_1 | typ | 3.2 | 3.2 | 3.2 | -0.01 | 1.30 |
| lo_mtspc_dfsbp_1 | slow | 2.0 | 2.0 | 2.0 | -0.01 | 1.16 |
| sg13g2_dfrbp_1 | typ | 2.9 | 2.9 | 2.8 | - | - |
| sg13g2_dfrbp_1 | slow | 1.8 | 1.7 | 1.7 | - | - |
