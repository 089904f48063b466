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

**On the extracted core the loop bandwidth at ss_hot fell to 21.6 MHz, under its own 22 MHz row, and the phase margin at ff_cold to 62.9 degrees.** The drawn core adds about 0.26 pF at each virtual ground (mostly to vcm and across the two integrators) and about 0.3 pF at each output. A longer nulling resistor (l = 6.5 µm against 5.5 µm) moves the left-half-plane zero down and helps both: 23.3 MHz at ss_hot, 65.3 degrees at ff_cold and 80.0 at ss_cold. A Miller capacitor 4% smaller would have reached 22.2 MHz and 60.8 degrees, too close to both rows. The halved-Miller fault still reads 32 to 56 degrees at every corner. The zero costs settling time: the slowest step now settles in 60.7 ns at ss_hot against 55.0 ns before, inside the 70 ns row.

**The settling bench's steps left their 0.4 V band on the extracted core.** At ss_hot I2's down step came out 0.3919 V and at ff_cold I1's down step 0.4090 V, over the bench's 2%, because the switch charge of the drawn core differs from the schematic's. The plate levels of the five judged steps were set again from the four corners' step errors, each to the middle of its spread, which leaves every step within 1.7%.

**The slew figure read a switch kick, not the op-amp.** Moved onto the resonator core cell, the settling bench reads I1's steepest slope at 28.3 V/µs at ss_cold and 25.7 V/µs at ss_hot, under the own 30 V/µs row. The waveforms show I1 slewing at a steady 25 to 26 V/µs at ss_hot in both directions, on the old deck too. That deck's 35.7 V/µs came exactly 3 ns into the phase, where the output was still recovering from a switch kick that ran against the step. In the real core the k2 plate's kick runs with the step when it starts at the edge of the swing, so the slewing slope itself is the steepest. I2's 63 V/µs is inflated the same way (its 20 to 80% slope is about 27 V/µs at ss_hot). Settling holds at 51.9 and 54.6 ns against 70 ns. More slew needs more tail and sink current, and the op-amp already draws 13 units of 10 µA against its own 150 µA row, so opamp_slew stays in signoff/pending. The measure itself is unchanged.

**The slew was set by the first stage, with the sinks close behind.** We probed the currents of I1's op-amp through its settling steps at ss_hot (a copy of the settling deck's run at that corner). In the steepest part of a step only 17 to 20 µA of the 38 µA tail reached the Miller capacitor. The virtual ground moves by only about 0.1 V, which leaves the input pair partly steered, and the mirror's gate (two 36/1.8 µm devices) lags the pair by about 3 ns. In the falling step the drive device still carried 17 µA, and 30 V/µs into the output's 2.56 pF and the 0.72 pF Miller capacitor needs about 98 µA, against 90 µA of sink. The ib node moved by about 3 mV, so the bias tree was not the limit. Current alone would need about 60 µA of tail and 105 µA of sink, over the 150 µA row.

**A class-AB sink bought the slew but gave the loop a memory, so it was taken out again.** The second attempt drove the sinks class-AB. The sink gate followed o1 through three 0.18 pF MIM units and took its dc level from ib through three long nfets in series (gates at vdd, 0.3 to 1.5 MΩ), with 6 tail and 8 sink units, a 36 µm drive device and a 4 µm nulling resistor. It met the slew at every corner on the extraction (42.4, 36.8, 32.4 and 52.4 V/µs at tt, ss_cold, ss_hot and ff_cold), settled in 46.7 ns at worst and drew 136 to 140 µA. But the bleed moves charge off the sink gate while o1 swings, and that charge comes back over several clocks, so each integrator update depends on the steps before it. The loop fit's residual at tt rose from 0.0045 to 0.020 mV, and over two samples a corner notch_method_check read up to 0.11% and loopfit_standard_error up to 0.24%, with one ss_cold sample too ill-conditioned to fit. The class-A op-amp was kept and opamp_slew stays in signoff/pending. A single 0.42/20 µm bleed device can't be simulated at ss, because the kit's model bin for it stops ngspice with a negative Pclm, so the attempt used three 8 µm devices in series. On the way, the first class-AB version oscillated as a follower at about 100 MHz, because the coupling capacitors and the 6.5 µm nulling resistor formed a third pole in the holding phase, where the integrating capacitor alone closes a loop that is nearly a follower. The stability bench now prints the margin and crossover of each op-amp's holding loop, without a row. With the class-A op-amp I1's holding loop reads 36 degrees at ss_cold, against 64 degrees and more in the integrating phase.

**Stacked diode cascodes do not fit the supply.** On the PMOS side they need 2 × 1.25 V at ss_cold, more than 1.62 V, so the bias tree uses self-cascodes with lvt PMOS devices.

**One notch run read 444 kHz with a pole radius of 0.991.** That run (tt, without the trim cell) missed a linear state update by 30 mV rms, against 0.05 mV for a clean run, most likely because trapezoidal ringing glitched a decision after the instant at which the fit samples y (the run was not traced further). The fit had no way to notice. The notch command now refuses a fit that misses by more than 1 mV rms, and the notch bench runs with Gear integration. The same run then read 454.4 kHz.

**The settling bench gave no value at the crossing of the slow process with the high supply.** At ss, -40 C and 1.98 V the steps came out 0.390 to 0.411 V, up to 2.9% off the bench's band of 0.4 V within 2%, because the switch charge of the plate switches grows with the supply and the plate levels are set for the locked corners. The steps themselves settled in 39.5 to 56.8 ns against 70 ns. The case stands in signoff/pending as crossed_settling_step. The same crossings were otherwise met by every block (doc/records/crossed-corners.md), apart from the slew, which misses there as at the locked slow corners.

## Clock generator

