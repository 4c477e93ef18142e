* ucp_ground_vss: vss ground pad with diodes from iovss to vss and from vss to iovdd
.SUBCKT ucp_ground_vss iovdd iovss vdd vss
* six n+ stripes in the substrate on iovss
XD1 iovss vss dantenna w=1.5u l=20u m=6
* six p+ stripes in an NWell on iovdd
XD2 vss iovdd dpantenna w=1.5u l=20u m=6
.ENDS
