// Runs the loop model in one of three modes: tone, testmode or driven (+mode=...).
`timescale 1ns / 1ps

module model_tb;

  localparam real ClockHz = 6e6;
  localparam real PeriodNs = 1e9 / ClockHz;

  // comparator decision after the falling edge, well inside the low half of the clock
  localparam real DecisionNs = 2.0;

  loop_model loop ();

  // test logic
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic y_pin = 1'b0;
  logic dither;
  logic [12:0] test_code;
  logic code_valid;

  test_logic logic_under_test (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .y(y_pin),
      .dither(dither),
      .test_code(test_code),
      .code_valid(code_valid)
  );

  string mode, params;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_tb needs +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb needs +mode=tone, testmode or driven");
    loop.load(params);
    if (mode == "tone") run_tone();
    else if (mode == "testmode") run_testmode();
    else if (mode == "driven") run_driven();
    else $fatal(1, "unknown mode %s", mode);
    $display("end");
    $finish(0);
  end

  function automatic int open_output(input string plusarg);
    string path;
    int file;
    if (!$value$plusargs({plusarg, "=%s"}, path)) return 0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s: can't be written", path);
    return file;
  endfunction

  // u[n] = amplitude sin(2 pi f t_n + phase), t_n = t0 + n / fclk, from rest
  task automatic run_tone();
    real amplitude, frequency, t0, phase, u;
    int clocks, bits;

    phase = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("t0=%f", t0) || !$value$plusargs("clocks=%d", clocks))
      $fatal(1, "tone needs +amplitude (V), +frequency (Hz), +t0 (s) and +clocks");
    void'($value$plusargs("phase=%f", phase));
    bits = open_output("out");
    if (bits == 0) $fatal(1, "tone needs +out=FILE");

    loop.rest();
    for (int n = 0; n < clocks; n++) begin
      u = amplitude * $sin(6.283185307179586 * frequency * (t0 + n / ClockHz) + phase);
      loop.decide();
      loop.integrate(1'b0, u, 0);
      $fwrite(bits, "%b\n", loop.y > 0);
    end
    $fclose(bits);
  endtask

  // Test high from rest, with the dither and the code from the RTL. The loop starts at the
  // first falling edge that finds test high, because the analog switches follow the pin at once.
  task automatic run_testmode();
    real test_ns;
    int clocks, bits, states, clock;

    test_ns = 1100.0;
    clocks = 12000;
    void'($value$plusargs("test_ns=%f", test_ns));
    void'($value$plusargs("clocks=%d", clocks));
    bits = open_output("bits");
    states = open_output("states");

    loop.rest();
    fork
      forever #(PeriodNs / 2.0) clk = ~clk;
      #(3.25 * PeriodNs) rst_n = 1'b1;
      #(test_ns) test = 1'b1;
    join_none

    clock = 0;
    while (code_valid !== 1'b1) begin
      @(negedge clk or posedge code_valid);
      if (code_valid === 1'b1) break;
      if (!test) continue;
      if (clock == clocks) $fatal(1, "no code after %0d test-mode clocks", clocks);

      // The LFSR stepped on this same edge, so the dither is read after the decision.
      loop.decide();
      #(DecisionNs) y_pin = loop.y > 0;
      loop.integrate(1'b1, 0.0, dither ? 1 : -1);
      if (bits != 0) $fwrite(bits, "%b %b\n", loop.y > 0, dither);
      if (states != 0) $fwrite(states, "%.17e %.17e\n", loop.x1, loop.x2);
      clock++;
    end

    if ($isunknown(test_code)) $fatal(1, "the test code is unknown: %b", test_code);
    $display("test_code = %0d", test_code);
    $display("test_clocks = %0d", clock);
    if (bits != 0) $fclose(bits);
    if (states != 0) $fclose(states);
  endtask

  function automatic bit is_bit(input string text);
    return text == "0" || text == "1";
  endfunction

  // Test mode driven by given y and dither, free from the start states, never reset
  task automatic run_driven();
    real start1, start2;
    int previous, input_file, states, fields, clock;
    string line, decision_text, dither_text, extra;

    previous = -1;
    if (!$value$plusargs("x1=%f", start1) || !$value$plusargs("x2=%f", start2))
      $fatal(1, "driven needs +x1 and +x2 (V about vcm)");
    void'($value$plusargs("y_previous=%d", previous));
    if (previous != 1 && previous != -1) $fatal(1, "+y_previous must be 1 or -1");
    input_file = 0;
    begin
      string path;
      if ($value$plusargs("in=%s", path)) input_file = $fopen(path, "r");
      if (input_file == 0) $fatal(1, "driven needs a readable +in=FILE of y and dither");
    end
    states = open_output("out");
    if (states == 0) $fatal(1, "driven needs +out=FILE");

    loop.rest(start1, start2, previous);
    clock = 0;
    // two bits a line, y then dither, and nothing else
    while ($fgets(line, input_file) != 0) begin
      clock++;
      decision_text = "";
      dither_text = "";
      fields = $sscanf(line, "%s %s %s", decision_text, dither_text, extra);
      if (fields != 2 || !is_bit(decision_text) || !is_bit(dither_text))
        $fatal(1, "driven input, clock %0d: not two bits: %s", clock, line);
      loop.y = decision_text == "1" ? 1 : -1;
      loop.integrate(1'b1, 0.0, dither_text == "1" ? 1 : -1);
      $fwrite(states, "%.17e %.17e\n", loop.x1, loop.x2);
    end
    if (clock == 0) $fatal(1, "driven input holds no clocks");
    $fclose(input_file);
    $fclose(states);
  endtask

endmodule
