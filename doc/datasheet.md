# sable-notch datasheet

sable-notch digitizes a 455 kHz IF of 20 kHz bandwidth into a one-bit stream at 6 MHz. It is a second-order switched-capacitor bandpass sigma-delta modulator on SKY130 with one analog supply. A production test mode turns the loop into a relay oscillator at the resonator's centre frequency and reports that frequency as a 13-bit code, so a tester can read every die's notch without a spectrum analyser.

## How it works

Two parasitic-insensitive integrators form a lossless-discrete-integrator resonator whose poles sit at 455 kHz (k1 k2 = 0.2228 at 6 MHz). A StrongARM comparator quantizes the second integrator once a clock, and a one-bit capacitive DAC feeds the decision back into both integrators, so the quantization noise is notched at 455 kHz and the signal passes with unit gain. The resonator ratio is predistorted against the op-amps' finite gain by a fractional unit in I1's integrating capacitor, and every ratio capacitor is drawn as whole MIM units in one common-centroid array.

In test mode the input is grounded inside the IP, the main DAC plates are parked at vcm, a small test DAC drives I2 with the reversed sign, and a damping capacitor sets the resonator's Q near 10. The loop then oscillates at the notch with about 40% (I1) and 55% (I2) of the ±0.4 V design swing about vcm, to which each integrator is scaled. A 15-bit LFSR dither of 0.15 unit on I1 starts the oscillation from rest and keeps the relay off the clock's rational locks. After 1024 clocks of settling the counter counts rising edges of y over 8192 clocks and latches the count.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply, also for the test logic |
| vin | input | vcm ± 0.4 V full scale | IF input, sampled on 9 units (about 0.5 pF) |
| vcm | reference | 0.9 V | common mode, decoupled inside the IP |
| vrefp, vrefn | reference | 1.3 V, 0.5 V | DAC references, decoupled inside the IP |
| ibias | input | 10 µA into the IP | bias reference current |
| clk | input | 6 MHz, 50% duty | sampling clock |
| test | input | logic, asynchronous | test mode while high |
| rst_n | input | logic | resets the test logic and loads the LFSR seed |
| y | output | logic | bitstream, valid from the decision after each falling clk edge to the next |
| test_code[12:0] | output | logic | rising edges of y counted in the test window |
| code_valid | output | logic | high from the end of the window until test falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Clock | | 6 | | MHz |
| Input, -6 dBFS | | 0.2 | | V amplitude |
| Bias current | | 10 | | µA |

## Results

The table holds the figures of the sign-off run that `.ci/run` made on a clean clone of commit baf5d35 (the README gives every row). Each figure says what it was simulated on: the model, with parameters from block runs on the extracted core at the same corner and sample; the whole circuit, with the resonator core extracted and the other blocks from their schematics; or a block's schematic alone. The corners are tt (1.8 V, 27 °C), ss_cold and ss_hot (1.62 V, -40 and 85 °C, resistors and capacitors high) and ff_cold (1.98 V, -40 °C, low), with 30 fixed-seed mismatch samples where a row asks for them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |
|---|---|---|---|---|---|---|---|---|
| In-band SNDR, 445 to 465 kHz, -6 dBFS tone, 65536 samples (model) | at least 50 | 61.135 | dB | ss_hot | 61.135 | 63.554 | met on the schematic | model, parameters from block runs on the extracted core |
| In-band SNDR in 30 of 30 mismatch samples, slow, 1.62 V, -40 and 85 C (model) | at least 50 | 59.435 | dB | ss_hot sample 18 | 59.435 | 62.554 | met on the schematic | model, parameters from block runs on the extracted core |
| Model tone amplitude against the whole circuit with the extracted core, absolute difference | at least 0, at most 0.5 | 0.0056011 | dB | ff_cold | 0.0056011 | 0.013095 | met on the schematic | model, parameters from block runs on the extracted core |
| Notch error against 455 kHz, from the extracted core's resonator coefficients, every corner and mismatch sample | at least 0, at most 1 | 0.00038075 | % | ss_hot sample 27 | 0.00038075 | 0.076416 | met on the schematic | extracted core, other blocks from schematics |
| Integrator settling to 0.1% of a 0.4 V step (extracted core) | at least 0, at most 70 | 60.778 | ns | ss_hot | 54.304 | 60.778 | met on the schematic | extracted core, other blocks from schematics, phases and DAC plates from ideal sources |
| Notch read through the test code and the datasheet's fixed linear mapping, error against the notch, every corner and mismatch sample (model) | at least 0, at most 0.5 | 0.051059 | % | tt sample 29 | 0.051059 | 0.2527 | met on the schematic | model, parameters from block runs on the extracted core |
| Power from every supply, reference and bias port at typical, 1.8 V, 27 C (transistors) | at least 0, at most 3.2 | 0.61169 | mW | tt | 0.61169 | 0.61169 | met on the schematic | extracted core, other blocks from schematics |
| Demodulated tone amplitude of the whole modulator on transistors, 400 clocks, every corner | at least -7, at most -5 | -6.0306 | dBFS | ff_cold | -6.0306 | -6.0148 | met on the schematic | extracted core, other blocks from schematics |
| Settled test-mode oscillation amplitude of each integrator, share of its design swing (transistors) | at least 30, at most 70 | 37.076 | % | ff_cold | 37.076 | 57.32 | met on the schematic | extracted core, other blocks from schematics |
| Phase margin of each op-amp in its integrating-phase feedback network, with its real load | at least 60 | 65.249 | deg | ff_cold | 65.249 | 86.833 | met on the schematic | extracted core, other blocks from schematics |
| Worst setup slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 1.9165 | ns | tt | 1.9165 | 1.9165 | met | routed gate level |
| Worst hold slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 0.1936 | ns | tt | 0.1936 | 0.1936 | met | routed gate level |
| Routing, DRC and electrical violations of the routed counter | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | routed gate level |
| Free-running model against the transistors' test-mode states, driven by their own y and dither, rms over 299 clocks | at least 0, at most 3 | 4.145 | mV | ff_cold | 1.7824 | 4.145 | missed on the schematic | model against the whole circuit with the extracted core |
| Offset at the comparator in test mode, the comparator's threshold less I1's constant step over k1, from the model's block runs | at least -15, at most 15 | -14.989 | mV | ss_hot sample 19 | -14.989 | 12.848 | met on the schematic | model, parameters from block runs on the extracted core |


