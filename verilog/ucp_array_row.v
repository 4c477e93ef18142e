// ucp_array_row: written by ucp/draw/array.py from ucp_fill10 ucp_in_gg ucp_fill1 ucp_in_cc ucp_fill2 ucp_clamp_iovdd ucp_fill5 ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd ucp_bidir_cc; do not edit
module ucp_array_row (iovdd, iovss, vdd, vss, pad_3, p2c_3, pad_4, p2c_4, pad_7, p2c_7, pad_8,
    p2c_8, pad_21, p2c_21, c2p_21, c2p_en_21, pad_22, p2c_22, c2p_22, c2p_en_22);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  input pad_3;
  output p2c_3;
  input pad_4;
  output p2c_4;
  input pad_7;
  output p2c_7;
  input pad_8;
  output p2c_8;
  inout pad_21;
  output p2c_21;
  input c2p_21;
  input c2p_en_21;
  inout pad_22;
  output p2c_22;
  input c2p_22;
  input c2p_en_22;

  ucp_fill10 ucp_fill10_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill10 ucp_fill10_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_in_gg ucp_in_gg_upright (.iovdd(iovdd), .iovss(iovss), .p2c(p2c_3), .pad(pad_3), .vdd(vdd),
      .vss(vss));
  ucp_in_gg ucp_in_gg_mirrored (.iovdd(iovdd), .iovss(iovss), .p2c(p2c_4), .pad(pad_4), .vdd(vdd),
      .vss(vss));
  ucp_fill1 ucp_fill1_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill1 ucp_fill1_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_in_cc ucp_in_cc_upright (.iovdd(iovdd), .iovss(iovss), .p2c(p2c_7), .pad(pad_7), .vdd(vdd),
      .vss(vss));
  ucp_in_cc ucp_in_cc_mirrored (.iovdd(iovdd), .iovss(iovss), .p2c(p2c_8), .pad(pad_8), .vdd(vdd),
      .vss(vss));
  ucp_fill2 ucp_fill2_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill2 ucp_fill2_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_clamp_iovdd ucp_clamp_iovdd_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_clamp_iovdd ucp_clamp_iovdd_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_ground_iovss ucp_ground_iovss_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_ground_iovss ucp_ground_iovss_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_ground_vss ucp_ground_vss_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_ground_vss ucp_ground_vss_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_clamp_vdd ucp_clamp_vdd_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_clamp_vdd ucp_clamp_vdd_mirrored (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_bidir_cc ucp_bidir_cc_upright (.c2p(c2p_21), .c2p_en(c2p_en_21), .iovdd(iovdd),
      .iovss(iovss), .p2c(p2c_21), .pad(pad_21), .vdd(vdd), .vss(vss));
  ucp_bidir_cc ucp_bidir_cc_mirrored (.c2p(c2p_22), .c2p_en(c2p_en_22), .iovdd(iovdd),
      .iovss(iovss), .p2c(p2c_22), .pad(pad_22), .vdd(vdd), .vss(vss));
endmodule
