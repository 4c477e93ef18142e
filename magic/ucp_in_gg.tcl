# ucp_in_gg: written by ucp/draw/inputs.py; do not edit

load ucp_in_gg -silent
snap internal
drc off
box values 0 0 0 0

# rails
box 0um 66um 80um 91.5um
paint metal3
box 0um 66um 2um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 78um 66um 80um 91.5um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal3
box 0um 93.5um 2um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 78um 93.5um 80um 119um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal4
box 0um 66.005um 2um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 78um 66.005um 80um 91.495um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal4
box 0um 93.505um 2um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 78um 93.505um 80um 118.995um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal5
box 0um 66.01um 2um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 78um 66.01um 80um 91.49um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal5
box 0um 93.51um 2um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 78um 93.51um 80um 118.99um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 0um 66um 80um 91.5um
paint metal6
box 0um 66.015um 2um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 78um 66.015um 80um 91.485um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 93.5um 80um 119um
paint metal6
box 0um 93.515um 2um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 78um 93.515um 80um 118.985um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 0um 67.5um 80um 90um
paint metal7
box 0um 67.5um 2um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 78um 67.5um 80um 90um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 95um 80um 117.5um
paint metal7
box 0um 95um 2um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 78um 95um 80um 117.5um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power
box 0um 7um 80um 32.5um
paint metal3
box 0um 7um 2um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 78um 7um 80um 32.5um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal3
box 0um 34.5um 2um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 78um 34.5um 80um 60um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal3
box 0um 126um 2um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 78um 126um 80um 134um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal4
box 0um 7.005um 2um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 78um 7.005um 80um 32.495um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal4
box 0um 34.505um 2um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 78um 34.505um 80um 59.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal4
box 0um 126.005um 2um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 78um 126.005um 80um 133.995um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal5
box 0um 7.01um 2um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 78um 7.01um 80um 32.49um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal5
box 0um 34.51um 2um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 78um 34.51um 80um 59.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal5
box 0um 126.01um 2um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 78um 126.01um 80um 133.99um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 0um 7um 80um 32.5um
paint metal6
box 0um 7.015um 2um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 78um 7.015um 80um 32.485um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 34.5um 80um 60um
paint metal6
box 0um 34.515um 2um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 78um 34.515um 80um 59.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 126um 80um 134um
paint metal6
box 0um 126.015um 2um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 78um 126.015um 80um 133.985um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 0um 8.5um 80um 31um
paint metal7
box 0um 8.5um 2um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 78um 8.5um 80um 31um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 36um 80um 58.5um
paint metal7
box 0um 36um 2um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 78um 36um 80um 58.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 127.5um 80um 132.5um
paint metal7
box 0um 127.5um 2um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 78um 127.5um 80um 132.5um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
port class inout
port use ground
box 0um 160um 80um 178um
paint metal3
box 0um 160um 2um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 78um 160um 80um 178um
label vdd FreeSans 1um 0 0 0 c metal3
port make 3
port class inout
port use power
box 0um 140um 80um 155.8um
paint metal4
box 0um 140um 2um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 78um 140um 80um 155.8um
label vdd FreeSans 1um 0 0 0 c metal4
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal5
box 0um 140um 2um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 78um 140um 80um 158um
label vdd FreeSans 1um 0 0 0 c metal5
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal6
box 0um 140.005um 2um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 78um 140.005um 80um 157.995um
label vdd FreeSans 1um 0 0 0 c metal6
port make 3
port class inout
port use power
box 0um 140um 80um 158um
paint metal3
box 0um 140um 2um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 78um 140um 80um 158um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 0um 162.2um 80um 178um
paint metal4
box 0um 162.2um 2um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 78um 162.2um 80um 178um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 0um 160um 80um 178um
paint metal5
box 0um 160um 2um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 78um 160um 80um 178um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 0um 160um 80um 178um
paint metal6
box 0um 160.005um 2um 177.995um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground
box 78um 160.005um 80um 177.995um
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
box 78um 5.38um 80um 61.62um
paint nwell
box 78um 147.73um 80um 149.27um
paint nwell
box 78um 166.23um 80um 167.77um
paint nwell

