// Runs cesmix_cal against an IF offset and prints the final code and the edges to DONE.
`timescale 1ns / 1ps

module search_bench;

  logic       clk = 1'b0;
  logic       en = 1'b1;    // falls first, so the logic leaves its unknown state
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       cmpen;
  logic       done;
  real        offset_mv;
  real        step_mv;
  real        sensed_mv;
  int         edges = 0;

  cesmix_cal dut (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cmpen(cmpen), .done(done));

  always #50 clk = ~clk;

  // COMPARATOR
  // Offset-binary DAC with the half-step sink on IFN while CMPEN is high; strobed on the falling edge.
  always @(negedge clk) begin
    sensed_mv = offset_mv - step_mv * (real'(trim) - 31.5) + step_mv / 2.0;
    cmp <= cmpen && sensed_mv > 0.0;
  end

  always @(posedge clk) if (en && !done) edges <= edges + 1;

  initial begin
    if (!$value$plusargs("offset_mv=%f", offset_mv) || !$value$plusargs("step_mv=%f", step_mv))
      $fatal(1, "search_bench needs +offset_mv and +step_mv");
    #10 en = 1'b0;
    #20 en = 1'b1;
    fork
      wait (done);
      #5000 $fatal(1, "DONE never rose");
    join_any
    #1 $display("code=%0d edges=%0d", trim, edges);
    $finish;
  end

endmodule
