Made by `make run-times`, 2026-12-20.

```
tone, load average 5.22 6.09 6.56 on 8 cores:
tone tt: pavg=0.00061168, power_mw=0.61168, tone_dbfs=-6.0185
row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'amplitude_error_db = number' was printed (only: pavg, power_mw, tone_dbfs); see build/run-times/tone/spec/tone/tt/run.log
row power, met on the schematic: 0.611683 mW (at least 0, at most 3.2) at tt
row function_typical, met on the schematic: -6.018498 dBFS (at least -7, at most -5) at tt
row function_corners, met on the schematic: -6.018498 dBFS (at least -7, at most -5) at tt
tone: 1464 s wall, 1458 s CPU
testmode, load average 4.04 4.94 5.66 on 8 cores:
testmode tt: swing_pct=38.413..56.577, growth_points=-2.6232..-0.75421, osc_khz=456.52
row testmode_swing, met on the schematic: 38.41329 % (at least 30, at most 70) at tt; 2 values from 38.413 to 56.577
testmode: 998 s wall, 991 s CPU
notch, load average 3.77 4.33 4.74 on 8 cores:
notch tt: notch_error_pct=0.023789, notch_khz=455.11, pole_radius=1, k1=0.33504, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch: 6 s wall, 5 s CPU
```
