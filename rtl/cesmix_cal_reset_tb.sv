// Reset test of cesmix_cal and its d_cosim wrapper that counts every unknown output sample.
`timescale 1ns / 1ps

module cesmix_cal_reset_tb;

  localparam real HALF_PERIOD = 50.0;

  logic clk = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  // DEVICES
  // The bare logic gets EN high at power-up and a falling edge 5 ns later. The wrapper gets EN
  // low from time 0, as in the whole-circuit decks, and must make its own reset edge.
  logic       en = 1'b1;
  logic       started = 1'b0;
  wire        en_cosim = started & en;
  logic [5:0] trim;
  logic       cmpen, done, cmp;
  wire  [7:0] cosim_out;

  cesmix_cal_loops #(.SEED(5)) loops (
    .clk              (clk),
    .en               (en),
    .en_cosim         (en_cosim),
    .cmp_forced       (1'b0),
    .cmp_forced_value (1'b0),
    .trim             (trim),
    .cmpen            (cmpen),
    .done             (done),
    .cmp              (cmp),
    .cosim_out        (cosim_out)
  );

  // SAMPLING
  // Every output of both devices, 1 ns after every clock edge and every EN change
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input logic [5:0] code, input logic enable, input logic calibrated,
                        input string device);
    if (^code === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s trim at %0t: %b", device, $realtime, code);
    end
    if (enable !== 1'b0 && enable !== 1'b1) begin
      unknown_outputs++;
      $display("UNKNOWN %s cmpen at %0t: %b", device, $realtime, enable);
    end
    if (calibrated !== 1'b0 && calibrated !== 1'b1) begin
      unknown_outputs++;
      $display("UNKNOWN %s done at %0t: %b", device, $realtime, calibrated);
    end
    samples += 3;
  endtask

  task automatic sample_both();
    sample(trim, cmpen, done, "bare");
    sample(cosim_out[5:0], cosim_out[6], cosim_out[7], "wrapper");
  endtask

  always @(clk) if (started) #1 sample_both();

  always @(en) if (started) #1 sample_both();

  // A test that never reached DONE has not run a search
  int bare_searches = 0;
  int cosim_searches = 0;

  always @(posedge done) bare_searches++;
  always @(posedge cosim_out[7]) cosim_searches++;

  // EN SEQUENCE
  int toggle_seed = 3;

  task automatic hold_enable(input logic level, input real duration_ns);
    en = level;
    #(duration_ns);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    loops.set_offset(12.0);

    // Power-up with the clock running and EN low
    #5 en = 1'b0;
    started = 1'b1;
    #500;

    // A whole search, then EN just before and just after clock edges
    hold_enable(1'b1, 1600.0);
    @(posedge clk) #1 hold_enable(1'b0, 300.0);
    @(posedge clk) #98 hold_enable(1'b1, 650.0);
    hold_enable(1'b0, 10.0);
    @(negedge clk) hold_enable(1'b1, 1700.0);

    // Seeded toggles of every length from a few ns to a whole search
    repeat (40) begin
      hold_enable(~en, 3.0 + real'($unsigned($random(toggle_seed)) % 1500));
    end

    // A last whole search
    hold_enable(1'b0, 400.0);
    hold_enable(1'b1, 1600.0);

    if (bare_searches < 2 || cosim_searches < 2)
      $fatal(1, "only %0d and %0d searches reached DONE", bare_searches, cosim_searches);
    $display("%0d output samples checked, %0d searches to DONE", samples, bare_searches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "reset test did not finish within 1 ms");
  end

endmodule
