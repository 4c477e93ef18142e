* ucp_fill1: 1 um pad ring filler
.SUBCKT ucp_fill1 iovdd iovss vdd vss
.ENDS
