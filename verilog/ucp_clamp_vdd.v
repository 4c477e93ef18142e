// ucp_clamp_vdd: written by ucp/views/verilog.py from ucp_io_typ_1p20V_3p30V_25C.lib and ucp_io_slow_1p08V_3p00V_125C.lib; do not edit
// ucp_clamp_vdd: vdd supply pad with a capacitor-coupled rail clamp to iovss
module ucp_clamp_vdd (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
endmodule
