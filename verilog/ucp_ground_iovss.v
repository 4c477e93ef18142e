// ucp_ground_iovss: written by ucp/views/verilog.py from ucp_io_typ_1p20V_3p30V_25C.lib and ucp_io_slow_1p08V_3p00V_125C.lib; do not edit
// ucp_ground_iovss: iovss ground pad with a p+ diode from iovss to iovdd
module ucp_ground_iovss (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
endmodule
