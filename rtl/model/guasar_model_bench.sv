`timescale 1ns / 1ps

module guasar_model_bench;

  `include "model_parameters.svh"

  localparam real PERIOD_NS = 62.5;
  localparam real RELEASE_NS = 313.0;
  localparam real PHASE_RAD = 0.2;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [9:0] dout;
  logic       dvalid;

  guasar_model dut (.clk, .pd, .dout, .dvalid);

  import model_source::use_sine;
  import model_source::use_ramp;
  import model_source::use_levels;
  import model_source::set_level;
  import model_source::set_timing;
  import model_source::MAX_LEVELS;

  // clock rising at multiples of the period, power-down released as in the transistor bench
  initial forever begin
    clk = 1'b1;
    #(PERIOD_NS / 2.0) clk = 1'b0;
    #(PERIOD_NS / 2.0);
  end

  initial #(RELEASE_NS) pd = 1'b0;

  // stimulus and record header
  logic [63:0] kind;
  string record, levels;
  int    samples = 0;
  int    cycles = 0;
  int    seed = 1;
  int    written = 0;
  int    record_file;
  real   amplitude_v, start_v, stop_v;

  task automatic require_real(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "+%s= is missing", name);
  endtask

  real period_ns = 16.0 * PERIOD_NS;

  initial begin
    int levels_file, found;
    real level;
    if (!$value$plusargs("kind=%s", kind)) $fatal(1, "+kind= is missing");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "+samples= is missing");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "+record= is missing");
    if ($value$plusargs("seed=%d", seed)) ;

    set_timing(VREF / 2.0, period_ns, 0.0);
    case (kind)
      "sine": begin
        require_real("amplitude_v", amplitude_v);
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "+cycles= is missing");
        use_sine(amplitude_v, real'(cycles) / (real'(samples) * period_ns), PHASE_RAD);
      end
      "ramp": begin
        require_real("start_v", start_v);
        require_real("stop_v", stop_v);
        use_ramp(start_v, stop_v, real'(samples) * period_ns);
      end
      "dc": begin
        if (!$value$plusargs("levels=%s", levels)) $fatal(1, "+levels= is missing");
        if (samples > MAX_LEVELS) $fatal(1, "at most %0d dc levels", MAX_LEVELS);
        levels_file = $fopen(levels, "r");
        if (levels_file == 0) $fatal(1, "cannot read %s", levels);
        for (int k = 0; k < samples; k++) begin
          found = $fscanf(levels_file, "%g", level);
          if (found != 1) $fatal(1, "%s: level %0d is missing", levels, k);
          set_level(k, level);
        end
        $fclose(levels_file);
        use_levels(samples);
      end
      default: $fatal(1, "unknown +kind=%0s", kind);
    endcase

    record_file = $fopen(record, "w");
    if (record_file == 0) $fatal(1, "cannot write %s", record);
    $fwrite(record_file, "# guasar model record\n");
    $fwrite(record_file, "# kind = %0s\n", kind);
    $fwrite(record_file, "# samples = %0d\n", samples);
    if (kind == "sine") begin
      $fwrite(record_file, "# cycles = %0d\n", cycles);
      $fwrite(record_file, "# amplitude_v = %.9e\n", amplitude_v);
    end
    if (kind == "ramp") begin
      $fwrite(record_file, "# start_v = %.9e\n", start_v);
      $fwrite(record_file, "# stop_v = %.9e\n", stop_v);
    end
    $fwrite(record_file, "# seed = %0d\n", seed);
    $fwrite(record_file, "# noise = %0d\n", dut.noise_on);
    $fwrite(record_file, "index code dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 input_v\n");
  end

  // stimulus time origin: the first sampling phase
  initial begin
    @(posedge dut.smp);
    set_timing(VREF / 2.0, period_ns, $realtime);
  end

  // one line a conversion
  always @(posedge dvalid) begin
    if ($isunknown(dout)) $fatal(1, "unknown output code at %.1f ns", $realtime);
    $fwrite(record_file, "%0d %0d", written, dout);
    for (int b = 9; b >= 0; b--) $fwrite(record_file, " %0d", dout[b]);
    $fwrite(record_file, " %.9e\n", dut.held_input);
    written++;
    if (written == samples) begin
      if (dut.errors != 0) $fatal(1, "%0d model errors", dut.errors);
      $fwrite(record_file, "# end\n");
      $fclose(record_file);
      $finish;
    end
  end

  // watchdog by conversion count: wake-up plus one period a sample
  initial begin
    wait (samples > 0);
    #(RELEASE_NS + 40.0 * PERIOD_NS + (real'(samples) + 2.0) * 16.0 * PERIOD_NS);
    $fatal(1, "%0d of %0d conversions after the watchdog time", written, samples);
  end

endmodule
