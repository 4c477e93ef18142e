* ucp_fill2: 2 um pad ring filler
.SUBCKT ucp_fill2 iovdd iovss vdd vss
.ENDS
