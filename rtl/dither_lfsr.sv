// Dither part of the test logic, synthesised alone for the transistor benches. The test pin is
// asynchronous, so it passes a two-flip-flop synchroniser, and only the synchronised level
// (test_sync) acts on the logic. While test_sync is low the 15-bit LFSR (x^15 + x^14 + 1) is held
// at its seed, so nothing toggles during conversion and every test-mode entry replays the same
// dither; while it is high the LFSR steps on every falling clk edge and its top bit drives the
// dither plate of I1 straight from a flip-flop.
`timescale 1ns / 1ps

module dither_lfsr (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic dither,
    output logic test_sync,
    output logic sync_rst_n
);

  localparam int unsigned LfsrWidth = 15;

  // A single-one seed sits right after the sequence's run of fourteen zeros and would hold
  // the dither low for the first clocks of test mode. This one starts in a well-mixed stretch.
  localparam logic [LfsrWidth-1:0] LfsrSeed = 15'h0421;

  // reset release
  // A release inside the recovery window could let the set and the cleared bits leave reset
  // on different edges, so every flip-flop of the test logic is released by this synchronised copy.
  logic [1:0] release_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign sync_rst_n = release_sync[1];

  // test synchroniser
  logic [1:0] test_meta;

  always_ff @(posedge clk or negedge sync_rst_n) begin
    if (!sync_rst_n) test_meta <= '0;
    else test_meta <= {test_meta[0], test};
  end

  assign test_sync = test_meta[1];

  // dither LFSR
  // The clock's rising edge ends phi2, in which I1 takes the dither plate's charge. Stepping on
  // the falling edge moves the plate while it is parked at vcm, a non-overlap gap before phi2d.
  // The all-zero state is not on the sequence, so it only follows an upset. Forcing a one into
  // the feedback there restarts the sequence and leaves every other transition as it was.
  logic [LfsrWidth-1:0] lfsr;
  logic                 feedback;

  assign feedback = (lfsr[14] ^ lfsr[13]) | (lfsr == '0);

  always_ff @(negedge clk or negedge sync_rst_n) begin
    if (!sync_rst_n) lfsr <= LfsrSeed;
    else if (!test_sync) lfsr <= LfsrSeed;
    else lfsr <= {lfsr[LfsrWidth-2:0], feedback};
  end

  assign dither = lfsr[LfsrWidth-1];

endmodule
