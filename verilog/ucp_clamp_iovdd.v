// ucp_clamp_iovdd: iovdd supply pad with a capacitor-coupled rail clamp
module ucp_clamp_iovdd (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
endmodule
