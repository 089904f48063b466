# sable-notch

sable-notch is a second-order switched-capacitor bandpass sigma-delta modulator for a 455 kHz IF of 20 kHz bandwidth on SKY130, clocked at 6 MHz (an oversampling ratio of 150). A lossless-discrete-integrator resonator of two parasitic-insensitive integrators puts the noise-transfer zeros at 455 kHz, a StrongARM comparator quantizes x2 to one bit, and a one-bit capacitive DAC feeds the decision back into both integrators. A test pin turns the loop into a damped relay oscillator at the resonator's centre frequency, so that a tester can read the notch as a count.

Every analog block is hand-written SPICE on the kit's 1.8 V devices and cap_mim_m3_1. The test logic is SystemVerilog: a two-flip-flop synchroniser on test, a 15-bit dither LFSR that steps on the falling clock edge, and the notch counter, which counts rising edges of y over 8192 clocks after 1024 and latches test_code. The synchroniser and the LFSR are synthesised to sky130_fd_sc_hd cells, and the lfsr bench holds that gate-level netlist, on the kit's transistor cells, to the RTL at every corner. The whole logic goes through the kit's stock OpenROAD flow. The loop benches take the dither from the RTL, run in Icarus with the bench's own clk, rst_n and test ahead of the analog run, because the logic has no input from the loop and a gate-level or co-simulated copy made every loop run about three times slower (doc/design_notes.md, Run cost).

A real-number SystemVerilog model of the loop (model/) carries the records that the transistors can't: the SNDR over 65536 samples and the test code over 9200 clocks. Its parameters come from short block runs at the same corner and mismatch sample, in one ngspice process: the resonator's charge transfers and the op-amps' gains (as the notch bench takes them), the op-amps' output limits, the comparator's threshold by bisection, two clocks of the loop in test mode for the constant steps and the damping, and .noise for each integrator. The tone and test-mode benches run the model beside the whole circuit and hold it to the transistors. doc/datasheet.md gives the IP to an integrator, with plots from the sign-off run (`make datasheet-plots`).

```
             vrefp vrefn vcm            test
                  |   |   |              |
              +---v---v---v--------------v----+
              |         feedback_dac          |<-------------- dither --+
              +--+--------+---------+-------+-+                         |
            dac1 |   dac2 |    dact |  dith |                           |
                 v        v         v       v                           |
 vin -->+--------------------------------------------+                  |
 1 kohm |  resonator_core (every SC capacitor/switch) |                  |
        |   I1: b 9, a1 7, k1 7, dither 0.15 / Ci 20.92|                  |
        |   I2: k2 14, a2 6, test 0.47, damp 0.88 / 21 |                  |
        +---+---------------------------+------------+                  |
         vg1|  v1                    vg2|  v2                           |
        +---v---+                   +---v---+       +------------+      |
        | opamp |---- x1 -----------| opamp |- x2 ->| comparator |--+-- y
        +---^---+                   +---^---+       +-----^------+  |   |
            | ib1                       | ib2             | latch   |   |
        +---+---------------------------+---+       +-----+------+  |   |
 ibias->|           bias_tree               |  clk->| clock_gen  |  |   |
        +-----------------------------------+       +------------+  |   |
                                        clk, rst_n, test, y -+-> test_logic (LFSR, counter)
                                                              -> test_code, code_valid
```

| Port | Direction | Level | Note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one analog supply |
| vin | input | vcm ± 0.4 V is full scale | driven through 1 kΩ in the benches |
| vcm | reference | 0.9 V | 50 Ω in the benches, decoupled inside the IP |
| vrefp, vrefn | reference | 1.3 V, 0.5 V | 50 Ω in the benches, decoupled inside the IP |
| ibias | input | 10 µA into the IP | 10 MΩ across the source in the benches |
| clk | input | 6 MHz | 1 ns edges through 100 Ω in the benches |
| test | input | logic, asynchronous | grounds vin, parks the main DACs, drives the reversed test DAC and closes the damping at once; the dither starts from the LFSR seed two clocks later, through a two-flip-flop synchroniser, and the LFSR is held at its seed while test is low |
| rst_n | input | logic | loads the LFSR seed |
| y | output | logic | bitstream, valid from the comparator decision to the next one |
| test_code[12:0], code_valid | output | logic | the notch count, valid from the end of the count window until test falls |

