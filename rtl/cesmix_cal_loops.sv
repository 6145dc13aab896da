// The bare logic and its d_cosim wrapper, each closing its own loop through the analog model.
`timescale 1ns / 1ps

module cesmix_cal_loops #(
  parameter int SEED = 1
) (
  input  logic       clk,
  input  logic       en,
  input  logic       en_cosim,
  input  logic       cmp_forced,          // drives both CMP inputs from cmp_forced_value
  input  logic       cmp_forced_value,
  output logic [5:0] trim,
  output logic       cmpen,
  output logic       done,
  output logic       cmp,
  output wire  [7:0] cosim_out            // {done, cmpen, trim}
);

  logic model_bare, model_cosim;
  logic cmp_cosim;

  assign cmp       = cmp_forced ? cmp_forced_value : model_bare;
  assign cmp_cosim = cmp_forced ? cmp_forced_value : model_cosim;

  cesmix_cal logic_under_test (
    .clk   (clk),
    .en    (en),
    .cmp   (cmp),
    .trim  (trim),
    .cmpen (cmpen),
    .done  (done)
  );

  cesmix_analog_model #(.SEED(SEED)) analog_bare (
    .clk   (clk),
    .trim  (trim),
    .cmpen (cmpen),
    .cmp   (model_bare)
  );

  cesmix_cal_cosim cosim_under_test (
    .din  ({cmp_cosim, en_cosim, clk}),
    .dout (cosim_out)
  );

  cesmix_analog_model #(.SEED(SEED)) analog_cosim (
    .clk   (clk),
    .trim  (cosim_out[5:0]),
    .cmpen (cosim_out[6]),
    .cmp   (model_cosim)
  );

  task automatic set_offset(input real offset_mv);
    analog_bare.if_offset_mv = offset_mv;
    analog_cosim.if_offset_mv = offset_mv;
  endtask

endmodule
