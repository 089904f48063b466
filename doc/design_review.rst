Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. A second reading of the plan and the specification
added cases S1 to S4. After the first landing the changed plan was reviewed again
(cases C1 to C5), and once more after the run budget was measured (D1 to D5). After
the core was drawn, the landed design and the plan for the model, the counter and the
datasheet were read again (E1 to E5 for the plan, L1 to L8 for the landed design), and the
amended plan once more (F1 to F4). This table keeps the cases that the model, the counter
and the changes to the test mode cover; L1 to L4, L6 and F4 belong to later work on the
core's switches and layout, the holding loops and the DAC bench, and are not in it yet.
Each finding below was worked as a failing case, and the plan or the circuit was changed
where it held. No limit was eased.

The state column says what stands today: *run* means a bench or test exercises the
fix and prints its figure, *pending* means the part that covers it is not built and
the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Started from rest, the reversed test branch rings x2 by only +15 and
       -18 mV, so 16 mV of effective comparator offset leaves y stuck and the
       code at 0.
     - blocking
     - LFSR dither of 0.15 unit on I1 in test mode (15-bit LFSR, non-zero seed,
       parked at vcm in normal mode), offset budget of 15 mV at the comparator.
     - ``testmode`` bench from rest at every corner; ``make testmode-mismatch``
       (30 samples at ss_cold, lists any sample whose y never toggles); the model
       runs at forced offsets
     - testmode run at every corner; ``make testmode-mismatch`` on the
       extracted core (doc/records/testmode-mismatch.md, y toggles in all 30
       samples); the model's test from rest starts the relay at +-20 mV of
       offset and sticks at 30 mV without the dither (tests/test_model.py)
   * - R2
     - With 12 mV of offset a notch at +0.8% locks on 1/13 of the clock and
       reads 0.51% off.
     - serious
     - The same dither, and a mapping fitted over the model's notch and offset
       spreads.
     - ``test_code`` row of the model at 30 samples and every corner; the
       mapping's sweep over +-1.5% of notch and +-15 mV of offset
       (doc/records/testcode-mapping.md)
     - run; worst 0.25% over 124 model runs, 0.30% over the sweep
   * - R3
     - With the first test DAC size and the dither, I2 peaks at 68 to 72% of its
       swing at tt and ff_cold.
     - serious
     - Test DAC cut to 0.37 unit. The swing is the settled peak. On transistors
       the damping came out 0.060 instead of 1/21 and the swing of I1 28.6%,
       so the damping capacitor is now 0.88 unit with 1/2 um switches and the
       test DAC 0.40 unit (39.9% and 62.3% at tt in the loop alone).
     - ``testmode_swing`` row at every corner
     - run; met at every corner once the LFSR is held at its seed (36.5 to
       58.1% on the extraction in the clean-clone CI of efc4d4a)
   * - R4
     - One MIM instance of the total area is not a unit ratio, because the kit
       adds an edge term per side. k1 comes out 1.0% high.
     - serious
     - Every ratio capacitor is separate 5 um units, fractional cells are sized
       with the edge term (5.15 sqrt(f) - 0.15 um).
     - ``notch`` bench on the extracted core, 30 samples a corner, and
       ``core_notch`` of the core's own configuration
     - run
   * - R5
     - The finite-gain shift of a parasitic-insensitive LDI loop is negative
       (-0.16% at 60 dB), so a predistortion with the paper's sign doubles the
       error.
     - serious
     - k1 k2 raised by the rounding plus about 4.1/A with a 0.92-unit trim cell
       in the I1 integrating capacitor.
     - known-answer test of the notch arithmetic (A = 1000 gives -0.154% for
       these counts); ``make notch-trim``, recorded in doc/records/notch-trim.md,
       sweeps the trim cell on the extracted core: the mean notch over the
       corners is zero at 0.924 units against the drawn 0.92 (+0.009%)
     - run
   * - R6
     - At cap high an op-amp at 60 degrees on the nominal load has 57.8 degrees
       and settles in 85 ns.
     - serious
     - Designed for 64 degrees and a beta-GBW of 22 MHz with cap-high loads at
       ss, slew of 30 V/us.
     - ``settling`` and ``stability`` rows at ss_cold and ss_hot;
       ``make miller-sweep``, recorded in doc/records/miller-sweep.md on the
       core's settling deck and extraction (the slowest step grows smoothly
       from 53.8 to 65.8 ns between -10% and +10% Miller, no jump)
     - run; slew missed since the settling deck runs the core (opamp_slew in
       ``signoff/pending``, two recorded attempts). The holding loop, which the
       stability bench now prints without a row, reads 36 degrees for I1 at
       ss_cold
   * - R7
     - Whole-circuit runs of 10 minutes and sample runs of 30 s do not fit a
       30-minute CI on 8 cores.
     - serious
     - Whole-circuit runs of 450 and 300 clocks, notch runs of 24 clocks, faults
       aimed at short benches.
     - ``.ci/run`` prints its wall time and the time of each bench
     - run; missed, pending as run_budget. The loop benches take the test
       logic's dither from its RTL run ahead of the analog run, and the notch
       comes from the core's coefficients in 5 to 21 s a sample. On the
       extracted core a tone run at tt takes 1218 s of CPU and a test-mode run
       682 s (``make run-times``), over their 15- and 10-minute bounds, and no
       faster integration method passed ``make method-check``. The clean-clone
       CI of efc4d4a took 26 minutes and 184 core-minutes against 260 (see
       design_notes.md, Run cost)
   * - R8
     - With a 22-unit I1, b and a1 are 4.5% low and the signal transfer drops.
     - minor
     - Both integrating capacitors are 21 units.
     - ``function_typical`` row (tone_dbfs at tt)
     - run
   * - R9
     - The SNDR budget left out the tone phase and the sampled op-amp noise.
     - minor
     - Budget restated, op-amp noise joins the .noise estimate.
     - ``sndr`` and ``sndr_mismatch`` rows of the model, with the op-amp and
       switch noise of each integrator from .noise as seeded noise
     - run; 59.4 to 63.6 dB over every corner and sample
   * - R10
     - Swapping the 7 and 14 counts keeps k1 k2 and no row sees it.
     - minor
     - The k1 fault draws 8 units instead of 7 and is aimed at the sndr row.
     - the ``k1_eight_units`` fault, aimed at the sndr row
     - run; the fault moves the model's SNDR to about 46 dB and fails the
       row at every corner
   * - S1
     - A parasitic-insensitive damping branch is delay-free and subtracts
       d x2[n+1], which puts the relay 2.3% low (about 607 counts), beside the
       2/27 lock. No row compares the oscillation with the model.
     - serious
     - The damping capacitor is toggled: its plate takes V2 in phi2 and is dumped
       on I2's virtual ground in phi1, so it subtracts d x2[n].
     - ``testmode_state`` row: the model runs free on the circuit's own y and
       dither and is held to V1 and V2 at the phase ends; a damping term a
       clock late reads over 2.5 mV in the model's own test
     - run; pending at ff_cold (testmode_state, 4.1 mV against 3 mV)
   * - S2
     - A mapping with alpha = 0 passes the test_code row for any code, because
       the whole notch budget is under 0.5%.
     - serious
     - The mapping is fitted over a deliberate notch sweep of at least
       +-1%, and the model bench adds runs with k1 k2 shifted by +-2% to
       testcode_error_pct.
     - ``test_code`` row; testcode_error_pct takes the worst of the nominal
       run and runs with k1 k2 2% up and down, each against its own notch, and
       a test holds a mapping with alpha = 0 over 0.9% off
     - run
   * - S3
     - A standard-threshold switch at vcm is in subthreshold at ss_cold (22 kohm
       for a 2/4 um pair).
     - serious
     - Every switch is an lvt transmission gate, sized for a 2.5 ns time constant
       into the 14-unit branch at cap high.
     - ``switch_plate``, ``switch_shared`` and ``switch_k2_branch`` rows at every
       corner (1.70 kohm, 0.84 kohm and 2.19 ns at ss_cold)
     - run
   * - S4
     - Blocks that meet the plan's offset sigmas (2 mV op-amp, 5 mV comparator)
       give 8.5 mV effective sigma, so 8% of parts break the 15 mV budget.
     - serious
     - Op-amp sigma tightened to 0.8 mV and comparator sigma to 2.5 mV, leaving
       about 3 mV for switch charge.
     - own offset rows of the op-amp (sigma 0.72 mV) and the comparator (sigma
       1.87 mV), 30 samples at tt; ``effective_offset`` row over 30 samples at
       every corner; ``make testmode-mismatch`` (30 samples at ss_cold on the
       extracted core, y toggles in every sample)
     - run; the effective offset reads -14.99 to 12.85 mV
   * - C1
     - The layout plan counted 21 whole units in I1's integrating capacitor
       besides the trim cell, a notch 2.2% low and an LVS mismatch; odd counts
       cannot all hold the centre cell.
     - blocking
     - 84 whole units, I1 integrating 20 and the trim cell, each capacitor's
       centroid on the array's centre (an odd count takes the centre cell or
       three units about it), from one table of counts in the layout script.
     - LVS of the core in ``signoff/resonator_core.toml``; the script refuses an
       assignment whose centroids miss the centre; ``core_notch`` on the
       extraction; doc/resonator_core_array.png
     - run
   * - C2
     - The offset budget of +-15 mV cannot close with the plan's block sigmas:
       with 6 mV of switch charge at x2, sigma is 8.5 mV.
     - serious
     - Block sigmas as built (comparator 2.5 mV, op-amps 0.8 mV), the constant
       switch charge held to about 3 mV at x2.
     - own offset rows (0.72 and 1.86 mV); ``make testmode-mismatch``
       (doc/records/testmode-mismatch.md); the loop fit prints each
       integrator's drift and its equivalent offset at x2
     - run; the ``effective_offset`` row reads -14.99 to 12.85 mV over 124 model
       runs, so the 3 mV of switch charge is not yet reached
   * - C3
     - The test pin is asynchronous. Holding the LFSR directly on its level lets
       a test edge inside the setup window load some bits and shift others, which
       can leave the register at zero for the whole count.
     - serious
     - Two-flip-flop synchroniser on test, whose output alone holds the LFSR at
       its seed; the all-zero state steps to 000...01.
     - ``test_entry`` row: entry and exit at 18 phases of the clock, from the
       held seed and from an all-zero register; ``lfsr_sequence`` holds the
       transistor cells to the RTL at every corner
     - run
   * - C4
     - Once the core is drawn, a k1 fault patched into the schematic alone or
       the layout alone fails LVS first and moves no model figure.
     - serious
     - The k1 patch edits the schematic and the layout script's count table
       together, so LVS matches and the extracted k1 of 8 reaches the sndr row.
     - the ``k1_eight_units`` fault, which patches the schematic and the
       layout's count table together (one dummy becomes a k1 unit)
     - run; LVS matches and the sndr row fails
   * - C5
     - The run budget left out the lfsr bench, the fault reruns, the nominal
       notch runs and the tone bench's model runs.
     - minor
     - A budget row for each kind of run, 260 core-minutes in all.
     - ``.ci/run`` prints every bench's runs, longest and summed time and the
       summed core-minutes; ``make run-times``
     - run; see R7 for the misses
   * - D1
     - Branch capacitances alone miss couplings onto the virtual ground: 5 fF
       from the x2 wire to I1's virtual ground moves the notch by +0.076%.
     - serious
     - The notch bench reads the charge from every plate net into each virtual
       ground by AC runs with the phases held as in each phase.
     - known-answer test (5 fF gives +0.0759%); ``notch_method_check`` row
     - run; on the extracted core the loop fit now takes the previous
       decision, which I2's DAC plate couples into I1, and the damping gate
       node is held at vcm in normal mode, so the row reads 0.0002 to 0.023%
       at the four corners
   * - D2
     - One dc gain at vcm stands in for the op-amp where the states swing to
       +-0.37 V, which halves the finite-gain shift at the slow corners.
     - serious
     - Gain averaged over +-0.37 V from a closed-loop dc sweep.
     - ``notch`` bench (prints the averaged gains) and ``notch_method_check`` at
       ss_cold and ss_hot
     - run
   * - D3
     - A check at nominal cannot vouch for samples, and an open-loop gain read
       with 0.8 mV of offset rails the op-amp.
     - serious
     - The check row runs the loop fit and the coefficients on the same draw, at
       two samples a corner, and reads gains closed-loop. The loop-fit bench
       compares the mismatch draws of seven devices outside the core in both
       decks (the extraction renumbers the core's own devices).
     - ``notch_method_check``, 8 runs
     - run
   * - D4
     - Without a loop run per sample, the model loses the constant switch
       charge, about 6 mV at x2 and 40% of the offset budget.
     - serious
     - A model sample adds a few clocks of the core with its op-amps and real
       phases.
     - ``effective_offset`` and ``test_code`` rows; the model's block runs
       take two clocks of the loop in test mode
     - run
   * - D5
     - The budget did not close with the change's own runs.
     - serious
     - Budget of 260 core-minutes with a row for the check runs.
     - ``.ci/run`` prints the summed core-minutes
     - run; see R7
   * - E1
     - With the model at 40 s a sample, CI comes to 300 to 370 core-minutes,
       150 to 185 minutes on 2 cores against the 120-minute landing limit.
     - blocking
     - 210 core-minutes alone; the model's block runs in one ngspice process,
       the comparator threshold by bisection, the coefficient runs without
       gmin stepping at ss_hot.
     - ``.ci/run`` prints the summed core-minutes; ``make run-times`` times a
       model sample at tt and ss_hot
     - pending (run_budget): a model sample takes about 25 s at tt
   * - E2
     - Edge counts over a few hundred clocks cannot hold the model's relay to
       the transistors' within the mapping's needs.
     - serious
     - The model runs free on the circuit's y and dither and is held to its
       phase-end states.
     - ``testmode_state`` row at every corner
     - run; pending at ff_cold
   * - E3
     - The effective offset counted I1's op-amp offset twice.
     - serious
     - Effective offset e - c1/k1, with the op-amp offsets only in the measured
       constant.
     - ``effective_offset`` row; a known-answer test in which only a 1 mV I1
       op-amp offset reads 3.3 mV at x2
     - run
   * - E4
     - Co-simulating the grown logic would triple the loop runs' time points,
       and a counter in the lfsr bench's netlist would make it four times longer.
     - serious
     - The counter is a module of its own, the loop benches replay the dither,
       and the lfsr bench keeps the synchroniser and the LFSR alone.
     - lfsr bench time in ``.ci/run``'s report
     - run
   * - E5
     - A counter bench that only runs the model's y rarely sees a falling-edge
       or one-clock-short counter.
     - serious
     - Directed y stimuli with stated codes, then one run on the model's y.
     - ``counter_bench`` row; the falling-edge fault; a test that applies the
       one-clock-short patch to a copy
     - run; both faults fail the bench
   * - L5
     - The LFSR stepped on the rising edge, which also ends phi2, so the dither
       plate started to move before I1's virtual-ground gate was off.
     - serious
     - The LFSR steps on the falling edge.
     - ``dither_phi2d_margin`` row at every corner
     - run; 6.9 ns at ff_cold, 9.6 to 13.3 ns elsewhere
   * - L7
     - The method-check difference, the test-mode post's edge test and the
       lfsr post's worst-of-two pick had no test that could fail, and the post
       took a record cut short.
     - serious
     - Known-answer tests in both orders; the post refuses a record that ends
       inside its window.
     - the package's tests
     - run
   * - L8
     - The test-mode swing was the raw waveform's peak, which carries each
       clock's switch kicks.
     - minor
     - V1 at the end of phi2 and V2 at the end of phi1.
     - ``testmode_swing`` row
     - run
   * - F1
     - At ss_hot every operating point of the coefficient runs fell back to
       gmin stepping, 17 s a run against 4 s.
     - blocking for 2 cores
     - A nodeset starts the idle clock generator's RC nodes where they settle.
     - ``make run-times`` at tt and ss_hot
     - run; a notch run takes 4.2 s at ss_hot
   * - F2
     - A one-step state check cannot hold the model to 0.2%, and with y imposed
       it never sees the comparator.
     - serious
     - The free-running check, and the model's threshold held to the
       comparator's held inputs.
     - ``testmode_state`` and ``testmode_threshold`` rows
     - run; testmode_state pending at ff_cold
   * - F3
     - On the phase-end states I1's half-cycle peaks at ff_cold ran 28.0 to
       32.4%, so the swing row rested on one peak.
     - serious
     - Test DAC grown to 0.47 unit, and the mapping swept with it.
     - ``testmode_swing`` row
     - run; 37.1 to 39.9% (I1) and 52.2 to 57.3% (I2)
