# ucp_corner: written by ucp/draw/fillers.py; do not edit

load ucp_corner -silent
snap internal
drc off
box values 0 0 0 0

# rails
box 66um 66um 180um 91.5um
paint metal3
box 66um 66um 91.5um 180um
paint metal3
box 178um 66um 180um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 66um 178um 91.5um 180um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 93.5um 93.5um 180um 119um
paint metal3
box 93.5um 93.5um 119um 180um
paint metal3
box 178um 93.5um 180um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 93.5um 178um 119um 180um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 66um 66um 180um 91.5um
paint metal4
box 66um 66um 91.5um 180um
paint metal4
box 178um 66.005um 180um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 66.005um 178um 91.495um 180um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 93.5um 93.5um 180um 119um
paint metal4
box 93.5um 93.5um 119um 180um
paint metal4
box 178um 93.505um 180um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 93.505um 178um 118.995um 180um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 66um 66um 180um 91.5um
paint metal5
box 66um 66um 91.5um 180um
paint metal5
box 178um 66.01um 180um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 66.01um 178um 91.49um 180um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 93.5um 93.5um 180um 119um
paint metal5
box 93.5um 93.5um 119um 180um
paint metal5
box 178um 93.51um 180um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 93.51um 178um 118.99um 180um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 66um 66um 180um 91.5um
paint metal6
box 66um 66um 91.5um 180um
paint metal6
box 178um 66.015um 180um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 66.015um 178um 91.485um 180um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 93.5um 93.5um 180um 119um
paint metal6
box 93.5um 93.5um 119um 180um
paint metal6
box 178um 93.515um 180um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 93.515um 178um 118.985um 180um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 67.5um 67.5um 180um 90um
paint metal7
box 67.5um 67.5um 90um 180um
paint metal7
box 178um 67.5um 180um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 67.5um 178um 90um 180um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 95um 95um 180um 117.5um
paint metal7
box 95um 95um 117.5um 180um
paint metal7
box 178um 95um 180um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 95um 178um 117.5um 180um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 7um 7um 180um 32.5um
paint metal3
box 7um 7um 32.5um 180um
paint metal3
box 178um 7um 180um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 7um 178um 32.5um 180um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 34.5um 34.5um 180um 60um
paint metal3
box 34.5um 34.5um 60um 180um
paint metal3
box 178um 34.5um 180um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 34.5um 178um 60um 180um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 126um 126um 180um 134um
paint metal3
box 126um 126um 134um 180um
paint metal3
box 178um 126um 180um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 126um 178um 134um 180um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 7um 7um 180um 32.5um
paint metal4
box 7um 7um 32.5um 180um
paint metal4
box 178um 7.005um 180um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 7.005um 178um 32.495um 180um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 34.5um 34.5um 180um 60um
paint metal4
box 34.5um 34.5um 60um 180um
paint metal4
box 178um 34.505um 180um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 34.505um 178um 59.995um 180um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 126um 126um 180um 134um
paint metal4
box 126um 126um 134um 180um
paint metal4
box 178um 126.005um 180um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 126.005um 178um 133.995um 180um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 7um 7um 180um 32.5um
paint metal5
box 7um 7um 32.5um 180um
paint metal5
box 178um 7.01um 180um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 7.01um 178um 32.49um 180um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 34.5um 34.5um 180um 60um
paint metal5
box 34.5um 34.5um 60um 180um
paint metal5
box 178um 34.51um 180um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 34.51um 178um 59.99um 180um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 126um 126um 180um 134um
paint metal5
box 126um 126um 134um 180um
paint metal5
box 178um 126.01um 180um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 126.01um 178um 133.99um 180um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 7um 7um 180um 32.5um
paint metal6
box 7um 7um 32.5um 180um
paint metal6
box 178um 7.015um 180um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 7.015um 178um 32.485um 180um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 34.5um 34.5um 180um 60um
paint metal6
box 34.5um 34.5um 60um 180um
paint metal6
box 178um 34.515um 180um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 34.515um 178um 59.985um 180um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 126um 126um 180um 134um
paint metal6
box 126um 126um 134um 180um
paint metal6
box 178um 126.015um 180um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 126.015um 178um 133.985um 180um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 8.5um 8.5um 180um 31um
paint metal7
box 8.5um 8.5um 31um 180um
paint metal7
box 178um 8.5um 180um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 8.5um 178um 31um 180um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 36um 36um 180um 58.5um
paint metal7
box 36um 36um 58.5um 180um
paint metal7
box 178um 36um 180um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 36um 178um 58.5um 180um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 127.5um 127.5um 180um 132.5um
paint metal7
box 127.5um 127.5um 132.5um 180um
paint metal7
box 178um 127.5um 180um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 127.5um 178um 132.5um 180um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 160um 160um 180um 178um
paint metal3
box 160um 160um 178um 180um
paint metal3
box 178um 160um 180um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 160um 178um 178um 180um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 140um 140um 180um 155.8um
paint metal4
box 140um 140um 155.8um 180um
paint metal4
box 178um 140um 180um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 140um 178um 155.8um 180um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 140um 140um 180um 158um
paint metal5
box 140um 140um 158um 180um
paint metal5
box 178um 140um 180um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 140um 178um 158um 180um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 140um 140um 180um 158um
paint metal6
box 140um 140um 158um 180um
paint metal6
box 178um 140.005um 180um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 140.005um 178um 157.995um 180um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 140um 140um 180um 158um
paint metal3
box 140um 140um 158um 180um
paint metal3
box 178um 140um 180um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 140um 178um 158um 180um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 162.2um 162.2um 180um 178um
paint metal4
box 162.2um 162.2um 178um 180um
paint metal4
box 178um 162.2um 180um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 162.2um 178um 178um 180um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 160um 160um 180um 178um
paint metal5
box 160um 160um 178um 180um
paint metal5
box 178um 160um 180um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 160um 178um 178um 180um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 160um 160um 180um 178um
paint metal6
box 160um 160um 178um 180um
paint metal6
box 178um 160.005um 180um 177.995um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground
box 160.005um 178um 177.995um 180um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground

