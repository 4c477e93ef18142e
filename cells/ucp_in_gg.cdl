* ucp_in_gg: grounded-gate input pad cell
.SUBCKT ucp_in_gg iovdd iovss p2c pad vdd vss
* primary clamps
MN1 pad iovss iovss iovss sg13_hv_nmos w=10u l=0.6u m=16
MP1 pad iovdd iovdd iovdd sg13_hv_pmos w=10u l=0.5u m=16
* secondary protection
R1 pad core rppd w=1u l=2u
MN2 core iovss iovss iovss sg13_hv_nmos w=2u l=0.6u m=2
MP2 core iovdd iovdd iovdd sg13_hv_pmos w=2u l=0.5u m=2
* input inverter on iovdd
MN3 inb core iovss iovss sg13_hv_nmos w=2u l=0.6u m=2
MP3 inb core iovdd iovdd sg13_hv_pmos w=3u l=0.5u m=4
* level-down latch on vdd: hv pull-downs from core and inb, cross-coupled lv loads; p2c is its inb side
MN4 p2c inb vss iovss sg13_hv_nmos w=4u l=0.6u m=2
MN5 y core vss iovss sg13_hv_nmos w=1.6u l=0.6u m=2
MP4 p2c y vdd vdd sg13_lv_pmos w=2.4u l=0.13u m=2
MP5 y p2c vdd vdd sg13_lv_pmos w=1.25u l=0.13u
.ENDS
