// Test logic of the modulator: the dither source and the notch counter behind one synchroniser
`timescale 1ns / 1ps

module test_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic        y,
    output logic        dither,
    output logic [12:0] test_code,
    output logic        code_valid
);

  logic test_sync;
  logic sync_rst_n;

  dither_lfsr dithering (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .dither(dither),
      .test_sync(test_sync),
      .sync_rst_n(sync_rst_n)
  );

  notch_counter counter (
      .clk(clk),
      .rst_n(sync_rst_n),
      .test_sync(test_sync),
      .y(y),
      .test_code(test_code),
      .code_valid(code_valid)
  );

endmodule
