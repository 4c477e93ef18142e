# ucp_in_gg: written by ucp/inputs.py; do not edit

load ucp_in_gg -silent
snap internal
drc off
box values 0 0 0 0

# rails
box 0um 66um 80um 91.5um
paint metal3
box 0um 66um 80um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal3
box 0um 93.5um 80um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal4
box 0um 66um 80um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal4
box 0um 93.5um 80um 119um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal5
box 0um 66um 80um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal5
box 0um 93.5um 80um 119um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal6
box 0um 66um 80um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal6
box 0um 93.5um 80um 119um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 67.5um 80um 90um
paint metal7
box 0um 67.5um 80um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 95um 80um 117.5um
paint metal7
box 0um 95um 80um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 7um 80um 32.5um
paint metal3
box 0um 7um 80um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal3
box 0um 34.5um 80um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal3
box 0um 126um 80um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal4
box 0um 7um 80um 32.5um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal4
box 0um 34.5um 80um 60um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal4
box 0um 126um 80um 134um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal5
box 0um 7um 80um 32.5um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal5
box 0um 34.5um 80um 60um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal5
box 0um 126um 80um 134um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal6
box 0um 7um 80um 32.5um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal6
box 0um 34.5um 80um 60um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal6
box 0um 126um 80um 134um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 8.5um 80um 31um
paint metal7
box 0um 8.5um 80um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 36um 80um 58.5um
paint metal7
box 0um 36um 80um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 127.5um 80um 132.5um
paint metal7
box 0um 127.5um 80um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 160um 80um 178um
paint metal3
box 0um 160um 80um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 0um 140um 80um 155.8um
paint metal4
box 0um 140um 80um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal5
box 0um 140um 80um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal6
box 0um 140um 80um 158um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal3
box 0um 140um 80um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 0um 162.2um 80um 178um
paint metal4
box 0um 162.2um 80um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 0um 160um 80um 178um
paint metal5
box 0um 160um 80um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 0um 160um 80um 178um
paint metal6
box 0um 160um 80um 178um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground

# rail vias
box 2.5um 66.5um 77.5um 91um
paint via3
box 2.5um 94um 77.5um 118.5um
paint via3
box 2.5um 66.5um 77.5um 91um
paint via4
box 2.5um 94um 77.5um 118.5um
paint via4
box 2.5um 66.5um 77.5um 91um
paint via5
box 2.5um 94um 77.5um 118.5um
paint via5
box 2.5um 68um 77.5um 89.5um
paint via6
box 2.5um 95.5um 77.5um 117um
paint via6
box 2.5um 7.5um 77.5um 32um
paint via3
box 2.5um 35um 77.5um 59.5um
paint via3
box 2.5um 126.5um 77.5um 133.5um
paint via3
box 2.5um 7.5um 77.5um 32um
paint via4
box 2.5um 35um 77.5um 59.5um
paint via4
box 2.5um 126.5um 77.5um 133.5um
paint via4
box 2.5um 7.5um 77.5um 32um
paint via5
box 2.5um 35um 77.5um 59.5um
paint via5
box 2.5um 126.5um 77.5um 133.5um
paint via5
box 2.5um 9um 77.5um 30.5um
paint via6
box 2.5um 36.5um 77.5um 58um
paint via6
box 2.5um 128um 77.5um 132um
paint via6
box 2.5um 140.5um 77.5um 155.3um
paint via4
box 2.5um 140.5um 77.5um 157.5um
paint via5
box 2.5um 162.7um 77.5um 177.5um
paint via4
box 2.5um 160.5um 77.5um 177.5um
paint via5

# iovss rails joined on Metal2
box 3um 7um 6um 134um
paint metal2
box 3.2um 7.3um 5.8um 32.2um
paint via2
box 3.2um 34.8um 5.8um 59.7um
paint via2
box 3.2um 126.3um 5.8um 133.7um
paint via2

# iovdd rails joined on Metal2
box 74um 66um 77um 119um
paint metal2
box 74.2um 66.3um 76.8um 91.2um
paint via2
box 74.2um 93.8um 76.8um 118.7um
paint via2

# joins of the split core supplies
box 3um 155.3um 6um 161.6um
paint metal4
box 3.2um 160.2um 5.8um 161.4um
paint via3
box 74um 156.4um 77um 162.7um
paint metal4
box 74.2um 156.6um 76.8um 157.8um
paint via3

# bond pad plates
box 5um -70um 75um 0um
paint metal1
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal1
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal2
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal2
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal3
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal3
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal4
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal4
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal5
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal5
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal6
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal6
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal7
box 15um -60um 65um -17um
label pad FreeSans 1um 0 0 0 c metal7
port make 5
port class input
port use signal

# vias in the exit strip
box 6.5um -5.5um 73.5um -1.5um
paint via1
box 6.5um -5.5um 73.5um -1.5um
paint via2
box 6.5um -5.5um 73.5um -1.5um
paint via3
box 6.5um -5.5um 73.5um -1.5um
paint via4
box 6.5um -5.5um 73.5um -1.5um
paint via5
box 6.5um -5.5um 73.5um -1.5um
paint via6

# passivation opening
box 7.8um -67.2um 72.2um -9.8um
paint glass

# Write the layout
select top cell
save ucp_in_gg
gds write ucp_in_gg.gds
quit -noprompt
