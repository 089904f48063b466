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
