Made by `make run-times`, 2026-12-20.

```
tone, load average 2.10 3.03 3.83 on 8 cores:
tone tt: pavg=0.00061166, power_mw=0.61166, tone_dbfs=-6.0201
row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'amplitude_error_db = number' was printed (only: pavg, power_mw, tone_dbfs); see build/run-times/tone/spec/tone/tt/run.log
row power, met on the schematic: 0.611663 mW (at least 0, at most 3.2) at tt
row function_typical, met on the schematic: -6.020075 dBFS (at least -7, at most -5) at tt
row function_corners, met on the schematic: -6.020075 dBFS (at least -7, at most -5) at tt
tone: 1220 s wall, 1218 s CPU
testmode, load average 2.18 2.50 2.93 on 8 cores:
testmode tt: swing_pct=38.493..57.411, growth_points=-2.375..-0.66988, osc_khz=456.52
row testmode_swing, met on the schematic: 38.49343 % (at least 30, at most 70) at tt; 2 values from 38.493 to 57.411
testmode: 684 s wall, 682 s CPU
notch, load average 3.00 2.67 2.76 on 8 cores:
notch tt: notch_error_pct=0.023789, notch_khz=455.11, pole_radius=1, k1=0.33504, k2=0.6672, gain1_db=78.966, gain2_db=78.966
notch: 5 s wall, 5 s CPU
lfsr, load average 3.00 2.67 2.76 on 8 cores:
lfsr tt: lfsr_mismatches=0, clk_to_dither_rise_ns=0.46468, dither_rise_ns=0.45187, clk_to_dither_fall_ns=0.37818, dither_fall_ns=0.19476, dither_source_delay_error_ns=2.4873e-05
row lfsr_sequence, met on the schematic: 0 (at least 0, at most 0) at tt
row dither_source_delay, met on the schematic: 2.487327e-05 ns (at least 0, at most 0.05) at tt
lfsr: 82 s wall, 82 s CPU
```