# rail vias
foreach {x0 y0 x1 y1} {2.5 66.5 2.79 91 4.5 66.5 4.79 91 6.5 66.5 6.79 91 8.5 66.5 8.79 91 10.5 66.5 10.79 91 12.5 66.5 12.79 91 14.5 66.5 14.79 91 16.5 66.5 16.79 91 18.5 66.5 18.79 91 20.5 66.5 20.79 91 22.5 66.5 22.79 91 24.5 66.5 24.79 91 26.5 66.5 26.79 91 28.5 66.5 28.79 91 30.5 66.5 30.79 91 32.5 66.5 32.79 91 34.5 66.5 34.79 91 36.5 66.5 36.79 91 38.5 66.5 38.79 91 40.5 66.5 40.79 91 42.5 66.5 42.79 91 44.5 66.5 44.79 91 46.5 66.5 46.79 91 48.5 66.5 48.79 91 50.5 66.5 50.79 91 52.5 66.5 52.79 91 54.5 66.5 54.79 91 56.5 66.5 56.79 91 58.5 66.5 58.79 91 60.5 66.5 60.79 91 62.5 66.5 62.79 91 64.5 66.5 64.79 91 66.5 66.5 66.79 91 68.5 66.5 68.79 91 70.5 66.5 70.79 91 72.5 66.5 72.79 91 74.5 66.5 74.79 91 76.5 66.5 76.79 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 94 2.79 118.5 4.5 94 4.79 118.5 6.5 94 6.79 118.5 8.5 94 8.79 118.5 10.5 94 10.79 118.5 12.5 94 12.79 118.5 14.5 94 14.79 118.5 16.5 94 16.79 118.5 18.5 94 18.79 118.5 20.5 94 20.79 118.5 22.5 94 22.79 118.5 24.5 94 24.79 118.5 26.5 94 26.79 118.5 28.5 94 28.79 118.5 30.5 94 30.79 118.5 32.5 94 32.79 118.5 34.5 94 34.79 118.5 36.5 94 36.79 118.5 38.5 94 38.79 118.5 40.5 94 40.79 118.5 42.5 94 42.79 118.5 44.5 94 44.79 118.5 46.5 94 46.79 118.5 48.5 94 48.79 118.5 50.5 94 50.79 118.5 52.5 94 52.79 118.5 54.5 94 54.79 118.5 56.5 94 56.79 118.5 58.5 94 58.79 118.5 60.5 94 60.79 118.5 62.5 94 62.79 118.5 64.5 94 64.79 118.5 66.5 94 66.79 118.5 68.5 94 68.79 118.5 70.5 94 70.79 118.5 72.5 94 72.79 118.5 74.5 94 74.79 118.5 76.5 94 76.79 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 66.5 2.79 91 4.5 66.5 4.79 91 6.5 66.5 6.79 91 8.5 66.5 8.79 91 10.5 66.5 10.79 91 12.5 66.5 12.79 91 14.5 66.5 14.79 91 16.5 66.5 16.79 91 18.5 66.5 18.79 91 20.5 66.5 20.79 91 22.5 66.5 22.79 91 24.5 66.5 24.79 91 26.5 66.5 26.79 91 28.5 66.5 28.79 91 30.5 66.5 30.79 91 32.5 66.5 32.79 91 34.5 66.5 34.79 91 36.5 66.5 36.79 91 38.5 66.5 38.79 91 40.5 66.5 40.79 91 42.5 66.5 42.79 91 44.5 66.5 44.79 91 46.5 66.5 46.79 91 48.5 66.5 48.79 91 50.5 66.5 50.79 91 52.5 66.5 52.79 91 54.5 66.5 54.79 91 56.5 66.5 56.79 91 58.5 66.5 58.79 91 60.5 66.5 60.79 91 62.5 66.5 62.79 91 64.5 66.5 64.79 91 66.5 66.5 66.79 91 68.5 66.5 68.79 91 70.5 66.5 70.79 91 72.5 66.5 72.79 91 74.5 66.5 74.79 91 76.5 66.5 76.79 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 94 2.79 118.5 4.5 94 4.79 118.5 6.5 94 6.79 118.5 8.5 94 8.79 118.5 10.5 94 10.79 118.5 12.5 94 12.79 118.5 14.5 94 14.79 118.5 16.5 94 16.79 118.5 18.5 94 18.79 118.5 20.5 94 20.79 118.5 22.5 94 22.79 118.5 24.5 94 24.79 118.5 26.5 94 26.79 118.5 28.5 94 28.79 118.5 30.5 94 30.79 118.5 32.5 94 32.79 118.5 34.5 94 34.79 118.5 36.5 94 36.79 118.5 38.5 94 38.79 118.5 40.5 94 40.79 118.5 42.5 94 42.79 118.5 44.5 94 44.79 118.5 46.5 94 46.79 118.5 48.5 94 48.79 118.5 50.5 94 50.79 118.5 52.5 94 52.79 118.5 54.5 94 54.79 118.5 56.5 94 56.79 118.5 58.5 94 58.79 118.5 60.5 94 60.79 118.5 62.5 94 62.79 118.5 64.5 94 64.79 118.5 66.5 94 66.79 118.5 68.5 94 68.79 118.5 70.5 94 70.79 118.5 72.5 94 72.79 118.5 74.5 94 74.79 118.5 76.5 94 76.79 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 66.5 3.12 91 4.5 66.5 5.12 91 6.5 66.5 7.12 91 8.5 66.5 9.12 91 10.5 66.5 11.12 91 12.5 66.5 13.12 91 14.5 66.5 15.12 91 16.5 66.5 17.12 91 18.5 66.5 19.12 91 20.5 66.5 21.12 91 22.5 66.5 23.12 91 24.5 66.5 25.12 91 26.5 66.5 27.12 91 28.5 66.5 29.12 91 30.5 66.5 31.12 91 32.5 66.5 33.12 91 34.5 66.5 35.12 91 36.5 66.5 37.12 91 38.5 66.5 39.12 91 40.5 66.5 41.12 91 42.5 66.5 43.12 91 44.5 66.5 45.12 91 46.5 66.5 47.12 91 48.5 66.5 49.12 91 50.5 66.5 51.12 91 52.5 66.5 53.12 91 54.5 66.5 55.12 91 56.5 66.5 57.12 91 58.5 66.5 59.12 91 60.5 66.5 61.12 91 62.5 66.5 63.12 91 64.5 66.5 65.12 91 66.5 66.5 67.12 91 68.5 66.5 69.12 91 70.5 66.5 71.12 91 72.5 66.5 73.12 91 74.5 66.5 75.12 91 76.5 66.5 77.12 91} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 94 3.12 118.5 4.5 94 5.12 118.5 6.5 94 7.12 118.5 8.5 94 9.12 118.5 10.5 94 11.12 118.5 12.5 94 13.12 118.5 14.5 94 15.12 118.5 16.5 94 17.12 118.5 18.5 94 19.12 118.5 20.5 94 21.12 118.5 22.5 94 23.12 118.5 24.5 94 25.12 118.5 26.5 94 27.12 118.5 28.5 94 29.12 118.5 30.5 94 31.12 118.5 32.5 94 33.12 118.5 34.5 94 35.12 118.5 36.5 94 37.12 118.5 38.5 94 39.12 118.5 40.5 94 41.12 118.5 42.5 94 43.12 118.5 44.5 94 45.12 118.5 46.5 94 47.12 118.5 48.5 94 49.12 118.5 50.5 94 51.12 118.5 52.5 94 53.12 118.5 54.5 94 55.12 118.5 56.5 94 57.12 118.5 58.5 94 59.12 118.5 60.5 94 61.12 118.5 62.5 94 63.12 118.5 64.5 94 65.12 118.5 66.5 94 67.12 118.5 68.5 94 69.12 118.5 70.5 94 71.12 118.5 72.5 94 73.12 118.5 74.5 94 75.12 118.5 76.5 94 77.12 118.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
box 2.5um 68um 77.5um 89.5um
paint via6
box 2.5um 95.5um 77.5um 117um
paint via6
foreach {x0 y0 x1 y1} {2.5 7.5 2.79 32 4.5 7.5 4.79 32 6.5 7.5 6.79 32 8.5 7.5 8.79 32 10.5 7.5 10.79 32 12.5 7.5 12.79 32 14.5 7.5 14.79 32 16.5 7.5 16.79 32 18.5 7.5 18.79 32 20.5 7.5 20.79 32 22.5 7.5 22.79 32 24.5 7.5 24.79 32 26.5 7.5 26.79 32 28.5 7.5 28.79 32 30.5 7.5 30.79 32 32.5 7.5 32.79 32 34.5 7.5 34.79 32 36.5 7.5 36.79 32 38.5 7.5 38.79 32 40.5 7.5 40.79 32 42.5 7.5 42.79 32 44.5 7.5 44.79 32 46.5 7.5 46.79 32 48.5 7.5 48.79 32 50.5 7.5 50.79 32 52.5 7.5 52.79 32 54.5 7.5 54.79 32 56.5 7.5 56.79 32 58.5 7.5 58.79 32 60.5 7.5 60.79 32 62.5 7.5 62.79 32 64.5 7.5 64.79 32 66.5 7.5 66.79 32 68.5 7.5 68.79 32 70.5 7.5 70.79 32 72.5 7.5 72.79 32 74.5 7.5 74.79 32 76.5 7.5 76.79 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 35 2.79 59.5 4.5 35 4.79 59.5 6.5 35 6.79 59.5 8.5 35 8.79 59.5 10.5 35 10.79 59.5 12.5 35 12.79 59.5 14.5 35 14.79 59.5 16.5 35 16.79 59.5 18.5 35 18.79 59.5 20.5 35 20.79 59.5 22.5 35 22.79 59.5 24.5 35 24.79 59.5 26.5 35 26.79 59.5 28.5 35 28.79 59.5 30.5 35 30.79 59.5 32.5 35 32.79 59.5 34.5 35 34.79 59.5 36.5 35 36.79 59.5 38.5 35 38.79 59.5 40.5 35 40.79 59.5 42.5 35 42.79 59.5 44.5 35 44.79 59.5 46.5 35 46.79 59.5 48.5 35 48.79 59.5 50.5 35 50.79 59.5 52.5 35 52.79 59.5 54.5 35 54.79 59.5 56.5 35 56.79 59.5 58.5 35 58.79 59.5 60.5 35 60.79 59.5 62.5 35 62.79 59.5 64.5 35 64.79 59.5 66.5 35 66.79 59.5 68.5 35 68.79 59.5 70.5 35 70.79 59.5 72.5 35 72.79 59.5 74.5 35 74.79 59.5 76.5 35 76.79 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 126.5 2.79 133.5 4.5 126.5 4.79 133.5 6.5 126.5 6.79 133.5 8.5 126.5 8.79 133.5 10.5 126.5 10.79 133.5 12.5 126.5 12.79 133.5 14.5 126.5 14.79 133.5 16.5 126.5 16.79 133.5 18.5 126.5 18.79 133.5 20.5 126.5 20.79 133.5 22.5 126.5 22.79 133.5 24.5 126.5 24.79 133.5 26.5 126.5 26.79 133.5 28.5 126.5 28.79 133.5 30.5 126.5 30.79 133.5 32.5 126.5 32.79 133.5 34.5 126.5 34.79 133.5 36.5 126.5 36.79 133.5 38.5 126.5 38.79 133.5 40.5 126.5 40.79 133.5 42.5 126.5 42.79 133.5 44.5 126.5 44.79 133.5 46.5 126.5 46.79 133.5 48.5 126.5 48.79 133.5 50.5 126.5 50.79 133.5 52.5 126.5 52.79 133.5 54.5 126.5 54.79 133.5 56.5 126.5 56.79 133.5 58.5 126.5 58.79 133.5 60.5 126.5 60.79 133.5 62.5 126.5 62.79 133.5 64.5 126.5 64.79 133.5 66.5 126.5 66.79 133.5 68.5 126.5 68.79 133.5 70.5 126.5 70.79 133.5 72.5 126.5 72.79 133.5 74.5 126.5 74.79 133.5 76.5 126.5 76.79 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}
foreach {x0 y0 x1 y1} {2.5 7.5 2.79 32 4.5 7.5 4.79 32 6.5 7.5 6.79 32 8.5 7.5 8.79 32 10.5 7.5 10.79 32 12.5 7.5 12.79 32 14.5 7.5 14.79 32 16.5 7.5 16.79 32 18.5 7.5 18.79 32 20.5 7.5 20.79 32 22.5 7.5 22.79 32 24.5 7.5 24.79 32 26.5 7.5 26.79 32 28.5 7.5 28.79 32 30.5 7.5 30.79 32 32.5 7.5 32.79 32 34.5 7.5 34.79 32 36.5 7.5 36.79 32 38.5 7.5 38.79 32 40.5 7.5 40.79 32 42.5 7.5 42.79 32 44.5 7.5 44.79 32 46.5 7.5 46.79 32 48.5 7.5 48.79 32 50.5 7.5 50.79 32 52.5 7.5 52.79 32 54.5 7.5 54.79 32 56.5 7.5 56.79 32 58.5 7.5 58.79 32 60.5 7.5 60.79 32 62.5 7.5 62.79 32 64.5 7.5 64.79 32 66.5 7.5 66.79 32 68.5 7.5 68.79 32 70.5 7.5 70.79 32 72.5 7.5 72.79 32 74.5 7.5 74.79 32 76.5 7.5 76.79 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 35 2.79 59.5 4.5 35 4.79 59.5 6.5 35 6.79 59.5 8.5 35 8.79 59.5 10.5 35 10.79 59.5 12.5 35 12.79 59.5 14.5 35 14.79 59.5 16.5 35 16.79 59.5 18.5 35 18.79 59.5 20.5 35 20.79 59.5 22.5 35 22.79 59.5 24.5 35 24.79 59.5 26.5 35 26.79 59.5 28.5 35 28.79 59.5 30.5 35 30.79 59.5 32.5 35 32.79 59.5 34.5 35 34.79 59.5 36.5 35 36.79 59.5 38.5 35 38.79 59.5 40.5 35 40.79 59.5 42.5 35 42.79 59.5 44.5 35 44.79 59.5 46.5 35 46.79 59.5 48.5 35 48.79 59.5 50.5 35 50.79 59.5 52.5 35 52.79 59.5 54.5 35 54.79 59.5 56.5 35 56.79 59.5 58.5 35 58.79 59.5 60.5 35 60.79 59.5 62.5 35 62.79 59.5 64.5 35 64.79 59.5 66.5 35 66.79 59.5 68.5 35 68.79 59.5 70.5 35 70.79 59.5 72.5 35 72.79 59.5 74.5 35 74.79 59.5 76.5 35 76.79 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 126.5 2.79 133.5 4.5 126.5 4.79 133.5 6.5 126.5 6.79 133.5 8.5 126.5 8.79 133.5 10.5 126.5 10.79 133.5 12.5 126.5 12.79 133.5 14.5 126.5 14.79 133.5 16.5 126.5 16.79 133.5 18.5 126.5 18.79 133.5 20.5 126.5 20.79 133.5 22.5 126.5 22.79 133.5 24.5 126.5 24.79 133.5 26.5 126.5 26.79 133.5 28.5 126.5 28.79 133.5 30.5 126.5 30.79 133.5 32.5 126.5 32.79 133.5 34.5 126.5 34.79 133.5 36.5 126.5 36.79 133.5 38.5 126.5 38.79 133.5 40.5 126.5 40.79 133.5 42.5 126.5 42.79 133.5 44.5 126.5 44.79 133.5 46.5 126.5 46.79 133.5 48.5 126.5 48.79 133.5 50.5 126.5 50.79 133.5 52.5 126.5 52.79 133.5 54.5 126.5 54.79 133.5 56.5 126.5 56.79 133.5 58.5 126.5 58.79 133.5 60.5 126.5 60.79 133.5 62.5 126.5 62.79 133.5 64.5 126.5 64.79 133.5 66.5 126.5 66.79 133.5 68.5 126.5 68.79 133.5 70.5 126.5 70.79 133.5 72.5 126.5 72.79 133.5 74.5 126.5 74.79 133.5 76.5 126.5 76.79 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 7.5 3.12 32 4.5 7.5 5.12 32 6.5 7.5 7.12 32 8.5 7.5 9.12 32 10.5 7.5 11.12 32 12.5 7.5 13.12 32 14.5 7.5 15.12 32 16.5 7.5 17.12 32 18.5 7.5 19.12 32 20.5 7.5 21.12 32 22.5 7.5 23.12 32 24.5 7.5 25.12 32 26.5 7.5 27.12 32 28.5 7.5 29.12 32 30.5 7.5 31.12 32 32.5 7.5 33.12 32 34.5 7.5 35.12 32 36.5 7.5 37.12 32 38.5 7.5 39.12 32 40.5 7.5 41.12 32 42.5 7.5 43.12 32 44.5 7.5 45.12 32 46.5 7.5 47.12 32 48.5 7.5 49.12 32 50.5 7.5 51.12 32 52.5 7.5 53.12 32 54.5 7.5 55.12 32 56.5 7.5 57.12 32 58.5 7.5 59.12 32 60.5 7.5 61.12 32 62.5 7.5 63.12 32 64.5 7.5 65.12 32 66.5 7.5 67.12 32 68.5 7.5 69.12 32 70.5 7.5 71.12 32 72.5 7.5 73.12 32 74.5 7.5 75.12 32 76.5 7.5 77.12 32} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 35 3.12 59.5 4.5 35 5.12 59.5 6.5 35 7.12 59.5 8.5 35 9.12 59.5 10.5 35 11.12 59.5 12.5 35 13.12 59.5 14.5 35 15.12 59.5 16.5 35 17.12 59.5 18.5 35 19.12 59.5 20.5 35 21.12 59.5 22.5 35 23.12 59.5 24.5 35 25.12 59.5 26.5 35 27.12 59.5 28.5 35 29.12 59.5 30.5 35 31.12 59.5 32.5 35 33.12 59.5 34.5 35 35.12 59.5 36.5 35 37.12 59.5 38.5 35 39.12 59.5 40.5 35 41.12 59.5 42.5 35 43.12 59.5 44.5 35 45.12 59.5 46.5 35 47.12 59.5 48.5 35 49.12 59.5 50.5 35 51.12 59.5 52.5 35 53.12 59.5 54.5 35 55.12 59.5 56.5 35 57.12 59.5 58.5 35 59.12 59.5 60.5 35 61.12 59.5 62.5 35 63.12 59.5 64.5 35 65.12 59.5 66.5 35 67.12 59.5 68.5 35 69.12 59.5 70.5 35 71.12 59.5 72.5 35 73.12 59.5 74.5 35 75.12 59.5 76.5 35 77.12 59.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 126.5 3.12 133.5 4.5 126.5 5.12 133.5 6.5 126.5 7.12 133.5 8.5 126.5 9.12 133.5 10.5 126.5 11.12 133.5 12.5 126.5 13.12 133.5 14.5 126.5 15.12 133.5 16.5 126.5 17.12 133.5 18.5 126.5 19.12 133.5 20.5 126.5 21.12 133.5 22.5 126.5 23.12 133.5 24.5 126.5 25.12 133.5 26.5 126.5 27.12 133.5 28.5 126.5 29.12 133.5 30.5 126.5 31.12 133.5 32.5 126.5 33.12 133.5 34.5 126.5 35.12 133.5 36.5 126.5 37.12 133.5 38.5 126.5 39.12 133.5 40.5 126.5 41.12 133.5 42.5 126.5 43.12 133.5 44.5 126.5 45.12 133.5 46.5 126.5 47.12 133.5 48.5 126.5 49.12 133.5 50.5 126.5 51.12 133.5 52.5 126.5 53.12 133.5 54.5 126.5 55.12 133.5 56.5 126.5 57.12 133.5 58.5 126.5 59.12 133.5 60.5 126.5 61.12 133.5 62.5 126.5 63.12 133.5 64.5 126.5 65.12 133.5 66.5 126.5 67.12 133.5 68.5 126.5 69.12 133.5 70.5 126.5 71.12 133.5 72.5 126.5 73.12 133.5 74.5 126.5 75.12 133.5 76.5 126.5 77.12 133.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
box 2.5um 9um 77.5um 30.5um
paint via6
box 2.5um 36.5um 77.5um 58um
paint via6
box 2.5um 128um 77.5um 132um
paint via6
foreach {x0 y0 x1 y1} {2.5 140.5 2.79 155.3 4.5 140.5 4.79 155.3 6.5 140.5 6.79 155.3 8.5 140.5 8.79 155.3 10.5 140.5 10.79 155.3 12.5 140.5 12.79 155.3 14.5 140.5 14.79 155.3 16.5 140.5 16.79 155.3 18.5 140.5 18.79 155.3 20.5 140.5 20.79 155.3 22.5 140.5 22.79 155.3 24.5 140.5 24.79 155.3 26.5 140.5 26.79 155.3 28.5 140.5 28.79 155.3 30.5 140.5 30.79 155.3 32.5 140.5 32.79 155.3 34.5 140.5 34.79 155.3 36.5 140.5 36.79 155.3 38.5 140.5 38.79 155.3 40.5 140.5 40.79 155.3 42.5 140.5 42.79 155.3 44.5 140.5 44.79 155.3 46.5 140.5 46.79 155.3 48.5 140.5 48.79 155.3 50.5 140.5 50.79 155.3 52.5 140.5 52.79 155.3 54.5 140.5 54.79 155.3 56.5 140.5 56.79 155.3 58.5 140.5 58.79 155.3 60.5 140.5 60.79 155.3 62.5 140.5 62.79 155.3 64.5 140.5 64.79 155.3 66.5 140.5 66.79 155.3 68.5 140.5 68.79 155.3 70.5 140.5 70.79 155.3 72.5 140.5 72.79 155.3 74.5 140.5 74.79 155.3 76.5 140.5 76.79 155.3} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 140.5 3.12 157.5 4.5 140.5 5.12 157.5 6.5 140.5 7.12 157.5 8.5 140.5 9.12 157.5 10.5 140.5 11.12 157.5 12.5 140.5 13.12 157.5 14.5 140.5 15.12 157.5 16.5 140.5 17.12 157.5 18.5 140.5 19.12 157.5 20.5 140.5 21.12 157.5 22.5 140.5 23.12 157.5 24.5 140.5 25.12 157.5 26.5 140.5 27.12 157.5 28.5 140.5 29.12 157.5 30.5 140.5 31.12 157.5 32.5 140.5 33.12 157.5 34.5 140.5 35.12 157.5 36.5 140.5 37.12 157.5 38.5 140.5 39.12 157.5 40.5 140.5 41.12 157.5 42.5 140.5 43.12 157.5 44.5 140.5 45.12 157.5 46.5 140.5 47.12 157.5 48.5 140.5 49.12 157.5 50.5 140.5 51.12 157.5 52.5 140.5 53.12 157.5 54.5 140.5 55.12 157.5 56.5 140.5 57.12 157.5 58.5 140.5 59.12 157.5 60.5 140.5 61.12 157.5 62.5 140.5 63.12 157.5 64.5 140.5 65.12 157.5 66.5 140.5 67.12 157.5 68.5 140.5 69.12 157.5 70.5 140.5 71.12 157.5 72.5 140.5 73.12 157.5 74.5 140.5 75.12 157.5 76.5 140.5 77.12 157.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}
foreach {x0 y0 x1 y1} {2.5 162.7 2.79 177.5 4.5 162.7 4.79 177.5 6.5 162.7 6.79 177.5 8.5 162.7 8.79 177.5 10.5 162.7 10.79 177.5 12.5 162.7 12.79 177.5 14.5 162.7 14.79 177.5 16.5 162.7 16.79 177.5 18.5 162.7 18.79 177.5 20.5 162.7 20.79 177.5 22.5 162.7 22.79 177.5 24.5 162.7 24.79 177.5 26.5 162.7 26.79 177.5 28.5 162.7 28.79 177.5 30.5 162.7 30.79 177.5 32.5 162.7 32.79 177.5 34.5 162.7 34.79 177.5 36.5 162.7 36.79 177.5 38.5 162.7 38.79 177.5 40.5 162.7 40.79 177.5 42.5 162.7 42.79 177.5 44.5 162.7 44.79 177.5 46.5 162.7 46.79 177.5 48.5 162.7 48.79 177.5 50.5 162.7 50.79 177.5 52.5 162.7 52.79 177.5 54.5 162.7 54.79 177.5 56.5 162.7 56.79 177.5 58.5 162.7 58.79 177.5 60.5 162.7 60.79 177.5 62.5 162.7 62.79 177.5 64.5 162.7 64.79 177.5 66.5 162.7 66.79 177.5 68.5 162.7 68.79 177.5 70.5 162.7 70.79 177.5 72.5 162.7 72.79 177.5 74.5 162.7 74.79 177.5 76.5 162.7 76.79 177.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via4}
foreach {x0 y0 x1 y1} {2.5 160.5 3.12 177.5 4.5 160.5 5.12 177.5 6.5 160.5 7.12 177.5 8.5 160.5 9.12 177.5 10.5 160.5 11.12 177.5 12.5 160.5 13.12 177.5 14.5 160.5 15.12 177.5 16.5 160.5 17.12 177.5 18.5 160.5 19.12 177.5 20.5 160.5 21.12 177.5 22.5 160.5 23.12 177.5 24.5 160.5 25.12 177.5 26.5 160.5 27.12 177.5 28.5 160.5 29.12 177.5 30.5 160.5 31.12 177.5 32.5 160.5 33.12 177.5 34.5 160.5 35.12 177.5 36.5 160.5 37.12 177.5 38.5 160.5 39.12 177.5 40.5 160.5 41.12 177.5 42.5 160.5 43.12 177.5 44.5 160.5 45.12 177.5 46.5 160.5 47.12 177.5 48.5 160.5 49.12 177.5 50.5 160.5 51.12 177.5 52.5 160.5 53.12 177.5 54.5 160.5 55.12 177.5 56.5 160.5 57.12 177.5 58.5 160.5 59.12 177.5 60.5 160.5 61.12 177.5 62.5 160.5 63.12 177.5 64.5 160.5 65.12 177.5 66.5 160.5 67.12 177.5 68.5 160.5 69.12 177.5 70.5 160.5 71.12 177.5 72.5 160.5 73.12 177.5 74.5 160.5 75.12 177.5 76.5 160.5 77.12 177.5} {box ${x0}um ${y0}um ${x1}um ${y1}um; paint via5}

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
box 5um -70um 75um 0um
label pad FreeSans 1um 0 0 0 c metal1
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal2
box 5.005um -69.995um 74.995um -0.005um
label pad FreeSans 1um 0 0 0 c metal2
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal3
box 5.01um -69.99um 74.99um -0.01um
label pad FreeSans 1um 0 0 0 c metal3
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal4
box 5.015um -69.985um 74.985um -0.015um
label pad FreeSans 1um 0 0 0 c metal4
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal5
box 5.02um -69.98um 74.98um -0.02um
label pad FreeSans 1um 0 0 0 c metal5
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal6
box 5.025um -69.975um 74.975um -0.025um
label pad FreeSans 1um 0 0 0 c metal6
port make 5
port class input
port use signal
box 5um -70um 75um 0um
paint metal7
box 5.03um -69.97um 74.97um -0.03um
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