# rail vias
box 66.5um 66.5um 177.5um 91um
paint via3
box 66.5um 91um 91um 177.5um
paint via3
box 94um 94um 177.5um 118.5um
paint via3
box 94um 118.5um 118.5um 177.5um
paint via3
box 66.5um 66.5um 177.5um 91um
paint via4
box 66.5um 91um 91um 177.5um
paint via4
box 94um 94um 177.5um 118.5um
paint via4
box 94um 118.5um 118.5um 177.5um
paint via4
box 66.5um 66.5um 177.5um 91um
paint via5
box 66.5um 91um 91um 177.5um
paint via5
box 94um 94um 177.5um 118.5um
paint via5
box 94um 118.5um 118.5um 177.5um
paint via5
box 68um 68um 177.5um 89.5um
paint via6
box 68um 89.5um 89.5um 177.5um
paint via6
box 95.5um 95.5um 177.5um 117um
paint via6
box 95.5um 117um 117um 177.5um
paint via6
box 7.5um 7.5um 177.5um 32um
paint via3
box 7.5um 32um 32um 177.5um
paint via3
box 35um 35um 177.5um 59.5um
paint via3
box 35um 59.5um 59.5um 177.5um
paint via3
box 126.5um 126.5um 177.5um 133.5um
paint via3
box 126.5um 133.5um 133.5um 177.5um
paint via3
box 7.5um 7.5um 177.5um 32um
paint via4
box 7.5um 32um 32um 177.5um
paint via4
box 35um 35um 177.5um 59.5um
paint via4
box 35um 59.5um 59.5um 177.5um
paint via4
box 126.5um 126.5um 177.5um 133.5um
paint via4
box 126.5um 133.5um 133.5um 177.5um
paint via4
box 7.5um 7.5um 177.5um 32um
paint via5
box 7.5um 32um 32um 177.5um
paint via5
box 35um 35um 177.5um 59.5um
paint via5
box 35um 59.5um 59.5um 177.5um
paint via5
box 126.5um 126.5um 177.5um 133.5um
paint via5
box 126.5um 133.5um 133.5um 177.5um
paint via5
box 9um 9um 177.5um 30.5um
paint via6
box 9um 30.5um 30.5um 177.5um
paint via6
box 36.5um 36.5um 177.5um 58um
paint via6
box 36.5um 58um 58um 177.5um
paint via6
box 128um 128um 177.5um 132um
paint via6
box 128um 132um 132um 177.5um
paint via6
box 140.5um 140.5um 177.5um 155.3um
paint via4
box 140.5um 155.3um 155.3um 177.5um
paint via4
box 140.5um 140.5um 177.5um 157.5um
paint via5
box 140.5um 157.5um 157.5um 177.5um
paint via5
box 162.7um 162.7um 177.5um 177.5um
paint via4
box 160.5um 160.5um 177.5um 177.5um
paint via5

# NWell bands
box 178um 5.38um 180um 61.62um
paint nwell
box 178um 147.73um 180um 149.27um
paint nwell
box 178um 166.23um 180um 167.77um
paint nwell

# NWell bands of the top arm
box 5.38um 178um 61.62um 180um
paint nwell
box 147.73um 178um 149.27um 180um
paint nwell
box 166.23um 178um 167.77um 180um
paint nwell

# iovss rails joined on Metal2
box 150um 7um 153um 134um
paint metal2
box 150.2um 7.3um 152.8um 32.2um
paint via2
box 150.2um 34.8um 152.8um 59.7um
paint via2
box 150.2um 126.3um 152.8um 133.7um
paint via2

# iovdd rails joined on Metal2
box 160um 66um 163um 119um
paint metal2
box 160.2um 66.3um 162.8um 91.2um
paint via2
box 160.2um 93.8um 162.8um 118.7um
paint via2

# joins of the split core supplies
box 165um 155.3um 168um 161.6um
paint metal4
box 165.2um 160.2um 167.8um 161.4um
paint via3
box 170um 156.4um 173um 162.7um
paint metal4
box 170.2um 156.6um 172.8um 157.8um
paint via3

# Write the layout
select top cell
save ucp_corner
gds write ucp_corner.gds
quit -noprompt