**The late-phase delay came out 5.8 ns at ss_cold against 2.7 ns at ff_cold.** Gate delays alone spread 2.5:1 over the corners, and the slow RC ramp fed a standard-threshold inverter with almost no overdrive at ss_cold. The delay and the non-overlap feedback now come from a poly resistor and a MIM capacitor (about 1.7:1 over the corners), squared up by low-threshold inverters.

**The poly resistors were drawn 0.5 µm wide,** which is not one of the kit's standard widths. They are now 0.69 µm wide, with the lengths tuned again at every corner.

## Comparator

**The comparator decided on its own kickback.** With x2 driven through 2 kΩ and 1 pF, the input took a 27 mV kick at evaluation against 3 mV on the decoupled vcm, which reads as an offset of tens of mV. The input gates are now sampled onto 0.14 pF MIM capacitors and floated before the tail turns on, three inverter delays after the samplers open (one delay was not enough and left about 2 mV).

**The comparator showed 7.8 mV of hysteresis.** A NAND latch sat directly on the StrongARM outputs, and its load changed with its state. Inverters now sit in between, with a NOR latch behind them.

**y glitched near threshold at ss_cold.** Both StrongARM outputs dip together before they separate, and the first output detectors were skewed the wrong way, so they fired on the losing side. The detectors now have a strong low-threshold pull-down and a weak pull-up.

**Decisions at ss_cold remembered the previous one.** NMOS-only samplers could not track near vcm because of body effect. The samplers are transmission gates.

**The first decision had no defined start.** A `.nodeset` on the latch was lost at ff_cold, and with latch high at time zero the StrongARM outputs sat at 0.78 V. The cell sets `.ic` on its latch and on both StrongARM outputs, and the benches start with clk high and skip the first decision.

**In the whole loop, decisions flipped for inputs of up to 40 mV.** The loop runs showed the comparator resolving against inputs that it resolved correctly alone. Trapezoidal integration at the 1 ns step rang on the comparator clock (1.54 V, 1.90 V, 1.71 V on consecutive points), which briefly released the reset devices during regeneration. With Gear integration the same 60 clocks of test mode gave no wrong decision, so every bench that depends on the decisions runs with `method=gear`. The loop-fit bench fits its matrix against the decisions that were actually made, but a glitched decision still spoils the fit, so it runs with Gear as well.

## Feedback DAC

**Reference decoupling was sized against droop, not settling.** A 7-unit plate switched by 0.4 V onto 4.1 pF droops a reference by about 40 mV, and the 50 Ω source restores it with a 0.2 ns time constant, so the switches set the plate settling. The 4.1 pF MIM decoupling on vrefp, vrefn and vcm also keeps vcm quiet for the comparator.

## Test logic

**Yosys reported that dither had no driver.** The kit cells were black boxes with no pin directions. The synthesis script now reads the Liberty with `read_liberty -lib` first.

**The netlister refused conb_1 with its LO pin open.** Yosys leaves open pins out of its JSON netlist. Output pins are now read from the Liberty, and an open output gets a node of its own.

**The lfsr bench read 11 mismatches at tt.** At ngspice's default reltol with a 5 ns maximum step, the kit's flip-flops switched up to 0.43 ns before clk crossed its threshold, and the next bit took the new value. The bench runs with `reltol=1e-4`.

**The Icarus reset test first reported one unknown output.** rst_n driven to 0 at time 0 makes no falling edge, so the asynchronous reset never fired. The testbench now starts rst_n at x and then drives it low.

**A seed of one kept the dither low for the first clocks of test mode.** That seed sits just after the sequence's run of fourteen zeros. The seed is now 15'h0421, in a well-mixed stretch.

**The LFSR ran on with test low.** The dither state at test entry then depended on how long the part had been powered, so the same die could read different codes on a retest. The test pin now passes a two-flip-flop synchroniser, and the synchronised level holds the LFSR at its seed while it is low. The all-zero state steps to 000...01, so an upset cannot stop the dither, and the sequence from the seed is unchanged. `test_entry_tb` enters and leaves test at 18 phases of the clock, from the seed and from a forced all-zero register.

**The lfsr bench raised test exactly on a clock edge.** That was harmless while the LFSR ignored test, but with a synchroniser it is a race between the two flip-flops' sampling and the pin. The bench now raises test a quarter clock before an edge, as the Icarus benches do.

**The loop benches' clock was typed in twice.** The dither source took the clock period and its first rising crossing from the Makefile (166.6667 ns and 10.5 ns), beside the clock source in benches/ports.inc, and the method check repeated 10.5 ns. A change to ports.inc would have shifted the dither against the clock with no error. Both now read the vclk pulse from ports.inc (sable_notch/ports.py), and a deck whose clock they cannot read fails. The clock-to-dither delays that the dither source replays are typed-in figures of the lfsr bench at tt, so the lfsr bench now prints their difference from its own measurement, held to 0.05 ns by the own row dither_source_delay.

**Two `signoff sim` runs of one bench at once collide.** The second is refused or empties the first one's folder. Parallel corners each get their own `--out`.

**The dither plate moved before I1's virtual-ground gate was off.** The LFSR stepped on the rising clk edge, which also ends phi2, the phase in which I1 takes the dither plate's charge. The LFSR now steps on the falling edge, so the plate net dith moves while the plate is parked at vcm, and phi2d connects it about 10 ns later at tt. The synchroniser and the held seed are unchanged, so the first step comes half a clock earlier after test rises. The lfsr bench now measures the time from dith leaving its level by 5 mV to phi2d rising, with clock_gen driven from clk, and holds it to 2 ns at every corner (dither_phi2d_margin).

