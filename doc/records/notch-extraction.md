Made by `make notch-extraction`, 2026-12-20, nominal runs of the notch bench with and without --schematic.

| Corner | Schematic (kHz) | Extracted (kHz) | Extracted against schematic |
|---|---|---|---|
| tt | 455.220 | 455.120 | -0.022% |
| ss_cold | 454.980 | 454.870 | -0.024% |
| ss_hot | 455.120 | 455.030 | -0.020% |
| ff_cold | 455.250 | 455.140 | -0.024% |

Largest shift 0.024% against the plan's 0.1% for the extraction.
