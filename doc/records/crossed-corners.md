Made by `make crossed-corners`, 2026-12-20.

The locked corners pair the slow process with the low supply and high passives, and the fast process with the high supply and low passives. The specification's range (1.62 to 1.98 V, -40 to 85 C) also allows the crossings below, where the supply pulls against the temperature or the passives against the transistors. Each block's shortest testbench was run once at each crossing by `signoff sim build/crossed/crossed.toml BENCH --corner CORNER --samples 0 -j 1`. That configuration includes signoff/modulator.toml and adds the corners, so every row keeps its locked limits.

| Corner | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | -40 C | 1.98 V | high, high |
| fast_hot_low_supply | ff | 85 C | 1.62 V | low, low |
| slow_passives_low | ss | -40 C | 1.62 V | low, low |
| fast_passives_high | ff | -40 C | 1.98 V | high, high |

Every figure comes from the transistor schematic. Where a bench prints more than one value for a row (both op-amps, both phases, several edges), the table gives the least and the greatest, and the mark is signoff's own verdict on all of them. Rows with mismatch samples are left out at `--samples 0`, so the notch rows come back as nominal twins with the locked bar, and the comparator's offset is held by comparator_systematic. A row that the locked configuration holds only at other processes (the slow-corner phase margin and loop bandwidth) is printed but not held at the fast crossings.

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
| settling | at least 0, at most 70 ns | 45.2367 to 47.4161 ns, **met** | not run here | 27.5373 to 38.9267 ns, **met** | not run here |
| stability | at least 60 deg | 78.1103 to 87.7664 deg, **met** | 66.9046 to 76.3869 deg, **met** | 70.7725 to 78.338 deg, **met** | 76.0646 to 83.521 deg, **met** |
| opamp_gain | at least 60 dB | 80.21233 dB, **met** | 67.93346 dB, **met** | 63.7093 dB, **met** | 79.99174 dB, **met** |
| opamp_supply | at least 0, at most 150 uA | 130.0401 uA, **met** | 131.14 uA, **met** | 128.2306 uA, **met** | 131.3139 uA, **met** |
| opamp_tail_headroom | at least 100 mV | 195.3816 mV, **met** | 284.7294 mV, **met** | 193.4709 mV, **met** | 219.6773 mV, **met** |
| bias_branches | at least 0, at most 5 % | 1.378156 %, **met** | 0.8736471 %, **met** | 0.02238207 %, **met** | 1.825641 %, **met** |
| opamp_phase_margin_ss | at least 64 deg | 78.1103 to 87.7664 deg, **met** | 66.9046 to 76.3869 deg, not held here | 70.7725 to 78.338 deg, **met** | 76.0646 to 83.521 deg, not held here |
| opamp_loop_bandwidth | at least 22 MHz | 41.5341 to 55.8688 MHz, **met** | 27.5557 to 31.4645 MHz, not held here | 32.9202 to 39.552 MHz, **met** | 46.4898 to 66.1457 MHz, not held here |
| opamp_slew | at least 30 V/us | 37.1747 to 38.2492 V/us, **met** | not run here | 34.358 to 70.7486 V/us, **met** | not run here |

## resonator_core

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| switch_plate | at least 0, at most 2 kohm | 0.551672 kohm, **met** | 0.674844 kohm, **met** | 1.70434 kohm, **met** | 0.394014 kohm, **met** |
| switch_shared | at least 0, at most 1 kohm | 0.274087 kohm, **met** | 0.337269 kohm, **met** | 0.844671 kohm, **met** | 0.197091 kohm, **met** |
| switch_k2_branch | at least 0, at most 2.5 ns | 0.708666 ns, **met** | 0.868595 ns, **met** | 2.18757 ns, **met** | 0.507287 ns, **met** |
| notch_nominal | at least 0, at most 1 % | 0.04972357 %, **met** | 0.03166133 %, **met** | 0.003417319 %, **met** | 0.04921025 %, **met** |
| notch_stretch_nominal (stretch) | at least 0, at most 0.5 % | 0.04972357 %, **met** | 0.03166133 %, **met** | 0.003417319 %, **met** | 0.04921025 %, **met** |

## test_logic

