// ucp_in_gg: written by ucp/views/verilog.py from ucp_io_typ_1p20V_3p30V_25C.lib and ucp_io_slow_1p08V_3p00V_125C.lib; do not edit
// ucp_in_gg: grounded-gate input pad cell
`timescale 1ns / 1ps
module ucp_in_gg (iovdd, iovss, p2c, pad, vdd, vss);
  inout iovdd;
  inout iovss;
  output p2c;
  input pad;
  inout vdd;
  inout vss;

  assign p2c = pad;

  specify
    (pad => p2c) = (0.241258, 0.199703);  // slow cell_rise and cell_fall at input transition 0.12 ns and load 0.024 pF
  endspecify
endmodule
