* ucp_in_cc, extracted by Magic
.subckt ucp_in_cc iovdd iovss p2c pad vdd vss
X1 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X2 iovss iovss pad iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X3 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X4 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X5 iovss iovss pad iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X6 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X7 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X8 iovss iovss pad iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X9 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X10 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X11 iovss iovss pad iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X12 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X13 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X14 iovss iovss pad iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X15 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X16 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X40 pad gp iovdd iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X41 iovdd gp pad iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X42 pad gp iovdd iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X43 iovdd gp pad iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X44 pad gp iovdd iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X45 iovdd gp pad iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X46 pad gp iovdd iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X47 iovdd gp pad iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
X50 iovss iovss cap_cmim w=14u l=14u
X51 gp iovdd cap_cmim w=14u l=14u
X52 iovss rn_mid iovss rhigh w=0.5u l=170u
X53 rn_mid iovss iovss rhigh w=0.5u l=170u
X54 gp iovdd iovss rhigh w=0.5u l=340u
X55 p2c buf vss iovss sg13_lv_nmos ad=1.6p pd=5.6u as=1.6p ps=5.6u w=2u l=0.13u pre_layout=0
X56 p2c buf vdd vdd sg13_lv_pmos ad=0.8p pd=2.8u as=1.6p ps=5.6u w=2u l=0.13u pre_layout=0
Cw0 iovss pad 8.5e-14
Cw1 iovss iovss 9.86e-14
Cw2 gp pad 1.3e-13
Cw3 gp iovdd 1.508e-13
Cw4 iovss iovdd 1.2e-15
Cw5 iovss vss 4.1e-16
Cw6 gp iovss 2.3e-15
Cw7 gp p2c 3.2e-17
Cw8 iovss pad 3.69e-13
Cw9 iovdd pad 4.8e-14
Cw10 iovdd iovss 9.55e-14
Cw11 rn_mid iovss 6.1e-16
Cw12 buf vss 2.8e-15
Cw13 vdd vss 1.97e-13
.ends
