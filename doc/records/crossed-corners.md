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
| settling | at least 0, at most 70 ns | no value, **not measured** | not run here | 36.9339 to 51.5094 ns, **met** | not run here |
| stability | at least 60 deg | 74.2879 to 81.9785 deg, **met** | 62.1549 to 69.8241 deg, **met** | 66.4057 to 71.9591 deg, **met** | 73.8338 to 79.8446 deg, **met** |
| opamp_gain | at least 60 dB | 80.21233 dB, **met** | 67.93346 dB, **met** | 63.7093 dB, **met** | 79.99174 dB, **met** |
| opamp_supply | at least 0, at most 150 uA | 130.0401 uA, **met** | 131.14 uA, **met** | 128.2306 uA, **met** | 131.3139 uA, **met** |
| opamp_tail_headroom | at least 100 mV | 195.3816 mV, **met** | 284.7294 mV, **met** | 193.4709 mV, **met** | 219.6773 mV, **met** |
| bias_branches | at least 0, at most 5 % | 1.378156 %, **met** | 0.8736471 %, **met** | 0.02238207 %, **met** | 1.825641 %, **met** |
| opamp_phase_margin_ss | at least 64 deg | 74.2879 to 81.9785 deg, **met** | 62.1549 to 69.8241 deg, not held here | 66.4057 to 71.9591 deg, **met** | 73.8338 to 79.8446 deg, not held here |
| opamp_loop_bandwidth | at least 22 MHz | 33.8387 to 43.7117 MHz, **met** | 23.778 to 27.4436 MHz, not held here | 28.4192 to 34.2644 MHz, **met** | 37.021 to 49.7669 MHz, not held here |
| opamp_slew | at least 30 V/us | no value, **not measured** | not run here | 28.1387 to 42.5102 V/us, **missed** | not run here |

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
- opamp_slew at slow_passives_low: 28.1387 to 42.5102 V/us, missed

## Run times

Two runs shared the machine at a time, with other simulations beside them, so the times are upper bounds of a run alone.

| Bench | Crossing | Wall | CPU | Load average at the end |
|---|---|---|---|---|
| clocks | slow_cold_high_supply | 10 s | 10 s | 6.10 7.23 6.84 |
| clocks | fast_hot_low_supply | 10 s | 10 s | 6.10 7.23 6.84 |
| clocks | slow_passives_low | 10 s | 10 s | 6.08 7.19 6.83 |
| clocks | fast_passives_high | 10 s | 11 s | 6.08 7.19 6.83 |
| comparator | slow_cold_high_supply | 34 s | 34 s | 6.04 7.06 6.80 |
| comparator | fast_hot_low_supply | 31 s | 31 s | 6.13 7.10 6.81 |
| comparator | slow_passives_low | 31 s | 31 s | 5.63 6.86 6.74 |
| comparator | fast_passives_high | 33 s | 33 s | 5.50 6.81 6.73 |
| comparator_offset | slow_cold_high_supply | 28 s | 28 s | 5.80 6.80 6.72 |
| comparator_offset | fast_hot_low_supply | 23 s | 23 s | 5.80 6.80 6.72 |
| comparator_offset | slow_passives_low | 25 s | 23 s | 7.37 7.09 6.82 |
| comparator_offset | fast_passives_high | 30 s | 28 s | 7.50 7.12 6.83 |
| dac | slow_cold_high_supply | 14 s | 14 s | 7.72 7.18 6.86 |
| dac | fast_hot_low_supply | 15 s | 15 s | 7.66 7.18 6.86 |
| dac | slow_passives_low | 15 s | 15 s | 7.56 7.17 6.86 |
| dac | fast_passives_high | 15 s | 16 s | 7.52 7.17 6.86 |
| opamp_dc | slow_cold_high_supply | 2 s | 3 s | 7.56 7.17 6.86 |
| opamp_dc | fast_hot_low_supply | 2 s | 3 s | 7.52 7.17 6.86 |
| opamp_dc | slow_passives_low | 2 s | 3 s | 7.52 7.17 6.86 |
| opamp_dc | fast_passives_high | 2 s | 2 s | 7.52 7.17 6.86 |
| stability | slow_cold_high_supply | 5 s | 5 s | 8.12 7.30 6.90 |
| stability | fast_hot_low_supply | 6 s | 7 s | 8.03 7.29 6.91 |
| stability | slow_passives_low | 6 s | 6 s | 8.03 7.29 6.91 |
| stability | fast_passives_high | 6 s | 7 s | 7.94 7.29 6.91 |
| settling | slow_cold_high_supply | 45 s | 45 s | 7.48 7.25 6.91 |
| settling | slow_passives_low | 50 s | 50 s | 7.41 7.24 6.91 |
| switch_ron | slow_cold_high_supply | 1 s | 2 s | 7.44 7.25 6.91 |
| switch_ron | fast_hot_low_supply | 1 s | 2 s | 7.44 7.25 6.91 |
| switch_ron | slow_passives_low | 1 s | 2 s | 7.44 7.25 6.91 |
| switch_ron | fast_passives_high | 1 s | 1 s | 7.44 7.25 6.91 |
| notch | slow_cold_high_supply | 6 s | 6 s | 7.38 7.24 6.91 |
| notch | fast_hot_low_supply | 16 s | 17 s | 7.32 7.23 6.91 |
| notch | slow_passives_low | 7 s | 7 s | 7.35 7.23 6.91 |
| notch | fast_passives_high | 17 s | 17 s | 7.27 7.22 6.92 |
| lfsr | slow_cold_high_supply | 134 s | 134 s | 7.03 7.14 6.93 |
| lfsr | fast_hot_low_supply | 119 s | 119 s | 7.03 7.14 6.93 |
| lfsr | slow_passives_low | 125 s | 125 s | 7.02 7.10 6.94 |
| lfsr | fast_passives_high | 253 s | 253 s | 6.10 6.69 6.81 |
