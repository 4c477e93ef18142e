* ucp_ground_iovss calling a diode that the kit does not have
.subckt ucp_ground_iovss iovdd iovss vdd vss
X0 iovss iovdd dpantenna l=25u w=2u
X1 iovss iovdd dnokit l=25u w=2u
.ends ucp_ground_iovss
