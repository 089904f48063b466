Made by `make crossed-corners`, 2026-12-20.

The locked corners pair the slow process with the low supply and high passives, and the fast process with the high supply and low passives. The specification's range (1.62 to 1.98 V, -40 to 85 C) also allows the crossings below, where the supply pulls against the temperature or the passives against the transistors. Each block's shortest testbench was run once at each crossing by `signoff sim build/crossed/crossed.toml BENCH --corner CORNER --samples 0 -j 1`. That configuration includes signoff/modulator.toml and adds the corners, so every row keeps its locked limits.

| Corner | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | -40 C | 1.98 V | high, high |
| fast_hot_low_supply | ff | 85 C | 1.62 V | low, low |
| slow_passives_low | ss | -40 C | 1.62 V | low, low |
| fast_passives_high | ff | -40 C | 1.98 V | high, high |

The resonator core is simulated from its extraction and the other blocks from their schematics, as in the locked configuration. Where a bench prints more than one value for a row (both op-amps, both phases, several edges), the table gives the least and the greatest, and the mark is signoff's own verdict on all of them. Rows with mismatch samples are left out at `--samples 0`, so the notch rows come back as nominal twins with the locked bar, and the comparator's offset is held by comparator_systematic. A row that the locked configuration holds only at other processes (the slow-corner phase margin and loop bandwidth) is printed but not held at the fast crossings.

The whole-modulator benches (tone, testmode and loopfit) and the mismatch sigmas of the comparator and op-amp offsets were not run at the crossings. The settling bench ran at the two slow crossings only, because its row is held at the slow corners.

## clock_gen

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| clock_nonoverlap | at least 3, at most 8 ns | 5.8405 to 5.8435 ns, **met** | 4.221 to 4.2254 ns, **met** | 4.7695 to 4.773 ns, **met** | 5.5699 to 5.5733 ns, **met** |
| clock_late_delay | at least 1.5, at most 3 ns | 2.7181 to 2.7185 ns, **met** | 1.808 to 1.812 ns, **met** | 1.6388 to 1.6445 ns, **met** | 2.7793 to 2.7816 ns, **met** |

## comparator

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| comparator_decision | at least 0, at most 5 ns | 1.6026 to 1.6863 ns, **met** | 1.5944 to 1.6662 ns, **met** | 2.4278 to 2.5793 ns, **met** | 1.1498 to 1.2039 ns, **met** |
| comparator_kickback | at least 0, at most 1 mV | 0 to 0.2173 mV, **met** | 0 to 0.2782 mV, **met** | 0 to 0.1776 mV, **met** | 0 to 0.1935 mV, **met** |
| comparator_systematic | at least -1, at most 1 mV | -0.12495 mV, **met** | 0 mV, **met** | -0.00135 mV, **met** | 0.12495 mV, **met** |

## feedback_dac

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| dac_settling | at least 0, at most 60 ns | 5.8363 to 10.6289 ns, **met** | 5.5686 to 7.2661 ns, **met** | 5.8847 to 7.6774 ns, **met** | 5.3166 to 8.1702 ns, **met** |
| dac_break_before_make | at least 0, at most 0 | 0, **met** | 0, **met** | 0, **met** | 0, **met** |

## opamp and bias_tree

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| settling | at least 0, at most 70 ns | no value, **not measured** | not run here | 37.8686 to 47.7125 ns, **met** | not run here |
| stability | at least 60 deg | 74.4156 to 77.2621 deg, **met** | 64.9481 to 72.9983 deg, **met** | 69.122 to 74.6951 deg, **met** | 69.7424 to 71.5621 deg, **met** |
| opamp_gain | at least 60 dB | 80.21233 dB, **met** | 67.93346 dB, **met** | 63.7093 dB, **met** | 79.99174 dB, **met** |
| opamp_supply | at least 0, at most 150 uA | 130.0401 uA, **met** | 131.14 uA, **met** | 128.2306 uA, **met** | 131.3139 uA, **met** |
| opamp_tail_headroom | at least 100 mV | 195.3816 mV, **met** | 284.7294 mV, **met** | 193.4709 mV, **met** | 219.6773 mV, **met** |
| bias_branches | at least 0, at most 5 % | 1.378156 %, **met** | 0.8736471 %, **met** | 0.02238207 %, **met** | 1.825641 %, **met** |
| opamp_phase_margin_ss | at least 64 deg | 74.4156 to 77.2621 deg, **met** | 64.9481 to 72.9983 deg, not held here | 69.122 to 74.6951 deg, **met** | 69.7424 to 71.5621 deg, not held here |
| opamp_loop_bandwidth | at least 22 MHz | 38.4253 to 54.3188 MHz, **met** | 24.6431 to 28.8318 MHz, not held here | 29.5998 to 36.5436 MHz, **met** | 43.0084 to 63.5505 MHz, not held here |
| opamp_slew | at least 30 V/us | no value, **not measured** | not run here | 27.8712 to 45.3503 V/us, **missed** | not run here |

