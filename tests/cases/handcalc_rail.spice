* ucp_clamp_iovdd cut down to the rail clamp, its plate, loads and hold resistor
.subckt ucp_clamp_iovdd iovdd iovss vdd vss
X1 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X2 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X3 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X4 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X5 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X6 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X7 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X8 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X9 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X10 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X11 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X12 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X13 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X14 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X15 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X16 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X17 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X18 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X19 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X20 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X21 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X22 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X23 iovdd gc iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X24 iovss gc iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X30 gc iovss cap_cmim w=60u l=3.9u
X31 gc iovss cap_cmim w=60u l=3.9u
X40 gc rh1 iovss rhigh w=0.5u l=87u
X41 rh1 rh2 iovss rhigh w=0.5u l=87u
X42 rh2 iovss iovss rhigh w=0.5u l=87u
Cw0 gc iovdd 2.0e-13
Cw1 gc iovss 2.32e-13
Cw2 gc vdd 5.5e-15
Cw3 iovdd iovss 3.66e-13
Cw4 iovss vdd 3.5e-14
Cw5 vdd vss 1.97e-13
Cw6 rh1 iovss 1.0e-15
Cw7 rh2 iovss 1.0e-15
.ends
