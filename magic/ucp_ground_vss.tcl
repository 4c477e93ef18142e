# ucp_ground_vss: written by ucp/draw/grounds.py; do not edit

load ucp_ground_vss -silent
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
label vss FreeSans 1um 0 0 0 c metal1
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal2
box 5.005um -69.995um 74.995um -0.005um
label vss FreeSans 1um 0 0 0 c metal2
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal3
box 5.01um -69.99um 74.99um -0.01um
label vss FreeSans 1um 0 0 0 c metal3
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal4
box 5.015um -69.985um 74.985um -0.015um
label vss FreeSans 1um 0 0 0 c metal4
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal5
box 5.02um -69.98um 74.98um -0.02um
label vss FreeSans 1um 0 0 0 c metal5
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal6
box 5.025um -69.975um 74.975um -0.025um
label vss FreeSans 1um 0 0 0 c metal6
port make 4
port class inout
port use ground
box 5um -70um 75um 0um
paint metal7
box 5.03um -69.97um 74.97um -0.03um
label vss FreeSans 1um 0 0 0 c metal7
port make 4
port class inout
port use ground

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

# n+ diode from iovss to vss
box 26.9um 10um 53.1um 10.6um
paint ptap
box 26.97um 10.07um 53.03um 10.53um
paint ptapc
box 26.92um 10.02um 53.08um 10.58um
paint metal1
box 26.9um 32.6um 53.1um 33.2um
paint ptap
box 26.97um 32.67um 53.03um 33.13um
paint ptapc
box 26.92um 32.62um 53.08um 33.18um
paint metal1
box 26.9um 10.6um 27.5um 32.6um
paint ptap
box 26.97um 10.67um 27.43um 32.53um
paint ptapc
box 26.92um 10.62um 27.48um 32.58um
paint metal1
box 52.5um 10.6um 53.1um 32.6um
paint ptap
box 52.57um 10.67um 53.03um 32.53um
paint ptapc
box 52.52um 10.62um 53.08um 32.58um
paint metal1
box 26.92um 10.02um 27.48um 33.18um
paint metal1
box 52.52um 10.02um 53.08um 33.18um
paint metal1
box 28.5um 11.6um 30um 31.6um
paint ndiode
box 28.57um 11.67um 29.93um 31.53um
paint ndic
box 28.52um 11.62um 29.98um 31.58um
paint metal1
box 31um 10.5um 31.8um 32.7um
paint ptap
box 31.07um 10.57um 31.73um 32.63um
paint ptapc
box 31.02um 10.52um 31.78um 32.68um
paint metal1
box 32.8um 11.6um 34.3um 31.6um
paint ndiode
box 32.87um 11.67um 34.23um 31.53um
paint ndic
box 32.82um 11.62um 34.28um 31.58um
paint metal1
box 35.3um 10.5um 36.1um 32.7um
paint ptap
box 35.37um 10.57um 36.03um 32.63um
paint ptapc
box 35.32um 10.52um 36.08um 32.68um
paint metal1
box 37.1um 11.6um 38.6um 31.6um
paint ndiode
box 37.17um 11.67um 38.53um 31.53um
paint ndic
box 37.12um 11.62um 38.58um 31.58um
paint metal1
box 39.6um 10.5um 40.4um 32.7um
paint ptap
box 39.67um 10.57um 40.33um 32.63um
paint ptapc
box 39.62um 10.52um 40.38um 32.68um
paint metal1
box 41.4um 11.6um 42.9um 31.6um
paint ndiode
box 41.47um 11.67um 42.83um 31.53um
paint ndic
box 41.42um 11.62um 42.88um 31.58um
paint metal1
box 43.9um 10.5um 44.7um 32.7um
paint ptap
box 43.97um 10.57um 44.63um 32.63um
paint ptapc
box 43.92um 10.52um 44.68um 32.68um
paint metal1
box 45.7um 11.6um 47.2um 31.6um
paint ndiode
box 45.77um 11.67um 47.13um 31.53um
paint ndic
box 45.72um 11.62um 47.18um 31.58um
paint metal1
box 48.2um 10.5um 49um 32.7um
paint ptap
box 48.27um 10.57um 48.93um 32.63um
paint ptapc
box 48.22um 10.52um 48.98um 32.68um
paint metal1
box 50um 11.6um 51.5um 31.6um
paint ndiode
box 50.07um 11.67um 51.43um 31.53um
paint ndic
box 50.02um 11.62um 51.48um 31.58um
paint metal1
box 24.3um 7.4um 55.7um 8um
paint ntap
box 24.37um 7.47um 55.63um 7.93um
paint ntapc
box 24.32um 7.42um 55.68um 7.98um
paint metal1
box 24.3um 35.2um 55.7um 35.8um
paint ntap
box 24.37um 35.27um 55.63um 35.73um
paint ntapc
box 24.32um 35.22um 55.68um 35.78um
paint metal1
box 24.3um 8um 24.9um 35.2um
paint ntap
box 24.37um 8.07um 24.83um 35.13um
paint ntapc
box 24.32um 8.02um 24.88um 35.18um
paint metal1
box 55.1um 8um 55.7um 35.2um
paint ntap
box 55.17um 8.07um 55.63um 35.13um
paint ntapc
box 55.12um 8.02um 55.68um 35.18um
paint metal1
box 24.32um 7.42um 24.88um 35.78um
paint metal1
box 55.12um 7.42um 55.68um 35.78um
paint metal1
box 23.7um 6.8um 56.3um 8.6um
paint nwell
box 23.7um 34.6um 56.3um 36.4um
paint nwell
box 23.7um 6.8um 25.5um 36.4um
paint nwell
box 54.5um 6.8um 56.3um 36.4um
paint nwell

