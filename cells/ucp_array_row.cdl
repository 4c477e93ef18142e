* ucp_array_row: written by ucp/draw/array.py from ucp_fill10 ucp_in_gg ucp_fill1 ucp_in_cc ucp_fill2 ucp_clamp_iovdd ucp_fill5 ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd ucp_bidir_cc; do not edit
.SUBCKT ucp_array_row iovdd iovss vdd vss pad_3 p2c_3 pad_4 p2c_4 pad_7 p2c_7 pad_8 p2c_8 pad_21
+ p2c_21 c2p_21 c2p_en_21 pad_22 p2c_22 c2p_22 c2p_en_22
Xucp_fill10_upright iovdd iovss vdd vss ucp_fill10
Xucp_fill10_mirrored iovdd iovss vdd vss ucp_fill10
Xucp_in_gg_upright iovdd iovss p2c_3 pad_3 vdd vss ucp_in_gg
Xucp_in_gg_mirrored iovdd iovss p2c_4 pad_4 vdd vss ucp_in_gg
Xucp_fill1_upright iovdd iovss vdd vss ucp_fill1
Xucp_fill1_mirrored iovdd iovss vdd vss ucp_fill1
Xucp_in_cc_upright iovdd iovss p2c_7 pad_7 vdd vss ucp_in_cc
Xucp_in_cc_mirrored iovdd iovss p2c_8 pad_8 vdd vss ucp_in_cc
Xucp_fill2_upright iovdd iovss vdd vss ucp_fill2
Xucp_fill2_mirrored iovdd iovss vdd vss ucp_fill2
Xucp_clamp_iovdd_upright iovdd iovss vdd vss ucp_clamp_iovdd
Xucp_clamp_iovdd_mirrored iovdd iovss vdd vss ucp_clamp_iovdd
Xucp_fill5_upright iovdd iovss vdd vss ucp_fill5
Xucp_fill5_mirrored iovdd iovss vdd vss ucp_fill5
Xucp_ground_iovss_upright iovdd iovss vdd vss ucp_ground_iovss
Xucp_ground_iovss_mirrored iovdd iovss vdd vss ucp_ground_iovss
Xucp_ground_vss_upright iovdd iovss vdd vss ucp_ground_vss
Xucp_ground_vss_mirrored iovdd iovss vdd vss ucp_ground_vss
Xucp_clamp_vdd_upright iovdd iovss vdd vss ucp_clamp_vdd
Xucp_clamp_vdd_mirrored iovdd iovss vdd vss ucp_clamp_vdd
Xucp_bidir_cc_upright c2p_21 c2p_en_21 iovdd iovss p2c_21 pad_21 vdd vss ucp_bidir_cc
Xucp_bidir_cc_mirrored c2p_22 c2p_en_22 iovdd iovss p2c_22 pad_22 vdd vss ucp_bidir_cc
.ENDS