| Row | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| lfsr_sequence | at least 0, at most 0 | 0, **met** | 0, **met** | 0, **met** | 0, **met** |

## Misses

Every row was met at every crossing where it was run.

## Run times

Two runs shared the machine at a time, with other simulations beside them, so the times are upper bounds of a run alone.

| Bench | Crossing | Wall | CPU | Load average at the end |
|---|---|---|---|---|
| clocks | slow_cold_high_supply | 8 s | 8 s | 8.61 8.03 5.33 |
| clocks | fast_hot_low_supply | 9 s | 9 s | 8.61 8.03 5.33 |
| clocks | slow_passives_low | 9 s | 9 s | 8.51 8.02 5.36 |
| clocks | fast_passives_high | 9 s | 9 s | 8.51 8.02 5.36 |
| comparator | slow_cold_high_supply | 26 s | 26 s | 9.03 8.17 5.48 |
| comparator | fast_hot_low_supply | 23 s | 23 s | 9.03 8.17 5.48 |
| comparator | slow_passives_low | 22 s | 22 s | 9.23 8.27 5.57 |
| comparator | fast_passives_high | 23 s | 23 s | 9.13 8.27 5.59 |
| comparator_offset | slow_cold_high_supply | 20 s | 20 s | 8.95 8.27 5.63 |
| comparator_offset | fast_hot_low_supply | 20 s | 20 s | 8.79 8.25 5.64 |
| comparator_offset | slow_passives_low | 20 s | 20 s | 8.53 8.22 5.67 |
| comparator_offset | fast_passives_high | 20 s | 20 s | 8.49 8.22 5.68 |
| dac | slow_cold_high_supply | 15 s | 16 s | 8.26 8.18 5.70 |
| dac | fast_hot_low_supply | 15 s | 16 s | 8.16 8.16 5.71 |
| dac | slow_passives_low | 18 s | 18 s | 8.13 8.15 5.74 |
| dac | fast_passives_high | 17 s | 18 s | 8.13 8.15 5.74 |
| opamp_dc | slow_cold_high_supply | 2 s | 2 s | 8.13 8.15 5.74 |
| opamp_dc | fast_hot_low_supply | 3 s | 3 s | 8.68 8.26 5.79 |
| opamp_dc | slow_passives_low | 3 s | 3 s | 8.68 8.26 5.79 |
| opamp_dc | fast_passives_high | 2 s | 2 s | 8.68 8.26 5.79 |
| stability | slow_cold_high_supply | 2 s | 2 s | 8.68 8.26 5.79 |
| stability | fast_hot_low_supply | 2 s | 3 s | 8.55 8.24 5.80 |
| stability | slow_passives_low | 2 s | 2 s | 8.55 8.24 5.80 |
| stability | fast_passives_high | 2 s | 2 s | 8.55 8.24 5.80 |
| settling | slow_cold_high_supply | 17 s | 17 s | 8.97 8.36 5.88 |
| settling | slow_passives_low | 15 s | 15 s | 8.97 8.36 5.88 |
| switch_ron | slow_cold_high_supply | 1 s | 1 s | 8.97 8.36 5.88 |
| switch_ron | fast_hot_low_supply | 1 s | 1 s | 8.89 8.35 5.89 |
| switch_ron | slow_passives_low | 1 s | 2 s | 8.89 8.35 5.89 |
| switch_ron | fast_passives_high | 1 s | 1 s | 8.89 8.35 5.89 |
| notch | slow_cold_high_supply | 3 s | 4 s | 8.89 8.35 5.89 |
| notch | fast_hot_low_supply | 9 s | 9 s | 9.19 8.44 5.95 |
| notch | slow_passives_low | 4 s | 4 s | 9.46 8.48 5.95 |
| notch | fast_passives_high | 8 s | 8 s | 9.01 8.41 5.95 |
| lfsr | slow_cold_high_supply | 101 s | 100 s | 8.86 8.60 6.27 |
| lfsr | fast_hot_low_supply | 81 s | 81 s | 9.30 8.66 6.25 |
| lfsr | slow_passives_low | 83 s | 83 s | 8.02 8.43 6.39 |
| lfsr | fast_passives_high | 163 s | 163 s | 7.14 8.10 6.46 |
