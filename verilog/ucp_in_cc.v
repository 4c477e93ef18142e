// ucp_in_cc: capacitor-coupled input pad cell
module ucp_in_cc (iovdd, iovss, p2c, pad, vdd, vss);
  inout iovdd;
  inout iovss;
  output p2c;
  input pad;
  inout vdd;
  inout vss;

  assign p2c = pad;
endmodule