# pad line to the receiver
box 40um -0.5um 41.5um 111.5um
paint metal2

# secondary resistor
box 40um 110.5um 41um 111.5um
paint poly
box 43um 110.5um 44um 111.5um
paint poly
box 41um 110.5um 43um 111.5um
paint rppd
box 40.64um 110.7um 40.8um 111.3um
paint pc
box 43.2um 110.7um 43.36um 111.3um
paint pc
box 40.34um 110.65um 40.85um 111.35um
paint metal1
box 43.15um 110.65um 43.66um 111.35um
paint metal1
box 40.34um 110.65um 40.85um 111.35um
paint metal2
box 40.4um 110.71um 40.79um 111.29um
paint via1
box 43.15um 110.65um 48.1um 111.35um
paint metal2
box 43.15um 110.65um 43.66um 111.35um
paint metal2
box 43.21um 110.71um 43.6um 111.29um
paint via1

# row 1 taps and well
box 44.5um 115.5um 60um 116.1um
paint hvntap
box 44.57um 115.57um 59.93um 116.03um
paint hvntapc
box 44.52um 115.52um 59.98um 116.08um
paint metal1
box 44.5um 126.3um 60um 126.9um
paint hvptap
box 44.57um 126.37um 59.93um 126.83um
paint hvptapc
box 44.52um 126.32um 59.98um 126.88um
paint metal1
box 43.5um 114.5um 61um 121.7um
paint nwell
box 44.55um 115.52um 45.8um 116.08um
paint metal2
box 44.61um 115.58um 45.075um 116.02um
paint via1
box 45.275um 115.58um 45.74um 116.02um
paint via2
box 44.55um 126.32um 45.8um 126.88um
paint metal2
box 44.61um 126.38um 45.075um 126.82um
paint via1
box 45.275um 126.38um 45.74um 126.82um
paint via2