## Results

The tables below are `spec/table.md` of the two `signoff run`s that `.ci/run` made on a clean clone of commit baf5d35, with ../shared beside it, on the 8-core development machine. signoff/modulator.toml ended SIGNOFF OPEN and signoff/resonator_core.toml SIGNOFF PASS. In the modulator's configuration the resonator core is simulated from its extraction and every other block from its schematic, so signoff marks every figure of a bench that holds an undrawn block "on the schematic". The last column says what each figure was simulated on. The model's rows take their parameters from block runs on the extracted core at the same corner and sample. Two rows are missed and stand in signoff/pending: the op-amp's slew at tt and the slow corners, and the free-running model against the test-mode circuit at ff_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|
| In-band SNDR, 445 to 465 kHz, -6 dBFS tone, 65536 samples (model) | at least 50 | 61.135 | dB | ss_hot | 61.135 | 63.554 | met on the schematic | model, parameters from block runs on the extracted core |
| In-band SNDR in 30 of 30 mismatch samples, slow, 1.62 V, -40 and 85 C (model) | at least 50 | 59.435 | dB | ss_hot sample 18 | 59.435 | 62.554 | met on the schematic | model, parameters from block runs on the extracted core |
| Model tone amplitude against the whole circuit with the extracted core, absolute difference | at least 0, at most 0.5 | 0.0056011 | dB | ff_cold | 0.0056011 | 0.013095 | met on the schematic | model, parameters from block runs on the extracted core |
| Notch error against 455 kHz, from the extracted core's resonator coefficients, every corner and mismatch sample | at least 0, at most 1 | 0.00038075 | % | ss_hot sample 27 | 0.00038075 | 0.076416 | met on the schematic | extracted core, other blocks from schematics |
| Integrator settling to 0.1% of a 0.4 V step (extracted core) | at least 0, at most 70 | 60.778 | ns | ss_hot | 54.304 | 60.778 | met on the schematic | extracted core, other blocks from schematics, phases and DAC plates from ideal sources |
| Notch read through the test code and the datasheet's fixed linear mapping, error against the notch, every corner and mismatch sample (model) | at least 0, at most 0.5 | 0.051059 | % | tt sample 29 | 0.051059 | 0.2527 | met on the schematic | model, parameters from block runs on the extracted core |
| Power from every supply, reference and bias port at typical, 1.8 V, 27 C (transistors) | at least 0, at most 3.2 | 0.61169 | mW | tt | 0.61169 | 0.61169 | met on the schematic | extracted core, other blocks from schematics |
| Demodulated tone amplitude of the whole modulator on transistors, 400 clocks, at typical | at least -7, at most -5 | -6.0201 | dBFS | tt | -6.0201 | -6.0201 | met on the schematic | extracted core, other blocks from schematics |
| Demodulated tone amplitude of the whole modulator on transistors, 400 clocks, every corner | at least -7, at most -5 | -6.0306 | dBFS | ff_cold | -6.0306 | -6.0148 | met on the schematic | extracted core, other blocks from schematics |
| Settled test-mode oscillation amplitude of each integrator, share of its design swing (transistors) | at least 30, at most 70 | 37.076 | % | ff_cold | 37.076 | 57.32 | met on the schematic | extracted core, other blocks from schematics |
| Phase margin of each op-amp in its integrating-phase feedback network, with its real load | at least 60 | 65.249 | deg | ff_cold | 65.249 | 86.833 | met on the schematic | extracted core, other blocks from schematics |
| Failures of the counter's self-checking bench around the model | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Outputs left unknown after reset in Icarus | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Worst setup slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 1.9165 | ns | tt | 1.9165 | 1.9165 | met | routed gate level |
| Worst hold slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 0.1936 | ns | tt | 0.1936 | 0.1936 | met | routed gate level |
| Routing, DRC and electrical violations of the routed counter | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | routed gate level |
| In-band SNDR, stretch (model) | at least 54 | 61.135 | dB | ss_hot | 61.135 | 63.554 | met on the schematic (stretch) | model, parameters from block runs on the extracted core |
| Notch error, stretch (extracted) | at least 0, at most 0.5 | 0.00038075 | % | ss_hot sample 27 | 0.00038075 | 0.076416 | met on the schematic (stretch) | extracted core, other blocks from schematics |
| Free-running model against the transistors' test-mode states, driven by their own y and dither, rms over 299 clocks | at least 0, at most 3 | 4.145 | mV | ff_cold | 1.7824 | 4.145 | missed on the schematic | model against the whole circuit with the extracted core |
| Model's comparator threshold outside the thresholds that agree with every test-mode decision on the comparator's held inputs | at least 0, at most 0.5 | 0 | mV | tt | 0 | 0 | met on the schematic | model against the whole circuit with the extracted core |
| Offset at the comparator in test mode, the comparator's threshold less I1's constant step over k1, from the model's block runs | at least -15, at most 15 | -14.989 | mV | ss_hot sample 19 | -14.989 | 12.848 | met on the schematic | model, parameters from block runs on the extracted core |
| Notch from the resonator coefficients against the full-loop state fit on the same mismatch draw, absolute difference | at least 0, at most 0.05 | 0.0030074 | % | ss_hot sample 1 | 0.0030074 | 0.02241 | met on the schematic | extracted core, other blocks from schematics |
| Standard error of the full-loop fit's notch, from the misfit of its state updates | at least 0, at most 0.05 | 0.045399 | % | ss_hot sample 1 | 0.0060888 | 0.045399 | met on the schematic | extracted core, other blocks from schematics |
| On-resistance of a 6/12 um lvt branch-plate switch, worst from 0.5 to 1.3 V (schematic) | at least 0, at most 2 | 1.7043 | kohm | ss_cold | 0.39401 | 1.7043 | met | schematic |
| On-resistance of a 12/24 um lvt shared plate-b switch, worst from 0.5 to 1.3 V (schematic) | at least 0, at most 1 | 0.84467 | kohm | ss_cold | 0.19709 | 0.84467 | met | schematic |
| Time constant of the 14-unit k2 branch at cap high through its plate and shared switches (schematic) | at least 0, at most 2.5 | 2.1876 | ns | ss_cold | 0.50729 | 2.1876 | met | schematic |
| Non-overlap from the fall of each late phase to the rise of the other early phase, 0.3 pF on every phase | at least 3, at most 8 | 3.5635 | ns | ff_cold | 3.5635 | 7.1764 | met on the schematic | schematic |
| Fall of phi1d and phi2d after phi1 and phi2 | at least 1.5, at most 3 | 1.674 | ns | ff_cold | 1.674 | 2.821 | met on the schematic | schematic |
| Comparator decision time for 1 mV, latch rise to y at mid-rail, with the DAC, test-logic and pin loads | at least 0, at most 5 | 1.2514 | ns | ff_cold | 1.2514 | 2.4432 | met on the schematic | schematic |
| Comparator kickback on x2 (2 kohm, 1 pF) and vcm, 10 ns after each latch edge | at least 0, at most 1 | 0 | mV | tt | 0 | 0.2681 | met on the schematic | schematic |
| Comparator input-referred offset, sigma over 30 mismatch samples | at most 2.5 | 1.8678 | mV | tt, sigma of 30 samples | 1.8678 | 1.8678 | met on the schematic | schematic |
| Comparator offset without mismatch, from the kickback and charge injection of the real source impedances | at least -1, at most 1 | -0.185 | mV | ff_cold | -0.185 | 0.029 | met on the schematic | schematic |
| DAC plate settling to 0.05% of the 0.4 V step within its phase, I1 (7 units) and I2 (6 units) plates | at least 0, at most 60 | 3.684 | ns | ff_cold | 3.684 | 12.18 | met on the schematic | schematic |
| Time steps with the vrefp and vrefn selections of dac1 and dac2 both on | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| Input offset of the op-amp with its bias tree, 30 mismatch samples (schematic) | at most 0.8 | 0.72432 | mV | tt, sigma of 30 samples | 0.72432 | 0.72432 | met on the schematic | schematic |
| Open-loop dc gain of the op-amp, least of 0.5, 0.9 and 1.3 V output (schematic) | at least 60 | 63.709 | dB | ss_cold | 63.709 | 79.992 | met on the schematic | schematic |
| Idle current of one op-amp from vdd, from a transient (schematic) | at least 0, at most 150 | 131.31 | uA | ff_cold | 128.23 | 131.31 | met on the schematic | schematic |
| Voltage across the op-amp's tail device with the inputs at vcm (schematic) | at least 100 | 193.47 | mV | ss_cold | 193.47 | 260.32 | met on the schematic | schematic |
| Largest error of the bias tree's two 10 uA outputs into the op-amps (schematic) | at least 0, at most 5 | 0.022382 | % | ss_cold | 0.022382 | 1.8256 | met on the schematic | schematic |
| Phase margin of each op-amp in its integrating-phase network at the slow corners, the settling budget's own bar (schematic) | at least 64 | 78.713 | deg | ss_hot | 78.713 | 86.833 | met on the schematic | extracted core, other blocks from schematics |
| Unity-gain frequency of each op-amp's integrating-phase loop at the slow corners (schematic) | at least 22 | 23.267 | MHz | ss_hot | 23.267 | 49.758 | met on the schematic | extracted core, other blocks from schematics |
| Steepest output slope of each integrator in its 0.4 V settling step (schematic) | at least 30 | 21.178 | V/us | ss_hot | 21.178 | 52.886 | missed on the schematic | extracted core, other blocks from schematics, phases and DAC plates from ideal sources |
| Clocks where the transistor-level dither differs from the RTL's LFSR sequence, 30 clocks after reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | kit cells, schematic |
| Clock-to-dither delay of the kit's cells against the figures the loop benches' dither source replays | at least 0, at most 0.05 | 1.9734e-05 | ns | tt | 1.9734e-05 | 1.9734e-05 | met on the schematic | kit cells, schematic |
| Time from the dither plate net's move (5 mV off its level) after the falling clk edge to phi2d rising at half vdd, through the kit's cells, the DAC and clock_gen | at least 2 | 6.8729 | ns | ff_cold | 6.8729 | 13.3 | met on the schematic | kit cells, schematic |
| Failures of the self-checking RTL bench: test-mode entry and exit at 18 phases of the clock, from the held seed and from an all-zero register, and upsets to zero in test mode | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | RTL |

