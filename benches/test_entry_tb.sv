// Self-checking Icarus bench of test_logic: test-mode entry and exit at every phase of the clock
`timescale 1ns / 1ps

module test_entry_tb;

  // The half period is rounded to the time precision, so that an offset of one period from a
  // rising edge lands exactly on the next one.
  localparam realtime HalfPeriod = 83.333;
  localparam realtime Period = 2 * HalfPeriod;
  localparam realtime Step = 0.001;

  localparam int Phases = 16;
  localparam int Clocks = 40;
  localparam int HoldClocks = 20;

  // The LFSR first steps on the falling edge after rising edge capture + Latency.
  localparam int Latency = 1;

  localparam logic [14:0] Seed = 15'h0421;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic dither;
  logic [12:0] test_code;
  logic code_valid;

  test_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .y(1'b0),
      .dither(dither),
      .test_code(test_code),
      .code_valid(code_valid)
  );

  always #(HalfPeriod) clk = ~clk;

  // rising edges, counted and timed
  int      edges = 0;
  realtime edge_times[$];

  always @(posedge clk) begin
    edge_times.push_back($realtime);
    edges++;
  end

  // The LFSR steps on the falling edge, so it is read a step after it.
  task automatic after_fall();
    @(negedge clk);
    #(Step);
  endtask

  // reference LFSR, x^15 + x^14 + 1 from the seed
  logic [14:0] reference[Clocks + 1];

  function automatic logic [14:0] advance(logic [14:0] state);
    return {state[13:0], state[14] ^ state[13]};
  endfunction

  int failures = 0;
  int checks = 0;

  task automatic check(bit passed, string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // index of the first rising edge at or after instant, which must have passed
  function automatic int capture_edge(realtime instant);
    int index = 0;
    while (index < edge_times.size() && edge_times[index] < instant) index++;
    if (index == edge_times.size()) $fatal(1, "no rising edge after %0.3f ns yet", instant);
    return index;
  endfunction

  // Raise test offset after a rising edge, optionally from an all-zero register, and compare the
  // register and the dither with the reference over Clocks edges. An entry that coincides with
  // an edge may be seen on that edge or the next, so it is held to the better of the two.
  task automatic enter(realtime offset, bit from_zero, string label);
    realtime     rise_time;
    bit          on_edge;
    int          capture;
    logic [14:0] states[Clocks + 1];
    logic        bits[Clocks + 1];
    int          misses[2];
    int          toggles;

    @(posedge clk);
    if (from_zero) force dut.dithering.lfsr = '0;
    #(offset);
    if (from_zero) begin
      check(dut.dithering.lfsr === '0, {label, ": the register was not forced to zero"});
      release dut.dithering.lfsr;
    end
    test = 1'b1;
    rise_time = $realtime;

    // states[m] is read just after the falling edge that follows the capture edge and m more
    // rising edges
    do after_fall(); while (edge_times[edge_times.size()-1] < rise_time);
    capture = capture_edge(rise_time);
    on_edge = edge_times[capture] == rise_time;
    for (int m = 0; m <= Clocks; m++) begin
      if (m > 0) after_fall();
      if (edges != capture + m + 1) $fatal(1, "%s: lost count of the clock edges", label);
      states[m] = dut.dithering.lfsr;
      bits[m]   = dither;
    end

    foreach (misses[late]) begin
      misses[late] = 0;
      for (int m = 0; m <= Clocks; m++) begin
        int steps = m + 1 - Latency - late;
        logic [14:0] expected = reference[steps < 0 ? 0 : steps];
        if (states[m] !== expected || bits[m] !== expected[14]) misses[late]++;
      end
    end

    toggles = 0;
    for (int m = 1; m <= Clocks; m++) if (bits[m] !== bits[m-1]) toggles++;

    check(on_edge ? misses[0] == 0 || misses[1] == 0 : misses[0] == 0,
          $sformatf("%s: %0d clocks off the reference sequence after entry at %0.3f ns", label,
                    on_edge && misses[1] < misses[0] ? misses[1] : misses[0], offset));
    check(toggles > 0, {label, ": the dither never toggles in test mode"});
  endtask

  // Drop test offset after a rising edge; the register must be back at the seed within the
  // synchroniser's latency and stay there.
  task automatic leave(realtime offset, string label);
    realtime fall_time;
    bit      on_edge;
    int      capture;
    int      wrong;

    @(posedge clk);
    #(offset) test = 1'b0;
    fall_time = $realtime;

    do after_fall(); while (edge_times[edge_times.size()-1] < fall_time);
    capture = capture_edge(fall_time);
    on_edge = edge_times[capture] == fall_time;
    wrong = 0;
    for (int m = 0; m <= HoldClocks + Latency + 1; m++) begin
      if (m > 0) after_fall();
      if (m >= Latency + on_edge && (dut.dithering.lfsr !== Seed || dither !== Seed[14])) wrong++;
    end
    check(wrong == 0, $sformatf("%s: the register left the seed on %0d clocks after exit at %0.3f ns", label,
                                wrong, offset));
  endtask

  // An upset that clears the register in test mode must not stop the dither.
  task automatic upset(realtime offset, string label);
    int zeros;
    int toggles;
    logic last;

    @(posedge clk);
    #(offset) force dut.dithering.lfsr = '0;
    @(posedge clk);
    #(Step) release dut.dithering.lfsr;
    check(dut.dithering.lfsr === '0, {label, ": the register was not forced to zero"});

    zeros = 0;
    toggles = 0;
    @(posedge clk);
    last = dither;
    repeat (Clocks) begin
      after_fall();
      if (dut.dithering.lfsr === '0) zeros++;
      if (dither !== last) toggles++;
      last = dither;
    end
    check(zeros == 0, $sformatf("%s: the register stayed at zero for %0d clocks", label, zeros));
    check(toggles > 0, {label, ": the dither never toggles after the upset"});
  endtask

  realtime offsets[$];

  initial begin
    #(Period * 200000) $fatal(1, "time-out: the bench did not finish");
  end

  initial begin
    reference[0] = Seed;
    for (int steps = 1; steps <= Clocks; steps++) reference[steps] = advance(reference[steps-1]);

    // one period minus a step, exactly on the edge, a step after it, and Phases - 1 between
    offsets.push_back(Period - Step);
    offsets.push_back(Period);
    offsets.push_back(Step);
    for (int phase = 1; phase < Phases; phase++) offsets.push_back(Period * phase / Phases);

    // reset, then the held seed
    repeat (3) @(negedge clk);
    check(dut.dithering.lfsr === Seed && dither === Seed[14], "reset does not load the seed");
    rst_n = 1'b1;
    repeat (HoldClocks) @(negedge clk);
    check(dut.dithering.lfsr === Seed && dither === Seed[14], "the register leaves the seed with test low");

    foreach (offsets[index]) begin
      enter(offsets[index], 1'b0, $sformatf("entry %0d", index));
      upset(offsets[index], $sformatf("upset %0d", index));
      leave(offsets[index], $sformatf("exit %0d", index));
      enter(offsets[index], 1'b1, $sformatf("entry %0d from zero", index));
      leave(offsets[index], $sformatf("exit %0d from zero", index));
    end

    if (checks < 10 * offsets.size()) $fatal(1, "only %0d checks ran", checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