**clock_gen made the lfsr bench five times longer.** At the reltol of 1e-4 that the flip-flops need, the clock generator alone took about 400 time points a clock, against about 80 for the logic, and the bench ran 11 minutes at tt under load. A second, short run for the phases after the 40-clock sequence run, with a charge tolerance of 1e-13, cut that to about 2 minutes, but at ff_cold its LFSR never stepped to its first one, while the same run alone or after a shorter first run stepped correctly. At that tolerance the steps across the clock edge reached 200 ps, while the three set flip-flops of the seed, clocked through an inverter, sample only about 190 ps before their neighbours' outputs change at ff_cold, so the result was numerical. The bench is now one run at the default charge tolerance, and a switch passes clk to the clock generator only for the two clocks of the dither's first rise and fall, which added about 900 time points to the sequence's 3400. Test now rises after 10 clocks of held seed in place of 20, so the sequence covers 30 clocks with the same 20 in test mode, and the bench took 118 s at tt against 116 s for the earlier 40-clock bench under similar load (another run beside it and a load average of about 2.4).

**The entry bench read the LFSR on the edge that steps it.** With the LFSR on the falling edge, a read at `@(negedge clk)` raced with the register's update. The bench now reads a step after the falling edge.

**The counter's test code is cleared on test exit.** test_code and code_valid are cleared as soon as the synchronised test falls, and every entry starts the 1024-clock delay again, so a tester never reads a code from an earlier entry. The counter bench exits in the delay, in the window and on the code's own edge, and checks the next entry's code.

## Resonator core

**The first test-mode run oscillated 1.6% low with twice the planned damping.** The phase sources of a private check overlapped phi2d with the next phi1 by about 1 ns, which shorted V2 to I2's virtual ground through the toggled damping plate. With the phases non-overlapping, the relay runs at 455.2 kHz. The clock generator's non-overlap rows (3 to 8 ns at every corner) guard the real circuit against the same fault.

**The whole-circuit runs take far longer than the planned 7 minutes.** The gate-level test logic (19 cells, 498 transistors) makes the matrix load about seven times that of the analog loop alone (3700 against 1082 circuit equations), even when its clock is held, and Gear integration roughly doubles the run time again. In the last full sign-off run, with eight runs sharing eight cores, a tone run took up to 53 minutes (ff_cold) and a test-mode run up to 36 minutes, and the whole CI took 68 minutes. The benches use a 10 ns print step, which lets the step grow between clock edges, and allow 90 minutes a run. The run time stands as a known miss of the plan's 7-minute and 30-minute targets.

**The test-mode swing of I1 came out 28.6% at tt, under the 30% floor.** A fit of the state update in test mode gave a damping of 0.060 against the planned 1/21, because the junctions of the two 2/4 µm switches on the toggled plate add about a quarter of a unit. The relay amplitude follows the ratio of the test DAC to the damping, so both integrators came out low (28.6% and 47.3%). The damping switches are now 1/2 µm, the damping capacitor is 0.88 unit so that capacitor and junctions make 1/21 together, and the test DAC is 0.40 unit. The difference equations then give about 40% and 57%, inside the 30 to 70% window with room for the spread.

**With the 0.40-unit test DAC, I2 peaks at 74.6% at tt.** The loop alone with a periodic dither pattern gave 39.9% and 62.3% at tt, but the whole circuit with the LFSR dither peaks at 46.3% and 74.6% at tt, while ss_cold, ss_hot and ff_cold stay between 40.7% and 65.4%. The difference is most likely the dither sequence, since a random sequence now and then lines up with the relay where a periodic one does not. This was not checked further. This is the second recorded attempt at the swing window, and testmode_swing stays in signoff/pending. A third attempt with a 0.35-unit test DAC (side 2.897 µm) gave 38.3% and 61.6% at tt in one whole-circuit run (`signoff sim ... testmode --corner tt`). It has not been run at the other corners yet, so the committed core keeps the 0.40-unit cell that the last full sign-off run measured.

**With the LFSR held at its seed, the 0.40-unit test DAC lands inside the window at tt.** The free-running LFSR entered test mode at whatever state the run had reached, so each run saw a different dither. Replayed from the seed, the 300-clock runs read 39.4% and 61.8% at tt, 40.2% and 63.7% at ss_cold, 39.9% and 63.6% at ss_hot and 39.5% and 60.6% at ff_cold (`signoff sim signoff/modulator.toml testmode` at each corner). The window of the bench is still clocks 200 to 300, and whether the envelope has settled there is not yet shown.

**Test mode starts from rest and keeps oscillating in every mismatch sample at ss_cold.** `make testmode-mismatch` ran the whole circuit in test mode from rest over 30 mismatch samples at ss_cold. On the schematic core, before it was drawn, y toggled in every sample, with swings of 39.0 to 41.1% (I1) and 63.3 to 64.8% (I2) over clocks 200 to 300. On the extracted core with its damping gate held at vcm in normal mode (doc/records/testmode-mismatch.md) y again toggled in every sample, with swings of 36.3 to 39.8% and 57.0 to 61.4%, so the mismatch moves the relay's amplitude by under 5 points. The loop fit reads the constant charge that each integrator takes every clock, which is the switch charge with the op-amp offsets. Referred to x2 through k1 it is 5.8 to 6.5 mV at ss_cold and 0.4 to 6.5 mV over the eight samples it ran at the four corners on the extracted core. With the comparator's own offset (sigma 1.86 mV) that leaves the effective offset well inside the 15 mV budget. The relay's difference equations show why that is harmless. Test mode applies the test DAC's charge at once, so from rest x2 rings up to about 36% of the swing (140 mV) within 30 clocks, far past any offset of this size, and once it oscillates an offset e only shifts the switching level of a 230 mV swing. That moves the duty of y and the swing by about e/A, and the frequency only in second order. The own row on the effective offset with switch charge in every sample comes with the model's block runs.

