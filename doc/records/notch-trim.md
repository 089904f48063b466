Made by `make notch-trim`, 2026-12-19.

```
notch tt: notch_error_pct=0.064972, notch_khz=455.3, pole_radius=0.99995
notch ss_hot: notch_error_pct=0.03538, notch_khz=455.16, pole_radius=0.99977
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, resonator_core, comparator and 1 more; runs in build/signoff/variant/spec
notch tt: notch_error_pct=0.12233, notch_khz=454.44, pole_radius=0.99977
notch ss_hot: notch_error_pct=0.15524, notch_khz=454.29, pole_radius=0.99978
Not a sign-off. Schematic of clock_gen, bias_tree, opamp, resonator_core, comparator and 1 more; runs in build/signoff/variant/spec

| I1 integrating capacitor | Corner | notch_error_pct |
|---|---|---|
| with trim | tt | 0.0650 |
| with trim | ss_hot | 0.0354 |
| without trim | tt | 0.1223 |
| without trim | ss_hot | 0.1552 |
```