## resonator_core

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| switch_plate | at least 0, at most 2 kohm | 0.551672 kohm, **met** | 0.674844 kohm, **met** | 1.70434 kohm, **met** | 0.394014 kohm, **met** |
| switch_shared | at least 0, at most 1 kohm | 0.274087 kohm, **met** | 0.337269 kohm, **met** | 0.844671 kohm, **met** | 0.197091 kohm, **met** |
| switch_k2_branch | at least 0, at most 2.5 ns | 0.708666 ns, **met** | 0.868595 ns, **met** | 2.18757 ns, **met** | 0.507287 ns, **met** |
| notch_nominal | at least 0, at most 1 % | 0.02897684 %, **met** | 0.001209213 %, **met** | 0.03748166 %, **met** | 0.02842769 %, **met** |
| notch_stretch_nominal (stretch) | at least 0, at most 0.5 % | 0.02897684 %, **met** | 0.001209213 %, **met** | 0.03748166 %, **met** | 0.02842769 %, **met** |

## test_logic

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| lfsr_sequence | at least 0, at most 0 | 0, **met** | 0, **met** | 0, **met** | 0, **met** |
| dither_source_delay | at least 0, at most 0.05 ns | 0.04271913 ns, not held here | 0.03511209 ns, not held here | 0.3981742 ns, not held here | 0.1493111 ns, not held here |

## Misses

These rows were missed or gave no value:

- settling at slow_cold_high_supply: no value, not measured
- opamp_slew at slow_cold_high_supply: no value, not measured
- opamp_slew at slow_passives_low: 27.8712 to 45.3503 V/us, missed

## Run times

Two runs shared the machine at a time, with other simulations beside them, so the times are upper bounds of a run alone.

| Bench | Crossing | Wall | CPU | Load average at the end |
|---|---|---|---|---|
| clocks | slow_cold_high_supply | 10 s | 10 s | 1.88 3.34 4.28 |
| clocks | fast_hot_low_supply | 8 s | 8 s | 1.88 3.34 4.28 |
| clocks | slow_passives_low | 10 s | 10 s | 1.97 3.31 4.26 |
| clocks | fast_passives_high | 9 s | 10 s | 1.97 3.31 4.26 |
| comparator | slow_cold_high_supply | 30 s | 31 s | 2.88 3.38 4.26 |
| comparator | fast_hot_low_supply | 29 s | 29 s | 2.88 3.38 4.26 |
| comparator | slow_passives_low | 34 s | 32 s | 5.74 4.03 4.45 |
| comparator | fast_passives_high | 41 s | 35 s | 6.39 4.23 4.51 |
| comparator_offset | slow_cold_high_supply | 43 s | 30 s | 7.99 4.87 4.71 |
| comparator_offset | fast_hot_low_supply | 35 s | 27 s | 7.99 4.87 4.71 |
| comparator_offset | slow_passives_low | 35 s | 25 s | 8.80 5.42 4.90 |
| comparator_offset | fast_passives_high | 40 s | 29 s | 8.90 5.50 4.93 |
| dac | slow_cold_high_supply | 26 s | 22 s | 9.22 5.79 5.04 |
| dac | fast_hot_low_supply | 25 s | 21 s | 9.29 5.86 5.07 |
| dac | slow_passives_low | 29 s | 21 s | 9.59 6.21 5.20 |
| dac | fast_passives_high | 27 s | 22 s | 9.63 6.27 5.23 |
| opamp_dc | slow_cold_high_supply | 3 s | 2 s | 9.59 6.21 5.20 |
| opamp_dc | fast_hot_low_supply | 3 s | 3 s | 9.63 6.27 5.23 |
| opamp_dc | slow_passives_low | 3 s | 2 s | 9.63 6.27 5.23 |
| opamp_dc | fast_passives_high | 3 s | 3 s | 9.82 6.37 5.27 |
| stability | slow_cold_high_supply | 7 s | 6 s | 9.83 6.43 5.29 |
| stability | fast_hot_low_supply | 9 s | 8 s | 9.83 6.43 5.29 |
| stability | slow_passives_low | 11 s | 7 s | 9.94 6.56 5.35 |
| stability | fast_passives_high | 11 s | 8 s | 9.94 6.62 5.37 |
| settling | slow_cold_high_supply | 81 s | 68 s | 10.07 7.40 5.75 |
| settling | slow_passives_low | 80 s | 68 s | 10.07 7.40 5.75 |
| switch_ron | slow_cold_high_supply | 2 s | 2 s | 10.07 7.40 5.75 |
| switch_ron | fast_hot_low_supply | 3 s | 2 s | 10.07 7.45 5.77 |
| switch_ron | slow_passives_low | 2 s | 2 s | 10.07 7.45 5.77 |
| switch_ron | fast_passives_high | 2 s | 2 s | 10.07 7.45 5.77 |
| notch | slow_cold_high_supply | 8 s | 7 s | 10.06 7.53 5.82 |
| notch | fast_hot_low_supply | 26 s | 20 s | 10.04 7.65 5.88 |
| notch | slow_passives_low | 10 s | 8 s | 10.05 7.61 5.86 |
| notch | fast_passives_high | 21 s | 17 s | 10.11 7.78 5.96 |
| lfsr | slow_cold_high_supply | 186 s | 146 s | 10.36 8.89 6.70 |
| lfsr | fast_hot_low_supply | 122 s | 104 s | 10.38 8.60 6.48 |
| lfsr | slow_passives_low | 194 s | 152 s | 10.16 9.35 7.18 |
| lfsr | fast_passives_high | 359 s | 303 s | 9.08 9.22 7.59 |