**The test-mode envelope seemed to creep up over the 300-clock run.** In the first landing the peak of I2 in each 30-clock block rose from 61 to 75% between clocks 60 and 300. Runs of 1000 clocks with the LFSR held at its seed (`make testmode-long`, on the schematic core and again on the extraction) show the envelope settling within about 150 clocks, as a Q near 10 predicts, and then wandering by about 3 points from block to block as the dither lines up with the relay or against it. Across clocks 200 to 1000 the peak of the second half differs from the first by -2.0 to +1.7 points. So the creep was the dither's random walk, which the free-running LFSR made different in every run, and not a damping below its design value. The bench judges clocks 200 to 300 and prints that growth beside the swing. Its osc_khz counts about seven cycles there and resolves only one clock in 92, about 1.1% (456.5 or 451.6 kHz), so it cannot hold the model's frequency to 1% by itself; over clocks 200 to 1000 the same count reads 455.1 kHz at tt and 454.5 kHz at ss_cold.

## Run cost

**The gate-level test logic made every loop run three times slower.** The synthesised netlist (41 cells after the synchroniser) raised the cost of a time point from about 12 ms to about 83 ms, although the logic is static in normal mode. The logic has no input from the loop (only clk, rst_n and test, which the bench drives), so its dither is fully set by the bench's stimulus.

**ngspice's d_cosim tripled the time points of the loop.** With the RTL co-simulated through d_cosim and bridges, a 60-clock normal-mode run at tt took 385 points a clock against 121 for the loop alone (trapezoidal, 10 ns). One adc_bridge on clk with its output unused gave the same count (393 against 123 in 20 clocks), and neither the bridge delays nor a clock source without breakpoints changed it. With an event-driven instance present, ngspice restarts its step from about 1 ps after every clock edge and doubles it from there. So the loop benches take the dither from Icarus run ahead of the analog run: `make netlists` simulates rtl/test_logic.sv with the bench's clk, rst_n and test crossings (benches/dither_pwl.py) and writes a PWL source with the cells' clock-to-dither delay and edges from the lfsr bench at tt. Nothing is lost against a co-simulation, because no analog node feeds the logic. The lfsr bench still holds the kit's transistor cells to the RTL's sequence at every corner.

**The comparator offset bench took 105 s a sample, 60 core-minutes for its 34 runs.** It ramped x2 over +-15 mV and back at 0.25 mV a clock, 243 clocks at a 1 ns step, and a clock costs about 0.55 s however large the step may grow, because the clock and latch edges dominate. The bench now finds the threshold on a coarse ramp (2 mV a clock over +-10 mV) and then runs the fine 0.25 mV ramp over a 4 mV window about it, on the same grid, so each decision sees the same input as on the long ramp. A threshold outside either window still prints 1000 mV. It now takes 23 to 33 s a sample, the 30-sample sigma at tt reads 1.855 mV against 1.862 mV before, and 25 of 30 samples agree within 0.0001 mV; the other five moved by one ramp step, which the long ramp also does between runs. The clocks, comparator and DAC benches now stop after the second measured clock. All block benches together still take about 21 core-minutes against the 10 that the run budget gives them, so that budget stays missed.

**The comparator's decision time depends on the step.** At tt alone, a 1 ns maximum step reads 1.531 ns, 0.1 ns reads 1.540 ns, 50 ps (kept) 1.628 ns and 25 ps 1.653 ns, about 5% in all, which is far inside the 5 ns row.

**Notch runs of 24 loop clocks cost 90 to 150 s a sample, 160 to 300 core-minutes for the notch row.** The notch bench now measures the core's coefficients directly (benches/notch.sp, sable_notch/coefficients.py). It holds the phase lines in four settings (phi1, phi2, and each phase's plate switches with the other's virtual-ground switches) and reads, by AC runs at 100 kHz, the charge from every plate net into each virtual ground, couplings included. The op-amps sit in a closed DC loop whose 3-point sweep over +-0.37 V gives the gain averaged over the swing. The finite-gain state matrix of the two integrators then gives the notch. The deck expands clock_gen, bias_tree, both op-amps and the core in the order of modulator_loop, so a mismatch sample draws the same devices as the loop benches, and the loop-fit bench checks twelve of those draws in both decks. A sample now takes 7 to 16 s.

**The full-loop fit carried up to 0.05% of numerical error.** At the default reltol, the fitted notch of tt nominal read 455.114 kHz against 455.345 kHz at reltol=1e-4, which agrees with 1e-5 and with a 0.25 ns step within 0.002%. From rest the nominal loop falls into a six-clock cycle with only six distinct states, so its fits also scattered by +-0.02%. The loop-fit deck now starts I1 0.3 V above vcm, fits 12 clocks of the ring-down at reltol=1e-4, and lands within 0.0085% of its reltol=1e-5 run in 65 to 90 s. The fit and the coefficients still differ by -0.002 to -0.024% (tt and ss_cold, nominal and two samples), inside the 0.05% of notch_method_check. Part of that offset looks like memory over more than one clock: adding the previous decision as a regressor moves the fit by 0.008 to 0.019%, and stiff references move it by 0.005%. Its source is not found.

**The loop fit and the coefficients part by 0.05 to 0.056% at ff_cold.** With the fit settings above, the two samples of each corner read -0.002 to -0.024% at tt, ss_cold and ss_hot, and 0.049% and 0.056% at ff_cold, so notch_method_check misses there (first attempt). The fit's residual at ff_cold is 0.025 mV against 0.005 to 0.02 mV elsewhere, as the refitted first-landing runs showed, so the loop has an effect at ff_cold beyond a linear state update that the static phase settings of the coefficient deck do not see. Candidates are comparator kickback, charge from the fast switches that depends on the signal, and the memory over more than one clock that the previous-decision regressor picks up. The row stays in signoff/pending until that term is measured.

