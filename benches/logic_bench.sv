`timescale 1ns / 1ps

module logic_bench;

  `include "model_parameters.svh"

  localparam real PERIOD_NS = 62.5;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real WAKE_LIMIT_NS = 2000.0;
  localparam int  WAKE_EDGES = 23;
  localparam int  PHASES = 16;

  import model_source::use_levels;
  import model_source::set_level;
  import model_source::set_timing;

  logic       clk = 1'b0;
  logic       pd;
  logic [9:0] dout;
  logic       dvalid;

  guasar_model dut (.clk, .pd, .dout, .dvalid);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // results
  int failures = 0;
  int checks = 0;
  int reported = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (reported < 40) $display("FAIL at %.3f ns: %s", $realtime, message);
      reported++;
    end
  endtask

  `include "ideal_code.svh"

  // input held by the model's source, one level at a time
  real level_v = 0.0;

  task automatic apply(input real vd);
    level_v = vd;
    set_level(0, vd);
  endtask

  // every output of the sequencer and the macro
  wire [63:0] drivers = {dut.core.r_p_h, dut.core.g_p_h, dut.core.r_p_l, dut.core.g_p_l,
                         dut.core.r_n_h, dut.core.g_n_h, dut.core.r_n_l, dut.core.g_n_l};
  wire [78:0] outputs = {dut.core.smp, dut.core.az, dut.core.iso, dut.core.cmpen, dvalid, dout, drivers};

  // reset test: pd rises from unknown at 1 ns, and no output may be unknown from then on
  // Outputs are read 10 ps after each change, once every update of that time step is in.
  initial #1 pd = 1'b1;

  always @(outputs or clk)
    if ($realtime >= 1.0) begin
      #0.01;
      if ($isunknown(outputs)) check(1'b0, $sformatf("unknown output %b", outputs));
    end

  // power-down state
  always @(posedge clk or negedge clk)
    if (pd === 1'b1) begin
      check(dvalid === 1'b0 && dout === 10'd0, "dvalid or dout set in power-down");
      check(dut.core.smp === 1'b0 && dut.core.cmpen === 1'b0 && dut.core.iso === 1'b0,
            "sampling or comparator enabled in power-down");
      check(dut.core.r_p_h === 8'hff && dut.core.g_p_h === 8'h00 && dut.core.r_p_l === 8'h00 && dut.core.g_p_l === 8'hff &&
            dut.core.r_n_h === 8'hff && dut.core.g_n_h === 8'h00 && dut.core.r_n_l === 8'h00 && dut.core.g_n_l === 8'hff,
            "bottom plates away from their sampling levels in power-down");
    end

  // expected codes, one for each sample taken, dropped when pd aborts the conversion
  int      expected [$];
  int      samples = 0;
  int      valids = 0;
  int      aborted = 0;
  int      edges_since_release = 0;
  bit      first_after_release = 1'b0;
  realtime release_ns = 0.0;
  realtime valid_rise = 0.0;

  always @(negedge dut.core.smp)
    if (pd === 1'b0) begin
      expected.push_back(ideal_code(level_v));
      samples++;
    end

  always @(posedge pd) begin
    aborted += expected.size();
    expected.delete();
  end

  always @(posedge clk) edges_since_release++;

  always @(posedge dvalid) begin
    valid_rise = $realtime;
    valids++;
    #1;
    if (expected.size() == 0) begin
      check(1'b0, "dvalid with no sample taken");
    end else begin
      int code;
      code = expected.pop_front();
      check(dout == 10'(code), $sformatf("code %0d, expected %0d", dout, code));
    end
    if (first_after_release) begin
      first_after_release = 1'b0;
      check(valid_rise - release_ns <= WAKE_LIMIT_NS,
            $sformatf("first dvalid %.1f ns after release", valid_rise - release_ns));
      check(edges_since_release == WAKE_EDGES,
            $sformatf("first dvalid on clock edge %0d after release, expected %0d", edges_since_release, WAKE_EDGES));
    end
  end

  always @(negedge dvalid)
    if (valids > 0) check($realtime - valid_rise > PERIOD_NS - 0.01 && $realtime - valid_rise < PERIOD_NS + 0.01,
          $sformatf("dvalid high for %.3f ns", $realtime - valid_rise));

  task automatic release_at(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    pd = 1'b0;
    release_ns = $realtime;
    edges_since_release = 0;
    first_after_release = 1'b1;
  endtask

  // stimulus
  real inputs [$];
  real fractions [6] = '{-486.5, -306.5, -101.5, 51.5, 255.5, 486.5};

  initial begin
    set_timing(VREF / 2.0, 16.0 * PERIOD_NS, 0.0);
    use_levels(1);

    // zero, both full-scale ends and beyond them
    inputs.push_back(0.25 * LSB);
    inputs.push_back(-0.25 * LSB);
    inputs.push_back(-VREF + 0.25 * LSB);
    inputs.push_back(-VREF - 4.0 * LSB);
    inputs.push_back(VREF - 0.25 * LSB);
    inputs.push_back(VREF + 4.0 * LSB);

    // the six dc inputs, the fourth twice in a row
    foreach (fractions[k]) inputs.push_back(fractions[k] * LSB);
    inputs.push_back(fractions[3] * LSB);

    // both sides of every transition of the upper six bits
    for (int code = 16; code < 1024; code += 16) begin
      inputs.push_back((code - 512 - 0.25) * LSB);
      inputs.push_back((code - 512 + 0.25) * LSB);
    end

    apply(inputs[0]);
    #199.3;
    release_at(7.0);

    // each new input half a cycle after the sequencer's smp falls, once the model has held the last one
    foreach (inputs[k]) begin
      @(negedge dut.core.smp);
      #(PERIOD_NS / 2.0);
      if (k + 1 < inputs.size()) apply(inputs[k + 1]);
    end

    // pd asserted in mid-conversion, released at sixteen phases of a cycle
    for (int phase = 0; phase < PHASES; phase++) begin
      @(negedge dut.core.smp);
      repeat (1 + phase % 10) @(posedge clk);
      #(0.37 + phase * PERIOD_NS / PHASES);
      pd = 1'b1;
      apply(fractions[phase % 6] * LSB);
      repeat (3) @(posedge clk);
      release_at(0.11 + phase * PERIOD_NS / PHASES);
      wait (first_after_release == 1'b0);
    end

    @(negedge dut.core.smp);
    @(posedge dvalid);
    #(2.0 * PERIOD_NS);

    check(expected.size() == 0 && valids == samples - aborted,
          $sformatf("%0d samples, %0d aborted, %0d dvalid pulses", samples, aborted, valids));
    $display("conversions = %0d", valids);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2.0e6);
    $display("FAIL: the bench did not finish");
    $display("conversions = %0d", valids);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
