// ucp_bidir_cc: written by ucp/views/verilog.py from its function in the table of cells not yet characterised; do not edit
// ucp_bidir_cc: capacitor-coupled 3.3 V bidirectional pad cell, 4 mA class output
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
endmodule
