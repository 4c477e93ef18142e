* ucp_fill5: 5 um pad ring filler
.SUBCKT ucp_fill5 iovdd iovss vdd vss
.ENDS
