# ucp_clamp_iovdd: written by ucp/draw/supplies.py; do not edit

load ucp_clamp_iovdd -silent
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
box 72.5um 66um 77um 119um
paint metal2
box 72.7um 66.3um 76.8um 91.2um
paint via2
box 72.7um 93.8um 76.8um 118.7um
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
label iovdd FreeSans 1um 0 0 0 c metal1
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal2
box 5.005um -69.995um 74.995um -0.005um
label iovdd FreeSans 1um 0 0 0 c metal2
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal3
box 5.01um -69.99um 74.99um -0.01um
label iovdd FreeSans 1um 0 0 0 c metal3
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal4
box 5.015um -69.985um 74.985um -0.015um
label iovdd FreeSans 1um 0 0 0 c metal4
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal5
box 5.02um -69.98um 74.98um -0.02um
label iovdd FreeSans 1um 0 0 0 c metal5
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal6
box 5.025um -69.975um 74.975um -0.025um
label iovdd FreeSans 1um 0 0 0 c metal6
port make 1
port class inout
port use power
box 5um -70um 75um 0um
paint metal7
box 5.03um -69.97um 74.97um -0.03um
label iovdd FreeSans 1um 0 0 0 c metal7
port make 1
port class inout
port use power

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

# pad to the iovdd rails on Metal2
box 72.5um 0um 77um 67um
paint metal2

# Cc plate
box 8um -62um 58um -12um
paint poly
box 7.5um -12.5um 58um -12um
paint poly
box 7.5um -12.5um 8um 1.6um
paint poly
box 7.25um 1um 8.25um 2um
paint poly
box 7.45um 1.2um 8.05um 1.8um
paint pc
box 7.4um 1.15um 8.1um 1.85um
paint metal1

# gate line
box 7um 1.15um 7.6um 1.85um
paint metal2
box 7.06um 1.21um 7.54um 1.79um
paint via1
box 7um 1.15um 7.6um 137.96um
paint metal2

