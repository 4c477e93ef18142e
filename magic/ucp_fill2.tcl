# ucp_fill2: written by ucp/draw/fillers.py; do not edit

load ucp_fill2 -silent
snap internal
drc off
box values 0 0 0 0

# rails
box 0um 66um 2um 91.5um
paint metal3
box 0um 66um 1um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 1um 66um 2um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 93.5um 2um 119um
paint metal3
box 0um 93.5um 1um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 1um 93.5um 2um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 66um 2um 91.5um
paint metal4
box 0um 66.005um 1um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 1um 66.005um 2um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 93.5um 2um 119um
paint metal4
box 0um 93.505um 1um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 1um 93.505um 2um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 66um 2um 91.5um
paint metal5
box 0um 66.01um 1um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 1um 66.01um 2um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 93.5um 2um 119um
paint metal5
box 0um 93.51um 1um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 1um 93.51um 2um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 66um 2um 91.5um
paint metal6
box 0um 66.015um 1um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 1um 66.015um 2um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 93.5um 2um 119um
paint metal6
box 0um 93.515um 1um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 1um 93.515um 2um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 67.5um 2um 90um
paint metal7
box 0um 67.5um 1um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 1um 67.5um 2um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 95um 2um 117.5um
paint metal7
box 0um 95um 1um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 1um 95um 2um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 7um 2um 32.5um
paint metal3
box 0um 7um 1um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 1um 7um 2um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 34.5um 2um 60um
paint metal3
box 0um 34.5um 1um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 1um 34.5um 2um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 126um 2um 134um
paint metal3
box 0um 126um 1um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 1um 126um 2um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 7um 2um 32.5um
paint metal4
box 0um 7.005um 1um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 1um 7.005um 2um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 34.5um 2um 60um
paint metal4
box 0um 34.505um 1um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 1um 34.505um 2um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 126um 2um 134um
paint metal4
box 0um 126.005um 1um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 1um 126.005um 2um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 7um 2um 32.5um
paint metal5
box 0um 7.01um 1um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 1um 7.01um 2um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 34.5um 2um 60um
paint metal5
box 0um 34.51um 1um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 1um 34.51um 2um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 126um 2um 134um
paint metal5
box 0um 126.01um 1um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 1um 126.01um 2um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 7um 2um 32.5um
paint metal6
box 0um 7.015um 1um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 1um 7.015um 2um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 34.5um 2um 60um
paint metal6
box 0um 34.515um 1um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 1um 34.515um 2um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 126um 2um 134um
paint metal6
box 0um 126.015um 1um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 1um 126.015um 2um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 8.5um 2um 31um
paint metal7
box 0um 8.5um 1um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 1um 8.5um 2um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 36um 2um 58.5um
paint metal7
box 0um 36um 1um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 1um 36um 2um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 127.5um 2um 132.5um
paint metal7
box 0um 127.5um 1um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 1um 127.5um 2um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 160um 2um 178um
paint metal3
box 0um 160um 1um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 1um 160um 2um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 0um 140um 2um 155.8um
paint metal4
box 0um 140um 1um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 1um 140um 2um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 0um 140um 2um 158um
paint metal5
box 0um 140um 1um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 1um 140um 2um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 0um 140um 2um 158um
paint metal6
box 0um 140.005um 1um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 1um 140.005um 2um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 0um 140um 2um 158um
paint metal3
box 0um 140um 1um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 1um 140um 2um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 0um 162.2um 2um 178um
paint metal4
box 0um 162.2um 1um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 1um 162.2um 2um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 0um 160um 2um 178um
paint metal5
box 0um 160um 1um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 1um 160um 2um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 0um 160um 2um 178um
paint metal6
box 0um 160.005um 1um 177.995um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground
box 1um 160.005um 2um 177.995um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground

# NWell bands
box 0um 5.38um 2um 61.62um
paint nwell
box 0um 147.73um 2um 149.27um
paint nwell
box 0um 166.23um 2um 167.77um
paint nwell

# Write the layout
select top cell
save ucp_fill2
gds write ucp_fill2.gds
quit -noprompt
