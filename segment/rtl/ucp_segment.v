// Pad-frame segment
module ucp_segment (
  input  clk_pad,
  inout  b_pad,
  output q_pad,
  output x4_pad,
  output x30_pad,
  output t30_pad,
  inout  ana_pad
);
  wire clk, b;
  reg q, p;

  // Ucoupe signal pads
  ucp_in_cc u_pad_clk (.pad(clk_pad), .p2c(clk));
  ucp_bidir_cc u_pad_b (.pad(b_pad), .p2c(b), .c2p(q), .c2p_en(p));

  // Core. When b differs from q, p rises and the core drives q onto b_pad for one cycle. That loads q again and
  // clears p, so the core lets go of the pad in the next cycle.
  always @(posedge clk) begin
    q <= b;
    p <= q ^ b;
  end

  // Kit outputs, one of each edge group that has a driver
  sg13g2_IOPadOut16mA u_pad_q (.c2p(q), .pad(q_pad));
  sg13g2_IOPadOut4mA u_pad_x4 (.c2p(q & p), .pad(x4_pad));
  sg13g2_IOPadOut30mA u_pad_x30 (.c2p(q | p), .pad(x30_pad));
  sg13g2_IOPadTriOut30mA u_pad_t30 (.c2p(p), .c2p_en(q), .pad(t30_pad));

  // Supply and ground pads: Ucoupe's, and the kit's, which stand in the ring for their edge bands. Keep
  // them through synthesis, which removes a cell that has no signal pin.
  (* keep *) ucp_clamp_iovdd u_pad_iovdd ();
  (* keep *) ucp_clamp_vdd u_pad_vdd ();
  (* keep *) ucp_ground_iovss u_pad_iovss ();
  (* keep *) ucp_ground_vss u_pad_vss ();
  (* keep *) sg13g2_IOPadVdd u_pad_vdd_kit ();
  (* keep *) sg13g2_IOPadIOVdd u_pad_iovdd_kit ();
  (* keep *) sg13g2_IOPadIOVss u_pad_iovss_kit ();
  (* keep *) sg13g2_IOPadVss u_pad_vss_kit ();

  // The analog pad stands in the ring for its edge band, with its core side left open
  sg13g2_IOPadAnalog u_pad_ana (.pad(ana_pad));
endmodule
