`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic       smp,
    output logic       az,
    output logic       iso,
    output logic       cmpen,
    output logic       dvalid,
    output logic [9:0] dout,
    output logic [8:1] r_p_h,
    output logic [8:1] g_p_h,
    output logic [8:1] r_p_l,
    output logic [8:1] g_p_l,
    output logic [8:1] r_n_h,
    output logic [8:1] g_n_h,
    output logic [8:1] r_n_l,
    output logic [8:1] g_n_l
);

  // The first conversion's step 2 comes 12.5 to 13.5 cycles after release. At
  // ss_cold vcm is still settling then, and that conversion's common mode moves
  // by 2.6 mV at worst against 1.7 mV later on.
  localparam int WAKE_CYCLES = 5;

  logic        meta;
  logic        ready;
  logic        run;
  logic [3:0]  cycle;
  logic        az_open;
  logic        iso_hold;
  logic [3:0]  decided;
  logic [10:1] decision;

  // pd release synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) {ready, meta} <= 2'b00;
    else    {ready, meta} <= {meta, 1'b1};

  // wake-up wait, cycle count, sampling and output register
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      run    <= 1'b0;
      cycle  <= 4'd0;
      smp    <= 1'b0;
      dvalid <= 1'b0;
      dout   <= 10'd0;
    end else if (!run) begin
      if (ready) begin
        if (cycle == 4'(WAKE_CYCLES - 1)) begin
          run   <= 1'b1;
          cycle <= 4'd15;
          smp   <= 1'b1;
        end else begin
          cycle <= cycle + 4'd1;
        end
      end
    end else begin
      cycle  <= cycle + 4'd1;
      dvalid <= cycle == 4'd14;
      if (cycle == 4'd14) begin
        smp <= 1'b1;
        for (int k = 1; k <= 10; k++) dout[10-k] <= decision[k];
      end
      if (cycle == 4'd3) smp <= 1'b0;
    end

  // comparator control and decisions
  // Everything the DAC sees is taken on the falling edge, so that no switch
  // moves on an edge that starts an evaluation.
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      az_open  <= 1'b0;
      iso_hold <= 1'b0;
      cmpen    <= 1'b0;
      decided  <= 4'd0;
      decision <= '0;
    end else if (run) begin
      if (cycle == 4'd3) az_open <= 1'b1;
      if (cycle == 4'd4) begin
        az_open  <= 1'b0;
        iso_hold <= 1'b1;
        cmpen    <= 1'b1;
      end
      if (cycle == 4'd15) begin
        iso_hold <= 1'b0;
        decided  <= 4'd0;
      end
      if (cycle >= 4'd5 && cycle <= 4'd14) decided <= cycle - 4'd4;
      if (cycle == 4'd14) cmpen <= 1'b0;
      for (int k = 1; k <= 10; k++)
        if (cycle == 4'(k + 4)) decision[k] <= cmp;
    end

  // smp masks the falling-edge registers from cycle 15 rising to cycle 15
  // falling, so az rises and iso falls on the rising edge of cycle 15.
  assign az  = smp & ~az_open;
  assign iso = iso_hold & ~smp;

  // active array switch states
  logic       d1, d9;
  logic [8:1] active_r_p, active_g_p, active_r_n, active_g_n;

  assign d1 = decision[1];
  assign d9 = decision[9];

  always_comb begin
    active_r_p = '0;
    active_g_p = '0;
    active_r_n = '0;
    active_g_n = '0;
    for (int i = 1; i <= 7; i++)
      if (decided >= 4'(i + 1)) begin
        active_g_p[i] = decision[i + 1];
        active_r_p[i] = ~decision[i + 1];
        active_r_n[i] = decision[i + 1];
        active_g_n[i] = ~decision[i + 1];
      end
    if (decided >= 4'd9) begin
      active_g_p[8] = d9;
      active_g_n[8] = ~d9;
    end
  end

  // driver controls
  always_comb begin
    r_p_h = '1;
    g_p_h = '0;
    r_p_l = '0;
    g_p_l = '1;
    r_n_h = '1;
    g_n_h = '0;
    r_n_l = '0;
    g_n_l = '1;
    if (!smp && decided != 4'd0) begin
      if (d1) begin
        r_p_h = active_r_p;
        g_p_h = active_g_p;
        r_n_l = active_r_n;
        g_n_l = active_g_n;
      end else begin
        r_p_l = active_r_p;
        g_p_l = active_g_p;
        r_n_h = active_r_n;
        g_n_h = active_g_n;
      end
    end
  end

endmodule
