// Icarus testbench of test_logic: reset check, and the dither sequence for the lfsr bench
`timescale 1ns / 1ps

module test_logic_tb;

  localparam real ClockPeriodNs = 1000.0 / 6.0;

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

  // Every output of the block, bit by bit, so a new port only widens this vector.
  logic [14:0] outputs;
  assign outputs = {dither, code_valid, test_code};

  // y of a relay at 6 MHz / 13, changing after the falling edge as the comparator's does
  int y_phase = 0;
  always @(negedge clk) begin
    y_phase = (y_phase + 1) % 13;
    y <= y_phase < 6;
  end

  logic [$bits(outputs)-1:0] unknown = '0;

  always #(ClockPeriodNs / 2.0) clk = ~clk;

  task automatic check_outputs();
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  int clocks;
  int test_cycle;
  bit measure;
  int sequence_file;
  string sequence_path;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 40;
    if (!$value$plusargs("test_cycle=%d", test_cycle)) test_cycle = clocks / 2;
    measure = !$test$plusargs("no_measurement");
    sequence_file = 0;
    if ($value$plusargs("sequence=%s", sequence_path)) begin
      sequence_file = $fopen(sequence_path, "w");
      if (sequence_file == 0) $fatal(1, "can't write %s", sequence_path);
    end

    // reset asserted with the clock running; x to 0 is the edge that the flip-flops see
    rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) @(negedge clk) check_outputs();

    // release in phi2, as the transistor bench does
    rst_n = 1'b1;
    #1 check_outputs();
    if (sequence_file != 0) $fwrite(sequence_file, "%b\n", dither);

    // dither after each rising edge, read in the low half of the clock
    // test rises right after the read, a quarter clock before an edge as in the lfsr bench, so
    // the LFSR holds its seed until the third edge after it and steps from there
    for (int cycle = 1; cycle <= clocks; cycle++) begin
      @(posedge clk);
      #(ClockPeriodNs * 0.75) check_outputs();
      if (sequence_file != 0) $fwrite(sequence_file, "%b\n", dither);
      if (cycle == test_cycle) test = 1'b1;
    end

    // reset again in test mode
    rst_n = 1'b0;
    #1 check_outputs();
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(negedge clk) check_outputs();

    // a whole measurement, the latched code and test exit
    if (measure) begin
      repeat (1024 + 8192 + 8) @(negedge clk) check_outputs();
      if (code_valid !== 1'b1) $fatal(1, "code_valid never rose in a whole measurement");
      test = 1'b0;
      repeat (4) @(negedge clk) check_outputs();
    end

    if (sequence_file != 0) $fclose(sequence_file);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
