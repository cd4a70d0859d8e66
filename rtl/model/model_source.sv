`timescale 1ns / 1ps

// Differential input of the model bench as a function of time. The converter
// model calls it at every tracking step, so the bench does not have to drive a
// real-valued port on a fine grid.
package model_source;

  localparam int MAX_LEVELS = 4096;

  typedef enum int {DC, SINE, RAMP} kind_t;

  kind_t kind = DC;
  real   common_v = 0.0;
  real   origin_ns = 0.0;
  real   period_ns = 1000.0;

  // sine
  real   amplitude_v = 0.0;
  real   frequency_ghz = 0.0;
  real   phase_rad = 0.0;

  // ramp
  real   start_v = 0.0;
  real   stop_v = 0.0;
  real   duration_ns = 1.0;

  // dc levels, one a conversion
  real   levels [0:MAX_LEVELS-1];
  int    level_count = 0;

  localparam real PI = 3.141592653589793;

  // set-up, called by the bench before the first sampling phase
  function void use_sine(input real amplitude, input real frequency, input real phase);
    kind = SINE;
    amplitude_v = amplitude;
    frequency_ghz = frequency;
    phase_rad = phase;
  endfunction

  function void use_ramp(input real start, input real stop, input real duration);
    kind = RAMP;
    start_v = start;
    stop_v = stop;
    duration_ns = duration;
  endfunction

  function void use_levels(input int count);
    kind = DC;
    level_count = count;
  endfunction

  function void set_level(input int index, input real value);
    levels[index] = value;
  endfunction

  function void set_timing(input real common, input real period, input real origin);
    common_v = common;
    period_ns = period;
    origin_ns = origin;
  endfunction

  // Conversion k tracks from origin + k periods; its dc level is applied half
  // a period earlier, while the switches are open, as in the transistor bench.
  function real differential(input real t_ns);
    int index;
    case (kind)
      SINE: return amplitude_v * $sin(2.0 * PI * frequency_ghz * (t_ns - origin_ns) + phase_rad);
      RAMP: return start_v + (stop_v - start_v) * (t_ns - origin_ns) / duration_ns;
      default: begin
        index = int'($floor((t_ns - origin_ns) / period_ns + 0.5));
        if (index < 0) index = 0;
        if (index > level_count - 1) index = level_count - 1;
        return levels[index];
      end
    endcase
  endfunction

  function real positive(input real t_ns);
    return common_v + differential(t_ns) / 2.0;
  endfunction

  function real negative(input real t_ns);
    return common_v - differential(t_ns) / 2.0;
  endfunction

endpackage
