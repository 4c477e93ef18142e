// Bench for tests/test_verilog.py: the bidirectional cell's model driving its pad, then released and driven from outside
`timescale 1ns / 1ps
module verilog_bidir_tb;
  reg c2p = 0, c2p_en = 0, outside = 0, driving = 0;
  wire pad, p2c;

  assign pad = driving ? outside : 1'bz;
  ucp_bidir_cc dut (.c2p(c2p), .c2p_en(c2p_en), .iovdd(), .iovss(), .p2c(p2c), .pad(pad), .vdd(), .vss());

  initial begin
    #1 $display("%0d: c2p_en 0, nothing drives: pad %b p2c %b", $time, pad, p2c);
    c2p_en = 1;
    #1 $display("%0d: c2p_en 1, c2p 0: pad %b p2c %b", $time, pad, p2c);
    c2p = 1;
    #1 $display("%0d: c2p_en 1, c2p 1: pad %b p2c %b", $time, pad, p2c);
    c2p_en = 0;
    #1 $display("%0d: c2p_en 0, c2p 1: pad %b p2c %b", $time, pad, p2c);
    driving = 1;
    #1 $display("%0d: c2p_en 0, outside 0: pad %b p2c %b", $time, pad, p2c);
    outside = 1; c2p = 0;
    #1 $display("%0d: c2p_en 0, outside 1: pad %b p2c %b", $time, pad, p2c);
    $finish;
  end
endmodule
