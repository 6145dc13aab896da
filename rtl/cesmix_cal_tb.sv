// Self-checking testbench of cesmix_cal closed through a behavioural model of the analog.
`timescale 1ns / 1ps

module cesmix_cal_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam int CMPEN_EDGE = 3;
  localparam int DONE_EDGE = 11;
  localparam int LAST_EDGE = 14;
  localparam logic [5:0] RESET_CODE = 6'b100000;
  localparam real STEP_MV = 1.85;

  // CLOCK
  // A stopped clock holds its level and restarts on the same grid.
  logic clk = 1'b0;
  logic clock_running = 1'b1;

  always #(HALF_PERIOD) if (clock_running) clk = ~clk;

  // TWO LOOPS
  // Both loops use the same seed, so with CMP known the two copies must agree at every edge.
  logic       en = 1'b1;
  logic       cmp_forced = 1'b0;
  logic       cmp_forced_value = 1'b0;
  logic [5:0] trim;
  logic       cmpen, done, cmp;
  wire  [7:0] cosim_out;
  wire  [5:0] cosim_trim = cosim_out[5:0];
  wire        cosim_cmpen = cosim_out[6];
  wire        cosim_done = cosim_out[7];

  cesmix_cal_loops #(.SEED(11)) loops (
    .clk              (clk),
    .en               (en),
    .en_cosim         (en),
    .cmp_forced       (cmp_forced),
    .cmp_forced_value (cmp_forced_value),
    .trim             (trim),
    .cmpen            (cmpen),
    .done             (done),
    .cmp              (cmp),
    .cosim_out        (cosim_out)
  );

  // BOOKKEEPING
  int    failures = 0;
  int    checks = 0;
  string case_name = "power-up";
  int    edges = 0;               // rising edges since EN rose
  bit    copies_agree = 1'b1;     // cleared while CMP is forced unknown
  realtime done_edge_time, done_rise_time, cmpen_fall_time;

  always @(posedge clk)
    if (en) begin
      edges++;
      if (edges == DONE_EDGE) done_edge_time = $realtime;
    end

  always @(posedge done) done_rise_time = $realtime;
  always @(negedge cmpen) cmpen_fall_time = $realtime;

  // Icarus 13 returns 1 from $isunknown of some known concatenations ({done, cmpen, trim} among
  // them), so the XOR reduction is used instead.
  function automatic bit known(input logic [7:0] value);
    return ^value !== 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t: %s", case_name, $time, what);
    end
  endtask

  function automatic int code_for(real offset_mv);
    int code;
    code = $floor(offset_mv / STEP_MV + 32.0);
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  function automatic real centre_mv(int code);
    return STEP_MV * (code - 31.5);
  endfunction

  // Result of a search whose decision on one bit reads as CMP low
  function automatic int code_with_low_decision(int code, int position);
    if (code[position]) return (code & ~((2 << position) - 1)) | ((1 << position) - 1);
    return code;
  endfunction

  // EDGE CHECKS
  task automatic check_reset_outputs();
    check(trim === RESET_CODE && cmpen === 1'b0 && done === 1'b0,
          $sformatf("reset outputs expected trim 100000, cmpen 0, done 0, got %b %b %b",
                    trim, cmpen, done));
    check(cosim_trim === RESET_CODE && cosim_cmpen === 1'b0 && cosim_done === 1'b0,
          $sformatf("wrapper reset outputs expected 100000 0 0, got %b %b %b",
                    cosim_trim, cosim_cmpen, cosim_done));
  endtask

  task automatic check_edge();
    bit cmpen_expected, done_expected;
    cmpen_expected = edges >= CMPEN_EDGE && edges < DONE_EDGE;
    done_expected = edges >= DONE_EDGE;

    check(cmpen === cmpen_expected,
          $sformatf("edge %0d: cmpen expected %b, got %b", edges, cmpen_expected, cmpen));
    check(done === done_expected,
          $sformatf("edge %0d: done expected %b, got %b", edges, done_expected, done));
    if (edges <= CMPEN_EDGE + 2)
      check(trim === RESET_CODE,
            $sformatf("edge %0d: trim expected 100000 before the first decision, got %b",
                      edges, trim));
    if (copies_agree) begin
      check(known(trim), $sformatf("edge %0d: trim unknown (%b)", edges, trim));
      check({cosim_done, cosim_cmpen, cosim_trim} === {done, cmpen, trim},
            $sformatf("edge %0d: wrapper expected %b %b %b as the bare logic, got %b %b %b",
                      edges, done, cmpen, trim, cosim_done, cosim_cmpen, cosim_trim));
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
    if (en) check_edge();
  endtask

  // SEARCH STEPS
  // EN rises a given time after a rising edge, never on one.
  task automatic enable(input string name, input real offset_mv, input real phase_ns);
    case_name = name;
    loops.set_offset(offset_mv);
    @(posedge clk);
    #(phase_ns);
    en = 1'b1;
    edges = 0;
    done_rise_time = -1;
    cmpen_fall_time = -1;
  endtask

  task automatic run_to(input int edge_count);
    while (edges < edge_count) next_edge();
  endtask

  task automatic finish_search(input int expected);
    logic [5:0] final_trim;
    real residual_mv;

    run_to(LAST_EDGE);
    check(done_rise_time == done_edge_time,
          $sformatf("done expected to rise on edge 11 at %0t, rose at %0t",
                    done_edge_time, done_rise_time));
    check(cmpen_fall_time == done_edge_time,
          $sformatf("cmpen expected to fall on edge 11 at %0t, fell at %0t",
                    done_edge_time, cmpen_fall_time));
    final_trim = trim;
    check(trim === 6'(expected),
          $sformatf("final code expected %0d (%06b), got %0d (%b)", expected, 6'(expected),
                    trim, trim));

    // Residual inside half a step and the comparator's own error, rails aside
    residual_mv = loops.analog_bare.if_mv();
    if (expected > 0 && expected < 63)
      check(residual_mv < STEP_MV / 2.0 + 0.4 && residual_mv > -STEP_MV / 2.0 - 0.4,
            $sformatf("residual expected within 1.33 mV, got %.3f mV", residual_mv));

    repeat (2) next_edge();
    check(trim === final_trim && done === 1'b1,
          $sformatf("code expected to hold %b after DONE, got %b, done %b", final_trim, trim,
                    done));
  endtask

  task automatic disable_enable(input real delay_ns);
    #(delay_ns);
    en = 1'b0;
    #1;
    check_reset_outputs();
    check(cmp === 1'b0, $sformatf("CMP expected low with CMPEN low, got %b", cmp));
  endtask

  // Hold the clock for a while and watch every output
  task automatic stop_clock(input logic level, input real duration_ns);
    logic [7:0] held, held_cosim;

    if (level) wait (clk === 1'b1);
    else       @(negedge clk);
    #1;
    clock_running = 1'b0;
    held = {done, cmpen, trim};
    held_cosim = cosim_out;
    repeat (int'(duration_ns / 10.0)) begin
      #10;
      check(known({done, cmpen, trim}) && {done, cmpen, trim} === held,
            $sformatf("clock stopped at %b: outputs expected to hold %b, got %b", level, held,
                      {done, cmpen, trim}));
      check(cosim_out === held_cosim,
            $sformatf("clock stopped at %b: wrapper expected to hold %b, got %b", level,
                      held_cosim, cosim_out));
    end
    clock_running = 1'b1;
  endtask

  task automatic stopped_clock(input string name, input int code, input int edge_count,
                               input logic level, input real duration_ns);
    enable(name, centre_mv(code), 7.0 + 11 * edge_count);
    run_to(edge_count);
    stop_clock(level, duration_ns);
    finish_search(code);
    disable_enable(30.0);
  endtask

  // CMP unknown for one decision, from the strobe of that bit to the next strobe
  task automatic unknown_decision(input string name, input int code, input int position,
                                  input logic value);
    int strobe_edge;
    bit unknown_below;
    strobe_edge = CMPEN_EDGE + 2 + (5 - position);

    enable(name, centre_mv(code), 23.0);
    run_to(strobe_edge);
    @(negedge clk);
    #1;
    cmp_forced_value = value;
    cmp_forced = 1'b1;
    copies_agree = 1'b0;
    @(negedge clk);
    #1;
    cmp_forced = 1'b0;
    run_to(LAST_EDGE);

    // Wrapper: takes the unknown as low, stays known and finishes the search on that decision
    check(known(cosim_out),
          $sformatf("wrapper outputs expected known, got %b", cosim_out));
    check(cosim_trim === 6'(code_with_low_decision(code, position)),
          $sformatf("wrapper code expected %06b, got %b",
                    6'(code_with_low_decision(code, position)), cosim_trim));

    // Bare logic: an unknown CMP merges both branches of the update, so the bit under trial reads
    // x, and every later decision on that unknown code is x too
    check(trim >> (position + 1) === 6'(code) >> (position + 1),
          $sformatf("bare logic: bits above %0d expected %06b, got %b", position, 6'(code),
                    trim));
    unknown_below = 1'b1;
    for (int bit_index = 0; bit_index <= position; bit_index++)
      unknown_below &= trim[bit_index] === 1'bx;
    check(unknown_below,
          $sformatf("bare logic: bits %0d to 0 expected x, got %b", position, trim));
    $display("NOTE %s: CMP %b at the strobe of bit %0d leaves the bare logic at %b",
             name, value, position, trim, " and the wrapper at %06b", cosim_trim);

    en = 1'b0;
    #1;
    copies_agree = 1'b1;
    check_reset_outputs();
  endtask

  // CASES
  initial begin
    $timeformat(-9, 1, " ns", 10);

    // The bare logic is unknown until EN has a falling edge
    #5 en = 1'b0;
    #1 check_reset_outputs();
    repeat (2) @(posedge clk);

    // Every final code, from an offset at the centre of its step
    for (int code = 0; code < 64; code++) begin
      enable($sformatf("code %0d", code), centre_mv(code), 1.0 + (code * 37) % 97);
      finish_search(code);
      disable_enable(30.0);
      repeat (2) next_edge();
    end

    // Both rails
    begin
      static real rails[4] = '{-200.0, -61.0, 61.0, 200.0};
      foreach (rails[index]) begin
        enable($sformatf("rail at %.0f mV", rails[index]), rails[index], 51.0);
        finish_search(code_for(rails[index]));
        disable_enable(30.0);
        repeat (2) next_edge();
      end
    end

    // EN falling at each stage, then a whole new search
    begin
      static int drop_edges[5] = '{1, 4, 7, 10, 12};
      foreach (drop_edges[index]) begin
        enable($sformatf("EN low after edge %0d", drop_edges[index]), centre_mv(50), 13.0);
        run_to(drop_edges[index]);
        disable_enable(31.0);
        repeat (3) begin
          next_edge();
          check_reset_outputs();
        end
        enable($sformatf("search after EN low at edge %0d", drop_edges[index]), centre_mv(9),
               71.0);
        finish_search(9);
        disable_enable(30.0);
      end
    end

    // EN low for 20 ns between two edges
    enable("short EN pulse", centre_mv(40), 5.0);
    run_to(8);
    disable_enable(20.0);
    #19 en = 1'b1;
    edges = 0;
    case_name = "search after short EN pulse";
    finish_search(40);
    disable_enable(30.0);

    // Stopped clock, held high and held low
    stopped_clock("clock held high in the search", 22, 7, 1'b1, 2000.0);
    stopped_clock("clock held low in the synchroniser", 57, 1, 1'b0, 2000.0);
    stopped_clock("clock held low in the wait", 3, 4, 1'b0, 1500.0);

    // CMP unknown
    unknown_decision("CMP x at bit 5", 45, 5, 1'bx);
    unknown_decision("CMP z at bit 3", 45, 3, 1'bz);
    unknown_decision("CMP x at bit 0", 45, 0, 1'bx);
    unknown_decision("CMP z at bit 2", 18, 2, 1'bz);

    enable("search after CMP unknown", centre_mv(45), 17.0);
    finish_search(45);
    disable_enable(30.0);

    $display("%0d checks made", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "testbench did not finish within 1 ms");
  end

endmodule