The drawn core alone, with the op-amps, bias tree and clock generator around it from their schematics:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Notch error against 455 kHz, from the resonator coefficients of the extracted core in its loop (extracted) | at least 0, at most 1 | 0.0056948 | % | ss_hot | 0.0056948 | 0.030288 | met |

Over every corner and mismatch sample the model reads an SNDR of 59.4 to 63.6 dB, an effective test-mode offset of -14.99 (ss_hot, sample 19) to 12.85 mV, and a test-code error of 0.05 to 0.25% through the mapping of doc/datasheet.md. The model's tone amplitude agrees with the transistors' within 0.013 dB at every corner. Over clocks 200 to 300 the test-mode runs read an oscillation of 456.5 kHz at every corner, which is that count's resolution of one clock in 92 (doc/design_notes.md). Power is 0.61 mW at tt against 3.2 mW.

That CI run took 31 minutes of wall time and printed 223.1 core-minutes of bench time on 8 cores with the machine to itself. A clean-clone CI of a1bedcf, which after baf5d35 only joins the model's two readers of name-value files, gave both tables to the last digit, in 34 minutes and 242.7 core-minutes. Alone on one core with `signoff sim`, a model sample with its block runs takes 22 s of CPU at tt and 32 s at ss_hot against its 20 s bound, and the tone and test-mode runs stood at 1218 s and 682 s of CPU at tt against 15 and 10 minutes when `make run-times` last ran (doc/records/run-times.md, before the model joined them). Counted with those alone-times, CI comes to about 245 core-minutes against the run budget's 210, so run_budget stands in signoff/pending. No faster integration method gives the same decisions as the reference of `make method-check` (doc/design_notes.md, Run cost).

