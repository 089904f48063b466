Made by `make miller-sweep`, 2026-12-20.

```
settling ss_cold: v_start=0.50396..1.3091, v_end=0.69671..1.3023, t_last=2.2361e-07..6.4194e-07, slew_max=2.4613e+07..6.8634e+07, settle_ns=45.781..52.641, slew_v_per_us=24.613..46.867
settling ss_hot: v_start=0.49738..1.3024, v_end=0.70475..1.3014, t_last=2.2658e-07..6.463e-07, slew_max=2.2279e+07..7.8503e+07, settle_ns=47.968..53.833, slew_v_per_us=22.279..45.541
row settling, met on the schematic: 53.8332 ns (at least 0, at most 70) at ss_hot; 4 values from 45.781 to 53.833
row opamp_slew, missed on the schematic: 22.279 V/us (at least 30) at ss_hot; 4 values from 22.279 to 46.867, 2 outside
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, comparator; runs in build/signoff/variant/spec
settling ss_cold: v_start=0.50394..1.309, v_end=0.69669..1.3023, t_last=2.3504e-07..6.3822e-07, slew_max=2.3417e+07..6.8709e+07, settle_ns=54.318..58.649, slew_v_per_us=23.417..46.933
settling ss_hot: v_start=0.49739..1.3024, v_end=0.70468..1.3014, t_last=2.2662e-07..6.4258e-07, slew_max=2.1178e+07..7.8538e+07, settle_ns=54.477..60.739, slew_v_per_us=21.178..45.585
row settling, met on the schematic: 60.7391 ns (at least 0, at most 70) at ss_hot; 4 values from 54.318 to 60.739
row opamp_slew, missed on the schematic: 21.17787 V/us (at least 30) at ss_hot; 4 values from 21.178 to 46.933, 2 outside
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, comparator; runs in build/signoff/variant/spec
settling ss_cold: v_start=0.50393..1.3089, v_end=0.69672..1.3022, t_last=2.4174e-07..6.5291e-07, slew_max=2.239e+07..6.8756e+07, settle_ns=60.34..63.491, slew_v_per_us=22.39..46.995
settling ss_hot: v_start=0.49738..1.3023, v_end=0.70467..1.3013, t_last=2.4062e-07..6.5107e-07, slew_max=2.0228e+07..7.8562e+07, settle_ns=62.252..65.836, slew_v_per_us=20.228..45.633
row settling, met on the schematic: 65.8361 ns (at least 0, at most 70) at ss_hot; 4 values from 60.34 to 65.836
row opamp_slew, missed on the schematic: 20.22752 V/us (at least 30) at ss_hot; 4 values from 20.228 to 46.995, 2 outside
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, comparator; runs in build/signoff/variant/spec

| Miller capacitor | Corner | I1 settle_ns | I2 settle_ns |
|---|---|---|---|
| -10% | ss_cold | 45.78 | 52.64 |
| -10% | ss_hot | 47.97 | 53.83 |
| +0% | ss_cold | 54.32 | 58.65 |
| +0% | ss_hot | 54.48 | 60.74 |
| +10% | ss_cold | 60.34 | 63.49 |
| +10% | ss_hot | 62.25 | 65.84 |
```
