// ucp_array_corner: written by ucp/draw/array.py from ucp_corner ucp_fill1 ucp_fill2 ucp_fill5 ucp_fill10; do not edit
module ucp_array_corner (iovdd, iovss, vdd, vss);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;

  ucp_corner ucp_corner_upright (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill1 ucp_fill1_upright_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill1 ucp_fill1_mirrored_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill2 ucp_fill2_upright_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill2 ucp_fill2_mirrored_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_upright_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_mirrored_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill10 ucp_fill10_upright_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill10 ucp_fill10_mirrored_south (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill1 ucp_fill1_upright_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill1 ucp_fill1_mirrored_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill2 ucp_fill2_upright_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill2 ucp_fill2_mirrored_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_upright_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill5 ucp_fill5_mirrored_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill10 ucp_fill10_upright_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
  ucp_fill10 ucp_fill10_mirrored_west (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss));
endmodule