**The ff_cold difference follows the supply, not the amplitude or the temperature.** Nominal loop-fit runs at ff_cold (`signoff sim ... loopfit --corner ff_cold --samples 0`, copies of the project with one deck or netlist line changed) read -0.061% with the usual 0.3 V start of I1, -0.067% with a 0.15 V start, -0.059% at 27 C and -0.032% at 1.8 V. An effect that is the same at half the amplitude is linear in the states, so it is not a nonlinearity of the op-amps or the junctions, and the coefficient deck should be able to see it once its cause is known. With an ideal buffer between x2 and the comparator input the difference read -0.050%, so the comparator's kickback carries about a sixth of it. What moves with the supply at fixed transistors is the phase swing (switch charge and clock feedthrough) and the clock generator's timing between each phase and its delayed copy, which sets how well the plate-b switches are open before the plate-a switches move. With both delay capacitors of the clock generator at twice their area the difference read -0.056%, so the late-phase timing is not the cause, and the switch charge of the phase swing is left as the suspect. It has not been isolated. The fit's own standard error at ff_cold is 0.012 to 0.019%, so the difference is well above the fit's noise; the own row loopfit_standard_error now holds that figure to 0.05% at every corner.

**On the extracted core the loop fit and the coefficients part by 0.1% at tt.** With the core's layout key, the nominal loop-fit run at tt reads 454.64 kHz and the coefficients 455.09 kHz, against 455.36 and 455.22 kHz on the schematic. The loop sees both resonator transfers about 0.15% smaller and I1 losing 0.07% more a clock. We took the extracted netlist of that run and ran both decks by hand with groups of its coupling capacitors left out. With every coupling between the virtual grounds or the shared plates (vg1, vg2, n1, n2) and any signal or reference net removed, the two agree within 0.002%. No single group does it: the couplings of the virtual grounds to vcm, those between the two halves of each plate-b switch, those across the integrators, those to the phase lines and those of the damping plate each move the difference by only 0.004 to 0.01%. A faster op-amp (bias current 14 µA) leaves the difference at 0.093%, so it is not incomplete settling, while a slower one (7 µA) turns it to -0.19%. The term is not found yet. notch_method_check stays in signoff/pending, and the notch row keeps the coefficient figure, which sits 0.1% from the loop at tt.

**The missing term was the previous decision, carried into I1 by I2's DAC plate, and a floating damping node.** The bisection went further this time. With both op-amps replaced by ideal amplifiers of the same averaged gain (8877), the fit and the coefficients still parted by 0.11% at tt, and with the feedback DAC replaced by ideal sources as well, by the same amount, so neither settling nor the DAC circuit was the cause. Fitting each half clock on its own showed where the memory sits. I1's update in phi2 misfit by 0.037 mV rms with its own states and decision, and by 0.0047 mV once the decision of the clock before was added, with 0.078 mV for each unit of that decision. The plate of I2's DAC branch (a2a) holds that previous decision's reference at the end of phi1, and the extraction couples it to I1's shared plate and virtual ground with 0.24 fF, which gives 0.24 fF x 0.4 V / 1.28 pF = 0.075 mV. With those three couplings removed from the extracted netlist, the term was gone (0.0029 mV rms). This coupling is a second tap of the DAC feedback, not a change of the resonator, so it leaves the notch alone, but a fit without it bends the state matrix to absorb it. The loop fit now takes B' y[k-1] as a regressor (sable_notch/notch.py) and prints it (fit_previous_decision_i1_mv, 0.080 to 0.098 mV over the corners). The rest of the difference, about 0.03%, came from dmpg, the node between the damping plate's two switches. In normal mode it was never driven, so it held a copy of V2 from clock to clock and coupled it into I2's virtual ground through 0.42 fF, a third state that neither method models. A small transmission gate (s2dc, 1/2 um) now holds dmpg at vcm while test is low. With both changes, the eight runs of notch_method_check read 0.0002 to 0.023% against 0.05%, and the fit's own standard error 0.005 to 0.041% (`signoff sim signoff/modulator.toml loopfit --corner C --samples 2` at each corner, on the extraction). The extra regressor has a cost. Over 12 clocks a window in which y alternates every clock makes y[k-1] equal to -y[k], and the fit then refuses as ill-conditioned, as one ss_cold sample did with the class-AB op-amp described above.

**The first decision of a loop run fell to numerical noise.** The bench clock starts low, so the comparator evaluates from time zero, and with x2 at vcm two simulator settings gave opposite first decisions and wholly different runs (the tone at tt read -6.02 dB with Gear at 10 ns and -5.75 dB with the trapezoidal rule). Starting x2 20 mV below vcm did not settle it: at tt the Gear 0.5 ns reference still set y high about 11 ns in. A trace of the first 400 ns showed why. The comparator's input samplers are open while it evaluates, so its hold capacitors float in the operating point and leak to one voltage (0.8997 V on both sides), and the x2 start never reaches them. With the StrongARM outputs released from their `.ic` at time zero, both sat at 0.739 V, balanced, until the clock's first rising edge kicked them at 10 to 11 ns, and the kick fell either way with the step. The loop benches now also start the hold capacitors at x2 and vcm (`.ic` on `xloop.xcomp.gp` and `xloop.xcomp.gn`), so the first decision sees the 20 mV and resolves low within 1 ns. Gear at 10 ns, the trapezoidal rule at 10 ns with and without `xmu=0.45` and the reference then give the same first 400 ns within 4 mV on x2, and the same 59 decisions of a 60-clock tone run at tt. The circuit itself is not at fault, because the loop takes any first decision in its stride.