## Reading the notch in test mode

Raise test with clk running and rst_n high. The test pin passes a two-flip-flop synchroniser, and the count starts 1024 clocks after the synchronised edge. code_valid rises about 9220 clocks later (1.54 ms at 6 MHz) and stays high with test_code until test falls. Lowering and raising test starts a new measurement, with the same dither sequence from the LFSR's seed.

The notch follows from the code by one fixed linear mapping, with no calibration:

notch = α · code + β, with α = 672.30 Hz a count and β = 37900 Hz.

The mapping was fitted once on the model with the block parameters of the typical corner, over 25 notch shifts from -1.5% to +1.5% and 7 effective comparator offsets from -15 to +15 mV (doc/records/testcode-mapping.md). α is below the 732.4 Hz a count of 6 MHz / 8192 because the sampled relay follows the notch with a slope of about 0.92. Over that sweep the mapped code is within 0.30% of the notch, and over every corner and mismatch sample of the sign-off run, each with runs at k1 k2 shifted by ±2%, within 0.25% against the specification's 0.5%. A typical die reads 620.

## Noise

ngspice has no periodic noise analysis, so the noise figures are an estimate. A .noise run of each integrator in its integrating phase, with its op-amp closed on its own capacitors and every switch on, gives the output noise of the op-amp and the switches (48 and 56 µV rms at typical). The model doubles that power for the sampling phase and applies it as seeded noise once a clock, which is 68 µV (I1) and 79 µV (I2) rms a clock at typical. In-band, this noise sits below the quantization noise: at typical the model reads 61.47 dB with it, 61.34 dB without it and 61.42 dB with four times its power, far less than the tone's phase alone moves it (59.9 to 62.5 dB over six phases, doc/design_notes.md, Loop model).

## Known limits

- The op-amp's steepest output slope is 21.2 to 25.6 V/µs at tt and the slow corners, against the design's own 30 V/µs target. Settling still meets its 70 ns, at 60.8 ns worst.
- The model, running free against the transistors' test-mode states, reads up to 4.1 mV rms at ff_cold against a 3 mV target, because its damping term from the block runs is 3% high there. The tone amplitude of the model agrees with the transistors within 0.013 dB at every corner.
- The effective offset at the comparator in test mode reaches -14.99 mV in one sample at ss_hot, close to the 15 mV that the relay's start and the mapping were designed for, because the constant switch charge of the core is about twice its 3 mV budget.
- The notch is untrimmed. Capacitor mismatch spreads it by 0.03% (one sigma), and the extraction's couplings move it by about 0.02%.
- The IP has been simulated only, on schematics with the resonator core drawn and extracted. The op-amps, comparator, DAC, clock generator and bias tree are not drawn yet.

## Plots

The plots were made by `make datasheet-plots` from the run folders of the clean-clone CI of baf5d35 and from the mapping's sweep; doc/plots.md names the folder of each.

![Model output spectrum at -6 dBFS, tt and ss_hot](datasheet_spectrum.png)

![Model SNDR against input level at tt](datasheet_level.png)

![Test-mode oscillation on transistors at tt](datasheet_testmode.png)

![Test code against the notch over the mapping's sweep](datasheet_mapping.png)

![Drawn resonator core](datasheet_layout.png)
