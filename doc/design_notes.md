# Design notes

Each entry is a design failure met while the circuits were built, with its cause and the fix. They are kept so that nobody walks into the same trap twice.

## Op-amp and bias tree

**Settling was 76 ns at tt, with a 0.5 mV creep lasting 35 ns.** The output swing coupled into the shared `ib` node through the gate-drain capacitance of the current sinks. With 10/2 µm units that node carried about 1.7 pF behind a 7 kΩ diode and took about 12 ns to recover. The sinks are now 5/1 µm units, and the node recovers in about 3 ns.

**The settling bench judged the switch kick, not the op-amp.** The virtual-ground switch opens at the end of the phase and its charge landed inside the measurement window. The bench now takes the final value 0.5 ns before the early phase falls.

**Gain at ss_cold was 65 dB, with 1 to 2 mV of systematic offset.** The pfet_01v8 threshold is about 1.16 V at ss_cold, and a short second-stage device (l = 0.5 µm) did not match the long loads (l = 2.33 µm), which the weak first stage made worse. Wider and shorter loads (36/1.8 µm) with a 40/0.6 µm second stage bring the systematic offset under 0.15 mV.

**Offset sigma was 0.83 mV against 0.8 mV.** The input pair and the loads each contributed about 0.57 mV. Both were made larger, giving 0.72 mV.

**Phase margin fell to 59.9 degrees at ff_cold after the Miller capacitor was shrunk.** The loop bandwidth at ff_cold is about 1.7 times that at ss_hot. A longer nulling resistor (l = 5.5 µm) gives the phase lead back, with 4 Miller units of 9.2 µm.

**Phase margin fell to 41 degrees at ff_cold with an 80/1.2 µm second stage**, tried for more gain at the swing edge. The nulling resistor and that device's gate capacitance add a third pole, so the second-stage device stays small.

**Steps at ff_cold came out 0.389 V, 3% short of 0.4 V.** Switch charge walks each integrator every clock (I1 by about -6 to -11 mV, I2 by -1 to -6 mV, largest at ff_cold). The settling bench offsets its plate levels to cancel it, so every step stays within 2% of 0.4 V.

**Stacked diode cascodes do not fit the supply.** On the PMOS side they need 2 × 1.25 V at ss_cold, more than 1.62 V, so the bias tree uses self-cascodes with lvt PMOS devices.

## Test logic

**Yosys reported that dither had no driver.** The kit cells were black boxes with no pin directions. The synthesis script now reads the Liberty with `read_liberty -lib` first.

**The netlister refused conb_1 with its LO pin open.** Yosys leaves open pins out of its JSON netlist. Output pins are now read from the Liberty, and an open output gets a node of its own.

**The lfsr bench read 11 mismatches at tt.** At ngspice's default reltol with a 5 ns maximum step, the kit's flip-flops switched up to 0.43 ns before clk crossed its threshold, and the next bit took the new value. The bench runs with `reltol=1e-4`.

**The Icarus reset test first reported one unknown output.** rst_n driven to 0 at time 0 makes no falling edge, so the asynchronous reset never fired. The testbench now starts rst_n at x and then drives it low.

**A seed of one kept the dither low for the first clocks of test mode.** That seed sits just after the sequence's run of fourteen zeros. The seed is now 15'h0421, in a well-mixed stretch.

## Resonator core

**The first test-mode run oscillated 1.6% low with twice the planned damping.** The phase sources of a private check overlapped phi2d with the next phi1 by about 1 ns, which shorted V2 to I2's virtual ground through the toggled damping plate. With the phases non-overlapping, the relay runs at 455.2 kHz. The clock generator's non-overlap rows (3 to 8 ns at every corner) guard the real circuit against the same fault.