**Gear at 10 ns keeps the tone and test-mode runs over their bounds.** A 60-clock cut of the tone deck at tt, alone on a nearly idle machine, took 235 time points a clock with Gear (plus 39% rejected attempts) at 10.8 ms a point, which comes to about 1140 s for the 450 clocks of the tone run against 900 s. The trapezoidal rule took 128 points a clock at the same cost a point. The points gather after the clock edges. With Gear, about 92 fall in the 15 ns after the rising edge (the clock buffer and NOR pair, phi2 falling, phi1 and phi1d rising and the comparator's reset), about 112 in the 17 ns after the falling edge (phi1 and phi1d falling, the comparator's regeneration, y, the DAC plates and phi2 rising), and about 30 in the remaining 135 ns at the 10 ns maximum step. Device evaluation takes three quarters of the time. We tried the following on the same cut, all at tt:

| Setting | Points a clock | Largest x2 error against the reference in 60 clocks |
|---|---|---|
| Gear, 10 ns (the benches) | 235 | 2.4 mV |
| trapezoidal, 10 ns | 128 | 4.7 mV |
| trapezoidal, `xmu=0.45` | 126 | 3.8 mV |
| trapezoidal, `trtol=3` | 213 | 3.5 mV |
| trapezoidal, `xmu=0.45 trtol=3` | 217 | 1.3 mV |
| Gear, `itl4=40` or `maxord=3` | 235 | 2.4 mV |
| Gear, `bypass=1` | 234 | 10.9 mV |
| Gear, clock source without breakpoints | 149 | y glitched in the first clock |

Rejected points come from the truncation-error test, not from Newton failures, so `itl4` changes nothing. Device bypass saved roughly a quarter of the CPU time but lets the integrators drift. With a clock made from a tanh of a sine, which has no breakpoints, y rose and fell again within the first clock, most likely because ngspice no longer stops at the edges. That was not traced further, and the clock source stays a pulse. Saved nodes do not change the points. So the trapezoidal rule is the only setting found that is much cheaper, and it is judged below.

**No faster method gives the reference's decisions.** Full runs were compared with `make method-check`'s reference (Gear, 0.5 ns, reltol=1e-4). The tone figure moves by up to 0.5 dB between two trajectories of the same deck, so its 0.02 dB tolerance asks in practice for the same decisions over the tone window. At tt the trapezoidal rule parts from the reference at clock 123, where its x2 had drifted 5 to 7 mV against the reference's 3.4 mV margin, and its tone then differs by 0.061 dB (0.487 dB with `xmu=0.45`, 0.103 dB with `xmu=0.45` at ss_cold from clock 121). Gear at 10 ns keeps the reference's first 395 decisions at tt and its first 310 at ss_cold, where the reference decides on about 0.2 and 1.2 mV, and differs by 0.00007 and 0.0066 dB. In test mode the relay grows from rest through decisions that the reference takes on about a millivolt or less (at tt 1.2 mV at clock 3 and 0.02 mV at clock 10), and the methods part there. At tt Gear differs in 6 of 299 decisions from clock 10, the trapezoidal rule in 8 and with `xmu=0.45` in 13, both from clock 3, while the swings stay within 0.7 points. At ss_cold Gear gives all 299 decisions of the reference. The loop benches keep Gear at 10 ns, and the run budget's bounds for them stay missed. Alone at tt (`make run-times`, load average 2 to 3) the tone run took 1218 s of CPU against 900 s and the test-mode run 682 s against 600 s.

## Layout of the resonator core

**The first DRC run failed on the 4 µm pfet of the damping path.** The finger count came from rounding 4/3 to one, so the device was drawn as one 4 µm finger whose diffusion ran into the nwell tap (difftap.3, lvtn.3a, mcon.2). Finger counts are now rounded up, which draws it as two 2 µm fingers.

**The dither cell's via3 came out 0.195 µm wide.** Each corner of the via was snapped to the 5 nm grid on its own. Vias are now placed by their snapped centre.

**The first extraction read the notch 0.18 to 0.21% low, with a pole radius of 1.0013.** The top-plate nets picked up 1 to 2 fF each from v1 and v2, mostly at crossings on the bus (about 0.1 fF for each metal 4 line over metal 3) and beside the tabs of the next column. The top plates now leave the array upwards and come down at the sides to the switches at the ends of the row, v1 and v2 run first on the lower bus, and vcm shields run beside them. The extraction now sits 0.022 to 0.029% below the schematic at every corner (doc/records/notch-extraction.md).

**2.27 fF from the damping gate node to I2's virtual ground moved the notch by 0.06%** and pushed the pole radius above 1. Each switch now keeps the lines of its two nets on opposite sides, with straps trimmed to their own columns, which leaves 0.42 fF.

**The vcm shields between the rows first took the wrong track.** They reached across the channel, and LVS reported vcm shorted to vg1 and vg2.

**The trim cell was set with 4.1/A where the state matrix gives 3.0/A, and the schematic's notch sat 0.01 to 0.12% high in the mean.** On the extraction the nominal notch reads +0.024% at tt, -0.031% at ss_cold, +0.004% at ss_hot and +0.026% at ff_cold (doc/records/notch-extraction.md), +0.006% in the mean, because the extracted wiring lowers the notch by about 0.03% against the schematic. The trim cell is kept as drawn. `make notch-trim` redraws the trim cell at five sizes from 0.80 to 1.04 units, in the schematic and the layout table together, and reads the nominal notch of each extraction at the four corners (doc/records/notch-trim.md). The mean over the corners moves by -2.41% a unit of trim and crosses zero at 0.924 units, against the drawn 0.92, so the drawn cell sits +0.009% high in the mean, one grid step of its side away.

