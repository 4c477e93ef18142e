# ucp_fill10: written by ucp/draw/fillers.py; do not edit

load ucp_fill10 -silent
snap internal
drc off
box values 0 0 0 0

# rails
box 0um 66um 10um 91.5um
paint metal3
box 0um 66um 2um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 8um 66um 10um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 93.5um 10um 119um
paint metal3
box 0um 93.5um 2um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 8um 93.5um 10um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 66um 10um 91.5um
paint metal4
box 0um 66.005um 2um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 8um 66.005um 10um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 93.5um 10um 119um
paint metal4
box 0um 93.505um 2um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 8um 93.505um 10um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 66um 10um 91.5um
paint metal5
box 0um 66.01um 2um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 8um 66.01um 10um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 93.5um 10um 119um
paint metal5
box 0um 93.51um 2um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 8um 93.51um 10um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 66um 10um 91.5um
paint metal6
box 0um 66.015um 2um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 8um 66.015um 10um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 93.5um 10um 119um
paint metal6
box 0um 93.515um 2um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 8um 93.515um 10um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 67.5um 10um 90um
paint metal7
box 0um 67.5um 2um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 8um 67.5um 10um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 95um 10um 117.5um
paint metal7
box 0um 95um 2um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 8um 95um 10um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 7um 10um 32.5um
paint metal3
box 0um 7um 2um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 8um 7um 10um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 34.5um 10um 60um
paint metal3
box 0um 34.5um 2um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 8um 34.5um 10um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 126um 10um 134um
paint metal3
box 0um 126um 2um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 8um 126um 10um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 7um 10um 32.5um
paint metal4
box 0um 7.005um 2um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 8um 7.005um 10um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 34.5um 10um 60um
paint metal4
box 0um 34.505um 2um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 8um 34.505um 10um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 126um 10um 134um
paint metal4
box 0um 126.005um 2um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 8um 126.005um 10um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 7um 10um 32.5um
paint metal5
box 0um 7.01um 2um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 8um 7.01um 10um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 34.5um 10um 60um
paint metal5
box 0um 34.51um 2um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 8um 34.51um 10um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 126um 10um 134um
paint metal5
box 0um 126.01um 2um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 8um 126.01um 10um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 7um 10um 32.5um
paint metal6
box 0um 7.015um 2um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 8um 7.015um 10um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 34.5um 10um 60um
paint metal6
box 0um 34.515um 2um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 8um 34.515um 10um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 126um 10um 134um
paint metal6
box 0um 126.015um 2um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 8um 126.015um 10um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 8.5um 10um 31um
paint metal7
box 0um 8.5um 2um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 8um 8.5um 10um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 36um 10um 58.5um
paint metal7
box 0um 36um 2um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 8um 36um 10um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 127.5um 10um 132.5um
paint metal7
box 0um 127.5um 2um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 8um 127.5um 10um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 160um 10um 178um
paint metal3
box 0um 160um 2um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 8um 160um 10um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 0um 140um 10um 155.8um
paint metal4
box 0um 140um 2um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 8um 140um 10um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 0um 140um 10um 158um
paint metal5
box 0um 140um 2um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 8um 140um 10um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 0um 140um 10um 158um
paint metal6
box 0um 140.005um 2um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 8um 140.005um 10um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 0um 140um 10um 158um
paint metal3
box 0um 140um 2um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 8um 140um 10um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 0um 162.2um 10um 178um
paint metal4
box 0um 162.2um 2um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 8um 162.2um 10um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 0um 160um 10um 178um
paint metal5
box 0um 160um 2um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 8um 160um 10um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 0um 160um 10um 178um
paint metal6
box 0um 160.005um 2um 177.995um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground
box 8um 160.005um 10um 177.995um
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

# NWell bands
box 8um 5.38um 10um 61.62um
paint nwell
box 8um 147.73um 10um 149.27um
paint nwell
box 8um 166.23um 10um 167.77um
paint nwell

# rail vias
foreach {x0 y0 x1 y1} {2.5 66.5 2.79 91 4.5 66.5 4.79 91 6.5 66.5 6.79 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 94 2.79 118.5 4.5 94 4.79 118.5 6.5 94 6.79 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 66.5 2.79 91 4.5 66.5 4.79 91 6.5 66.5 6.79 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 94 2.79 118.5 4.5 94 4.79 118.5 6.5 94 6.79 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 66.5 3.12 91 4.5 66.5 5.12 91 6.5 66.5 7.12 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 94 3.12 118.5 4.5 94 5.12 118.5 6.5 94 7.12 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
box 2.5um 68um 7.5um 89.5um
paint via6
box 2.5um 95.5um 7.5um 117um
paint via6
foreach {x0 y0 x1 y1} {2.5 7.5 2.79 32 4.5 7.5 4.79 32 6.5 7.5 6.79 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 35 2.79 59.5 4.5 35 4.79 59.5 6.5 35 6.79 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 126.5 2.79 133.5 4.5 126.5 4.79 133.5 6.5 126.5 6.79 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 7.5 2.79 32 4.5 7.5 4.79 32 6.5 7.5 6.79 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 35 2.79 59.5 4.5 35 4.79 59.5 6.5 35 6.79 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 126.5 2.79 133.5 4.5 126.5 4.79 133.5 6.5 126.5 6.79 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 7.5 3.12 32 4.5 7.5 5.12 32 6.5 7.5 7.12 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 35 3.12 59.5 4.5 35 5.12 59.5 6.5 35 7.12 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 126.5 3.12 133.5 4.5 126.5 5.12 133.5 6.5 126.5 7.12 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
box 2.5um 9um 7.5um 30.5um
paint via6
box 2.5um 36.5um 7.5um 58um
paint via6
box 2.5um 128um 7.5um 132um
paint via6
foreach {x0 y0 x1 y1} {2.5 140.5 2.79 155.3 4.5 140.5 4.79 155.3 6.5 140.5 6.79 155.3} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 140.5 3.12 157.5 4.5 140.5 5.12 157.5 6.5 140.5 7.12 157.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 162.7 2.79 177.5 4.5 162.7 4.79 177.5 6.5 162.7 6.79 177.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 160.5 3.12 177.5 4.5 160.5 5.12 177.5 6.5 160.5 7.12 177.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}

# NWell bands
box 0um 5.38um 10um 61.62um
paint nwell
box 0um 147.73um 10um 149.27um
paint nwell
box 0um 166.23um 10um 167.77um
paint nwell

# iovss rails joined on Metal2
box 2.5um 7um 4.5um 134um
paint metal2
box 2.7um 7.3um 4.3um 32.2um
paint via2
box 2.7um 34.8um 4.3um 59.7um
paint via2
box 2.7um 126.3um 4.3um 133.7um
paint via2

# iovdd rails joined on Metal2
box 5.5um 66um 7.5um 119um
paint metal2
box 5.7um 66.3um 7.3um 91.2um
paint via2
box 5.7um 93.8um 7.3um 118.7um
paint via2

# joins of the split core supplies
box 2.5um 155.3um 4.5um 161.6um
paint metal4
box 2.7um 160.2um 4.3um 161.4um
paint via3
box 5.5um 156.4um 7.5um 162.7um
paint metal4
box 5.7um 156.6um 7.3um 157.8um
paint via3

# Write the layout
select top cell
save ucp_fill10
gds write ucp_fill10.gds
quit -noprompt