# rail clamp, pad to iovss
box 10um 10um 49.4um 30um
paint hvndiff
box 10.07um 10.07um 10.89um 29.93um
paint hvndc
box 10.07um 10.02um 10.89um 29.98um
paint metal1
box 11.71um 10.07um 12.49um 29.93um
paint hvndc
box 11.71um 10.02um 12.49um 29.98um
paint metal1
box 13.31um 10.07um 14.09um 29.93um
paint hvndc
box 13.31um 10.02um 14.09um 29.98um
paint metal1
box 14.91um 10.07um 15.69um 29.93um
paint hvndc
box 14.91um 10.02um 15.69um 29.98um
paint metal1
box 16.51um 10.07um 17.29um 29.93um
paint hvndc
box 16.51um 10.02um 17.29um 29.98um
paint metal1
box 18.11um 10.07um 18.89um 29.93um
paint hvndc
box 18.11um 10.02um 18.89um 29.98um
paint metal1
box 19.71um 10.07um 20.49um 29.93um
paint hvndc
box 19.71um 10.02um 20.49um 29.98um
paint metal1
box 21.31um 10.07um 22.09um 29.93um
paint hvndc
box 21.31um 10.02um 22.09um 29.98um
paint metal1
box 22.91um 10.07um 23.69um 29.93um
paint hvndc
box 22.91um 10.02um 23.69um 29.98um
paint metal1
box 24.51um 10.07um 25.29um 29.93um
paint hvndc
box 24.51um 10.02um 25.29um 29.98um
paint metal1
box 26.11um 10.07um 26.89um 29.93um
paint hvndc
box 26.11um 10.02um 26.89um 29.98um
paint metal1
box 27.71um 10.07um 28.49um 29.93um
paint hvndc
box 27.71um 10.02um 28.49um 29.98um
paint metal1
box 29.31um 10.07um 30.09um 29.93um
paint hvndc
box 29.31um 10.02um 30.09um 29.98um
paint metal1
box 30.91um 10.07um 31.69um 29.93um
paint hvndc
box 30.91um 10.02um 31.69um 29.98um
paint metal1
box 32.51um 10.07um 33.29um 29.93um
paint hvndc
box 32.51um 10.02um 33.29um 29.98um
paint metal1
box 34.11um 10.07um 34.89um 29.93um
paint hvndc
box 34.11um 10.02um 34.89um 29.98um
paint metal1
box 35.71um 10.07um 36.49um 29.93um
paint hvndc
box 35.71um 10.02um 36.49um 29.98um
paint metal1
box 37.31um 10.07um 38.09um 29.93um
paint hvndc
box 37.31um 10.02um 38.09um 29.98um
paint metal1
box 38.91um 10.07um 39.69um 29.93um
paint hvndc
box 38.91um 10.02um 39.69um 29.98um
paint metal1
box 40.51um 10.07um 41.29um 29.93um
paint hvndc
box 40.51um 10.02um 41.29um 29.98um
paint metal1
box 42.11um 10.07um 42.89um 29.93um
paint hvndc
box 42.11um 10.02um 42.89um 29.98um
paint metal1
box 43.71um 10.07um 44.49um 29.93um
paint hvndc
box 43.71um 10.02um 44.49um 29.98um
paint metal1
box 45.31um 10.07um 46.09um 29.93um
paint hvndc
box 45.31um 10.02um 46.09um 29.98um
paint metal1
box 46.91um 10.07um 47.69um 29.93um
paint hvndc
box 46.91um 10.02um 47.69um 29.98um
paint metal1
box 48.51um 10.07um 49.33um 29.93um
paint hvndc
box 48.51um 10.02um 49.33um 29.98um
paint metal1
box 11um 9.82um 11.6um 31.2um
paint poly
box 12.6um 9.82um 13.2um 31.2um
paint poly
box 14.2um 9.82um 14.8um 31.2um
paint poly
box 15.8um 9.82um 16.4um 31.2um
paint poly
box 17.4um 9.82um 18um 31.2um
paint poly
box 19um 9.82um 19.6um 31.2um
paint poly
box 20.6um 9.82um 21.2um 31.2um
paint poly
box 22.2um 9.82um 22.8um 31.2um
paint poly
box 23.8um 9.82um 24.4um 31.2um
paint poly
box 25.4um 9.82um 26um 31.2um
paint poly
box 27um 9.82um 27.6um 31.2um
paint poly
box 28.6um 9.82um 29.2um 31.2um
paint poly
box 30.2um 9.82um 30.8um 31.2um
paint poly
box 31.8um 9.82um 32.4um 31.2um
paint poly
box 33.4um 9.82um 34um 31.2um
paint poly
box 35um 9.82um 35.6um 31.2um
paint poly
box 36.6um 9.82um 37.2um 31.2um
paint poly
box 38.2um 9.82um 38.8um 31.2um
paint poly
box 39.8um 9.82um 40.4um 31.2um
paint poly
box 41.4um 9.82um 42um 31.2um
paint poly
box 43um 9.82um 43.6um 31.2um
paint poly
box 44.6um 9.82um 45.2um 31.2um
paint poly
box 46.2um 9.82um 46.8um 31.2um
paint poly
box 47.8um 9.82um 48.4um 31.2um
paint poly
box 11um 30.4um 48.4um 31.2um
paint poly
box 11.17um 30.57um 48.23um 31.03um
paint pc
box 11.12um 30.52um 48.28um 31.08um
paint metal1
box 8um 8um 51.4um 8.6um
paint hvptap
box 8.07um 8.07um 51.33um 8.53um
paint hvptapc
box 8.02um 8.02um 51.38um 8.58um
paint metal1
box 8um 31.9um 51.4um 32.5um
paint hvptap
box 8.07um 31.97um 51.33um 32.43um
paint hvptapc
box 8.02um 31.92um 51.38um 32.48um
paint metal1
box 8um 8.6um 8.6um 31.9um
paint hvptap
box 8.07um 8.67um 8.53um 31.83um
paint hvptapc
box 8.02um 8.62um 8.58um 31.88um
paint metal1
box 50.8um 8.6um 51.4um 31.9um
paint hvptap
box 50.87um 8.67um 51.33um 31.83um
paint hvptapc
box 50.82um 8.62um 51.38um 31.88um
paint metal1
box 8.02um 8.02um 8.58um 32.48um
paint metal1
box 50.82um 8.02um 51.38um 32.48um
paint metal1
box 10.07um 10.52um 10.89um 29.48um
paint metal2
box 10.13um 10.58um 10.83um 19.9um
paint via1
box 10.13um 20.1um 10.83um 29.42um
paint via2
box 11.71um 10.52um 12.49um 29.48um
paint metal2
box 11.77um 10.58um 12.43um 29.42um
paint via1
box 11.71um -0.5um 12.49um 29.48um
paint metal2
box 13.31um 10.52um 14.09um 29.48um
paint metal2
box 13.37um 10.58um 14.03um 19.9um
paint via1
box 13.37um 20.1um 14.03um 29.42um
paint via2
box 14.91um 10.52um 15.69um 29.48um
paint metal2
box 14.97um 10.58um 15.63um 29.42um
paint via1
box 14.91um -0.5um 15.69um 29.48um
paint metal2
box 16.51um 10.52um 17.29um 29.48um
paint metal2
box 16.57um 10.58um 17.23um 19.9um
paint via1
box 16.57um 20.1um 17.23um 29.42um
paint via2
box 18.11um 10.52um 18.89um 29.48um
paint metal2
box 18.17um 10.58um 18.83um 29.42um
paint via1
box 18.11um -0.5um 18.89um 29.48um
paint metal2
box 19.71um 10.52um 20.49um 29.48um
paint metal2
box 19.77um 10.58um 20.43um 19.9um
paint via1
box 19.77um 20.1um 20.43um 29.42um
paint via2
box 21.31um 10.52um 22.09um 29.48um
paint metal2
box 21.37um 10.58um 22.03um 29.42um
paint via1
box 21.31um -0.5um 22.09um 29.48um
paint metal2
box 22.91um 10.52um 23.69um 29.48um
paint metal2
box 22.97um 10.58um 23.63um 19.9um
paint via1
box 22.97um 20.1um 23.63um 29.42um
paint via2
box 24.51um 10.52um 25.29um 29.48um
paint metal2
box 24.57um 10.58um 25.23um 29.42um
paint via1
box 24.51um -0.5um 25.29um 29.48um
paint metal2
box 26.11um 10.52um 26.89um 29.48um
paint metal2
box 26.17um 10.58um 26.83um 19.9um
paint via1
box 26.17um 20.1um 26.83um 29.42um
paint via2
box 27.71um 10.52um 28.49um 29.48um
paint metal2
box 27.77um 10.58um 28.43um 29.42um
paint via1
box 27.71um -0.5um 28.49um 29.48um
paint metal2
box 29.31um 10.52um 30.09um 29.48um
paint metal2
box 29.37um 10.58um 30.03um 19.9um
paint via1
box 29.37um 20.1um 30.03um 29.42um
paint via2
box 30.91um 10.52um 31.69um 29.48um
paint metal2
box 30.97um 10.58um 31.63um 29.42um
paint via1
box 30.91um -0.5um 31.69um 29.48um
paint metal2
box 32.51um 10.52um 33.29um 29.48um
paint metal2
box 32.57um 10.58um 33.23um 19.9um
paint via1
box 32.57um 20.1um 33.23um 29.42um
paint via2
box 34.11um 10.52um 34.89um 29.48um
paint metal2
box 34.17um 10.58um 34.83um 29.42um
paint via1
box 34.11um -0.5um 34.89um 29.48um
paint metal2
box 35.71um 10.52um 36.49um 29.48um
paint metal2
box 35.77um 10.58um 36.43um 19.9um
paint via1
box 35.77um 20.1um 36.43um 29.42um
paint via2
box 37.31um 10.52um 38.09um 29.48um
paint metal2
box 37.37um 10.58um 38.03um 29.42um
paint via1
box 37.31um -0.5um 38.09um 29.48um
paint metal2
box 38.91um 10.52um 39.69um 29.48um
paint metal2
box 38.97um 10.58um 39.63um 19.9um
paint via1
box 38.97um 20.1um 39.63um 29.42um
paint via2
box 40.51um 10.52um 41.29um 29.48um
paint metal2
box 40.57um 10.58um 41.23um 29.42um
paint via1
box 40.51um -0.5um 41.29um 29.48um
paint metal2
box 42.11um 10.52um 42.89um 29.48um
paint metal2
box 42.17um 10.58um 42.83um 19.9um
paint via1
box 42.17um 20.1um 42.83um 29.42um
paint via2
box 43.71um 10.52um 44.49um 29.48um
paint metal2
box 43.77um 10.58um 44.43um 29.42um
paint via1
box 43.71um -0.5um 44.49um 29.48um
paint metal2
box 45.31um 10.52um 46.09um 29.48um
paint metal2
box 45.37um 10.58um 46.03um 19.9um
paint via1
box 45.37um 20.1um 46.03um 29.42um
paint via2
box 46.91um 10.52um 47.69um 29.48um
paint metal2
box 46.97um 10.58um 47.63um 29.42um
paint via1
box 46.91um -0.5um 47.69um 29.48um
paint metal2
box 48.51um 10.52um 49.33um 29.48um
paint metal2
box 48.57um 10.58um 49.27um 19.9um
paint via1
box 48.57um 20.1um 49.27um 29.42um
paint via2
box 9um 31.95um 50.4um 32.45um
paint metal2
box 9.06um 32.01um 29.6um 32.39um
paint via1
box 29.8um 32.01um 50.34um 32.39um
paint via2
box 7um 30.52um 12.12um 31.08um
paint metal2
box 11.22um 30.52um 12.12um 31.08um
paint metal2
box 11.28um 30.58um 12.06um 31.02um
paint via1