# secondary clamps
box 46um 122.9um 49.6um 124.9um
paint hvndiff
box 46.07um 122.97um 46.69um 124.83um
paint hvndc
box 46.07um 122.92um 46.69um 124.88um
paint metal1
box 47.51um 122.97um 48.09um 124.83um
paint hvndc
box 47.51um 122.92um 48.09um 124.88um
paint metal1
box 48.91um 122.97um 49.53um 124.83um
paint hvndc
box 48.91um 122.92um 49.53um 124.88um
paint metal1
box 46.8um 122.72um 47.4um 125.8um
paint poly
box 48.2um 122.72um 48.8um 125.8um
paint poly
box 46.8um 125.3um 48.8um 125.8um
paint poly
box 46.97um 125.47um 48.63um 125.63um
paint pc
box 46.92um 125.42um 48.68um 125.68um
paint metal1
box 46um 117.5um 49.4um 119.5um
paint hvpdiff
box 46.07um 117.57um 46.69um 119.43um
paint hvpdc
box 46.07um 117.52um 46.69um 119.48um
paint metal1
box 47.41um 117.57um 47.99um 119.43um
paint hvpdc
box 47.41um 117.52um 47.99um 119.48um
paint metal1
box 48.71um 117.57um 49.33um 119.43um
paint hvpdc
box 48.71um 117.52um 49.33um 119.48um
paint metal1
box 46.8um 116.6um 47.3um 119.68um
paint poly
box 48.1um 116.6um 48.6um 119.68um
paint poly
box 46.7um 116.6um 48.6um 117.1um
paint poly
box 46.87um 116.77um 48.43um 116.93um
paint pc
box 46.82um 116.72um 48.48um 116.98um
paint metal1
box 46.07um 124.78um 46.69um 126.4um
paint metal1
box 48.91um 124.78um 49.53um 126.4um
paint metal1
box 46.07um 116um 46.69um 117.62um
paint metal1
box 48.71um 116um 49.33um 117.62um
paint metal1
box 46.07um 125.42um 49.53um 126.6um
paint metal1
box 46.07um 115.8um 49.33um 116.98um
paint metal1
box 47.4um 110.65um 48.1um 143.5um
paint metal2
box 47.51um 123.02um 48.09um 124.78um
paint metal2
box 47.57um 123.08um 48.03um 124.72um
paint via1
box 47.41um 117.62um 47.99um 119.38um
paint metal2
box 47.47um 117.68um 47.93um 119.32um
paint via1

