// Test-mode logic of the modulator. A 15-bit maximal-length LFSR (x^15 + x^14 + 1) steps on
// every rising clk edge, at the start of phi1 while the dither plate is parked at vcm, and its
// top bit drives the dither plate of I1 straight from a flip-flop. rst_n loads a non-zero seed
// at once and is released through two flip-flops, so every bit leaves reset on the same edge.
// The register runs on with test low, because the feedback DAC then holds the plate at vcm.
`timescale 1ns / 1ps

module test_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic dither
);

  localparam int unsigned LfsrWidth = 15;

  // A single-one seed sits right after the sequence's run of fourteen zeros and would hold
  // the dither low for the first clocks of test mode. This one starts in a well-mixed stretch.
  localparam logic [LfsrWidth-1:0] LfsrSeed = 15'h0421;

  // reset release
  // A release inside the recovery window could let the set and the cleared bits leave reset
  // on different edges and empty the register, which then locks up at zero.
  logic [1:0] release_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign core_rst_n = release_sync[1];

  // dither LFSR
  logic [LfsrWidth-1:0] lfsr;
  logic                 feedback;

  assign feedback = lfsr[14] ^ lfsr[13];

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) lfsr <= LfsrSeed;
    else lfsr <= {lfsr[LfsrWidth-2:0], feedback};
  end

  assign dither = lfsr[LfsrWidth-1];

endmodule