# hold resistor to iovss
box 9um 35um 9.5um 35.5um
paint poly
box 9um 61.5um 9.5um 62um
paint poly
box 9um 35.5um 9.5um 61.5um
paint rhigh
box 9.17um 35.14um 9.33um 35.3um
paint pc
box 9.17um 61.7um 9.33um 61.86um
paint pc
box 9.9um 35um 10.4um 35.5um
paint poly
box 9.9um 61.5um 10.4um 62um
paint poly
box 9.9um 35.5um 10.4um 61.5um
paint rhigh
box 10.07um 35.14um 10.23um 35.3um
paint pc
box 10.07um 61.7um 10.23um 61.86um
paint pc
box 10.8um 35um 11.3um 35.5um
paint poly
box 10.8um 61.5um 11.3um 62um
paint poly
box 10.8um 35.5um 11.3um 61.5um
paint rhigh
box 10.97um 35.14um 11.13um 35.3um
paint pc
box 10.97um 61.7um 11.13um 61.86um
paint pc
box 11.7um 35um 12.2um 35.5um
paint poly
box 11.7um 61.5um 12.2um 62um
paint poly
box 11.7um 35.5um 12.2um 61.5um
paint rhigh
box 11.87um 35.14um 12.03um 35.3um
paint pc
box 11.87um 61.7um 12.03um 61.86um
paint pc
box 12.6um 35um 13.1um 35.5um
paint poly
box 12.6um 61.5um 13.1um 62um
paint poly
box 12.6um 35.5um 13.1um 61.5um
paint rhigh
box 12.77um 35.14um 12.93um 35.3um
paint pc
box 12.77um 61.7um 12.93um 61.86um
paint pc
box 13.5um 35um 14um 35.5um
paint poly
box 13.5um 61.5um 14um 62um
paint poly
box 13.5um 35.5um 14um 61.5um
paint rhigh
box 13.67um 35.14um 13.83um 35.3um
paint pc
box 13.67um 61.7um 13.83um 61.86um
paint pc
box 14.4um 35um 14.9um 35.5um
paint poly
box 14.4um 61.5um 14.9um 62um
paint poly
box 14.4um 35.5um 14.9um 61.5um
paint rhigh
box 14.57um 35.14um 14.73um 35.3um
paint pc
box 14.57um 61.7um 14.73um 61.86um
paint pc
box 15.3um 35um 15.8um 35.5um
paint poly
box 15.3um 61.5um 15.8um 62um
paint poly
box 15.3um 35.5um 15.8um 61.5um
paint rhigh
box 15.47um 35.14um 15.63um 35.3um
paint pc
box 15.47um 61.7um 15.63um 61.86um
paint pc
box 16.2um 35um 16.7um 35.5um
paint poly
box 16.2um 61.5um 16.7um 62um
paint poly
box 16.2um 35.5um 16.7um 61.5um
paint rhigh
box 16.37um 35.14um 16.53um 35.3um
paint pc
box 16.37um 61.7um 16.53um 61.86um
paint pc
box 17.1um 35um 17.6um 35.5um
paint poly
box 17.1um 61.5um 17.6um 62um
paint poly
box 17.1um 35.5um 17.6um 61.5um
paint rhigh
box 17.27um 35.14um 17.43um 35.3um
paint pc
box 17.27um 61.7um 17.43um 61.86um
paint pc
box 18um 35um 18.5um 35.5um
paint poly
box 18um 61.5um 18.5um 62um
paint poly
box 18um 35.5um 18.5um 61.5um
paint rhigh
box 18.17um 35.14um 18.33um 35.3um
paint pc
box 18.17um 61.7um 18.33um 61.86um
paint pc
box 18.9um 35um 19.4um 35.5um
paint poly
box 18.9um 61.5um 19.4um 62um
paint poly
box 18.9um 35.5um 19.4um 61.5um
paint rhigh
box 19.07um 35.14um 19.23um 35.3um
paint pc
box 19.07um 61.7um 19.23um 61.86um
paint pc
box 9.1um 61.65um 10.3um 62.1um
paint metal1
box 10um 34.9um 11.2um 35.35um
paint metal1
box 10.9um 61.65um 12.1um 62.1um
paint metal1
box 11.8um 34.9um 13um 35.35um
paint metal1
box 12.7um 61.65um 13.9um 62.1um
paint metal1
box 13.6um 34.9um 14.8um 35.35um
paint metal1
box 14.5um 61.65um 15.7um 62.1um
paint metal1
box 15.4um 34.9um 16.6um 35.35um
paint metal1
box 16.3um 61.65um 17.5um 62.1um
paint metal1
box 17.2um 34.9um 18.4um 35.35um
paint metal1
box 18.1um 61.65um 19.3um 62.1um
paint metal1
box 9.1um 34.9um 9.4um 35.35um
paint metal1
box 19um 34.9um 19.3um 35.35um
paint metal1
box 7um 34.9um 9.4um 35.35um
paint metal1
box 7um 34.9um 7.6um 35.35um
paint metal2
box 7.06um 34.96um 7.54um 35.29um
paint via1
box 19um 34.9um 20.9um 35.35um
paint metal1
box 19.6um 34.5um 20.9um 35.35um
paint metal2
box 19.66um 34.56um 20.15um 35.29um
paint via1
box 20.35um 34.56um 20.84um 35.29um
paint via2