# input inverter on iovdd
box 52um 122.9um 55.6um 124.9um
paint hvndiff
box 52.07um 122.97um 52.69um 124.83um
paint hvndc
box 52.07um 122.92um 52.69um 124.88um
paint metal1
box 53.51um 122.97um 54.09um 124.83um
paint hvndc
box 53.51um 122.92um 54.09um 124.88um
paint metal1
box 54.91um 122.97um 55.53um 124.83um
paint hvndc
box 54.91um 122.92um 55.53um 124.88um
paint metal1
box 52.8um 122um 53.4um 125.08um
paint poly
box 54.2um 122um 54.8um 125.08um
paint poly
box 52.8um 122um 54.8um 122.5um
paint poly
box 52.97um 122.17um 54.63um 122.33um
paint pc
box 52.92um 122.12um 54.68um 122.38um
paint metal1
box 52um 117.5um 58um 120.5um
paint hvpdiff
box 52.07um 117.57um 52.69um 120.43um
paint hvpdc
box 52.07um 117.52um 52.69um 120.48um
paint metal1
box 53.41um 117.57um 53.99um 120.43um
paint hvpdc
box 53.41um 117.52um 53.99um 120.48um
paint metal1
box 54.71um 117.57um 55.29um 120.43um
paint hvpdc
box 54.71um 117.52um 55.29um 120.48um
paint metal1
box 56.01um 117.57um 56.59um 120.43um
paint hvpdc
box 56.01um 117.52um 56.59um 120.48um
paint metal1
box 57.31um 117.57um 57.93um 120.43um
paint hvpdc
box 57.31um 117.52um 57.93um 120.48um
paint metal1
box 52.8um 117.32um 53.3um 121.4um
paint poly
box 54.1um 117.32um 54.6um 121.4um
paint poly
box 55.4um 117.32um 55.9um 121.4um
paint poly
box 56.7um 117.32um 57.2um 121.4um
paint poly
box 52.7um 120.9um 57.2um 121.4um
paint poly
box 52.87um 121.07um 57.03um 121.23um
paint pc
box 52.82um 121.02um 57.08um 121.28um
paint metal1
box 52.07um 124.78um 52.69um 126.4um
paint metal1
box 54.91um 124.78um 55.53um 126.4um
paint metal1
box 52.07um 116um 52.69um 117.62um
paint metal1
box 54.71um 116um 55.29um 117.62um
paint metal1
box 57.31um 116um 57.93um 117.62um
paint metal1
box 52.92um 121.02um 53.28um 122.38um
paint metal1
box 47.4um 121.4um 53.28um 122um
paint metal2
box 52.92um 121.4um 53.28um 122um
paint metal2
box 52.98um 121.46um 53.22um 121.94um
paint via1
box 53.55um 117.5um 54.1um 145.9um
paint metal2
box 53.55um 123.02um 54.09um 124.78um
paint metal2
box 53.61um 123.08um 54.03um 124.72um
paint via1
box 53.55um 117.62um 53.99um 120.38um
paint metal2
box 53.61um 117.68um 53.93um 120.32um
paint via1
box 53.55um 119.6um 56.59um 120.1um
paint metal2
box 56.01um 119.6um 56.59um 120.1um
paint metal2
box 56.07um 119.66um 56.53um 120.04um
paint via1

