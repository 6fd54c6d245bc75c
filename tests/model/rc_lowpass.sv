`timescale 1ns / 1ps

// An RC low-pass with the ports of giebra_model, for the response bench's known answer.
// R and C come from RC_OHM and RC_FARAD at compile time; each step is solved exactly.
module rc_lowpass (
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    input  logic [6:0] trim,
    input  logic       half,
    input  logic       strobe,
    output logic       cmp
);

  localparam real StepNs = 10.0;
  localparam real Decay = $exp(-StepNs * 1.0e-9 / (`RC_OHM * `RC_FARAD));

  real state = 0.0;

  assign cmp = 1'b0;

  initial begin
    voutp = 0.4;
    voutn = 0.4;
    forever begin
      #(StepNs);
      state = state * Decay + (vinp - vinn) * (1.0 - Decay);
      voutp = 0.4 + state / 2.0;
      voutn = 0.4 - state / 2.0;
    end
  end

endmodule