# load in the band above the iovss rail
box 10.4um 134.84um 71.6um 139.16um
paint metal5
box 11um 135.44um 71um 138.56um
paint mimcap
box 11.6um 136.04um 70.4um 137.96um
paint mimcc
box 11.2um 135.64um 70.8um 138.36um
paint metal6
box 10.4um 133.5um 71.6um 135.44um
paint metal5
box 6.5um 135.64um 9.4um 138.36um
paint metal3
box 6.5um 135.64um 9.4um 138.36um
paint metal4
box 6.5um 135.64um 9.4um 138.36um
paint metal5
box 6.8um 135.94um 9.1um 138.06um
paint via2
box 6.8um 135.94um 9.1um 138.06um
paint via3
box 6.8um 135.94um 9.1um 138.06um
paint via4
box 7um 136.14um 8.9um 137.86um
paint via5
box 6.5um 135.64um 12um 138.36um
paint metal6

# load in the band below the iovss rail
box 11.4um 119.84um 71.1um 125.16um
paint metal5
box 12um 120.44um 70.5um 124.56um
paint mimcap
box 12.6um 121.04um 69.9um 123.96um
paint mimcc
box 12.2um 120.64um 70.3um 124.36um
paint metal6
box 11.4um 124.56um 71.1um 126.5um
paint metal5
box 6.5um 120.64um 9.4um 124.36um
paint metal3
box 6.5um 120.64um 9.4um 124.36um
paint metal4
box 6.5um 120.64um 9.4um 124.36um
paint metal5
box 6.8um 120.94um 9.1um 124.06um
paint via2
box 6.8um 120.94um 9.1um 124.06um
paint via3
box 6.8um 120.94um 9.1um 124.06um
paint via4
box 7um 121.14um 8.9um 123.86um
paint via5
box 6.5um 120.64um 13um 124.36um
paint metal6

# Write the layout
select top cell
save ucp_clamp_iovdd
gds write ucp_clamp_iovdd.gds
quit -noprompt
