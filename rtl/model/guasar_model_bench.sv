`timescale 1ns / 1ps

module guasar_model_bench;

  `include "model_parameters.svh"

  localparam real PERIOD_NS = 62.5;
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

  // The clock stands for the sequencer's clk pin, high for 55% of the period as in the transistor decks unless
  // told otherwise, and power-down is released as in the adc bench. A bench that matches a deck gives the
  // times of its clk pin and pd release.
  real clock_rise_ns = 0.0;
  real clock_high_ns = 0.55 * PERIOD_NS;
  real release_ns = 313.0;

  initial begin
    if ($value$plusargs("clock_rise_ns=%g", clock_rise_ns)) ;
    if ($value$plusargs("clock_high_ns=%g", clock_high_ns)) ;
    if ($value$plusargs("release_ns=%g", release_ns)) ;
    if (clock_rise_ns < 0.0 || clock_rise_ns >= PERIOD_NS || clock_high_ns <= 0.0 || clock_high_ns >= PERIOD_NS)
      $fatal(1, "clock rising at %.3f ns and high for %.3f ns is not a clock", clock_rise_ns, clock_high_ns);
    fork
      #(release_ns) pd = 1'b0;
      begin
        if (clock_rise_ns > 0.0) #(clock_rise_ns);
        forever begin
          clk = 1'b1;
          #(clock_high_ns) clk = 1'b0;
          #(PERIOD_NS - clock_high_ns);
        end
      end
    join_none
  end

  // stimulus and record header
  logic [63:0] kind;
  string record, levels;
  int    samples = 0;
  int    cycles = 0;
  int    seed = 1;
  int    written = 0;
  int    record_file;
  real   amplitude_v, start_v, stop_v, frequency_hz, phase_rad;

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
      "tone": begin
        require_real("amplitude_v", amplitude_v);
        require_real("frequency_hz", frequency_hz);
        require_real("phase_rad", phase_rad);
        use_sine(amplitude_v, frequency_hz * 1e-9, phase_rad);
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
    if (kind == "tone") begin
      $fwrite(record_file, "# amplitude_v = %.9e\n", amplitude_v);
      $fwrite(record_file, "# frequency_hz = %.9e\n", frequency_hz);
      $fwrite(record_file, "# phase_rad = %.9e\n", phase_rad);
    end
    if (kind == "ramp") begin
      $fwrite(record_file, "# start_v = %.9e\n", start_v);
      $fwrite(record_file, "# stop_v = %.9e\n", stop_v);
    end
    $fwrite(record_file, "# seed = %0d\n", seed);
    $fwrite(record_file, "# noise = %0d\n", dut.noise_on);
    $fwrite(record_file, "index code dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 input_v hold_ns\n");
  end

  // stimulus time origin: the first sampling phase, but a tone keeps the time axis of the deck it matches
  initial begin
    @(posedge dut.smp);
    if (kind != "tone") set_timing(VREF / 2.0, period_ns, $realtime);
  end

  // one line a conversion
  always @(posedge dvalid) begin
    if ($isunknown(dout)) $fatal(1, "unknown output code at %.1f ns", $realtime);
    $fwrite(record_file, "%0d %0d", written, dout);
    for (int b = 9; b >= 0; b--) $fwrite(record_file, " %0d", dout[b]);
    $fwrite(record_file, " %.9e %.4f\n", dut.held_input, dut.held_ns);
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
    #(release_ns + 40.0 * PERIOD_NS + (real'(samples) + 2.0) * 16.0 * PERIOD_NS);
    $fatal(1, "%0d of %0d conversions after the watchdog time", written, samples);
  end

endmodule