# p+ diode from vss to iovdd
box 26.9um 80.9um 53.1um 81.5um
paint ntap
box 26.97um 80.97um 53.03um 81.43um
paint ntapc
box 26.92um 80.92um 53.08um 81.48um
paint metal1
box 26.9um 103.5um 53.1um 104.1um
paint ntap
box 26.97um 103.57um 53.03um 104.03um
paint ntapc
box 26.92um 103.52um 53.08um 104.08um
paint metal1
box 26.9um 81.5um 27.5um 103.5um
paint ntap
box 26.97um 81.57um 27.43um 103.43um
paint ntapc
box 26.92um 81.52um 27.48um 103.48um
paint metal1
box 52.5um 81.5um 53.1um 103.5um
paint ntap
box 52.57um 81.57um 53.03um 103.43um
paint ntapc
box 52.52um 81.52um 53.08um 103.48um
paint metal1
box 26.92um 80.92um 27.48um 104.08um
paint metal1
box 52.52um 80.92um 53.08um 104.08um
paint metal1
box 28.5um 82.5um 30um 102.5um
paint pdiode
box 28.57um 82.57um 29.93um 102.43um
paint pdic
box 28.52um 82.52um 29.98um 102.48um
paint metal1
box 31um 81.4um 31.8um 103.6um
paint ntap
box 31.07um 81.47um 31.73um 103.53um
paint ntapc
box 31.02um 81.42um 31.78um 103.58um
paint metal1
box 32.8um 82.5um 34.3um 102.5um
paint pdiode
box 32.87um 82.57um 34.23um 102.43um
paint pdic
box 32.82um 82.52um 34.28um 102.48um
paint metal1
box 35.3um 81.4um 36.1um 103.6um
paint ntap
box 35.37um 81.47um 36.03um 103.53um
paint ntapc
box 35.32um 81.42um 36.08um 103.58um
paint metal1
box 37.1um 82.5um 38.6um 102.5um
paint pdiode
box 37.17um 82.57um 38.53um 102.43um
paint pdic
box 37.12um 82.52um 38.58um 102.48um
paint metal1
box 39.6um 81.4um 40.4um 103.6um
paint ntap
box 39.67um 81.47um 40.33um 103.53um
paint ntapc
box 39.62um 81.42um 40.38um 103.58um
paint metal1
box 41.4um 82.5um 42.9um 102.5um
paint pdiode
box 41.47um 82.57um 42.83um 102.43um
paint pdic
box 41.42um 82.52um 42.88um 102.48um
paint metal1
box 43.9um 81.4um 44.7um 103.6um
paint ntap
box 43.97um 81.47um 44.63um 103.53um
paint ntapc
box 43.92um 81.42um 44.68um 103.58um
paint metal1
box 45.7um 82.5um 47.2um 102.5um
paint pdiode
box 45.77um 82.57um 47.13um 102.43um
paint pdic
box 45.72um 82.52um 47.18um 102.48um
paint metal1
box 48.2um 81.4um 49um 103.6um
paint ntap
box 48.27um 81.47um 48.93um 103.53um
paint ntapc
box 48.22um 81.42um 48.98um 103.58um
paint metal1
box 50um 82.5um 51.5um 102.5um
paint pdiode
box 50.07um 82.57um 51.43um 102.43um
paint pdic
box 50.02um 82.52um 51.48um 102.48um
paint metal1
box 26.3um 80.3um 53.7um 104.7um
paint nwell
box 24.5um 78.5um 55.5um 79.1um
paint ptap
box 24.57um 78.57um 55.43um 79.03um
paint ptapc
box 24.52um 78.52um 55.48um 79.08um
paint metal1
box 24.5um 105.9um 55.5um 106.5um
paint ptap
box 24.57um 105.97um 55.43um 106.43um
paint ptapc
box 24.52um 105.92um 55.48um 106.48um
paint metal1
box 24.5um 79.1um 25.1um 105.9um
paint ptap
box 24.57um 79.17um 25.03um 105.83um
paint ptapc
box 24.52um 79.12um 25.08um 105.88um
paint metal1
box 54.9um 79.1um 55.5um 105.9um
paint ptap
box 54.97um 79.17um 55.43um 105.83um
paint ptapc
box 54.92um 79.12um 55.48um 105.88um
paint metal1
box 24.52um 78.52um 25.08um 106.48um
paint metal1
box 54.92um 78.52um 55.48um 106.48um
paint metal1

