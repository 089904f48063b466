Made by `make testmode-mismatch`, 2026-12-20.

These runs simulated the core's schematic with its estimated wiring and the first damping plate, before the core was drawn (the circuits of commit c24c1f1). The whole-circuit test-mode runs on the extracted core are in CI.

```
testmode ss_cold: swing_pct=40.208..63.652, growth_points=-0.94992..-0.37242, osc_khz=456.52
testmode ss_cold mismatch: swing_pct=39.008..64.825(sigma 12.1), growth_points=-2.499..1.9158(sigma 1.01), osc_khz=451.62..456.52(sigma 2.4)
row testmode_swing, met on the schematic: 63.65179 % (at least 30, at most 70) at ss_cold; 2 values from 40.208 to 63.652
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, resonator_core, comparator and 1 more; runs in build/testmode-mismatch/spec
```

| Sample | I1 swing (%) | I2 swing (%) | Growth I1, I2 (points) | osc_khz |
|---|---|---|---|---|
| nominal | 40.2 | 63.7 | -0.9, -0.4 | 456.5 |
| 1 | 39.5 | 64.1 | 1.9, 1.9 | 456.5 |
| 2 | 40.5 | 64.6 | -1.2, 0.4 | 451.6 |
| 3 | 40.7 | 64.8 | -1.8, 0.3 | 451.6 |
| 4 | 41.1 | 64.3 | -2.5, -1.2 | 456.5 |
| 5 | 40.4 | 64.2 | -0.7, -1.1 | 456.5 |
| 6 | 40.5 | 63.8 | -1.5, -1.5 | 451.6 |
| 7 | 39.5 | 64.0 | -0.7, 0.4 | 456.5 |
| 8 | 39.4 | 64.1 | -0.7, 0.6 | 456.5 |
| 9 | 40.5 | 64.1 | -1.0, -1.7 | 456.5 |
| 10 | 40.1 | 64.2 | -1.0, 0.4 | 451.6 |
| 11 | 40.4 | 63.5 | -0.9, -0.4 | 456.5 |
| 12 | 40.1 | 64.5 | -0.6, 0.2 | 451.6 |
| 13 | 40.5 | 63.8 | -1.0, -0.5 | 451.6 |
| 14 | 41.0 | 64.5 | -2.5, -0.8 | 456.5 |
| 15 | 40.2 | 63.9 | -1.2, -0.8 | 451.6 |
| 16 | 40.5 | 64.3 | -1.2, -0.9 | 451.6 |
| 17 | 40.3 | 63.6 | -1.2, 0.0 | 451.6 |
| 18 | 39.4 | 64.1 | -0.2, 0.8 | 456.5 |
| 19 | 40.5 | 64.7 | -2.0, -1.9 | 456.5 |
| 20 | 39.3 | 64.4 | -0.4, 0.3 | 456.5 |
| 21 | 39.0 | 63.9 | 0.2, 1.8 | 456.5 |
| 22 | 40.3 | 64.7 | -1.0, -2.4 | 456.5 |
| 23 | 40.7 | 64.6 | -2.1, -0.8 | 456.5 |
| 24 | 40.3 | 64.1 | -1.1, 0.4 | 456.5 |
| 25 | 39.5 | 64.3 | -0.4, 0.3 | 456.5 |
| 26 | 40.9 | 63.5 | -1.1, 0.1 | 451.6 |
| 27 | 39.5 | 63.3 | -0.8, 0.5 | 456.5 |
| 28 | 40.6 | 63.6 | -1.2, -0.6 | 451.6 |
| 29 | 39.5 | 64.0 | -0.3, 0.3 | 456.5 |
| 30 | 40.5 | 64.5 | -1.0, -2.1 | 456.5 |

31 runs, 0 with no value.