## The drawn core

The resonator core is the one block drawn. layout/resonator_core.py places its 84 whole MIM units in one common-centroid array (7 by 13 cells inside a ring of dummies tied to vcm), with every capacitor's centroid on the array's centre, from one table of counts that the script checks. The trim, dither and test-DAC cells sit at the ends of the centre row, the damping capacitor under its own switches, and the lvt transmission gates in one row beside the array with the phase lines along it. The cell is 238.9 by 152.2 µm. `make layout` writes build/layout/resonator_core.gds, which is never committed.

![Unit assignment of the array](doc/resonator_core_array.png)

`signoff run signoff/resonator_core.toml` checks the GDS with the kit's KLayout deck and Magic, matches it in netgen against spice/resonator_core.spice, extracts its capacitance with Magic and runs the notch bench on the extraction at every corner, with the op-amps, bias tree and clock generator around it taken from their schematics. A planted fault (tests/faults/layout_unit.patch) moves one k1 unit onto the a1 plate and must fail LVS. In signoff/modulator.toml the core has its layout key, so every bench that holds the core, the loop benches and the model's block runs included, simulates its extraction; the other blocks are simulated from their schematics. The extraction's nominal notch sits 0.020 to 0.024% below the schematic's (doc/records/notch-extraction.md, made before the test DAC grew from 0.40 to 0.47 unit and not made again since).

