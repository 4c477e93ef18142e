* ucp_ground_iovss with diode elements as a schematic netlist writes them
.subckt ucp_ground_iovss iovdd iovss vdd vss
DD0 iovss iovdd dpantenna m=2 a=50p p=54u
DD1 iovss iovdd dpantenna m=2 a=50p p=54u
.ends ucp_ground_iovss
