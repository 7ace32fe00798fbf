<!-- written by benches/toggle_rate.py study; do not edit -->
# Toggle rate against the kit's divider

Made by `python3 benches/toggle_rate.py study --jobs 2`, every cell in the same run, on the netlists that `signoff extract` writes
unless the command names another.
Grid 1.0 to 10.0 GHz in 0.1 GHz steps; the rate is the lowest over 45%, 50%, 55% clock duty, with every lower point passing.

| cell | wiring | typ GHz | typ / kit | slow GHz | slow / kit |
|---|---|---|---|---|---|
| lo_tspc_div2_1 | divider | 6.3 | 2.25 | 4.0 | 2.35 |
| lo_tspc_dfsbp_1 | Q_N to D | 4.5 | 1.61 | 2.8 | 1.65 |
| lo_mtspc_dfsbp_1 | Q_N to D | 3.3 | 1.18 | 2.1 | 1.24 |
| sg13g2_dfrbp_1 | Q_N to D | 2.8 | 1.00 | 1.7 | 1.00 |

Each duty on its own, and the swing of `c` at the rate (GHz, V):

| cell | corner | 45% | 50% | 55% | c low | c high |
|---|---|---|---|---|---|---|
| lo_tspc_div2_1 | typ | 6.4 | 6.4 | 6.3 | 0.04 | 1.11 |
| lo_tspc_div2_1 | slow | 4.0 | 4.1 | 4.2 | 0.03 | 0.96 |
| lo_tspc_dfsbp_1 | typ | 4.7 | 4.5 | 4.5 | 0.04 | 1.09 |
| lo_tspc_dfsbp_1 | slow | 2.9 | 2.9 | 2.8 | 0.01 | 1.00 |
| lo_mtspc_dfsbp_1 | typ | 3.3 | 3.4 | 3.3 | 0.09 | 1.28 |
| lo_mtspc_dfsbp_1 | slow | 2.1 | 2.1 | 2.1 | 0.11 | 1.15 |
| sg13g2_dfrbp_1 | typ | 2.9 | 2.9 | 2.8 | - | - |
| sg13g2_dfrbp_1 | slow | 1.8 | 1.7 | 1.7 | - | - |
