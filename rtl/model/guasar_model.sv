`timescale 1ns / 1ps

module guasar_model (
    input  logic       clk,
    input  logic       pd,
    output logic [9:0] dout,
    output logic       dvalid
);

  `include "model_parameters.svh"

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real STEP_NS = 1.0;
  localparam real PREAMP_STEP_NS = 2.0;
  localparam real QUIET_TAUS = 12.0;
  localparam real SETTLED_TAUS = 30.0;
  localparam real DELAY_NS = SEQUENCER_DELAY_S * 1e9;
  localparam real APERTURE_NS = SWITCH_APERTURE_S * 1e9;
  localparam real DECISION_NS = COMPARATOR_DECISION_S * 1e9;
  localparam real EQ_END_NS = COMPARATOR_EQ_END_S * 1e9;
  localparam real TAU_NS = PREAMP_TAU_S * 1e9;
  localparam int  P = 0;
  localparam int  N = 1;

  // sequencer
  logic       cmp = 1'b0;
  logic       smp_port, az_port, iso_port, cmpen_port, dvalid_port;
  logic [9:0] dout_port;
  logic [8:1] r_p_h_port, g_p_h_port, r_p_l_port, g_p_l_port, r_n_h_port, g_n_h_port, r_n_l_port, g_n_l_port;

  sequencer core (
      .clk, .pd, .cmp, .smp(smp_port), .az(az_port), .iso(iso_port), .cmpen(cmpen_port), .dvalid(dvalid_port),
      .dout(dout_port), .r_p_h(r_p_h_port), .g_p_h(g_p_h_port), .r_p_l(r_p_l_port), .g_p_l(g_p_l_port),
      .r_n_h(r_n_h_port), .g_n_h(g_n_h_port), .r_n_l(r_n_l_port), .g_n_l(g_n_l_port)
  );

  // every output of the routed sequencer switches one clock-to-output delay after its clk pin
  logic       smp, az, iso, cmpen;
  logic [8:1] r_p_h, g_p_h, r_p_l, g_p_l, r_n_h, g_n_h, r_n_l, g_n_l;
  assign #(DELAY_NS) smp = smp_port;
  assign #(DELAY_NS) az = az_port;
  assign #(DELAY_NS) iso = iso_port;
  assign #(DELAY_NS) cmpen = cmpen_port;
  assign #(DELAY_NS) dvalid = dvalid_port;
  assign #(DELAY_NS) dout = dout_port;
  assign #(DELAY_NS) r_p_h = r_p_h_port;
  assign #(DELAY_NS) g_p_h = g_p_h_port;
  assign #(DELAY_NS) r_p_l = r_p_l_port;
  assign #(DELAY_NS) g_p_l = g_p_l_port;
  assign #(DELAY_NS) r_n_h = r_n_h_port;
  assign #(DELAY_NS) g_n_h = g_n_h_port;
  assign #(DELAY_NS) r_n_l = r_n_l_port;
  assign #(DELAY_NS) g_n_l = g_n_l_port;

  // Groups are numbered side * 16 + half * 8 + (i - 1) for group i of the
  // high (half 0) or low (half 1) array.
  real cap [0:31];
  real total [0:1];
  real switch_vin [0:8];
  real switch_ron [0:8];
  real held_error [0:8];

  // tracking time constant and step decay of each side against the switch
  // input voltage, on a grid of 0.6 mV, so that a step needs no search
  localparam int GRID = 2048;
  real grid_first_v, grid_scale;
  real rc_p [0:GRID];
  real rc_n [0:GRID];
  real decay_p [0:GRID];
  real decay_n [0:GRID];
  real share [0:GRID];

  // bottom plates: each moves first-order from start_v to target_v from move_ns on
  real start_v [0:31];
  real target_v [0:31];
  real move_ns [0:31];
  real tau_ns [0:31];
  real tail [0:31];
  real settled_ns [0:1];

  // Each side's sum of C_i * V_i is a constant plus one decaying term for each
  // set of groups that started a move together. A term holds its amplitude
  // until move_ns and then falls as exp(-(t - move_ns) / tau).
  localparam int TERMS = 6;
  real target_sum [0:1];
  real term_move_ns [0:2*TERMS-1];
  real term_tau_ns [0:2*TERMS-1];
  real term_tail [0:2*TERMS-1];
  real term_amplitude [0:2*TERMS-1];
  real term_end_ns [0:2*TERMS-1];

  // top plates: charge while floating, voltage while tracking
  bit  tracking = 1'b0;
  real tracked_ns = 0.0;
  real top_v [0:1];
  real coupled_v [0:1];
  real charge [0:1];
  real node_p, node_n;
  real held_input = 0.0;
  real held_ns = 0.0;

  // A slow input needs no fine tracking step: the RC is solved exactly for a linear source.
  real step_ns = STEP_NS;

  // noise
  bit      noise_on = 1'b1;
  int      seed = 1;
  longint unsigned state;
  int      errors = 0;

  initial begin
    cap[0] = CAP_P_H1; cap[1] = CAP_P_H2; cap[2] = CAP_P_H3; cap[3] = CAP_P_H4;
    cap[4] = CAP_P_H5; cap[5] = CAP_P_H6; cap[6] = CAP_P_H7; cap[7] = CAP_P_H8;
    cap[8] = CAP_P_L1; cap[9] = CAP_P_L2; cap[10] = CAP_P_L3; cap[11] = CAP_P_L4;
    cap[12] = CAP_P_L5; cap[13] = CAP_P_L6; cap[14] = CAP_P_L7; cap[15] = CAP_P_L8;
    cap[16] = CAP_N_H1; cap[17] = CAP_N_H2; cap[18] = CAP_N_H3; cap[19] = CAP_N_H4;
    cap[20] = CAP_N_H5; cap[21] = CAP_N_H6; cap[22] = CAP_N_H7; cap[23] = CAP_N_H8;
    cap[24] = CAP_N_L1; cap[25] = CAP_N_L2; cap[26] = CAP_N_L3; cap[27] = CAP_N_L4;
    cap[28] = CAP_N_L5; cap[29] = CAP_N_L6; cap[30] = CAP_N_L7; cap[31] = CAP_N_L8;
    total[P] = CAP_P_TOP;
    total[N] = CAP_N_TOP;
    for (int i = 0; i < 32; i++) total[i / 16] += cap[i];

    switch_vin[0] = SWITCH_VIN_0; switch_vin[1] = SWITCH_VIN_1; switch_vin[2] = SWITCH_VIN_2;
    switch_vin[3] = SWITCH_VIN_3; switch_vin[4] = SWITCH_VIN_4; switch_vin[5] = SWITCH_VIN_5;
    switch_vin[6] = SWITCH_VIN_6; switch_vin[7] = SWITCH_VIN_7; switch_vin[8] = SWITCH_VIN_8;
    switch_ron[0] = SWITCH_RON_0; switch_ron[1] = SWITCH_RON_1; switch_ron[2] = SWITCH_RON_2;
    switch_ron[3] = SWITCH_RON_3; switch_ron[4] = SWITCH_RON_4; switch_ron[5] = SWITCH_RON_5;
    switch_ron[6] = SWITCH_RON_6; switch_ron[7] = SWITCH_RON_7; switch_ron[8] = SWITCH_RON_8;
    held_error[0] = SWITCH_HELD_ERROR_0; held_error[1] = SWITCH_HELD_ERROR_1; held_error[2] = SWITCH_HELD_ERROR_2;
    held_error[3] = SWITCH_HELD_ERROR_3; held_error[4] = SWITCH_HELD_ERROR_4; held_error[5] = SWITCH_HELD_ERROR_5;
    held_error[6] = SWITCH_HELD_ERROR_6; held_error[7] = SWITCH_HELD_ERROR_7; held_error[8] = SWITCH_HELD_ERROR_8;
    if ($value$plusargs("tracking_step_ns=%g", step_ns)) ;
    build_grid();

    // sampling levels, top plates at vcm
    for (int i = 0; i < 32; i++) begin
      target_v[i] = (i % 16 < 8) ? VREF : 0.0;
      start_v[i] = target_v[i];
      move_ns[i] = 0.0;
      tau_ns[i] = DRIVER_TAU_VREF_S * 1e9;
      tail[i] = 1.0;
    end
    for (int i = 0; i < 32; i++) target_sum[i / 16] += cap[i] * target_v[i];
    for (int side = 0; side < 2; side++)
      charge[side] = total[side] * VCM_V - coupled(side, 0.0);

    if ($value$plusargs("seed=%d", seed)) ;
    if ($test$plusargs("quiet_model")) noise_on = 1'b0;
    state = 64'h9e3779b97f4a7c15 ^ (64'(seed) << 17) ^ 64'(seed);
    for (int k = 0; k < 4; k++) void'(uniform());
  end

  // random numbers: xorshift64* and Box-Muller
  function real uniform();
    longint unsigned scrambled;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    scrambled = state * 64'h2545f4914f6cdd1d;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Bottom plate of group i. At the end of its delay a move steps by all but its tail, which then decays;
  // a tail above one is a slow start, and one below zero an overshoot.
  function real bottom(input int i, input real t_ns);
    real elapsed;
    elapsed = t_ns - move_ns[i];
    if (elapsed <= 0.0) return start_v[i];
    if (elapsed > SETTLED_TAUS * tau_ns[i]) return target_v[i];
    return target_v[i] + (start_v[i] - target_v[i]) * tail[i] * $exp(-elapsed / tau_ns[i]);
  endfunction

  // sum of C_i * V_i over one side
  function real coupled(input int side, input real t_ns);
    real sum;
    sum = target_sum[side];
    for (int j = side * TERMS; j < side * TERMS + TERMS; j++)
      if (t_ns < term_end_ns[j])
        sum += (t_ns <= term_move_ns[j]) ? term_amplitude[j] :
               term_amplitude[j] * term_tail[j] * $exp(-(t_ns - term_move_ns[j]) / term_tau_ns[j]);
    return sum;
  endfunction

  // A new select for group i: its plate floats through the move's delay and then settles towards the new
  // level. Delay, tail and time constant belong to the kind of move, because the vcm gate slews a move from
  // vref at the slow corner while a move from ground starts at once.
  task move_group(input int i, input real level_v, input real now);
    int side, slot;
    real from_v, delay_ns, settling_ns, fraction;
    side = i / 16;
    if (level_v == VREF) begin
      delay_ns = DRIVER_DELAY_VREF_S * 1e9;
      settling_ns = DRIVER_TAU_VREF_S * 1e9;
      fraction = DRIVER_TAIL_VREF;
    end else if (level_v == 0.0) begin
      delay_ns = DRIVER_DELAY_GROUND_S * 1e9;
      settling_ns = DRIVER_TAU_GROUND_S * 1e9;
      fraction = DRIVER_TAIL_GROUND;
    end else if (target_v[i] == VREF) begin
      delay_ns = DRIVER_DELAY_VCM_FROM_VREF_S * 1e9;
      settling_ns = DRIVER_TAU_VCM_FROM_VREF_S * 1e9;
      fraction = DRIVER_TAIL_VCM_FROM_VREF;
    end else begin
      delay_ns = DRIVER_DELAY_VCM_FROM_GROUND_S * 1e9;
      settling_ns = DRIVER_TAU_VCM_FROM_GROUND_S * 1e9;
      fraction = DRIVER_TAIL_VCM_FROM_GROUND;
    end
    from_v = bottom(i, now);
    for (int j = side * TERMS; j < side * TERMS + TERMS; j++)
      if (term_end_ns[j] > now && term_move_ns[j] == move_ns[i] && term_tau_ns[j] == tau_ns[i] &&
          term_tail[j] == tail[i])
        term_amplitude[j] -= cap[i] * (start_v[i] - target_v[i]);
    target_sum[side] += cap[i] * (level_v - target_v[i]);

    start_v[i] = from_v;
    target_v[i] = level_v;
    move_ns[i] = now + delay_ns;
    tau_ns[i] = settling_ns;
    tail[i] = fraction;

    slot = -1;
    for (int j = side * TERMS; j < side * TERMS + TERMS; j++)
      if (term_end_ns[j] > now && term_move_ns[j] == move_ns[i] && term_tau_ns[j] == tau_ns[i] &&
          term_tail[j] == tail[i])
        slot = j;
    for (int j = side * TERMS; j < side * TERMS + TERMS && slot < 0; j++)
      if (term_end_ns[j] <= now) begin
        slot = j;
        term_move_ns[j] = move_ns[i];
        term_tau_ns[j] = tau_ns[i];
        term_tail[j] = tail[i];
        term_end_ns[j] = move_ns[i] + SETTLED_TAUS * tau_ns[i];
        term_amplitude[j] = 0.0;
      end
    if (slot < 0) $fatal(1, "more than %0d bottom-plate moves in flight on one side", TERMS);
    term_amplitude[slot] += cap[i] * (start_v[i] - target_v[i]);
    if (term_end_ns[slot] > settled_ns[side]) settled_ns[side] = term_end_ns[slot];
  endtask

  // floating top plate by charge conservation
  function real top(input int side, input real t_ns);
    return (charge[side] + coupled(side, t_ns)) / total[side];
  endfunction

  // the on-resistance or held-error table at v, interpolated and held at its ends
  function real switch_table(input bit held, input int k);
    return held ? held_error[k] : switch_ron[k];
  endfunction

  function real interpolate(input bit held, input real v);
    if (v <= switch_vin[0]) return switch_table(held, 0);
    for (int k = 1; k < 9; k++)
      if (v <= switch_vin[k])
        return switch_table(held, k - 1) + (switch_table(held, k) - switch_table(held, k - 1)) *
               (v - switch_vin[k - 1]) / (switch_vin[k] - switch_vin[k - 1]);
    return switch_table(held, 8);
  endfunction

  function real ron(input real v);
    return interpolate(1'b0, v);
  endfunction

  function void build_grid();
    real resistance;
    grid_first_v = switch_vin[0];
    grid_scale = GRID / (switch_vin[8] - switch_vin[0]);
    for (int k = 0; k <= GRID; k++) begin
      resistance = SOURCE_OHM + ron(grid_first_v + k / grid_scale);
      share[k] = SOURCE_OHM / resistance;
      rc_p[k] = resistance * total[P] * 1e9;
      rc_n[k] = resistance * total[N] * 1e9;
      decay_p[k] = $exp(-step_ns / rc_p[k]);
      decay_n[k] = $exp(-step_ns / rc_n[k]);
    end
  endfunction

  // Tracking: each top plate follows its source through source_ohm + Ron into
  // the side's total capacitance, and takes the bottom plates' moves through
  // charge sharing. Over a step the source is taken as linear and the RC is
  // solved exactly for that ramp, with Ron at the switch input.
  task advance(input real t_ns);
    real next, step, lag, source_slope, coupled_next;
    real begin_p, begin_n, end_p, end_n, half_difference;
    real rc, decay;
    int  k;
    half_difference = 0.5 * model_source::differential(tracked_ns);
    begin_p = model_source::common_v + half_difference;
    begin_n = model_source::common_v - half_difference;
    while (tracked_ns < t_ns - 1e-6) begin
      next = (tracked_ns + step_ns < t_ns) ? tracked_ns + step_ns : t_ns;
      step = next - tracked_ns;
      half_difference = 0.5 * model_source::differential(next);
      end_p = model_source::common_v + half_difference;
      end_n = model_source::common_v - half_difference;

      // bottom-plate moves
      if (tracked_ns < settled_ns[P]) begin
        coupled_next = coupled(P, next);
        top_v[P] += (coupled_next - coupled_v[P]) / total[P];
        coupled_v[P] = coupled_next;
      end
      if (tracked_ns < settled_ns[N]) begin
        coupled_next = coupled(N, next);
        top_v[N] += (coupled_next - coupled_v[N]) / total[N];
        coupled_v[N] = coupled_next;
      end

      // the switch input sits between source and top plate, divided by the
      // source resistance and the last step's Ron
      k = int'((node_p - grid_first_v) * grid_scale);
      k = (k < 0) ? 0 : (k > GRID) ? GRID : k;
      rc = rc_p[k];
      decay = (step == step_ns) ? decay_p[k] : $exp(-step / rc);
      lag = (end_p - begin_p) / step * rc;
      top_v[P] = end_p - lag + (top_v[P] - begin_p + lag) * decay;
      node_p = end_p - (end_p - top_v[P]) * share[k];

      k = int'((node_n - grid_first_v) * grid_scale);
      k = (k < 0) ? 0 : (k > GRID) ? GRID : k;
      rc = rc_n[k];
      decay = (step == step_ns) ? decay_n[k] : $exp(-step / rc);
      lag = (end_n - begin_n) / step * rc;
      top_v[N] = end_n - lag + (top_v[N] - begin_n + lag) * decay;
      node_n = end_n - (end_n - top_v[N]) * share[k];

      begin_p = end_p;
      begin_n = end_n;
      tracked_ns = next;
    end
  endtask

  // sampling switch
  always @(posedge smp) begin
    for (int side = 0; side < 2; side++) begin
      coupled_v[side] = coupled(side, $realtime);
      top_v[side] = (charge[side] + coupled_v[side]) / total[side];
    end
    node_p = model_source::common_v;
    node_n = model_source::common_v;
    tracked_ns = $realtime;
    tracking = 1'b1;
  end

  // The plates stop following the input one aperture after smp falls at the sequencer's port. Each side then
  // takes the switch's held error at its input level, and kT/C noise.
  always @(negedge smp)
    if (tracking) begin
      #(APERTURE_NS);
      advance($realtime);
      top_v[P] += interpolate(1'b1, model_source::positive($realtime));
      top_v[N] += interpolate(1'b1, model_source::negative($realtime));
      for (int side = 0; side < 2; side++) begin
        if (noise_on)
          top_v[side] += gaussian() * $sqrt(BOLTZMANN * (TEMP_C + 273.15) / total[side]);
        charge[side] = total[side] * top_v[side] - coupled(side, $realtime);
      end
      held_input = model_source::differential($realtime);
      held_ns = $realtime;
      tracking = 1'b0;
    end

  // bottom-plate drivers: vref, ground or vcm
  function real level(input logic r, input logic g);
    if (r) return VREF;
    if (g) return 0.0;
    return VCM_V;
  endfunction

  wire [31:0] r_all = {r_n_l, r_n_h, r_p_l, r_p_h};
  wire [31:0] g_all = {g_n_l, g_n_h, g_p_l, g_p_h};

  logic [31:0] r_last = '0;
  logic [31:0] g_last = '0;

  always @(r_all or g_all) begin
    real now, new_v;
    logic [31:0] changed;
    now = $realtime;
    changed = (r_all ^ r_last) | (g_all ^ g_last);
    if (!$isunknown({r_all, g_all}) && changed != 0) begin
      if (tracking) advance(now);
      if ((r_all & g_all) != 0) begin
        errors++;
        $error("groups %b driven to vref and ground at once", r_all & g_all);
      end
      for (int i = 0; i < 32; i++) begin
        if (!changed[i]) continue;
        new_v = level(r_all[i], g_all[i]);
        if (new_v != target_v[i]) move_group(i, new_v, now);
      end
      if (tracking)
        for (int side = 0; side < 2; side++) coupled_v[side] = coupled(side, now);
      r_last = r_all;
      g_last = g_all;
    end
  end

  // Preamplifier: one pole from the top-plate difference to the latch inputs, clipped at its output swing.
  // It is held at zero while auto-zero or the equalisation pulse lasts, and sees no input while isolated.
  // A zero time constant makes it memoryless.
  real amp = 0.0;
  real amp_ns = 0.0;
  real preamp_step_ns = PREAMP_STEP_NS;
  bit  joined = 1'b0;
  bit  zeroing = 1'b1;
  bit  equalising = 1'b0;

  initial if ($value$plusargs("preamp_step_ns=%g", preamp_step_ns)) ;

  function real clipped(input real value);
    if (value > PREAMP_CLIP_V) return PREAMP_CLIP_V;
    if (value < -PREAMP_CLIP_V) return -PREAMP_CLIP_V;
    return value;
  endfunction

  // the stages' tail currents limit how fast amp can move
  function real slewed(input real value, input real step_ns);
    real limit;
    limit = PREAMP_SLEW_V_S * 1e-9 * step_ns;
    if (value > amp + limit) return amp + limit;
    if (value < amp - limit) return amp - limit;
    return value;
  endfunction

  function real preamp_target(input real t_ns);
    if (!joined) return -PREAMP_GAIN * COMPARATOR_OFFSET_V;
    return PREAMP_GAIN * (top(P, t_ns) - top(N, t_ns) - COMPARATOR_OFFSET_V);
  endfunction

  // Bottom-plate moves in flight decay below a few uV once QUIET_TAUS of their time constant have passed, and
  // from then on the preamplifier's input is constant.
  function real quiet_ns();
    real latest;
    latest = 0.0;
    for (int j = 0; j < 2 * TERMS; j++)
      if (term_end_ns[j] > amp_ns && term_move_ns[j] + QUIET_TAUS * term_tau_ns[j] > latest)
        latest = term_move_ns[j] + QUIET_TAUS * term_tau_ns[j];
    return latest;
  endfunction

  // Over a step the input is taken as linear and the pole is solved exactly for that ramp.
  task preamp_advance(input real t_ns);
    real next, step, begin_target, end_target, lag, settle_ns;
    if (t_ns <= amp_ns) return;
    if (zeroing || equalising) amp = 0.0;
    else if (TAU_NS <= 0.0) amp = clipped(preamp_target(t_ns));
    else begin
      settle_ns = joined ? quiet_ns() : 0.0;
      if (settle_ns > t_ns) settle_ns = t_ns;
      begin_target = preamp_target(amp_ns);
      while (amp_ns < settle_ns - 1e-6) begin
        next = (amp_ns + preamp_step_ns < settle_ns) ? amp_ns + preamp_step_ns : settle_ns;
        step = next - amp_ns;
        end_target = preamp_target(next);
        lag = (end_target - begin_target) / step * TAU_NS;
        amp = clipped(slewed(end_target - lag + (amp - begin_target + lag) * $exp(-step / TAU_NS), step));
        begin_target = end_target;
        amp_ns = next;
      end
      if (amp_ns < t_ns) begin
        end_target = preamp_target(t_ns);
        amp = clipped(slewed(end_target + (amp - end_target) * $exp(-(t_ns - amp_ns) / TAU_NS), t_ns - amp_ns));
      end
    end
    amp_ns = t_ns;
  endtask

  always @(iso) begin
    preamp_advance($realtime);
    joined = (iso === 1'b1);
  end

  always @(az) begin
    preamp_advance($realtime);
    zeroing = (az === 1'b1);
  end

  // comparator, clocked like the macro's clkc; the equalisation pulse starts as clkc falls and ends a fixed
  // time after the clk pin's falling edge
  wire latch_clock = clk & cmpen;

  always @(negedge latch_clock) begin
    equalising = 1'b1;
    amp = 0.0;
    amp_ns = $realtime;
    #(EQ_END_NS);
    amp_ns = $realtime;
    equalising = 1'b0;
  end

  // the latch decides on the sign of the preamplifier's output; the noise is the estimate from .noise
  always @(posedge latch_clock) begin
    real decided;
    if (tracking) begin
      errors++;
      $error("comparator evaluated while the switches track");
    end
    preamp_advance($realtime);
    decided = amp;
    if (noise_on) decided += PREAMP_GAIN * gaussian() * COMPARATOR_NOISE_ESTIMATE_V;
    cmp <= #(DECISION_NS) decided > 0.0;
  end

endmodule