**On the first extraction the test-mode relay swung only 20% and 31% at tt, at 446.8 kHz.** The toggled damping plate counts every capacitance on its net, and the net ran along the bus beside v2 and b1a, with 72 fF of wiring against the 61 fF of the whole damping plate. A state fit of the loop in test mode (the loop-fit deck with test high) read a damping of 0.105 against 0.048 on the schematic, and 22.5 fF from the plate to v2 put about 1.7% more capacitance across I2 in phi1. The damping capacitor now sits under its own two switches, and its net carries 7.4 fF of wiring, with under 0.5 fF to any signal. The same fit then reads a damping of 0.052 at tt. The MIM is kept at 0.88 unit, because the relay's amplitude follows the ratio of the test DAC to the damping, and the extra 9% of damping brings the I2 peak of 67 to 69% that the schematic core reached over 1000 clocks down to 60.4% at tt and 62.2% at ss_cold on the extraction (doc/records/testmode-long.md).

**The short damping net first failed DRC.** KLayout reported capm.2b_a (1.2 µm from the bottom plate to other metal 3) and Magic capm.11, because the metal 3 landing pads of the plate's via stacks sat 0.41 µm above the bottom plate. The capacitor now sits 1.35 µm below the pads and is reached by a metal 4 bar.

**The draws of the core's devices could not be printed once the core was extracted.** The notch and loop-fit decks named five core devices to prove that both decks drew the same mismatch, and the extraction renumbers devices. Both decks now print only the draws of the clock generator, bias tree and op-amps, which come before the core in the same order in both decks.

## Loop model

**The model's noise took 60% of a tone run in Icarus.** The first model drew its noise from a splitmix64 generator and Box-Muller, written out in 64-bit vectors, and 66560 tone clocks took 3.0 s, 1.8 s of it in the generator, because Icarus works each 64-bit multiply on four-state vectors. The noise now comes from `$dist_normal`, the standard's own generator, as an integer draw of standard deviation 10^6 scaled back to one sigma. The same run takes 1.5 s, and a whole model sample (the SNDR run and three test-mode runs) about 3 s.

**Icarus 13 refused parts of the first model.** It does not elaborate unpacked array parameters or `inside`, and a `case` on a string stopped vvp with an operand-width error. Its `$fscanf` with `%d` also takes `x` as a number, so a driven input of "1 x" ran with the dither at 0. The parameter names are now a string variable, the modes an if chain, and the driven input is read a line at a time as words that must be exactly 0 or 1.

**The typical set reads 62.5 dB, over the 62 dB its known-answer test expected.** The SNDR of a one-bit loop moves with the tone's phase. Over six phases of the -6 dBFS tone the model reads 59.9 to 62.5 dB and the ideal loop of tests/synthetic.py 60.3 to 62.8 dB with the same SNDR function, against the plan's 59 to 61.6 dB from planning arithmetic. The SNDR run keeps the tone at phase zero, and the 62 dB bound stays in tests/test_model.py as a listed miss. The 55 dB floor and the k1 fault (45.7 dB, under 50 dB) are held.

## Model block runs

**The first noise estimate came from integrators parked at the rail.** The first block runs took .noise on the loop deck at its operating point, where each integrator closes only through its capacitors. With no dc path the op-amp's offset drives the output to the rail (v1 and v2 read 0 V at tt), so the noise was that of a railed amplifier. The noise runs now have a deck of their own, on the coefficient circuit with each op-amp closed on its own integrator and 1 Tohm across each integrating capacitor to set the dc point. Above 1 kHz that resistor's noise is about 1000 times below the switches'. At tt the two integrators read 48 and 56 µV rms in their integrating phases.

**The op-amp's dc sweep carries numerical noise near vcm.** The coefficient circuit holds the clock generator's latch, and in a dc sweep of the op-amps' loop a few points within 40 mV of vcm jump by up to 0.3 mV at the op-amp input, so single steps read gains of -229 to 69 where their neighbours read 9000, and a gain threshold put I1's upper limit at +0.05 V at ss_cold. The limit is now read on the input's walk: each output limit is where the op-amp's input has left its level at vcm by 1 mV, which that noise moves by a few percent. Each half of the sweep starts at vcm, because a sweep that starts from a railed output needed gmin stepping at every point at ss_hot. The op-amp keeps its input within 1 mV from about 0.05 V up to 1.7 V at tt and 1.5 V at ss_hot, so the model's clipping levels sit outside the ±0.4 V design swing and never act in normal operation.

**Every operating point of the coefficient runs fell back to gmin stepping at ss_hot.** The idle clock generator in the coefficient circuit (it is there for its mismatch draws) has poly RC delay nodes, and from the default start Newton failed at every operating point, so a notch run took 17 s at ss_hot against 4 s at tt, and the model's sweeps 87 s. A nodeset starts those four nodes where they settle with clk low, and the notch run takes 4.2 s at ss_hot with the same figures to ten digits. The comparator's offset deck got the same nodeset.

**A loop transient for the constant steps costs most of a model sample.** Two whole clocks of the loop took about 9 s alone at tt, at 20 ms a time point against the tone run's 11 ms, because the run starts from set states and the op-amps slew at once. The run now starts in phi2 with every plate settled, so its first phi1 is already a whole I2 update, and it stops after a clock and a half (261 ns). That gives I1's constant step from one clock and I2's constant step and damping from two. A model sample still takes about 22 s alone at tt, block runs included, against its 20 s bound (run_budget in signoff/pending).

**The comparator's threshold needs its own small circuit.** A bisection of two-clock decisions on the coefficient circuit, with the op-amps and the core beside the comparator, took 4.5 minutes for 24 trials. On the comparator with its clock generator alone, ten single decisions take about 3 s. The comparator there does not get the mismatch draw that it has in the loop, because ngspice draws in instance order. A run that bisected after a high and after a low decision read the same threshold within its 0.02 mV step at tt, so the model's hysteresis is zero, and the comparator's offset bench now uses the same deck, at about 5 s a sample against 25 to 33 s for the ramps. In the first clean-clone run one sample at ss_cold found y halfway when it was read 7 ns after the fall of clk, with x2 within 20 µV of the threshold, so each decision is now read just before the next rising edge.

