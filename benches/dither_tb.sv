// Icarus run of test_logic with a loop bench's clk, rst_n and test, listing every dither edge
`timescale 1ns / 1ps

module dither_tb;

  real period_ns, first_edge_ns, release_ns, test_ns, stop_ns;
  logic clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic dither;
  logic [12:0] test_code;
  logic code_valid;

  // y does not reach the dither, so it is held low
  test_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .y(1'b0),
      .dither(dither),
      .test_code(test_code),
      .code_valid(code_valid)
  );

  // Times are the bench's half-vdd crossings. A negative test time keeps test low.
  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("first_edge_ns=%f", first_edge_ns)
        || !$value$plusargs("release_ns=%f", release_ns) || !$value$plusargs("test_ns=%f", test_ns)
        || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "dither_tb needs +period_ns, +first_edge_ns, +release_ns, +test_ns and +stop_ns");
    if (period_ns <= 0.0 || first_edge_ns <= release_ns - period_ns || stop_ns <= first_edge_ns)
      $fatal(1, "dither_tb: inconsistent times");
  end

  initial begin
    #0.001;
    #(first_edge_ns - 0.001) clk = 1'b1;
    forever begin
      #(period_ns / 2.0) clk = 1'b0;
      #(period_ns / 2.0) clk = 1'b1;
    end
  end

  // x to 0 at time zero is the falling edge that loads the seed
  initial begin
    rst_n = 1'b0;
    #0.001;
    #(release_ns - 0.001) rst_n = 1'b1;
  end

  initial begin
    #0.001;
    if (test_ns >= 0.0) begin
      #(test_ns > 0.001 ? test_ns - 0.001 : 0.0) test = 1'b1;
    end
  end

  // one line a change, in ps, from the level at time zero on
  initial begin
    $timeformat(-12, 0, "", 0);
    #0.002 $display("dither %0t %b", $realtime, dither);
    forever begin
      @(dither) $display("dither %0t %b", $realtime, dither);
    end
  end

  initial begin
    #0.001;
    #(stop_ns - 0.001) $display("end %0t", $realtime);
    $finish(0);
  end

endmodule
