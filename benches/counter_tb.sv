// Self-checking Icarus bench of the notch counter in test_logic, on directed y and on a y file
`timescale 1ns / 1ps

module counter_tb;

  localparam realtime HalfPeriod = 83.333;
  localparam realtime Period = 2 * HalfPeriod;

  // The counter's sample 0 is taken on rising edge Latency after test rises, because test
  // passes the two-flip-flop synchroniser first. Edges are counted from the first rising edge
  // after test rises.
  localparam int Latency = 2;
  localparam int DelayClocks = 1024;
  localparam int WindowClocks = 8192;
  localparam int FirstSample = DelayClocks;
  localparam int LastSample = DelayClocks + WindowClocks - 1;

  // The code is latched on the edge after the one that samples the window's last clock.
  localparam int CodeEdge = Latency + LastSample + 1;

  // y changes this long after the falling edge, as the comparator's decision does
  localparam realtime DecisionDelay = 5.0;

  typedef enum {
    HeldLow,
    HeldHigh,
    Span,
    Pulse,
    Toggle,
    Periodic,
    FromFile
  } shape_t;

  logic clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic y = 1'b0;
  logic dither;
  logic [12:0] test_code;
  logic code_valid;

  test_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .y(y),
      .dither(dither),
      .test_code(test_code),
      .code_valid(code_valid)
  );

  always #(HalfPeriod) clk = ~clk;

  // y stimulus
  // first and last are the first and last high samples of a span or a pulse; a periodic y is
  // high for the first `high` clocks of each period, shifted by `phase`
  shape_t shape = HeldLow;
  int first, last, period, high, phase;
  int y_file[$];

  function automatic bit y_at(int sample);
    case (shape)
      HeldLow: return 1'b0;
      HeldHigh: return 1'b1;
      Span, Pulse: return sample >= first && sample <= last;
      Toggle: return ((sample % 2) + 2) % 2 == phase;
      Periodic: return (((sample + phase) % period) + period) % period < high;
      FromFile: begin
        int line = sample + Latency;
        if (line < 0) return y_file[0];
        if (line >= y_file.size()) return y_file[y_file.size()-1];
        return y_file[line];
      end
      default: return 1'b0;
    endcase
  endfunction

  // rising edges of y in the window, counted by the bench
  function automatic int rises_in_window();
    int rises = 0;
    for (int sample = FirstSample; sample <= LastSample; sample++)
      if (y_at(sample) && !y_at(sample - 1)) rises++;
    return rises;
  endfunction

  // rising edges, counted; start_edge is the first one after test rises
  int edges = 0;
  int start_edge = 1 << 30;

  always @(posedge clk) edges++;

  always @(negedge clk) begin
    #(DecisionDelay) y = y_at(edges - start_edge - Latency);
  end

  int failures = 0;
  int checks = 0;

  task automatic check(bit passed, string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Raise test a quarter clock before an edge and read the outputs after every rising edge up
  // to a few past the code's. With exit_edge set, test falls a quarter clock before that edge.
  // Test then falls, and the code and code_valid must be cleared by the third edge after.
  task automatic measure(string label, int stated, int exit_edge = -1);
    int early, wrong, held, kept, last_edge;
    logic [12:0] code;

    if (shape != FromFile && rises_in_window() != stated)
      $fatal(1, "%s: the stated code %0d is not the %0d rises of the stimulus", label, stated,
             rises_in_window());

    // read edges a step after the edge that increments it
    @(posedge clk);
    #1 start_edge = edges + 1;
    @(posedge clk);
    #(Period * 0.75) test = 1'b1;

    early = 0;
    wrong = 0;
    held = 0;
    kept = 0;
    last_edge = exit_edge >= 0 ? exit_edge + 3 : CodeEdge + 8;
    for (int index = 0; index <= last_edge; index++) begin
      @(negedge clk);
      if (edges - start_edge != index + 1) $fatal(1, "%s: lost count of the clock edges", label);
      if (exit_edge >= 0 && index == exit_edge - 1) #(HalfPeriod / 2) test = 1'b0;
      if (exit_edge >= 0 && index >= exit_edge + 2) begin
        if (code_valid !== 1'b0 || test_code !== '0) kept++;
      end else if (index < CodeEdge) begin
        if (code_valid !== 1'b0 || test_code !== '0) early++;
      end else begin
        if (index == CodeEdge) code = test_code;
        if (code_valid !== 1'b1) held++;
        if (test_code !== stated) wrong++;
      end
    end

    check(kept == 0, $sformatf("%s: code or code_valid not cleared on %0d clocks after the exit", label, kept));
    if (exit_edge >= 0 && exit_edge < CodeEdge) begin
      check(early == 0, $sformatf("%s: code or code_valid set on %0d clocks before the exit", label, early));
      return;
    end

    check(early == 0, $sformatf("%s: code or code_valid set on %0d clocks before edge %0d", label, early,
                                CodeEdge));
    check(held == 0, $sformatf("%s: code_valid low on %0d clocks from edge %0d", label, held, CodeEdge));
    check(wrong == 0, $sformatf("%s: code %0d on edge %0d, stated %0d", label, code, CodeEdge, stated));
    if (exit_edge >= 0) return;

    // exit
    #(HalfPeriod / 2) test = 1'b0;
    wrong = 0;
    repeat (2) @(negedge clk);
    for (int index = 0; index < 4; index++) begin
      @(negedge clk);
      if (code_valid !== 1'b0 || test_code !== '0) wrong++;
    end
    check(wrong == 0, $sformatf("%s: code or code_valid not cleared on %0d clocks after the exit", label, wrong));
  endtask

  task automatic span(int from, int to);
    shape = Span;
    first = from;
    last = to;
  endtask

  task automatic periodic(int length, int high_clocks, int shift);
    shape = Periodic;
    period = length;
    high = high_clocks;
    phase = shift;
  endtask

  task automatic read_y_file(string path);
    int file;
    string text;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't read %s", path);
    while ($fgets(text, file) > 0) begin
      while (text.len() > 0 && (text[text.len()-1] == "\n" || text[text.len()-1] == "\r"))
        text = text.substr(0, text.len() - 2);
      if (text != "0" && text != "1")
        $fatal(1, "%s line %0d is not 0 or 1: '%s'", path, y_file.size() + 1, text);
      y_file.push_back(text == "1");
    end
    $fclose(file);
    if (y_file.size() < CodeEdge)
      $fatal(1, "%s holds %0d clocks of y, not the %0d up to the window's end", path, y_file.size(), CodeEdge);
  endtask

  initial begin
    #(Period * 400000) $fatal(1, "time-out: the bench did not finish");
  end

  initial begin
    string path;

    // reset; x to 0 is the edge that the flip-flops see
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(code_valid === 1'b0 && test_code === '0, "reset leaves code or code_valid set");

    // y held
    shape = HeldLow;
    measure("y held low", 0);
    shape = HeldHigh;
    measure("y held high", 0);

    // window ends
    span(FirstSample, LastSample - 1);
    measure("y high on the window's first clock and low on its last", 1);
    span(FirstSample, FirstSample);
    measure("pulse on the window's first clock", 1);
    span(FirstSample - 1, FirstSample - 1);
    measure("pulse on the clock before the window", 0);
    span(LastSample, LastSample);
    measure("pulse on the window's last clock", 1);
    span(LastSample + 1, LastSample + 1);
    measure("pulse on the clock after the window", 0);
    span(FirstSample - 20, FirstSample + 20);
    measure("y rising before the window and high across its start", 0);
    span(LastSample - 20, LastSample + 20);
    measure("y rising in the window and high across its end", 1);

    // y toggling every clock
    shape = Toggle;
    phase = 1;
    measure("y toggling, high on odd clocks", 4096);
    phase = 0;
    measure("y toggling, high on even clocks", 4096);

    // periodic y
    periodic(13, 6, 0);
    measure("y of 13 clocks, rising on multiples of 13", 630);
    periodic(13, 7, 3);
    measure("y of 13 clocks, rising on the window's first clock", 631);
    periodic(14, 7, 0);
    measure("y of 14 clocks", 585);

    // test exit and re-entry
    periodic(13, 6, 0);
    measure("exit in the delay", 630, Latency + 500);
    periodic(14, 7, 0);
    measure("re-entry after an exit in the delay", 585);
    periodic(13, 6, 0);
    measure("exit in the window", 630, Latency + 5000);
    periodic(14, 7, 0);
    measure("re-entry after an exit in the window", 585);
    periodic(13, 6, 0);
    measure("exit on the code's edge", 630, CodeEdge);
    shape = HeldLow;
    measure("re-entry after an exit on the code's edge", 0);

    // y from a file, one 0 or 1 a clock, from the first rising edge after test rises
    if ($value$plusargs("yfile=%s", path)) begin
      read_y_file(path);
      shape = FromFile;
      $display("y file: %0d rises in the window", rises_in_window());
      measure({"y from ", path}, rises_in_window());
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
