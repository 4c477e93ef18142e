* ucp_fill10: 10 um pad ring filler
.SUBCKT ucp_fill10 iovdd iovss vdd vss
.ENDS
