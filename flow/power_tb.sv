`timescale 1ns / 1ps

module power_tb;

  localparam real PERIOD = 62.5;
  localparam int CONVERSIONS = 64;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       cmp = 1'b0;
  logic       smp, az, iso, cmpen, dvalid;
  logic [9:0] dout;
  logic [8:1] r_p_h, g_p_h, r_p_l, g_p_l, r_n_h, g_n_h, r_n_l, g_n_l;

  sequencer dut (.*);

  // ideal comparator on a tone near Nyquist, 95% of full scale
  // a conversion's k-th decision is bit 10-k of the tone's code, which is what
  // an exact comparator returns
  int conversion = 0;
  int decision = 0;
  int codes[CONVERSIONS + 2];
  int errors = 0;

  function automatic int tone_code(input int index);
    return 512 + int'($floor(486.0 * $sin(2.0 * 3.14159265358979 * 29.0 * index / 64.0)));
  endfunction

  always @(negedge smp) if (!pd) decision = 0;

  always @(posedge clk)
    if (cmpen === 1'b1) begin
      decision++;
      cmp <= #5 (tone_code(conversion) >> (10 - decision)) & 1;
    end

  always @(posedge dvalid) begin
    #1;
    if (dout !== 10'(tone_code(conversion))) errors++;
    conversion++;
  end

  string mode;
  string vcd;

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "usage: +mode=burst|powerdown +vcd=FILE");

    // power-down: pd held and clk stopped low
    if (mode == "powerdown") begin
      #(10.0 * PERIOD);
      $dumpfile(vcd);
      $dumpvars(2, dut);
      #(100.0 * PERIOD);
      $finish;
    end

    // burst: release, wake-up, then one conversion every 16 cycles
    fork
      forever #(PERIOD / 2.0) clk = ~clk;
    join_none
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0) pd = 1'b0;
    @(posedge dvalid);
    @(posedge smp);
    $dumpfile(vcd);
    $dumpvars(2, dut);
    repeat (16 * CONVERSIONS) @(posedge clk);
    $dumpflush;
    if (conversion < CONVERSIONS || errors != 0)
      $fatal(1, "%0d conversions, %0d codes wrong", conversion, errors);
    $display("%0d conversions, codes right", conversion);
    $finish;
  end

endmodule
