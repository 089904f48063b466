Made by `make notch-trim`, 2026-12-20.

```
notch tt: notch_error_pct=0.31967, notch_khz=456.45, pole_radius=0.99998, k1=0.33697, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch ss_cold: notch_error_pct=0.25936, notch_khz=456.18, pole_radius=0.99967, k1=0.33686, k2=0.66713, gain1_db=68.505, gain2_db=68.505
notch ss_hot: notch_error_pct=0.29437, notch_khz=456.34, pole_radius=0.99985, k1=0.33686, k2=0.66713, gain1_db=73.428, gain2_db=73.428
notch ff_cold: notch_error_pct=0.32817, notch_khz=456.49, pole_radius=1, k1=0.33709, k2=0.66729, gain1_db=80.753, gain2_db=80.753
Not a sign-off. Schematic of clock_gen, bias_tree, opamp; runs in build/signoff/variant/spec
notch tt: notch_error_pct=0.17306, notch_khz=455.79, pole_radius=0.99998, k1=0.336, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch ss_cold: notch_error_pct=0.11511, notch_khz=455.52, pole_radius=0.99967, k1=0.33591, k2=0.66713, gain1_db=68.505, gain2_db=68.505
notch ss_hot: notch_error_pct=0.15003, notch_khz=455.68, pole_radius=0.99985, k1=0.33591, k2=0.66713, gain1_db=73.428, gain2_db=73.428
notch ff_cold: notch_error_pct=0.17931, notch_khz=455.82, pole_radius=1, k1=0.33611, k2=0.66729, gain1_db=80.753, gain2_db=80.753
Not a sign-off. Schematic of clock_gen, bias_tree, opamp; runs in build/signoff/variant/spec
notch tt: notch_error_pct=0.026392, notch_khz=455.12, pole_radius=0.99998, k1=0.33504, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch ss_cold: notch_error_pct=0.029136, notch_khz=454.87, pole_radius=0.99967, k1=0.33496, k2=0.66713, gain1_db=68.505, gain2_db=68.505
notch ss_hot: notch_error_pct=0.0057129, notch_khz=455.03, pole_radius=0.99985, k1=0.33496, k2=0.66713, gain1_db=73.428, gain2_db=73.428
notch ff_cold: notch_error_pct=0.030296, notch_khz=455.14, pole_radius=1, k1=0.33513, k2=0.66729, gain1_db=80.753, gain2_db=80.753
Not a sign-off. Schematic of clock_gen, bias_tree, opamp; runs in build/signoff/variant/spec
notch tt: notch_error_pct=0.11991, notch_khz=454.45, pole_radius=0.99998, k1=0.33408, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch ss_cold: notch_error_pct=0.17295, notch_khz=454.21, pole_radius=0.99967, k1=0.33402, k2=0.66713, gain1_db=68.505, gain2_db=68.505
notch ss_hot: notch_error_pct=0.13818, notch_khz=454.37, pole_radius=0.99985, k1=0.33402, k2=0.66713, gain1_db=73.428, gain2_db=73.428
notch ff_cold: notch_error_pct=0.11842, notch_khz=454.46, pole_radius=1, k1=0.33415, k2=0.66729, gain1_db=80.753, gain2_db=80.753
Not a sign-off. Schematic of clock_gen, bias_tree, opamp; runs in build/signoff/variant/spec
notch tt: notch_error_pct=0.26066, notch_khz=453.81, pole_radius=0.99998, k1=0.33316, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch ss_cold: notch_error_pct=0.31123, notch_khz=453.58, pole_radius=0.99967, k1=0.33311, k2=0.66713, gain1_db=68.505, gain2_db=68.505
notch ss_hot: notch_error_pct=0.27654, notch_khz=453.74, pole_radius=0.99985, k1=0.33311, k2=0.66713, gain1_db=73.428, gain2_db=73.428
notch ff_cold: notch_error_pct=0.26154, notch_khz=453.81, pole_radius=1, k1=0.33321, k2=0.66729, gain1_db=80.753, gain2_db=80.753
Not a sign-off. Schematic of clock_gen, bias_tree, opamp; runs in build/signoff/variant/spec

| Trim cell (units) | Side (um) | tt | ss_cold | ss_hot | ff_cold | Mean |
|---|---|---|---|---|---|---|
| 0.80 | 4.455 | +0.3187 | +0.2593 | +0.2945 | +0.3275 | +0.3000 |
| 0.86 | 4.625 | +0.1736 | +0.1143 | +0.1495 | +0.1802 | +0.1544 |
| 0.92 | 4.790 | +0.0264 | -0.0286 | +0.0066 | +0.0308 | +0.0088 |
| 0.98 | 4.950 | -0.1209 | -0.1736 | -0.1385 | -0.1187 | -0.1379 |
| 1.04 | 5.100 | -0.2615 | -0.3121 | -0.2769 | -0.2615 | -0.2780 |

mean notch error moves by -2.4139% a unit of trim, and is zero at 0.924 units (drawn 0.920)
```
