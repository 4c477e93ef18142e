* ucp_ground_iovss, hand-written in the form Magic extracts
.subckt ucp_ground_iovss iovdd iovss vdd vss
X0 iovss iovdd dpantenna l=25u w=2u
X1 iovss iovdd dpantenna l=25u w=2u
X2 iovss iovdd dpantenna l=25u w=2u
X3 iovss iovdd dpantenna l=25u w=2u
Cw0 iovdd iovss 1.6e-13
Cw1 iovss vdd 3.3e-14
Cw2 iovss vss 3.3e-14
Cw3 vdd vss 1.97e-13
.ends ucp_ground_iovss
