* ucp_bidir_cc: capacitor-coupled 3.3 V bidirectional pad cell, 4 mA class output
.SUBCKT ucp_bidir_cc c2p c2p_en iovdd iovss p2c pad vdd vss
* coupled clamps, apart from the driver; the plates Cn and Cp are wiring
MN1 pad gn iovss iovss sg13_hv_nmos w=10u l=0.6u m=16
MP1 pad gp iovdd iovdd sg13_hv_pmos w=10u l=0.5u m=16
RN gn iovss rhigh w=0.5u l=858u
RP gp iovdd rhigh w=0.5u l=667u
CN gn iovss cap_cmim w=40u l=3.12u
CP gp iovdd cap_cmim w=58.5u l=4.12u
* output driver, its gates reached only by the gate drivers
MN6 pad ng iovss iovss sg13_hv_nmos w=10u l=0.6u m=4
MP6 pad pg iovdd iovdd sg13_hv_pmos w=10u l=0.5u m=12
* secondary protection and receiver, as the input cells'
R1 pad core rppd w=1u l=2u
MN2 core iovss iovss iovss sg13_hv_nmos w=2u l=0.6u m=2
MP2 core iovdd iovdd iovdd sg13_hv_pmos w=2u l=0.5u m=2
MN3 inb core iovss iovss sg13_hv_nmos w=2u l=0.6u m=2
MP3 inb core iovdd iovdd sg13_hv_pmos w=3u l=0.5u m=4
MN4 p2c inb vss iovss sg13_hv_nmos w=4u l=0.6u m=2
MN5 y core vss iovss sg13_hv_nmos w=1.6u l=0.6u m=2
MP4 p2c y vdd vdd sg13_lv_pmos w=2.4u l=0.13u m=2
MP5 y p2c vdd vdd sg13_lv_pmos w=1.25u l=0.13u
* decode on vdd: a high drives the pad high, b high drives it low
MN10 en_n c2p_en vss iovss sg13_lv_nmos w=1u l=0.13u
MP10 en_n c2p_en vdd vdd sg13_lv_pmos w=2u l=0.13u
MN11 a_n c2p n1 iovss sg13_lv_nmos w=2u l=0.13u
MN12 n1 c2p_en vss iovss sg13_lv_nmos w=2u l=0.13u
MP11 a_n c2p vdd vdd sg13_lv_pmos w=2u l=0.13u
MP12 a_n c2p_en vdd vdd sg13_lv_pmos w=2u l=0.13u
MN13 a a_n vss iovss sg13_lv_nmos w=1u l=0.13u
MP13 a a_n vdd vdd sg13_lv_pmos w=2u l=0.13u
MP14 n2 c2p vdd vdd sg13_lv_pmos w=4u l=0.13u
MP15 b en_n n2 vdd sg13_lv_pmos w=4u l=0.13u
MN14 b c2p vss iovss sg13_lv_nmos w=1u l=0.13u
MN15 b en_n vss iovss sg13_lv_nmos w=1u l=0.13u
MN16 b_n b vss iovss sg13_lv_nmos w=1u l=0.13u
MP16 b_n b vdd vdd sg13_lv_pmos w=2u l=0.13u
* level shifters up to iovdd: x follows a and y follows b
MN20 x a_n iovss iovss sg13_hv_nmos w=4u l=0.6u
MN21 x_n a iovss iovss sg13_hv_nmos w=4u l=0.6u
MP20 x x_n iovdd iovdd sg13_hv_pmos w=0.5u l=0.5u
MP21 x_n x iovdd iovdd sg13_hv_pmos w=0.5u l=0.5u
MN22 y_up b_n iovss iovss sg13_hv_nmos w=4u l=0.6u
MN23 y_n b iovss iovss sg13_hv_nmos w=4u l=0.6u
MP22 y_up y_n iovdd iovdd sg13_hv_pmos w=0.5u l=0.5u
MP23 y_n y_up iovdd iovdd sg13_hv_pmos w=0.5u l=0.5u
* vdd detector on iovdd: det is high while vdd is absent, ok is its complement; CD lifts det with a fast
* iovdd ramp, which the long pull-up alone lags
MD1 det vdd iovss iovss sg13_hv_nmos w=2u l=0.6u
MD2 det iovss iovdd iovdd sg13_hv_pmos w=0.3u l=40u
MD3 ok det iovss iovss sg13_hv_nmos w=1u l=0.6u
MD4 ok det iovdd iovdd sg13_hv_pmos w=2u l=0.5u
CD det iovdd cap_cmim w=40u l=3.12u
* while det is high, both shifters are held in the released state (x and y_up low), which the decoding
* keeps once vdd is up with c2p_en low
MR1 x det iovss iovss sg13_hv_nmos w=4u l=0.6u
MR2 y_up det iovss iovss sg13_hv_nmos w=4u l=0.6u
* gate drivers: pg = nand(x, ok) and ng = nor(y_n, det), so an absent vdd leaves both output devices off
MN30 pg x n3 iovss sg13_hv_nmos w=2u l=0.6u
MN31 n3 ok iovss iovss sg13_hv_nmos w=2u l=0.6u
MP30 pg x iovdd iovdd sg13_hv_pmos w=4u l=0.5u
MP31 pg ok iovdd iovdd sg13_hv_pmos w=4u l=0.5u
MP32 n4 y_n iovdd iovdd sg13_hv_pmos w=6u l=0.5u m=2
MP33 ng det n4 iovdd sg13_hv_pmos w=6u l=0.5u m=2
MN32 ng y_n iovss iovss sg13_hv_nmos w=3u l=0.6u
MN33 ng det iovss iovss sg13_hv_nmos w=3u l=0.6u
.ENDS
