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
    (c2p => pad) = (2.42736:2.42736:4.73133, 1.94485:1.94485:4.24266);  // typ:typ:slow cell_rise and cell_fall at input transition 0.02 ns and load 1 pF
    (c2p_en => pad) = (2.27299:2.27299:4.38079, 1.88811:1.88811:4.23774, 2.56718:2.56718:4.91422, 2.27299:2.27299:4.38079, 2.05416:2.05416:4.00625, 1.88811:1.88811:4.23774);  // slow, or typ:typ:slow where the ranges do not meet, enable and disable tables at input transition 0.02 ns and load 1 pF
    (pad => p2c) = (0.24154, 0.200239);  // slow cell_rise and cell_fall at input transition 0.12 ns and load 0.024 pF
    (c2p => p2c) = (2.512:2.512:4.87922, 1.98955:1.98955:4.23855);  // typ:typ:slow cell_rise and cell_fall at input transition 0.02 ns and load 0.024 pF
  endspecify
endmodule
