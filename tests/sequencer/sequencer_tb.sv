`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.2;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real WAKE_LIMIT = 23.0 * PERIOD;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       cmp = 1'b0;
  logic       smp, az, iso, cmpen, dvalid;
  logic [9:0] dout;
  logic [8:1] r_p_h, g_p_h, r_p_l, g_p_l, r_n_h, g_n_h, r_n_l, g_n_l;

  sequencer dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // results
  int passed = 0;
  int failed = 0;
  int reported = 0;
  int x_errors = 0;
  int both_errors = 0;
  int evaluation_edge_errors = 0;
  int falling_only_errors = 0;
  int order_errors = 0;
  int width_errors = 0;
  int count_errors = 0;
  int state_errors = 0;
  int dvalid_pulses = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic report(input string message);
    if (reported < 20) $display("at %.3f ns: %s", $realtime, message);
    reported++;
  endtask

  // ideal dac
  function automatic int units(input int i);
    return (i == 8) ? 1 : 1 << (7 - i);
  endfunction

  function automatic real level(input logic r, input logic g);
    if (r) return VREF;
    if (g) return 0.0;
    return VREF / 2.0;
  endfunction

  // top-plate move of one side from its sampling levels, over Ctot = 256 Cu
  function automatic real side_shift(input logic [8:1] r_h, input logic [8:1] g_h,
                                     input logic [8:1] r_l, input logic [8:1] g_l);
    real sum;
    sum = 0.0;
    for (int i = 1; i <= 8; i++)
      sum = sum + units(i) * ((level(r_h[i], g_h[i]) - VREF) + level(r_l[i], g_l[i]));
    return sum / 256.0;
  endfunction

  `include "ideal_code.svh"

  function automatic real mid_code(input int code);
    return (code - 512 + 0.5) * LSB;
  endfunction

  function automatic real fraction(input int index);
    case (index)
      0: return -0.95;
      1: return -0.6;
      2: return -0.2;
      3: return 0.1;
      4: return 0.5;
      default: return 0.95;
    endcase
  endfunction

  function automatic real fraction_input(input int index);
    return mid_code(512 + int'($floor(fraction(index) * 512.0)));
  endfunction

  // behavioural comparator
  // The input is held when smp falls, and the latch decides on the rising
  // edge of clk AND cmpen and keeps its result like the SR latch.
  real vin_diff = 0.0;
  real held_diff = 0.0;
  int  evaluations = 0;
  int  all_evaluations = 0;
  wire latch_clk = clk & cmpen;

  always @(negedge smp) held_diff = vin_diff;

  always @(posedge latch_clk) begin
    real top_diff;
    top_diff = held_diff + side_shift(r_p_h, g_p_h, r_p_l, g_p_l)
                         - side_shift(r_n_h, g_n_h, r_n_l, g_n_l);
    cmp <= #5 top_diff > 0.0;
    evaluations++;
    all_evaluations++;
    if (smp !== 1'b0 || az !== 1'b0 || iso !== 1'b1) begin
      state_errors++;
      report("evaluation without smp=0, az=0, iso=1");
    end
  end

  // edge bookkeeping
  int      edges = 0;
  int      start_edge = -1;
  realtime last_rise = 0.0;
  realtime last_fall = 0.0;
  realtime dvalid_rise = 0.0;
  bit      pd_seen = 1'b0;

  always @(posedge clk) begin
    edges++;
    last_rise = $realtime;
  end

  always @(negedge clk) last_fall = $realtime;

  always @(posedge pd) begin
    start_edge = -1;
    pd_seen <= #0.001 1'b1;
  end

  function automatic int offset();
    return edges - start_edge;
  endfunction

  // monitors

  wire [63:0] drivers = {r_p_h, g_p_h, r_p_l, g_p_l, r_n_h, g_n_h, r_n_l, g_n_l};
  wire [78:0] outputs = {smp, az, iso, cmpen, dvalid, dout, drivers};

  always @(outputs or posedge pd_seen or clk)
    if (pd_seen && $isunknown(outputs)) begin
      x_errors++;
      report($sformatf("unknown output %b", outputs));
    end

  always @(drivers) begin
    if ((r_p_h & g_p_h) != 0 || (r_p_l & g_p_l) != 0 ||
        (r_n_h & g_n_h) != 0 || (r_n_l & g_n_l) != 0) begin
      both_errors++;
      report("r and g of one driver both 1");
    end
    if (pd_seen && !pd && clk === 1'b1) begin
      if (cmpen === 1'b1) begin
        evaluation_edge_errors++;
        report("driver controls changed on an evaluation edge");
      end
      if (smp !== 1'b1) begin
        falling_only_errors++;
        report("driver controls changed on a rising edge other than cycle 15");
      end
    end
  end

  always @(posedge smp) begin
    if ($realtime != last_rise) begin
      order_errors++;
      report("smp rose off a rising edge");
    end
    start_edge = edges;
  end

  always @(negedge smp)
    if (!pd) begin
      if (clk === 1'b1 && cmpen === 1'b1) begin
        evaluation_edge_errors++;
        report("smp fell on an evaluation edge");
      end
      if ($realtime != last_rise || offset() != 5) begin
        order_errors++;
        report("smp fell off cycle 4 rising");
      end
      evaluations = 0;
    end

  always @(posedge az)
    if ($realtime != last_rise || smp !== 1'b1) begin
      order_errors++;
      report("az rose off cycle 15 rising");
    end

  always @(negedge az)
    if (!pd && ($realtime != last_fall || offset() != 4)) begin
      order_errors++;
      report("az fell off cycle 3 falling");
    end

  always @(posedge iso)
    if ($realtime != last_fall || offset() != 5) begin
      order_errors++;
      report("iso rose off cycle 4 falling");
    end

  always @(negedge iso)
    if (!pd && ($realtime != last_rise || smp !== 1'b1)) begin
      order_errors++;
      report("iso fell off cycle 15 rising");
    end

  always @(posedge cmpen)
    if ($realtime != last_fall || offset() != 5) begin
      order_errors++;
      report("cmpen rose off cycle 4 falling");
    end

  always @(negedge cmpen)
    if (!pd && ($realtime != last_fall || offset() != 15)) begin
      order_errors++;
      report("cmpen fell off cycle 14 falling");
    end

  always @(posedge dvalid) begin
    dvalid_pulses++;
    dvalid_rise = $realtime;
    if ($realtime != last_rise || smp !== 1'b1) begin
      order_errors++;
      report("dvalid rose off cycle 15 rising");
    end
    if (evaluations != 10) begin
      count_errors++;
      report($sformatf("%0d evaluations in a conversion", evaluations));
    end
  end

  always @(negedge dvalid)
    if (!pd && $realtime - dvalid_rise != PERIOD) begin
      width_errors++;
      report($sformatf("dvalid %.3f ns wide", $realtime - dvalid_rise));
    end

  // stimulus helpers
  task automatic check_reset_state(input string where);
    check(smp === 1'b0 && az === 1'b0 && iso === 1'b0 && cmpen === 1'b0 && dvalid === 1'b0,
          $sformatf("%s: control outputs not reset", where));
    check(dout === 10'd0, $sformatf("%s: dout %0d, not 0", where, dout));
    check(r_p_h === 8'hff && g_p_h === 8'h00 && r_p_l === 8'h00 && g_p_l === 8'hff &&
          r_n_h === 8'hff && g_n_h === 8'h00 && r_n_l === 8'h00 && g_n_l === 8'hff,
          $sformatf("%s: drivers not at sampling levels", where));
  endtask

  task automatic release_at(input int phase, output realtime released);
    @(posedge clk);
    #((phase + 0.5) * PERIOD / 16.0) pd = 1'b0;
    released = $realtime;
  endtask

  task automatic wait_dvalid(input realtime limit, output bit seen);
    seen = 1'b0;
    fork
      begin
        @(posedge dvalid);
        seen = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
    #0.001;
  endtask

  // tests
  initial begin : main
    realtime released, first, previous;
    bit      seen;
    int      code, expected, mismatches, seed;
    int      codes[3];

    #10 pd = 1'b1;
    repeat (3) @(posedge clk);
    #0.001 check_reset_state("first reset");

    // reset release at 16 phases
    for (int phase = 0; phase < 16; phase++) begin
      vin_diff = fraction_input(phase % 6);
      release_at(phase, released);
      wait_dvalid(WAKE_LIMIT + 2.0 * PERIOD, seen);
      check(seen && dvalid_rise - released <= WAKE_LIMIT,
            $sformatf("phase %0d/16: first dvalid %.1f ns after release, limit %.1f ns",
                      phase, dvalid_rise - released, WAKE_LIMIT));
      expected = ideal_code(vin_diff);
      check(dout === 10'(expected),
            $sformatf("phase %0d/16: first code %0d, expected %0d", phase, dout, expected));
      if (phase == 0 || phase == 15)
        $display("release at phase %0d/16: first dvalid %.2f cycles after release",
                 phase, (dvalid_rise - released) / PERIOD);

      // pd asserted part way through a conversion
      repeat (phase + 1) @(posedge clk);
      #(phase * 3.7 + 1.0) pd = 1'b1;
      #0.001 check_reset_state($sformatf("pd asserted in cycle %0d", phase));
      repeat (2) @(posedge clk);
    end

    // two equal codes in a row
    vin_diff = fraction_input(3);
    release_at(4, released);
    for (int k = 0; k < 3; k++) begin
      wait_dvalid(WAKE_LIMIT + 2.0 * PERIOD, seen);
      check(seen, $sformatf("dvalid pulse %0d of a constant input", k + 1));
      codes[k] = dout;
      if (k > 0)
        check(dvalid_rise - previous == 16.0 * PERIOD,
              $sformatf("dvalid pulses %.1f ns apart", dvalid_rise - previous));
      previous = dvalid_rise;
      @(negedge dvalid);
      check($realtime - dvalid_rise == PERIOD,
            $sformatf("dvalid pulse %0d %.3f ns wide", k + 1, $realtime - dvalid_rise));
    end
    check(codes[1] == codes[2] && codes[1] == ideal_code(vin_diff),
          $sformatf("equal codes %0d and %0d, expected %0d", codes[1], codes[2],
                    ideal_code(vin_diff)));

    // codes of the six inputs and the extremes
    // The input changes as a conversion starts tracking, so the next code
    // belongs to it.
    for (int index = 0; index < 8; index++) begin
      @(posedge dvalid);
      if (index < 6) vin_diff = fraction_input(index);
      else vin_diff = (index == 6) ? -1.1 * VREF : 1.1 * VREF;
      expected = ideal_code(vin_diff);
      wait_dvalid(17.0 * PERIOD, seen);
      check(seen && dout === 10'(expected),
            $sformatf("input %.5f V: code %0d, expected %0d", vin_diff, dout, expected));
    end

    // every code at its middle
    mismatches = 0;
    seed = 1;
    for (int step = 0; step < 1024; step++) begin
      code = (step * 389) % 1024;
      @(posedge dvalid);
      vin_diff = mid_code(code);
      wait_dvalid(17.0 * PERIOD, seen);
      if (!seen || dout !== 10'(code)) begin
        mismatches++;
        report($sformatf("mid-code input of %0d gave %0d", code, dout));
      end
    end
    check(mismatches == 0, $sformatf("%0d of 1024 mid-code inputs off", mismatches));

    // monitor totals
    check(x_errors == 0, $sformatf("%0d unknown outputs after pd", x_errors));
    check(both_errors == 0, $sformatf("%0d times r and g both 1", both_errors));
    check(evaluation_edge_errors == 0,
          $sformatf("%0d driver or smp changes on evaluation edges", evaluation_edge_errors));
    check(falling_only_errors == 0,
          $sformatf("%0d driver changes on rising edges other than cycle 15",
                    falling_only_errors));
    check(order_errors == 0, $sformatf("%0d control edges off the timing table", order_errors));
    check(width_errors == 0, $sformatf("%0d dvalid pulses not one cycle wide", width_errors));
    check(count_errors == 0, $sformatf("%0d conversions without 10 evaluations", count_errors));
    check(state_errors == 0, $sformatf("%0d evaluations in a wrong state", state_errors));
    check(all_evaluations >= 10 * 1000 && dvalid_pulses >= 1000,
          $sformatf("monitors saw %0d evaluations and %0d dvalid pulses",
                    all_evaluations, dvalid_pulses));

    if (failed != 0) $fatal(0, "sequencer bench failed");
    $finish;
  end

  // watchdog
  initial begin
    #5ms;
    failed++;
    $fatal(0, "sequencer bench timed out");
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
