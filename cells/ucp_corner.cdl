* ucp_corner: pad ring corner, the rails turned through a right angle
.SUBCKT ucp_corner iovdd iovss vdd vss
.ENDS
