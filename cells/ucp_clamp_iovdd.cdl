* ucp_clamp_iovdd: iovdd supply pad with a capacitor-coupled rail clamp
.SUBCKT ucp_clamp_iovdd iovdd iovss vdd vss
* rail clamp; its coupling plate Cc under the pad is wiring
MN1 iovdd gc iovss iovss sg13_hv_nmos w=20u l=0.6u m=24
* hold resistor and loads
RH gc iovss rhigh w=0.5u l=312u
CU gc iovss cap_cmim w=60u l=3.12u
CL gc iovss cap_cmim w=58.5u l=4.12u
.ENDS
