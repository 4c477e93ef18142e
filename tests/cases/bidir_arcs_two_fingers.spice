* ucp_bidir_cc reduced to one finger of each output transistor and 100 fF of wiring on pad, for tests/test_bidir_arcs.py
.subckt ucp_bidir_cc c2p c2p_en iovdd iovss p2c pad vdd vss
X1 pad iovss iovss iovss sg13_hv_nmos ad=5p pd=11u as=5p ps=11u w=10u l=0.6u pre_layout=0
X2 iovdd iovdd pad iovdd sg13_hv_pmos ad=5p pd=11u as=5p ps=11u w=10u l=0.5u pre_layout=0
Cw0 pad iovss 100f
Rload p2c vss 1k
.ends
