* ucp_ground_iovss: iovss ground pad with a p+ diode from iovss to iovdd
.SUBCKT ucp_ground_iovss iovdd iovss vdd vss
* six p+ stripes in an NWell on iovdd
XD1 iovss iovdd dpantenna w=1.5u l=20u m=6
.ENDS