# row 2 taps and well
box 44.5um 137um 69.5um 137.6um
paint ptap
box 44.57um 137.07um 69.43um 137.53um
paint ptapc
box 44.52um 137.02um 69.48um 137.58um
paint metal1
box 44.55um 132.5um 45.8um 137.58um
paint metal2
box 44.55um 137.02um 45.8um 137.58um
paint metal2
box 44.61um 137.08um 45.74um 137.52um
paint via1
box 44.61um 132.56um 45.74um 133.44um
paint via2
box 44.5um 167um 69.5um 167.6um
paint ntap
box 44.57um 167.07um 69.43um 167.53um
paint ntapc
box 44.52um 167.02um 69.48um 167.58um
paint metal1
box 43.5um 160um 70.5um 168.2um
paint nwell
box 44.55um 167.02um 46.6um 167.58um
paint metal2
box 44.61um 167.08um 45.475um 167.52um
paint via1
box 45.675um 167.08um 46.54um 167.52um
paint via2

# latch side y, pulled down by core
box 49um 141um 52.6um 142.6um
paint hvndiff
box 49.07um 141.07um 49.69um 142.53um
paint hvndc
box 49.07um 141.02um 49.69um 142.58um
paint metal1
box 50.51um 141.07um 51.09um 142.53um
paint hvndc
box 50.51um 141.02um 51.09um 142.58um
paint metal1
box 51.91um 141.07um 52.53um 142.53um
paint hvndc
box 51.91um 141.02um 52.53um 142.58um
paint metal1
box 49.8um 140.82um 50.4um 143.5um
paint poly
box 51.2um 140.82um 51.8um 143.5um
paint poly
box 49.8um 143um 51.8um 143.5um
paint poly
box 49.97um 143.17um 51.63um 143.33um
paint pc
box 49.92um 143.12um 51.68um 143.38um
paint metal1
box 49.07um 141.07um 49.69um 142.53um
paint metal2
box 49.13um 141.13um 49.63um 141.7um
paint via1
box 49.13um 141.9um 49.63um 142.47um
paint via2
box 51.91um 141.07um 52.53um 142.53um
paint metal2
box 51.97um 141.13um 52.47um 141.7um
paint via1
box 51.97um 141.9um 52.47um 142.47um
paint via2
box 49.47um 161.5um 51.2um 162.75um
paint pdiff
box 49.54um 161.57um 50.16um 162.68um
paint pdc
box 49.54um 161.52um 50.16um 162.73um
paint metal1
box 50.51um 161.57um 51.13um 162.68um
paint pdc
box 50.51um 161.52um 51.13um 162.73um
paint metal1
box 50.27um 160.6um 50.4um 162.93um
paint poly
box 49.8um 160.6um 50.4um 161.1um
paint poly
box 49.97um 160.77um 50.23um 160.93um
paint pc
box 49.92um 160.72um 50.28um 160.98um
paint metal1
box 49.54um 162.63um 50.16um 167.1um
paint metal1
box 50.51um 141um 51.09um 162.75um
paint metal2
box 50.51um 141.12um 51.09um 142.48um
paint metal2
box 50.57um 141.18um 51.03um 142.42um
paint via1
box 50.51um 161.62um 51.09um 162.63um
paint metal2
box 50.57um 161.68um 51.03um 162.57um
paint via1

# latch side p2c, pulled down by inb
box 55um 141um 58.6um 145um
paint hvndiff
box 55.07um 141.07um 55.69um 144.93um
paint hvndc
box 55.07um 141.02um 55.69um 144.98um
paint metal1
box 56.51um 141.07um 57.09um 144.93um
paint hvndc
box 56.51um 141.02um 57.09um 144.98um
paint metal1
box 57.91um 141.07um 58.53um 144.93um
paint hvndc
box 57.91um 141.02um 58.53um 144.98um
paint metal1
box 55.8um 140.82um 56.4um 145.9um
paint poly
box 57.2um 140.82um 57.8um 145.9um
paint poly
box 55.8um 145.4um 57.8um 145.9um
paint poly
box 55.97um 145.57um 57.63um 145.73um
paint pc
box 55.92um 145.52um 57.68um 145.78um
paint metal1
box 55.07um 141.07um 55.69um 144.93um
paint metal2
box 55.13um 141.13um 55.63um 142.9um
paint via1
box 55.13um 143.1um 55.63um 144.87um
paint via2
box 57.91um 141.07um 58.53um 144.93um
paint metal2
box 57.97um 141.13um 58.47um 142.9um
paint via1
box 57.97um 143.1um 58.47um 144.87um
paint via2
box 55.47um 161.5um 58.13um 163.9um
paint pdiff
box 55.54um 161.57um 56.16um 163.83um
paint pdc
box 55.54um 161.52um 56.16um 163.88um
paint metal1
box 56.51um 161.57um 57.09um 163.83um
paint pdc
box 56.51um 161.52um 57.09um 163.88um
paint metal1
box 57.44um 161.57um 58.06um 163.83um
paint pdc
box 57.44um 161.52um 58.06um 163.88um
paint metal1
box 56.27um 160.6um 56.4um 164.08um
paint poly
box 57.2um 160.6um 57.33um 164.08um
paint poly
box 55.8um 160.6um 57.33um 161.1um
paint poly
box 55.97um 160.77um 57.16um 160.93um
paint pc
box 55.92um 160.72um 57.21um 160.98um
paint metal1
box 55.54um 163.78um 56.16um 167.1um
paint metal1
box 57.44um 163.78um 58.06um 167.1um
paint metal1
box 56.51um 141um 57.09um 180um
paint metal2
box 56.51um 141.12um 57.09um 144.88um
paint metal2
box 56.57um 141.18um 57.03um 144.82um
paint via1
box 56.51um 161.62um 57.09um 163.78um
paint metal2
box 56.57um 161.68um 57.03um 163.72um
paint via1

# core and inb to the pull-down gates
box 49.92um 143um 50.3um 143.5um
paint metal1
box 49.92um 143um 50.3um 143.5um
paint metal2
box 49.98um 143.06um 50.24um 143.44um
paint via1
box 47.4um 143um 50.3um 143.5um
paint metal2
box 55.92um 145.4um 56.3um 145.9um
paint metal1
box 55.92um 145.4um 56.3um 145.9um
paint metal2
box 55.98um 145.46um 56.24um 145.84um
paint via1
box 53.55um 145.4um 56.3um 145.9um
paint metal2

# cross-coupled loads
box 50.51um 160.6um 51.09um 161.1um
paint metal1
box 50.51um 160.6um 51.09um 161.1um
paint metal2
box 50.57um 160.66um 51.03um 161.04um
paint via1
box 50.51um 160.72um 55.92um 160.98um
paint metal1
box 49.92um 158.22um 57.09um 158.72um
paint metal1
box 56.51um 158.22um 57.09um 158.72um
paint metal2
box 56.57um 158.28um 57.03um 158.66um
paint via1
box 49.92um 158.22um 50.28um 160.98um
paint metal1
box 56.51um 179.4um 57.09um 180um
label p2c FreeSans 1um 0 0 0 c metal2
port make 6
port class output
port use signal

