`timescale 1ns / 1ps

// The ngspice shim reads each port bit with an int mask and cannot take a
// port wider than 32 bits, and Verilator lists ports grouped by width. The
// outputs are therefore five 16-bit words of one width, which keeps their
// declaration order. The d_cosim node list takes each word from its top bit
// down, word0 first, so that list runs smp, az, ... gnl8, then one spare.
module sequencer_cosim (
    input  logic [2:0]  inputs,
    output logic [15:0] word0,
    output logic [15:0] word1,
    output logic [15:0] word2,
    output logic [15:0] word3,
    output logic [15:0] word4
);

  logic       smp, az, iso, cmpen, dvalid;
  logic [9:0] dout;
  logic [8:1] r_p_h, g_p_h, r_p_l, g_p_l, r_n_h, g_n_h, r_n_l, g_n_l;

  sequencer core (
      .clk   (inputs[2]),
      .pd    (inputs[1]),
      .cmp   (inputs[0]),
      .smp   (smp),
      .az    (az),
      .iso   (iso),
      .cmpen (cmpen),
      .dvalid(dvalid),
      .dout  (dout),
      .r_p_h (r_p_h),
      .g_p_h (g_p_h),
      .r_p_l (r_p_l),
      .g_p_l (g_p_l),
      .r_n_h (r_n_h),
      .g_n_h (g_n_h),
      .r_n_l (r_n_l),
      .g_n_l (g_n_l)
  );

  // capacitor 1 first in every group of eight
  function automatic logic [7:0] first_to_last(input logic [8:1] bits);
    for (int i = 1; i <= 8; i++) first_to_last[8 - i] = bits[i];
  endfunction

  assign {word0, word1, word2, word3, word4} = {
    smp, az, iso, cmpen, dvalid, dout,
    first_to_last(r_p_h), first_to_last(g_p_h),
    first_to_last(r_p_l), first_to_last(g_p_l),
    first_to_last(r_n_h), first_to_last(g_n_h),
    first_to_last(r_n_l), first_to_last(g_n_l),
    1'b0
  };

endmodule
