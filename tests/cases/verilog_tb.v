// Bench for tests/test_verilog.py: one rising and one falling edge on pad, p2c printed at each change
`timescale 1ns / 1ps
module verilog_tb;
  reg pad = 0;
  wire p2c;

  ucp_in_cc dut (.iovdd(), .iovss(), .p2c(p2c), .pad(pad), .vdd(), .vss());

  initial begin
    #5 pad = 1;
    #5 pad = 0;
    #5 $finish;
  end

  always @(p2c) $display("p2c %b at %0.0f ps", p2c, $realtime * 1000);
endmodule