## Faults

Four planted faults are patches that signoff applies to a copy. A halved Miller capacitor must fail the stability row, one k1 unit of the array wired to the a1 plate must fail LVS, k1 drawn as 8 units in the schematic and the layout's count table together (tests/faults/k1_eight_units.patch) must fail the model's sndr row, and a counter on falling edges of y must fail the counter bench. A pytest test applies a fifth patch, a count window one clock short, and the counter bench must fail on it too.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below:

    make sim     # the whole modulator on transistors at typical, prints the tone amplitude
    make test    # the test command that CI calls: builds the netlists and runs pytest

`make sim` runs the tone bench alone at tt, which took 1218 s of CPU (20 minutes of wall time, `make run-times`). `.ci/run` installs the Python package, builds everything from source, runs `make test`, then `signoff run` on every configuration in signoff/. It prints every bench's run count, longest and summed run time (start to end, killed runs included), the summed core-minutes, signoff/pending and its own wall time.

Longer runs are make targets whose results are recorded in doc/records, each file naming the command that made it:

| Target | Runs |
|---|---|
| `make run-times` | one tone, test-mode, notch, loop-fit, lfsr and model run at tt and a model run at ss_hot, one after the other, with wall and CPU time and the sum of counts times CPU times |
| `make testcode-mapping` | the nominal model bench at tt, then the model's test code over 25 notch shifts and 7 offsets, fitting the mapping (sable_notch/testcode_mapping.txt) |
| `make datasheet-plots` | the datasheet's plots from the last `signoff run`'s folders and the mapping's sweep (needs matplotlib, `pip install '.[plot]'`) |
| `make counter-test`, `make flow` | the counter bench and the OpenROAD flow of the test logic, as signoff runs them |
| `make method-check` | tone and test mode at tt and ss_cold against the same decks at Gear, 0.5 ns and reltol=1e-4 (a reference run is kept until its deck, netlists, dither, layout or configuration change) |
| `make testmode-mismatch` | test mode from rest over 30 mismatch samples at ss_cold |
| `make testmode-long` | test mode over 1000 clocks at tt and ss_cold, with the peak of each integrator in every 30-clock block |
| `make notch-extraction` | the nominal notch of the core's schematic against its extraction at every corner |
| `make crossed-corners` | each block's shortest bench at the crossings of supply, temperature and passives that the specification's ranges allow |
| `make miller-sweep`, `make notch-trim` | settling against the Miller capacitor, and the extracted core's nominal notch at five sizes of the trim cell |
| `make reset-test`, `make entry-test` | the Icarus reset check and the test-entry bench of the test logic |
| `make layout`, `make array-png` | build/layout/resonator_core.gds from layout/resonator_core.py, and the array picture doc/resonator_core_array.png |

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout (with its Python module klayout.db), GNU make, Python 3 with numpy, pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine (`signoff help`). signoff runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for samples, and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and nothing is signed off then.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, and the top level sable_notch.spice |
| benches/ | ngspice decks and the scripts of command benches |
| sable_notch/ | Python measurement code (tone, test mode, notch coefficients, loop fit), the model's block parameters and runner, and the command benches |
| model/ | the real-number SystemVerilog model of the loop and its top |
| rtl/ | the test logic: test_logic, dither_lfsr (synchroniser and LFSR) and notch_counter |
| flow/ | synthesis of the dither logic and its SPICE netlister, and the OpenROAD flow of the test logic |
| layout/ | resonator_core.py, the klayout.db script that draws the core |
| signoff/ | modulator.toml and resonator_core.toml, the locked modulator.limits.toml and resonator_core.limits.toml, pending |
| tests/ | pytest tests, cases/, fixtures/, faults/ |
| doc/ | datasheet.md and its plots, design_review.rst, design_notes.md, records/, the core's array picture |
