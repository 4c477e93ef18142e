* ucp_in_cc cut down to the parts that move gp in nd mode
.subckt ucp_in_cc iovdd iovss p2c pad vdd vss
X1 pad gn iovss iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X2 iovss gn pad iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X3 pad gn iovss iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X4 iovss gn pad iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X5 pad gn iovss iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X6 iovss gn pad iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X7 pad gn iovss iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X8 iovss gn pad iovss sg13_hv_nmos ad=10p pd=22u as=10p ps=22u w=20u l=0.6u pre_layout=0
X11 pad gp iovdd iovdd sg13_hv_pmos ad=10p pd=22u as=10p ps=22u w=20u l=0.5u pre_layout=0
X12 iovdd gp pad iovdd sg13_hv_pmos ad=10p pd=22u as=10p ps=22u w=20u l=0.5u pre_layout=0
X13 pad gp iovdd iovdd sg13_hv_pmos ad=10p pd=22u as=10p ps=22u w=20u l=0.5u pre_layout=0
X14 iovdd gp pad iovdd sg13_hv_pmos ad=10p pd=22u as=10p ps=22u w=20u l=0.5u pre_layout=0
X20 gn iovss cap_cmim w=40u l=3.12u
X21 gp iovdd cap_cmim w=45.5u l=4.12u
X22 gn rn1 iovss rhigh w=0.5u l=430u
X23 rn1 iovss iovss rhigh w=0.5u l=430u
X30 gp rp1 iovss rhigh w=0.5u l=104u
X31 rp1 rp2 iovss rhigh w=0.5u l=104u
X32 rp2 rp3 iovss rhigh w=0.5u l=104u
X33 rp3 rp4 iovss rhigh w=0.5u l=104u
X34 rp4 rp5 iovss rhigh w=0.5u l=104u
X35 rp5 iovdd iovss rhigh w=0.5u l=104u
Cw0 gn pad 7.1e-14
Cw1 gn iovss 1.27e-13
Cw2 gp pad 3.95e-14
Cw3 gp iovdd 6.9e-14
Cw4 gp iovss 1.99e-14
Cw5 gn iovdd 5.2e-15
Cw6 iovss pad 2.61e-13
Cw7 iovdd pad 5.1e-14
Cw8 iovdd iovss 1.09e-13
Cw9 vdd vss 1.97e-13
Cw10 rp1 iovss 1.0e-15
Cw11 rp2 iovss 1.0e-15
Cw12 rp3 iovss 1.0e-15
Cw13 rp4 iovss 1.0e-15
Cw14 rp5 iovss 1.0e-15
.ends
