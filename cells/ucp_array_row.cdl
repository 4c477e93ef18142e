* ucp_array_row: written by ucp/draw/array.py from ucp_fill10 ucp_in_gg ucp_in_cc ucp_clamp_iovdd ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd; do not edit
.SUBCKT ucp_array_row iovdd iovss vdd vss pad_3 p2c_3 pad_4 p2c_4 pad_5 p2c_5 pad_6 p2c_6
Xucp_fill10_upright iovdd iovss vdd vss ucp_fill10
Xucp_fill10_mirrored iovdd iovss vdd vss ucp_fill10
Xucp_in_gg_upright iovdd iovss p2c_3 pad_3 vdd vss ucp_in_gg
Xucp_in_gg_mirrored iovdd iovss p2c_4 pad_4 vdd vss ucp_in_gg
Xucp_in_cc_upright iovdd iovss p2c_5 pad_5 vdd vss ucp_in_cc
Xucp_in_cc_mirrored iovdd iovss p2c_6 pad_6 vdd vss ucp_in_cc
Xucp_clamp_iovdd_upright iovdd iovss vdd vss ucp_clamp_iovdd
Xucp_clamp_iovdd_mirrored iovdd iovss vdd vss ucp_clamp_iovdd
Xucp_ground_iovss_upright iovdd iovss vdd vss ucp_ground_iovss
Xucp_ground_iovss_mirrored iovdd iovss vdd vss ucp_ground_iovss
Xucp_ground_vss_upright iovdd iovss vdd vss ucp_ground_vss
Xucp_ground_vss_mirrored iovdd iovss vdd vss ucp_ground_vss
Xucp_clamp_vdd_upright iovdd iovss vdd vss ucp_clamp_vdd
Xucp_clamp_vdd_mirrored iovdd iovss vdd vss ucp_clamp_vdd
.ENDS