# primary NMOS clamp
box 10um 14um 36.6um 24um
paint hvndiff
box 10.07um 14.07um 10.89um 23.93um
paint hvndc
box 10.07um 14.02um 10.89um 23.98um
paint metal1
box 11.71um 14.07um 12.49um 23.93um
paint hvndc
box 11.71um 14.02um 12.49um 23.98um
paint metal1
box 13.31um 14.07um 14.09um 23.93um
paint hvndc
box 13.31um 14.02um 14.09um 23.98um
paint metal1
box 14.91um 14.07um 15.69um 23.93um
paint hvndc
box 14.91um 14.02um 15.69um 23.98um
paint metal1
box 16.51um 14.07um 17.29um 23.93um
paint hvndc
box 16.51um 14.02um 17.29um 23.98um
paint metal1
box 18.11um 14.07um 18.89um 23.93um
paint hvndc
box 18.11um 14.02um 18.89um 23.98um
paint metal1
box 19.71um 14.07um 20.49um 23.93um
paint hvndc
box 19.71um 14.02um 20.49um 23.98um
paint metal1
box 21.31um 14.07um 22.09um 23.93um
paint hvndc
box 21.31um 14.02um 22.09um 23.98um
paint metal1
box 22.91um 14.07um 23.69um 23.93um
paint hvndc
box 22.91um 14.02um 23.69um 23.98um
paint metal1
box 24.51um 14.07um 25.29um 23.93um
paint hvndc
box 24.51um 14.02um 25.29um 23.98um
paint metal1
box 26.11um 14.07um 26.89um 23.93um
paint hvndc
box 26.11um 14.02um 26.89um 23.98um
paint metal1
box 27.71um 14.07um 28.49um 23.93um
paint hvndc
box 27.71um 14.02um 28.49um 23.98um
paint metal1
box 29.31um 14.07um 30.09um 23.93um
paint hvndc
box 29.31um 14.02um 30.09um 23.98um
paint metal1
box 30.91um 14.07um 31.69um 23.93um
paint hvndc
box 30.91um 14.02um 31.69um 23.98um
paint metal1
box 32.51um 14.07um 33.29um 23.93um
paint hvndc
box 32.51um 14.02um 33.29um 23.98um
paint metal1
box 34.11um 14.07um 34.89um 23.93um
paint hvndc
box 34.11um 14.02um 34.89um 23.98um
paint metal1
box 35.71um 14.07um 36.53um 23.93um
paint hvndc
box 35.71um 14.02um 36.53um 23.98um
paint metal1
box 11um 13.82um 11.6um 25.2um
paint poly
box 12.6um 13.82um 13.2um 25.2um
paint poly
box 14.2um 13.82um 14.8um 25.2um
paint poly
box 15.8um 13.82um 16.4um 25.2um
paint poly
box 17.4um 13.82um 18um 25.2um
paint poly
box 19um 13.82um 19.6um 25.2um
paint poly
box 20.6um 13.82um 21.2um 25.2um
paint poly
box 22.2um 13.82um 22.8um 25.2um
paint poly
box 23.8um 13.82um 24.4um 25.2um
paint poly
box 25.4um 13.82um 26um 25.2um
paint poly
box 27um 13.82um 27.6um 25.2um
paint poly
box 28.6um 13.82um 29.2um 25.2um
paint poly
box 30.2um 13.82um 30.8um 25.2um
paint poly
box 31.8um 13.82um 32.4um 25.2um
paint poly
box 33.4um 13.82um 34um 25.2um
paint poly
box 35um 13.82um 35.6um 25.2um
paint poly
box 11um 24.4um 35.6um 25.2um
paint poly
box 11.17um 24.57um 35.43um 25.03um
paint pc
box 11.12um 24.52um 35.48um 25.08um
paint metal1
box 8um 12um 38.6um 12.6um
paint hvptap
box 8.07um 12.07um 38.53um 12.53um
paint hvptapc
box 8.02um 12.02um 38.58um 12.58um
paint metal1
box 8um 25.9um 38.6um 26.5um
paint hvptap
box 8.07um 25.97um 38.53um 26.43um
paint hvptapc
box 8.02um 25.92um 38.58um 26.48um
paint metal1
box 8um 12.6um 8.6um 25.9um
paint hvptap
box 8.07um 12.67um 8.53um 25.83um
paint hvptapc
box 8.02um 12.62um 8.58um 25.88um
paint metal1
box 38um 12.6um 38.6um 25.9um
paint hvptap
box 38.07um 12.67um 38.53um 25.83um
paint hvptapc
box 38.02um 12.62um 38.58um 25.88um
paint metal1
box 8.02um 12.02um 8.58um 26.48um
paint metal1
box 38.02um 12.02um 38.58um 26.48um
paint metal1
box 10.07um 14.52um 10.89um 23.48um
paint metal2
box 10.13um 14.58um 10.83um 18.9um
paint via1
box 10.13um 19.1um 10.83um 23.42um
paint via2
box 11.71um 14.52um 12.49um 23.48um
paint metal2
box 11.77um 14.58um 12.43um 23.42um
paint via1
box 11.71um -0.5um 12.49um 23.48um
paint metal2
box 13.31um 14.52um 14.09um 23.48um
paint metal2
box 13.37um 14.58um 14.03um 18.9um
paint via1
box 13.37um 19.1um 14.03um 23.42um
paint via2
box 14.91um 14.52um 15.69um 23.48um
paint metal2
box 14.97um 14.58um 15.63um 23.42um
paint via1
box 14.91um -0.5um 15.69um 23.48um
paint metal2
box 16.51um 14.52um 17.29um 23.48um
paint metal2
box 16.57um 14.58um 17.23um 18.9um
paint via1
box 16.57um 19.1um 17.23um 23.42um
paint via2
box 18.11um 14.52um 18.89um 23.48um
paint metal2
box 18.17um 14.58um 18.83um 23.42um
paint via1
box 18.11um -0.5um 18.89um 23.48um
paint metal2
box 19.71um 14.52um 20.49um 23.48um
paint metal2
box 19.77um 14.58um 20.43um 18.9um
paint via1
box 19.77um 19.1um 20.43um 23.42um
paint via2
box 21.31um 14.52um 22.09um 23.48um
paint metal2
box 21.37um 14.58um 22.03um 23.42um
paint via1
box 21.31um -0.5um 22.09um 23.48um
paint metal2
box 22.91um 14.52um 23.69um 23.48um
paint metal2
box 22.97um 14.58um 23.63um 18.9um
paint via1
box 22.97um 19.1um 23.63um 23.42um
paint via2
box 24.51um 14.52um 25.29um 23.48um
paint metal2
box 24.57um 14.58um 25.23um 23.42um
paint via1
box 24.51um -0.5um 25.29um 23.48um
paint metal2
box 26.11um 14.52um 26.89um 23.48um
paint metal2
box 26.17um 14.58um 26.83um 18.9um
paint via1
box 26.17um 19.1um 26.83um 23.42um
paint via2
box 27.71um 14.52um 28.49um 23.48um
paint metal2
box 27.77um 14.58um 28.43um 23.42um
paint via1
box 27.71um -0.5um 28.49um 23.48um
paint metal2
box 29.31um 14.52um 30.09um 23.48um
paint metal2
box 29.37um 14.58um 30.03um 18.9um
paint via1
box 29.37um 19.1um 30.03um 23.42um
paint via2
box 30.91um 14.52um 31.69um 23.48um
paint metal2
box 30.97um 14.58um 31.63um 23.42um
paint via1
box 30.91um -0.5um 31.69um 23.48um
paint metal2
box 32.51um 14.52um 33.29um 23.48um
paint metal2
box 32.57um 14.58um 33.23um 18.9um
paint via1
box 32.57um 19.1um 33.23um 23.42um
paint via2
box 34.11um 14.52um 34.89um 23.48um
paint metal2
box 34.17um 14.58um 34.83um 23.42um
paint via1
box 34.11um -0.5um 34.89um 23.48um
paint metal2
box 35.71um 14.52um 36.53um 23.48um
paint metal2
box 35.77um 14.58um 36.47um 18.9um
paint via1
box 35.77um 19.1um 36.47um 23.42um
paint via2
box 9um 25.95um 37.6um 26.45um
paint metal2
box 9.06um 26.01um 23.2um 26.39um
paint via1
box 23.4um 26.01um 37.54um 26.39um
paint via2
box 11.12um 24.52um 35.48um 26.2um
paint metal1

