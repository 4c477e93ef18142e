* ucp_ground_vss, hand-written in the form Magic extracts
.subckt ucp_ground_vss iovdd iovss vdd vss
X0 iovss vss dantenna l=25u w=2u
X1 iovss vss dantenna l=25u w=2u
X2 vss iovdd dpantenna l=25u w=2u
X3 vss iovdd dpantenna l=25u w=2u
X4 iovss vss dantenna l=25u w=2u
X5 iovss vss dantenna l=25u w=2u
X6 vss iovdd dpantenna l=25u w=2u
X7 vss iovdd dpantenna l=25u w=2u
Cw0 iovdd iovss 1.1e-13
Cw1 iovdd vss 1.3e-13
Cw2 iovss vdd 3.2e-14
Cw3 iovss vss 4.6e-13
Cw4 vdd vss 1.99e-13
.ends ucp_ground_vss
