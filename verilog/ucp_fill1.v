// ucp_fill1: written by ucp/views/verilog.py from ucp_io_typ_1p20V_3p30V_25C.lib and ucp_io_slow_1p08V_3p00V_125C.lib; do not edit
// ucp_fill1: 1 um pad ring filler
module ucp_fill1 (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
endmodule