# vss bus from the pad to the vss rail
box 28.5um 0um 51.5um 158um
paint metal2
box 28.52um 11.92um 29.98um 31.28um
paint metal2
box 28.58um 11.98um 29.92um 31.22um
paint via1
box 32.82um 11.92um 34.28um 31.28um
paint metal2
box 32.88um 11.98um 34.22um 31.22um
paint via1
box 37.12um 11.92um 38.58um 31.28um
paint metal2
box 37.18um 11.98um 38.52um 31.22um
paint via1
box 41.42um 11.92um 42.88um 31.28um
paint metal2
box 41.48um 11.98um 42.82um 31.22um
paint via1
box 45.72um 11.92um 47.18um 31.28um
paint metal2
box 45.78um 11.98um 47.12um 31.22um
paint via1
box 50.02um 11.92um 51.48um 31.28um
paint metal2
box 50.08um 11.98um 51.42um 31.22um
paint via1
box 28.5um 0um 51.5um 158um
paint metal2
box 28.52um 82.82um 29.98um 102.18um
paint metal2
box 28.58um 82.88um 29.92um 102.12um
paint via1
box 32.82um 82.82um 34.28um 102.18um
paint metal2
box 32.88um 82.88um 34.22um 102.12um
paint via1
box 37.12um 82.82um 38.58um 102.18um
paint metal2
box 37.18um 82.88um 38.52um 102.12um
paint via1
box 41.42um 82.82um 42.88um 102.18um
paint metal2
box 41.48um 82.88um 42.82um 102.12um
paint via1
box 45.72um 82.82um 47.18um 102.18um
paint metal2
box 45.78um 82.88um 47.12um 102.12um
paint via1
box 50.02um 82.82um 51.48um 102.18um
paint metal2
box 50.08um 82.88um 51.42um 102.12um
paint via1
box 29um 140.5um 51um 157.5um
paint via2

# anode ring of the n+ diode to the iovss rail above it
box 52.55um 10.5um 53.05um 32um
paint metal2
box 52.61um 10.56um 52.99um 21.15um
paint via1
box 52.61um 21.35um 52.99um 31.94um
paint via2

# NWell ring around the n+ diode to the iovdd rails
box 24.35um 7.9um 24.85um 77.5um
paint metal2
box 24.41um 7.96um 24.79um 35.24um
paint via1
box 24.41um 66.5um 24.79um 77.5um
paint via2

# NWell ring of the p+ diode to the iovdd rails
box 26.95um 81.4um 27.45um 91um
paint metal2
box 27.01um 81.46um 27.39um 86.1um
paint via1
box 27.01um 86.3um 27.39um 90.94um
paint via2
box 26.95um 94um 27.45um 103.6um
paint metal2
box 27.01um 94.06um 27.39um 98.7um
paint via1
box 27.01um 98.9um 27.39um 103.54um
paint via2

# outer ring of the p+ diode to the iovss rail below it
box 54.95um 35um 55.45um 106um
paint metal2
box 55.01um 79.06um 55.39um 105.94um
paint via1
box 55.01um 35um 55.39um 59.5um
paint via2

# Write the layout
select top cell
save ucp_ground_vss
gds write ucp_ground_vss.gds
quit -noprompt
