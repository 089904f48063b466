// Notch counter of the test mode. Once the synchronised test level rises, the counter waits
// 1024 clocks for the relay oscillation to settle and then counts the rising edges of y over
// the next 8192 clocks, sampling y once on every rising clk edge, in the middle of its valid
// window. At the end of the window the count is latched as test_code and code_valid is asserted
// until test falls; test low clears both, so every test-mode entry makes a new measurement.
`timescale 1ns / 1ps

module notch_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_sync,
    input  logic        y,
    output logic [12:0] test_code,
    output logic        code_valid
);

  localparam int unsigned DelayClocks = 1024;
  localparam int unsigned WindowClocks = 8192;

  typedef enum logic [1:0] {
    Idle,
    Delay,
    Window,
    Done
  } phase_t;

  // y sample
  // One flip-flop samples y, so that a slow comparator edge is read once and counted once.
  logic y_sample;
  logic y_previous;
  logic y_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {y_previous, y_sample} <= '0;
    else {y_previous, y_sample} <= {y_sample, y};
  end

  assign y_rise = y_sample & ~y_previous;

  // delay, window and latch
  // The sample of the edge that first sees test_sync high is clock 0 of the delay. The window
  // holds samples 1024 to 9215, and the first of them counts as a rise when sample 1023 was low.
  phase_t      phase;
  logic [12:0] timer;
  logic [12:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= Idle;
      timer      <= '0;
      count      <= '0;
      test_code  <= '0;
      code_valid <= 1'b0;
    end else if (!test_sync) begin
      phase      <= Idle;
      timer      <= '0;
      count      <= '0;
      test_code  <= '0;
      code_valid <= 1'b0;
    end else begin
      case (phase)
        Idle: begin
          phase <= Delay;
          timer <= '0;
        end
        Delay: begin
          timer <= timer + 1'b1;
          if (timer == 13'(DelayClocks - 1)) begin
            phase <= Window;
            timer <= '0;
          end
        end
        Window: begin
          timer <= timer + 1'b1;
          count <= count + 13'(y_rise);
          if (timer == 13'(WindowClocks - 1)) begin
            phase      <= Done;
            test_code  <= count + 13'(y_rise);
            code_valid <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
