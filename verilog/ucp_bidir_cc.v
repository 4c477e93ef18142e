// ucp_bidir_cc: written by ucp/views/verilog.py from ucp_io_typ_1p20V_3p30V_25C.lib and ucp_io_slow_1p08V_3p00V_125C.lib; do not edit
// ucp_bidir_cc: capacitor-coupled 3.3 V bidirectional pad cell, 4 mA class output
`timescale 1ns / 1ps
module ucp_bidir_cc (c2p, c2p_en, iovdd, iovss, p2c, pad, vdd, vss);
  input c2p;
  input c2p_en;
  inout iovdd;
  inout iovss;
  output p2c;
  inout pad;
  inout vdd;
  inout vss;

  bufif1 (pad, c2p, c2p_en);
  assign p2c = pad;

  specify
    (c2p => pad) = (2.32933:2.32933:4.46219, 1.94417:1.94417:4.18434);  // typ:typ:slow cell_rise and cell_fall at input transition 0.02 ns and load 1 pF
    (c2p_en => pad) = (2.23882:2.23882:4.31303, 1.91163:1.91163:4.21138, 2.38732:2.38732:4.42381, 2.23882:2.23882:4.31303, 2.02756:2.02756:3.93885, 1.91163:1.91163:4.21138);  // slow, or typ:typ:slow where the ranges do not meet, enable and disable tables at input transition 0.02 ns and load 1 pF
    (pad => p2c) = (0.24154, 0.200221);  // slow cell_rise and cell_fall at input transition 0.12 ns and load 0.024 pF
    (c2p => p2c) = (2.39877:2.39877:4.57388, 1.98661:1.98661:4.20094);  // typ:typ:slow cell_rise and cell_fall at input transition 0.02 ns and load 0.024 pF
  endspecify
endmodule
