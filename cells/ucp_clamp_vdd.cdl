* ucp_clamp_vdd: vdd supply pad with a capacitor-coupled rail clamp to iovss
.SUBCKT ucp_clamp_vdd iovdd iovss vdd vss
* rail clamp; its coupling plate Cc under the pad is wiring, and it has no load
MN1 vdd gc iovss iovss sg13_hv_nmos w=20u l=0.6u m=24
* hold resistor
RH gc iovss rhigh w=0.5u l=312u
.ENDS
