Made by `make notch-extraction`, 2026-12-20, nominal runs of the notch bench with and without --schematic.

| Corner | Schematic (kHz) | Extracted (kHz) | Extracted against schematic |
|---|---|---|---|
| tt | 455.220 | 455.090 | -0.029% |
| ss_cold | 454.980 | 454.840 | -0.031% |
| ss_hot | 455.120 | 455.000 | -0.026% |
| ff_cold | 455.250 | 455.100 | -0.033% |

Largest shift 0.033% against the plan's 0.1% for the extraction.