# primary PMOS clamp
box 44um 74um 69um 84um
paint hvpdiff
box 44.07um 74.07um 44.89um 83.93um
paint hvpdc
box 44.07um 74.02um 44.89um 83.98um
paint metal1
box 45.61um 74.07um 46.39um 83.93um
paint hvpdc
box 45.61um 74.02um 46.39um 83.98um
paint metal1
box 47.11um 74.07um 47.89um 83.93um
paint hvpdc
box 47.11um 74.02um 47.89um 83.98um
paint metal1
box 48.61um 74.07um 49.39um 83.93um
paint hvpdc
box 48.61um 74.02um 49.39um 83.98um
paint metal1
box 50.11um 74.07um 50.89um 83.93um
paint hvpdc
box 50.11um 74.02um 50.89um 83.98um
paint metal1
box 51.61um 74.07um 52.39um 83.93um
paint hvpdc
box 51.61um 74.02um 52.39um 83.98um
paint metal1
box 53.11um 74.07um 53.89um 83.93um
paint hvpdc
box 53.11um 74.02um 53.89um 83.98um
paint metal1
box 54.61um 74.07um 55.39um 83.93um
paint hvpdc
box 54.61um 74.02um 55.39um 83.98um
paint metal1
box 56.11um 74.07um 56.89um 83.93um
paint hvpdc
box 56.11um 74.02um 56.89um 83.98um
paint metal1
box 57.61um 74.07um 58.39um 83.93um
paint hvpdc
box 57.61um 74.02um 58.39um 83.98um
paint metal1
box 59.11um 74.07um 59.89um 83.93um
paint hvpdc
box 59.11um 74.02um 59.89um 83.98um
paint metal1
box 60.61um 74.07um 61.39um 83.93um
paint hvpdc
box 60.61um 74.02um 61.39um 83.98um
paint metal1
box 62.11um 74.07um 62.89um 83.93um
paint hvpdc
box 62.11um 74.02um 62.89um 83.98um
paint metal1
box 63.61um 74.07um 64.39um 83.93um
paint hvpdc
box 63.61um 74.02um 64.39um 83.98um
paint metal1
box 65.11um 74.07um 65.89um 83.93um
paint hvpdc
box 65.11um 74.02um 65.89um 83.98um
paint metal1
box 66.61um 74.07um 67.39um 83.93um
paint hvpdc
box 66.61um 74.02um 67.39um 83.98um
paint metal1
box 68.11um 74.07um 68.93um 83.93um
paint hvpdc
box 68.11um 74.02um 68.93um 83.98um
paint metal1
box 45um 73.82um 45.5um 85.2um
paint poly
box 46.5um 73.82um 47um 85.2um
paint poly
box 48um 73.82um 48.5um 85.2um
paint poly
box 49.5um 73.82um 50um 85.2um
paint poly
box 51um 73.82um 51.5um 85.2um
paint poly
box 52.5um 73.82um 53um 85.2um
paint poly
box 54um 73.82um 54.5um 85.2um
paint poly
box 55.5um 73.82um 56um 85.2um
paint poly
box 57um 73.82um 57.5um 85.2um
paint poly
box 58.5um 73.82um 59um 85.2um
paint poly
box 60um 73.82um 60.5um 85.2um
paint poly
box 61.5um 73.82um 62um 85.2um
paint poly
box 63um 73.82um 63.5um 85.2um
paint poly
box 64.5um 73.82um 65um 85.2um
paint poly
box 66um 73.82um 66.5um 85.2um
paint poly
box 67.5um 73.82um 68um 85.2um
paint poly
box 44.9um 84.4um 68um 85.2um
paint poly
box 45.07um 84.57um 67.83um 85.03um
paint pc
box 45.02um 84.52um 67.88um 85.08um
paint metal1
box 42um 72um 71um 72.6um
paint hvntap
box 42.07um 72.07um 70.93um 72.53um
paint hvntapc
box 42.02um 72.02um 70.98um 72.58um
paint metal1
box 42um 85.9um 71um 86.5um
paint hvntap
box 42.07um 85.97um 70.93um 86.43um
paint hvntapc
box 42.02um 85.92um 70.98um 86.48um
paint metal1
box 42um 72.6um 42.6um 85.9um
paint hvntap
box 42.07um 72.67um 42.53um 85.83um
paint hvntapc
box 42.02um 72.62um 42.58um 85.88um
paint metal1
box 70.4um 72.6um 71um 85.9um
paint hvntap
box 70.47um 72.67um 70.93um 85.83um
paint hvntapc
box 70.42um 72.62um 70.98um 85.88um
paint metal1
box 42.02um 72.02um 42.58um 86.48um
paint metal1
box 70.42um 72.02um 70.98um 86.48um
paint metal1
box 44.07um 74.52um 44.89um 83.48um
paint metal2
box 44.13um 74.58um 44.83um 78.9um
paint via1
box 44.13um 79.1um 44.83um 83.42um
paint via2
box 45.61um 74.52um 46.39um 83.48um
paint metal2
box 45.67um 74.58um 46.33um 83.42um
paint via1
box 45.61um -0.5um 46.39um 83.48um
paint metal2
box 47.11um 74.52um 47.89um 83.48um
paint metal2
box 47.17um 74.58um 47.83um 78.9um
paint via1
box 47.17um 79.1um 47.83um 83.42um
paint via2
box 48.61um 74.52um 49.39um 83.48um
paint metal2
box 48.67um 74.58um 49.33um 83.42um
paint via1
box 48.61um -0.5um 49.39um 83.48um
paint metal2
box 50.11um 74.52um 50.89um 83.48um
paint metal2
box 50.17um 74.58um 50.83um 78.9um
paint via1
box 50.17um 79.1um 50.83um 83.42um
paint via2
box 51.61um 74.52um 52.39um 83.48um
paint metal2
box 51.67um 74.58um 52.33um 83.42um
paint via1
box 51.61um -0.5um 52.39um 83.48um
paint metal2
box 53.11um 74.52um 53.89um 83.48um
paint metal2
box 53.17um 74.58um 53.83um 78.9um
paint via1
box 53.17um 79.1um 53.83um 83.42um
paint via2
box 54.61um 74.52um 55.39um 83.48um
paint metal2
box 54.67um 74.58um 55.33um 83.42um
paint via1
box 54.61um -0.5um 55.39um 83.48um
paint metal2
box 56.11um 74.52um 56.89um 83.48um
paint metal2
box 56.17um 74.58um 56.83um 78.9um
paint via1
box 56.17um 79.1um 56.83um 83.42um
paint via2
box 57.61um 74.52um 58.39um 83.48um
paint metal2
box 57.67um 74.58um 58.33um 83.42um
paint via1
box 57.61um -0.5um 58.39um 83.48um
paint metal2
box 59.11um 74.52um 59.89um 83.48um
paint metal2
box 59.17um 74.58um 59.83um 78.9um
paint via1
box 59.17um 79.1um 59.83um 83.42um
paint via2
box 60.61um 74.52um 61.39um 83.48um
paint metal2
box 60.67um 74.58um 61.33um 83.42um
paint via1
box 60.61um -0.5um 61.39um 83.48um
paint metal2
box 62.11um 74.52um 62.89um 83.48um
paint metal2
box 62.17um 74.58um 62.83um 78.9um
paint via1
box 62.17um 79.1um 62.83um 83.42um
paint via2
box 63.61um 74.52um 64.39um 83.48um
paint metal2
box 63.67um 74.58um 64.33um 83.42um
paint via1
box 63.61um -0.5um 64.39um 83.48um
paint metal2
box 65.11um 74.52um 65.89um 83.48um
paint metal2
box 65.17um 74.58um 65.83um 78.9um
paint via1
box 65.17um 79.1um 65.83um 83.42um
paint via2
box 66.61um 74.52um 67.39um 83.48um
paint metal2
box 66.67um 74.58um 67.33um 83.42um
paint via1
box 66.61um -0.5um 67.39um 83.48um
paint metal2
box 68.11um 74.52um 68.93um 83.48um
paint metal2
box 68.17um 74.58um 68.87um 78.9um
paint via1
box 68.17um 79.1um 68.87um 83.42um
paint via2
box 43um 85.95um 70um 86.45um
paint metal2
box 43.06um 86.01um 56.4um 86.39um
paint via1
box 56.6um 86.01um 69.94um 86.39um
paint via2
box 45.02um 84.52um 67.88um 86.2um
paint metal1
box 41um 71um 72um 87.5um
paint nwell

# Write the layout
select top cell
save ucp_in_gg
gds write ucp_in_gg.gds
quit -noprompt
