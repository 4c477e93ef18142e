* ucp_ground_vss with a garbled size
.subckt ucp_ground_vss iovdd iovss vdd vss
X0 iovss vss dantenna l=25u w=2u
X1 iovss vss dantenna l=2x5u w=2u
X2 vss iovdd dpantenna l=25u w=2u
.ends ucp_ground_vss
