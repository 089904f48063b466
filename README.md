# sable-notch

sable-notch is a second-order switched-capacitor bandpass sigma-delta modulator for a 455 kHz IF of 20 kHz bandwidth on SKY130, clocked at 6 MHz (an oversampling ratio of 150). A lossless-discrete-integrator resonator of two parasitic-insensitive integrators puts the noise-transfer zeros at 455 kHz, a StrongARM comparator quantizes x2 to one bit, and a one-bit capacitive DAC feeds the decision back into both integrators. A test pin turns the loop into a damped relay oscillator at the resonator's centre frequency, so that a tester can read the notch as a count.

Every analog block is hand-written SPICE on the kit's 1.8 V devices and cap_mim_m3_1. The test logic is SystemVerilog, synthesised to sky130_fd_sc_hd cells and simulated as that gate-level netlist inside the transistor benches.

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
        |   I2: k2 14, a2 6, test 0.37, damping 1 / 21 |                  |
        +---+---------------------------+------------+                  |
         vg1|  v1                    vg2|  v2                           |
        +---v---+                   +---v---+       +------------+      |
        | opamp |---- x1 -----------| opamp |- x2 ->| comparator |--+-- y
        +---^---+                   +---^---+       +-----^------+  |   |
            | ib1                       | ib2             | latch   |   |
        +---+---------------------------+---+       +-----+------+  |   |
 ibias->|           bias_tree               |  clk->| clock_gen  |  |   |
        +-----------------------------------+       +------------+  |   |
                                                  clk, rst_n, test -+-> test_logic (LFSR)
```

| Port | Direction | Level | Note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one analog supply |
| vin | input | vcm ± 0.4 V is full scale | driven through 1 kΩ in the benches |
| vcm | reference | 0.9 V | 50 Ω in the benches, decoupled inside the IP |
| vrefp, vrefn | reference | 1.3 V, 0.5 V | 50 Ω in the benches, decoupled inside the IP |
| ibias | input | 10 µA into the IP | 10 MΩ across the source in the benches |
| clk | input | 6 MHz | 1 ns edges through 100 Ω in the benches |
| test | input | logic | grounds vin, parks the main DACs, drives the reversed test DAC, closes the damping and enables the dither |
| rst_n | input | logic | loads the LFSR seed |
| y | output | logic | bitstream, valid from the comparator decision to the next one |

## Results

RESULTS_TABLE

## Getting started

Two commands do all the set-up on a fresh machine with the tools below:

    make sim     # the whole modulator on transistors at typical, prints the tone amplitude
    make test    # the test command that CI calls: builds the netlists and runs pytest

`make sim` takes about twenty minutes on one core, because the gate-level test logic and Gear integration make the whole circuit slow to simulate. `.ci/run` installs the Python package, builds everything from source, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, GNU make, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine (`signoff help`). signoff runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for samples, and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and nothing is signed off then.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, and the top level sable_notch.spice |
| benches/ | ngspice decks and the scripts of command benches |
| sable_notch/ | Python measurement code (tone, test mode, notch) |
| rtl/ | the test logic |
| flow/ | synthesis of the test logic and its SPICE netlister |
| signoff/ | modulator.toml, the locked modulator.limits.toml, pending |
| tests/ | pytest tests, cases/, fixtures/, faults/ |
| doc/ | design_review.rst, design_notes.md |
