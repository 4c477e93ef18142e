* ucp_array_corner: written by ucp/draw/array.py from ucp_corner ucp_fill1 ucp_fill2 ucp_fill5 ucp_fill10; do not edit
.SUBCKT ucp_array_corner iovdd iovss vdd vss
Xucp_corner_upright iovdd iovss vdd vss ucp_corner
Xucp_fill1_upright_south iovdd iovss vdd vss ucp_fill1
Xucp_fill1_mirrored_south iovdd iovss vdd vss ucp_fill1
Xucp_fill2_upright_south iovdd iovss vdd vss ucp_fill2
Xucp_fill2_mirrored_south iovdd iovss vdd vss ucp_fill2
Xucp_fill5_upright_south iovdd iovss vdd vss ucp_fill5
Xucp_fill5_mirrored_south iovdd iovss vdd vss ucp_fill5
Xucp_fill10_upright_south iovdd iovss vdd vss ucp_fill10
Xucp_fill10_mirrored_south iovdd iovss vdd vss ucp_fill10
Xucp_fill1_upright_west iovdd iovss vdd vss ucp_fill1
Xucp_fill1_mirrored_west iovdd iovss vdd vss ucp_fill1
Xucp_fill2_upright_west iovdd iovss vdd vss ucp_fill2
Xucp_fill2_mirrored_west iovdd iovss vdd vss ucp_fill2
Xucp_fill5_upright_west iovdd iovss vdd vss ucp_fill5
Xucp_fill5_mirrored_west iovdd iovss vdd vss ucp_fill5
Xucp_fill10_upright_west iovdd iovss vdd vss ucp_fill10
Xucp_fill10_mirrored_west iovdd iovss vdd vss ucp_fill10
.ENDS
