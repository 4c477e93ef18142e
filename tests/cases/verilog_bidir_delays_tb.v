// Bench for tests/test_verilog.py: the three-state model's enable, disable and data delays, pad printed at each change
`timescale 1ns / 1ps
module verilog_bidir_delays_tb;
  reg c2p = 1, c2p_en = 0;
  wire pad, p2c;

  ucp_bidir_cc dut (.c2p(c2p), .c2p_en(c2p_en), .iovdd(), .iovss(), .p2c(p2c), .pad(pad), .vdd(), .vss());

  initial begin
    #5 c2p_en = 1;
    #5 c2p_en = 0;
    #4 c2p = 0;
    #1 c2p_en = 1;
    #5 c2p_en = 0;
    #5 c2p_en = 1;
    #5 c2p = 1;
    #5 $finish;
  end

  always @(pad) $display("pad %b at %0.0f ps", pad, $realtime * 1000);
endmodule
