* ucp_clamp_iovdd with the clamp gate tied to iovss and no gc net
.subckt ucp_clamp_iovdd iovdd iovss vdd vss
X1 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X2 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X3 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X4 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X5 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X6 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X7 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X8 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X9 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X10 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X11 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X12 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X13 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X14 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X15 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X16 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X17 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X18 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X19 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X20 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X21 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X22 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X23 iovdd iovss iovss iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
X24 iovss iovss iovdd iovss sg13_hv_nmos ad=10p pd=21u as=10p ps=21u w=20u l=0.6u pre_layout=0
Cw3 iovdd iovss 3.66e-13
Cw4 iovss vdd 3.5e-14
Cw5 vdd vss 1.97e-13
.ends
