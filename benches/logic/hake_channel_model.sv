`timescale 1ns / 1ps

// Behavioural hake_channel for the controller benches

module hake_channel_model (
    input  logic       clk,
    input  logic       int_rst,
    input  logic [4:0] code,
    output logic       bit_out
);

  localparam real UNIT_FF = 100.0;
  localparam real FEEDBACK_FF = 250.0;
  localparam real FF_PER_MV = 6.25;  // 5 pF x 1 mV / 0.8 V on CF1
  localparam real DECISION_NS = 20.0;
  localparam real SET_NS = 2.0;

  // set by the testbench
  real electrode_ff = 0.0;
  real offset_mv = 0.0;

  real  integral = 0.0;
  logic decision = 1'b0;
  logic resetting = 1'b0;
  logic forced = 1'b0;

  // Reset resampled on the falling edge. The set latch then forces BIT to one
  // a little after the edge, so the controller still reads the decision before
  // it, and holds it through the next strobe.
  always @(negedge clk) begin
    resetting <= int_rst;
    if (int_rst) begin
      forced  <= 1'b1;
      bit_out <= #(SET_NS) 1'b1;
    end
  end

  // End of phase 2 and the strobe
  always @(posedge clk) begin
    if (resetting) integral = 0.0;
    else integral = integral + electrode_ff - UNIT_FF * code - (decision ? FEEDBACK_FF : -FEEDBACK_FF);
    decision = forced || integral > FF_PER_MV * offset_mv;
    forced  <= 1'b0;
    bit_out <= #(DECISION_NS) decision;
  end

endmodule
