Made by `make run-times`, 2026-12-20.

The machine was shared with other simulations throughout, as the load averages show, so these are upper bounds of the times alone. The runs used the loop benches of commit e04b687, whose x2 started 2 mV below vcm; the start moved to 20 mV afterwards, which changes the figures but not the cost of a run. The notch run's figures are not in the record, because its filter did not keep them; its post.log read the lines below.

```
tone, load average 7.06 6.65 7.78 on 8 cores:
row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'amplitude_error_db = number' was printed (only: pavg, power_mw, tone_dbfs); see build/run-times/tone/spec/tone/tt/run.log
row power, met on the schematic: 0.597268 mW (at least 0, at most 3.2) at tt
row function_typical, met on the schematic: -6.03292 dBFS (at least -7, at most -5) at tt
row function_corners, met on the schematic: -6.03292 dBFS (at least -7, at most -5) at tt
tone: 1665 s wall, 1425 s CPU
testmode, load average 9.01 8.88 8.83 on 8 cores:
row testmode_swing, met on the schematic: 62.33634 % (at least 30, at most 70) at tt; 2 values from 39.023 to 62.336
testmode: 1087 s wall, 967 s CPU
notch, load average 14.91 11.01 9.07 on 8 cores:
notch: 15 s wall, 7 s CPU
notch_error_pct = 0.04818853362484887
notch_khz = 455.21925782799303
