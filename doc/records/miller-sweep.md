Made by `make miller-sweep`, 2026-12-19.

```
settling ss_cold: v_start=0.70807..1.1127, v_end=0.70444..1.1193, t_last=2.2713e-07..4.7156e-07, slew_max=4.0116e+07..8.9372e+07, settle_ns=39.894..46.965, slew_v_per_us=40.116..73.127
settling ss_hot: v_start=0.70994..1.1109, v_end=0.70846..1.123, t_last=2.2443e-07..4.7129e-07, slew_max=3.5663e+07..9.7888e+07, settle_ns=40.914..48.085, slew_v_per_us=35.663..71.678
row settling, met on the schematic: 48.0849 ns (at least 0, at most 70) at ss_hot; 4 values from 39.894 to 48.085
row opamp_slew, met on the schematic: 35.66257 V/us (at least 30) at ss_hot; 4 values from 35.663 to 73.127
Not a sign-off. Schematic of bias_tree, opamp; runs in build/signoff/variant/spec
settling ss_cold: v_start=0.70798..1.1127, v_end=0.70445..1.1193, t_last=2.3345e-07..4.7917e-07, slew_max=4.0091e+07..8.9172e+07, settle_ns=47.505..52.861, slew_v_per_us=40.091..73.36
settling ss_hot: v_start=0.70985..1.1109, v_end=0.70847..1.123, t_last=2.3326e-07..4.8091e-07, slew_max=3.5694e+07..9.6817e+07, settle_ns=49.24..55.208, slew_v_per_us=35.694..71.816
row settling, met on the schematic: 55.208 ns (at least 0, at most 70) at ss_hot; 4 values from 47.505 to 55.208
row opamp_slew, met on the schematic: 35.69424 V/us (at least 30) at ss_hot; 4 values from 35.694 to 73.36
Not a sign-off. Schematic of bias_tree, opamp; runs in build/signoff/variant/spec
settling ss_cold: v_start=0.7079..1.1126, v_end=0.70447..1.1192, t_last=2.3909e-07..4.8591e-07, slew_max=4.0049e+07..8.9015e+07, settle_ns=54.247..58.185, slew_v_per_us=40.049..73.426
settling ss_hot: v_start=0.70978..1.1109, v_end=0.70849..1.123, t_last=2.4023e-07..4.8892e-07, slew_max=3.5545e+07..9.6948e+07, settle_ns=57.254..61.141, slew_v_per_us=35.545..71.896
row settling, met on the schematic: 61.1406 ns (at least 0, at most 70) at ss_hot; 4 values from 54.247 to 61.141
row opamp_slew, met on the schematic: 35.54471 V/us (at least 30) at ss_hot; 4 values from 35.545 to 73.426
Not a sign-off. Schematic of bias_tree, opamp; runs in build/signoff/variant/spec

| Miller capacitor | Corner | I1 settle_ns | I2 settle_ns |
|---|---|---|---|
| -10% | ss_cold | 39.89 | 46.97 |
| -10% | ss_hot | 40.91 | 48.08 |
| +0% | ss_cold | 47.51 | 52.86 |
| +0% | ss_hot | 49.24 | 55.21 |
| +10% | ss_cold | 54.25 | 58.19 |
| +10% | ss_hot | 57.25 | 61.14 |
```