## Test-mode measurement

**The swing was read from the raw waveform, so it counted each clock's switch kicks.** The post now takes V1 1 ns before the rising clock edge, which ends phi2, and V2 1 ns before the falling edge, which ends phi1, each less vcm at the same instant, over clocks 200 to 300. With the 0.47-unit test DAC the raw peaks stand 2.9 to 5.4 points above these states on I1 and 8.5 to 10.5 points on I2. The raw I2 peak would read up to 68.1% at ss_hot against the 70% limit.

**The post gave figures for a record that ended inside its window.** A run cut at 40 of the 100 settled clocks printed 40.0% and 57.5% and exited 0, because only the window's start was checked. The window is now given in clocks, and the post refuses a record that ends before the last sampling instant.

**With the 0.40-unit test DAC, I1's half-cycle peaks at ff_cold ran 28.0 to 32.4% on the phase-end states.** The row then rested on the single largest peak of the window. The test DAC is now 0.47 unit, a 3.38 µm square (0.4698 unit with the kit's 0.15 µm edge term), in the schematic and in the layout's table of fractional cells. The whole circuit on the extracted core reads, over clocks 200 to 300 (`signoff sim signoff/modulator.toml testmode` at each corner):

| Corner | I1 swing (%) | I1 half-cycle peaks, median (%) | I2 swing (%) | I2 half-cycle peaks, median (%) |
|---|---|---|---|---|
| tt | 39.36 | 34.6 to 39.4, 37.36 | 56.57 | 50.2 to 56.6, 52.42 |
| ss_cold | 40.08 | 35.5 to 40.1, 38.11 | 57.03 | 51.5 to 57.0, 53.17 |
| ss_hot | 41.75 | 36.6 to 41.7, 38.81 | 58.61 | 51.9 to 58.6, 54.57 |
| ff_cold | 37.83 | 33.2 to 37.8, 36.04 | 54.01 | 47.3 to 54.0, 50.85 |

The dither now moves the relay less against its amplitude, so the lock sweep of the test code's mapping must be made with this size.

**The comparator decides on V2 a few ns after the phase end, not on the phase-end state.** The bench saves the comparator's hold nodes and its sampler gate latchc. Both samplers are off once latchc rises through 0.8 V, 2.3 ns (ff_cold) to 4.0 ns (ss_hot) after the falling edge, and the tail turns on two inverters later. The held difference gp - gn there differs from V2 - vcm at the phase end by 0.9 to 2.3 mV rms, about 1% of x2 plus a constant of -1.5 to +0.7 mV, because V2 still settles after I2's virtual-ground switch opens. The thresholds that agree with every decision of the window run from -2.88 to 5.31 mV at tt, -4.71 to 0.23 mV at ss_cold, -0.42 to 4.48 mV at ss_hot and -1.93 to 4.30 mV at ff_cold. Note that the sampling points are the simulator's own, about 50 to 100 ps apart at the edges, and that the held difference still moves by up to about 1 mV at 200 mV between the latchc crossing and the tail.

## Datasheet plots

**The test-mode plot found one clock fewer than the bench.** The deck stops at 50.01 µs, a little after the first clock edge plus 300 periods, so counting whole periods after the first edge gave 299 clocks, while the bench's settled window runs to clock 299. A clock is now counted when the end of its phi2, 1 ns before the next edge, lies inside the record, as the bench's own sampling does.

**The first plots came out at 73 to 95 kB.** Antialiased lines over 3300 spectrum bins, or 300 clocks of two states, put many shades into a 640 px PNG. Each figure is now reduced to 256 colours before it is written, which takes them to 11 to 39 kB with no change that can be seen at that width.

**`make datasheet-plots` could not find matplotlib under `$(PYTHON_EXE)`.** That interpreter is the tools' own virtual environment, which does not see the packages that pip installs for `python3`. The target runs `$(PYTHON)`, which sees both matplotlib and klayout.db on this machine.

## Model against the test-mode circuit

**The model's free run left the circuit's states by 46 mV at tt.** The first block runs took the damping and I2's constant step from the first two I2 updates of a short loop run, the first of them straight after the run's set start. That start is not settled (I1 moves by 3 to 80 mV in the first 10 ns, depending on the sample), so the damping read 0.036 against the 0.0526 that a least-squares fit of the test-mode run's own states gives, and the relay grew far larger in the model. The loop run now goes on for two whole clocks after the first end of phi1 and the block runs use only those.

**The damping from the plate's small-signal capacitance read 5% high.** An ac run with test high reads 65 fF on the damping plate at tt, a damping of 0.0555 against the 0.0526 of the circuit's own states. The plate's switches put a charge on it that grows with x2, which a small-signal run cannot see, so the damping stays a transient measurement.

**I2's constant step read 2.4 mV at ss_hot against 0.15 mV in the relay.** I1 drifts by 1 to 3.5 mV while it holds in phi1, and the block runs first took x1 at the end of phi1, so k2 times that drift landed in I2's constant step. x1 is now V1 at the end of phi2, where the k2 plate samples it, as in the test-mode bench. The loop run also starts so that x2 falls either side of vcm (about +0.12 and -0.10 V) as it does in the relay. With both changes the free run's error reads 1.78, 2.38, 2.47 and 4.14 mV at tt, ss_cold, ss_hot and ff_cold in the clean-clone CI of 1bfea68 (1.86, 1.80, 3.75 and 6.31 mV in that of 8b23177, before them). At ff_cold the damping still reads 0.0553 against the relay's 0.0536, and that 3% alone is worth about 2 mV of the error, so testmode_state stays in signoff/pending.
