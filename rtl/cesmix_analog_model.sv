// Behavioural IF offset, trim DAC and comparator that the logic testbenches close the loop through.
`timescale 1ns / 1ps

module cesmix_analog_model #(
  parameter int SEED = 1
) (
  input  logic       clk,
  input  logic [5:0] trim,
  input  logic       cmpen,
  output logic       cmp
);

  localparam real STEP_MV = 1.85;               // differential IF step per code
  localparam real MID_CODE = 31.5;
  localparam real COMPARATOR_OFFSET_MV = 0.25;
  localparam real NOISE_PEAK_MV = 0.1;          // uniform, well inside half a step

  real if_offset_mv = 0.0;                      // V(IFP) - V(IFN) at mid code, set by the bench
  int  noise_seed = SEED;
  logic latched = 1'b0;

  // IF AT THE COMPARATOR
  // A higher code sinks more from IFP. The half-step sink on IFN while CMPEN is high moves every
  // decision threshold up by half a step, so the final code sits centred once CMPEN falls.
  function automatic real if_mv();
    real shift;
    shift = cmpen === 1'b1 ? STEP_MV / 2.0 : 0.0;
    return if_offset_mv - STEP_MV * (real'(trim) - MID_CODE) + shift;
  endfunction

  function automatic real noise_mv();
    return NOISE_PEAK_MV * real'($random(noise_seed) % 1001) / 1000.0;
  endfunction

  // STROBE
  // An unknown code gives an unknown DAC current, so the decision is unknown too.
  always @(negedge clk)
    if (cmpen === 1'b1) begin
      if (^trim === 1'bx)  latched <= 1'bx;
      else                  latched <= if_mv() + COMPARATOR_OFFSET_MV + noise_mv() > 0.0;
    end

  // The latch is held reset while CMPEN is low.
  assign cmp = cmpen === 1'b1 ? latched : 1'b0;

  always @(negedge cmpen) latched <= 1'b0;

endmodule
