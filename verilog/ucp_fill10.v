// ucp_fill10: 10 um pad ring filler
module ucp_fill10 (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
endmodule
