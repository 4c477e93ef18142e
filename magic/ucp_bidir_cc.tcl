# ucp_bidir_cc: written by ucp/draw/bidir.py; do not edit

load ucp_bidir_cc -silent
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
port class inout
port use signal
box 5um -70um 75um 0um
paint metal2
box 5.005um -69.995um 74.995um -0.005um
label pad FreeSans 1um 0 0 0 c metal2
port make 5
port class inout
port use signal
box 5um -70um 75um 0um
paint metal3
box 5.01um -69.99um 74.99um -0.01um
label pad FreeSans 1um 0 0 0 c metal3
port make 5
port class inout
port use signal
box 5um -70um 75um 0um
paint metal4
box 5.015um -69.985um 74.985um -0.015um
label pad FreeSans 1um 0 0 0 c metal4
port make 5
port class inout
port use signal
box 5um -70um 75um 0um
paint metal5
box 5.02um -69.98um 74.98um -0.02um
label pad FreeSans 1um 0 0 0 c metal5
port make 5
port class inout
port use signal
box 5um -70um 75um 0um
paint metal6
box 5.025um -69.975um 74.975um -0.025um
label pad FreeSans 1um 0 0 0 c metal6
port make 5
port class inout
port use signal
box 5um -70um 75um 0um
paint metal7
box 5.03um -69.97um 74.97um -0.03um
label pad FreeSans 1um 0 0 0 c metal7
port make 5
port class inout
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

# Cn plate
box 8um -40.6um 35.5um -11.9um
paint poly
box 7.5um -12.4um 35.5um -11.9um
paint poly
box 7.5um -12.4um 8um 1.6um
paint poly
box 7.25um 1um 8.25um 2um
paint poly
box 7.45um 1.2um 8.05um 1.8um
paint pc
box 7.4um 1.15um 8.1um 1.85um
paint metal1

# Cp plate
box 38.5um -48.5um 72um -11.9um
paint poly
box 38.5um -12.4um 73um -11.9um
paint poly
box 72.5um -12.4um 73um 1.6um
paint poly
box 72.25um 1um 73.25um 2um
paint poly
box 72.45um 1.2um 73.05um 1.8um
paint pc
box 72.4um 1.15um 73.1um 1.85um
paint metal1

# NWell under the Cp plate, tied to iovdd
box 37um -50um 74.5um 4um
paint nwell
box 50.5um 2.6um 71um 3.2um
paint hvntap
box 50.57um 2.67um 70.93um 3.13um
paint hvntapc
box 50.52um 2.62um 70.98um 3.18um
paint metal1
box 70.5um 2.62um 74.6um 3.18um
paint metal1
box 74um 2.6um 77um 67um
paint metal2
box 74um 2.62um 74.6um 3.18um
paint metal2
box 74.06um 2.68um 74.54um 3.12um
paint via1

# gate lines
box 7um 1.15um 7.6um 1.85um
paint metal2
box 7.06um 1.21um 7.54um 1.79um
paint via1
box 7um 1.15um 7.6um 137.96um
paint metal2
box 72.3um 1.15um 72.9um 1.85um
paint metal2
box 72.36um 1.21um 72.84um 1.79um
paint via1
box 72.3um 1.15um 72.9um 123.96um
paint metal2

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
box 7um 24.52um 12.12um 25.08um
paint metal2
box 11.22um 24.52um 12.12um 25.08um
paint metal2
box 11.28um 24.58um 12.06um 25.02um
paint via1

# primary PMOS clamp
box 45um 74um 70um 84um
paint hvpdiff
box 45.07um 74.07um 45.89um 83.93um
paint hvpdc
box 45.07um 74.02um 45.89um 83.98um
paint metal1
box 46.61um 74.07um 47.39um 83.93um
paint hvpdc
box 46.61um 74.02um 47.39um 83.98um
paint metal1
box 48.11um 74.07um 48.89um 83.93um
paint hvpdc
box 48.11um 74.02um 48.89um 83.98um
paint metal1
box 49.61um 74.07um 50.39um 83.93um
paint hvpdc
box 49.61um 74.02um 50.39um 83.98um
paint metal1
box 51.11um 74.07um 51.89um 83.93um
paint hvpdc
box 51.11um 74.02um 51.89um 83.98um
paint metal1
box 52.61um 74.07um 53.39um 83.93um
paint hvpdc
box 52.61um 74.02um 53.39um 83.98um
paint metal1
box 54.11um 74.07um 54.89um 83.93um
paint hvpdc
box 54.11um 74.02um 54.89um 83.98um
paint metal1
box 55.61um 74.07um 56.39um 83.93um
paint hvpdc
box 55.61um 74.02um 56.39um 83.98um
paint metal1
box 57.11um 74.07um 57.89um 83.93um
paint hvpdc
box 57.11um 74.02um 57.89um 83.98um
paint metal1
box 58.61um 74.07um 59.39um 83.93um
paint hvpdc
box 58.61um 74.02um 59.39um 83.98um
paint metal1
box 60.11um 74.07um 60.89um 83.93um
paint hvpdc
box 60.11um 74.02um 60.89um 83.98um
paint metal1
box 61.61um 74.07um 62.39um 83.93um
paint hvpdc
box 61.61um 74.02um 62.39um 83.98um
paint metal1
box 63.11um 74.07um 63.89um 83.93um
paint hvpdc
box 63.11um 74.02um 63.89um 83.98um
paint metal1
box 64.61um 74.07um 65.39um 83.93um
paint hvpdc
box 64.61um 74.02um 65.39um 83.98um
paint metal1
box 66.11um 74.07um 66.89um 83.93um
paint hvpdc
box 66.11um 74.02um 66.89um 83.98um
paint metal1
box 67.61um 74.07um 68.39um 83.93um
paint hvpdc
box 67.61um 74.02um 68.39um 83.98um
paint metal1
box 69.11um 74.07um 69.93um 83.93um
paint hvpdc
box 69.11um 74.02um 69.93um 83.98um
paint metal1
box 46um 73.82um 46.5um 85.2um
paint poly
box 47.5um 73.82um 48um 85.2um
paint poly
box 49um 73.82um 49.5um 85.2um
paint poly
box 50.5um 73.82um 51um 85.2um
paint poly
box 52um 73.82um 52.5um 85.2um
paint poly
box 53.5um 73.82um 54um 85.2um
paint poly
box 55um 73.82um 55.5um 85.2um
paint poly
box 56.5um 73.82um 57um 85.2um
paint poly
box 58um 73.82um 58.5um 85.2um
paint poly
box 59.5um 73.82um 60um 85.2um
paint poly
box 61um 73.82um 61.5um 85.2um
paint poly
box 62.5um 73.82um 63um 85.2um
paint poly
box 64um 73.82um 64.5um 85.2um
paint poly
box 65.5um 73.82um 66um 85.2um
paint poly
box 67um 73.82um 67.5um 85.2um
paint poly
box 68.5um 73.82um 69um 85.2um
paint poly
box 45.9um 84.4um 69um 85.2um
paint poly
box 46.07um 84.57um 68.83um 85.03um
paint pc
box 46.02um 84.52um 68.88um 85.08um
paint metal1
box 43um 72um 72um 72.6um
paint hvntap
box 43.07um 72.07um 71.93um 72.53um
paint hvntapc
box 43.02um 72.02um 71.98um 72.58um
paint metal1
box 43um 85.9um 72um 86.5um
paint hvntap
box 43.07um 85.97um 71.93um 86.43um
paint hvntapc
box 43.02um 85.92um 71.98um 86.48um
paint metal1
box 43um 72.6um 43.6um 85.9um
paint hvntap
box 43.07um 72.67um 43.53um 85.83um
paint hvntapc
box 43.02um 72.62um 43.58um 85.88um
paint metal1
box 71.4um 72.6um 72um 85.9um
paint hvntap
box 71.47um 72.67um 71.93um 85.83um
paint hvntapc
box 71.42um 72.62um 71.98um 85.88um
paint metal1
box 43.02um 72.02um 43.58um 86.48um
paint metal1
box 71.42um 72.02um 71.98um 86.48um
paint metal1
box 45.07um 74.52um 45.89um 83.48um
paint metal2
box 45.13um 74.58um 45.83um 78.9um
paint via1
box 45.13um 79.1um 45.83um 83.42um
paint via2
box 46.61um 74.52um 47.39um 83.48um
paint metal2
box 46.67um 74.58um 47.33um 83.42um
paint via1
box 46.61um -0.5um 47.39um 83.48um
paint metal2
box 48.11um 74.52um 48.89um 83.48um
paint metal2
box 48.17um 74.58um 48.83um 78.9um
paint via1
box 48.17um 79.1um 48.83um 83.42um
paint via2
box 49.61um 74.52um 50.39um 83.48um
paint metal2
box 49.67um 74.58um 50.33um 83.42um
paint via1
box 49.61um -0.5um 50.39um 83.48um
paint metal2
box 51.11um 74.52um 51.89um 83.48um
paint metal2
box 51.17um 74.58um 51.83um 78.9um
paint via1
box 51.17um 79.1um 51.83um 83.42um
paint via2
box 52.61um 74.52um 53.39um 83.48um
paint metal2
box 52.67um 74.58um 53.33um 83.42um
paint via1
box 52.61um -0.5um 53.39um 83.48um
paint metal2
box 54.11um 74.52um 54.89um 83.48um
paint metal2
box 54.17um 74.58um 54.83um 78.9um
paint via1
box 54.17um 79.1um 54.83um 83.42um
paint via2
box 55.61um 74.52um 56.39um 83.48um
paint metal2
box 55.67um 74.58um 56.33um 83.42um
paint via1
box 55.61um -0.5um 56.39um 83.48um
paint metal2
box 57.11um 74.52um 57.89um 83.48um
paint metal2
box 57.17um 74.58um 57.83um 78.9um
paint via1
box 57.17um 79.1um 57.83um 83.42um
paint via2
box 58.61um 74.52um 59.39um 83.48um
paint metal2
box 58.67um 74.58um 59.33um 83.42um
paint via1
box 58.61um -0.5um 59.39um 83.48um
paint metal2
box 60.11um 74.52um 60.89um 83.48um
paint metal2
box 60.17um 74.58um 60.83um 78.9um
paint via1
box 60.17um 79.1um 60.83um 83.42um
paint via2
box 61.61um 74.52um 62.39um 83.48um
paint metal2
box 61.67um 74.58um 62.33um 83.42um
paint via1
box 61.61um -0.5um 62.39um 83.48um
paint metal2
box 63.11um 74.52um 63.89um 83.48um
paint metal2
box 63.17um 74.58um 63.83um 78.9um
paint via1
box 63.17um 79.1um 63.83um 83.42um
paint via2
box 64.61um 74.52um 65.39um 83.48um
paint metal2
box 64.67um 74.58um 65.33um 83.42um
paint via1
box 64.61um -0.5um 65.39um 83.48um
paint metal2
box 66.11um 74.52um 66.89um 83.48um
paint metal2
box 66.17um 74.58um 66.83um 78.9um
paint via1
box 66.17um 79.1um 66.83um 83.42um
paint via2
box 67.61um 74.52um 68.39um 83.48um
paint metal2
box 67.67um 74.58um 68.33um 83.42um
paint via1
box 67.61um -0.5um 68.39um 83.48um
paint metal2
box 69.11um 74.52um 69.93um 83.48um
paint metal2
box 69.17um 74.58um 69.87um 78.9um
paint via1
box 69.17um 79.1um 69.87um 83.42um
paint via2
box 44um 85.95um 71um 86.45um
paint metal2
box 44.06um 86.01um 57.4um 86.39um
paint via1
box 57.6um 86.01um 70.94um 86.39um
paint via2
box 42um 71um 73um 87.5um
paint nwell
box 67.88um 84.52um 72.9um 85.08um
paint metal2
box 67.88um 84.52um 68.78um 85.08um
paint metal2
box 67.94um 84.58um 68.72um 85.02um
paint via1

# Rn
box 9um 28um 9.5um 28.5um
paint poly
box 9um 61.5um 9.5um 62um
paint poly
box 9um 28.5um 9.5um 61.5um
paint rhigh
box 9.17um 28.14um 9.33um 28.3um
paint pc
box 9.17um 61.7um 9.33um 61.86um
paint pc
box 9.9um 28um 10.4um 28.5um
paint poly
box 9.9um 61.5um 10.4um 62um
paint poly
box 9.9um 28.5um 10.4um 61.5um
paint rhigh
box 10.07um 28.14um 10.23um 28.3um
paint pc
box 10.07um 61.7um 10.23um 61.86um
paint pc
box 10.8um 28um 11.3um 28.5um
paint poly
box 10.8um 61.5um 11.3um 62um
paint poly
box 10.8um 28.5um 11.3um 61.5um
paint rhigh
box 10.97um 28.14um 11.13um 28.3um
paint pc
box 10.97um 61.7um 11.13um 61.86um
paint pc
box 11.7um 28um 12.2um 28.5um
paint poly
box 11.7um 61.5um 12.2um 62um
paint poly
box 11.7um 28.5um 12.2um 61.5um
paint rhigh
box 11.87um 28.14um 12.03um 28.3um
paint pc
box 11.87um 61.7um 12.03um 61.86um
paint pc
box 12.6um 28um 13.1um 28.5um
paint poly
box 12.6um 61.5um 13.1um 62um
paint poly
box 12.6um 28.5um 13.1um 61.5um
paint rhigh
box 12.77um 28.14um 12.93um 28.3um
paint pc
box 12.77um 61.7um 12.93um 61.86um
paint pc
box 13.5um 28um 14um 28.5um
paint poly
box 13.5um 61.5um 14um 62um
paint poly
box 13.5um 28.5um 14um 61.5um
paint rhigh
box 13.67um 28.14um 13.83um 28.3um
paint pc
box 13.67um 61.7um 13.83um 61.86um
paint pc
box 14.4um 28um 14.9um 28.5um
paint poly
box 14.4um 61.5um 14.9um 62um
paint poly
box 14.4um 28.5um 14.9um 61.5um
paint rhigh
box 14.57um 28.14um 14.73um 28.3um
paint pc
box 14.57um 61.7um 14.73um 61.86um
paint pc
box 15.3um 28um 15.8um 28.5um
paint poly
box 15.3um 61.5um 15.8um 62um
paint poly
box 15.3um 28.5um 15.8um 61.5um
paint rhigh
box 15.47um 28.14um 15.63um 28.3um
paint pc
box 15.47um 61.7um 15.63um 61.86um
paint pc
box 16.2um 28um 16.7um 28.5um
paint poly
box 16.2um 61.5um 16.7um 62um
paint poly
box 16.2um 28.5um 16.7um 61.5um
paint rhigh
box 16.37um 28.14um 16.53um 28.3um
paint pc
box 16.37um 61.7um 16.53um 61.86um
paint pc
box 17.1um 28um 17.6um 28.5um
paint poly
box 17.1um 61.5um 17.6um 62um
paint poly
box 17.1um 28.5um 17.6um 61.5um
paint rhigh
box 17.27um 28.14um 17.43um 28.3um
paint pc
box 17.27um 61.7um 17.43um 61.86um
paint pc
box 18um 28um 18.5um 28.5um
paint poly
box 18um 61.5um 18.5um 62um
paint poly
box 18um 28.5um 18.5um 61.5um
paint rhigh
box 18.17um 28.14um 18.33um 28.3um
paint pc
box 18.17um 61.7um 18.33um 61.86um
paint pc
box 18.9um 28um 19.4um 28.5um
paint poly
box 18.9um 61.5um 19.4um 62um
paint poly
box 18.9um 28.5um 19.4um 61.5um
paint rhigh
box 19.07um 28.14um 19.23um 28.3um
paint pc
box 19.07um 61.7um 19.23um 61.86um
paint pc
box 19.8um 28um 20.3um 28.5um
paint poly
box 19.8um 61.5um 20.3um 62um
paint poly
box 19.8um 28.5um 20.3um 61.5um
paint rhigh
box 19.97um 28.14um 20.13um 28.3um
paint pc
box 19.97um 61.7um 20.13um 61.86um
paint pc
box 20.7um 28um 21.2um 28.5um
paint poly
box 20.7um 61.5um 21.2um 62um
paint poly
box 20.7um 28.5um 21.2um 61.5um
paint rhigh
box 20.87um 28.14um 21.03um 28.3um
paint pc
box 20.87um 61.7um 21.03um 61.86um
paint pc
box 21.6um 28um 22.1um 28.5um
paint poly
box 21.6um 61.5um 22.1um 62um
paint poly
box 21.6um 28.5um 22.1um 61.5um
paint rhigh
box 21.77um 28.14um 21.93um 28.3um
paint pc
box 21.77um 61.7um 21.93um 61.86um
paint pc
box 22.5um 28um 23um 28.5um
paint poly
box 22.5um 61.5um 23um 62um
paint poly
box 22.5um 28.5um 23um 61.5um
paint rhigh
box 22.67um 28.14um 22.83um 28.3um
paint pc
box 22.67um 61.7um 22.83um 61.86um
paint pc
box 23.4um 28um 23.9um 28.5um
paint poly
box 23.4um 61.5um 23.9um 62um
paint poly
box 23.4um 28.5um 23.9um 61.5um
paint rhigh
box 23.57um 28.14um 23.73um 28.3um
paint pc
box 23.57um 61.7um 23.73um 61.86um
paint pc
box 24.3um 28um 24.8um 28.5um
paint poly
box 24.3um 61.5um 24.8um 62um
paint poly
box 24.3um 28.5um 24.8um 61.5um
paint rhigh
box 24.47um 28.14um 24.63um 28.3um
paint pc
box 24.47um 61.7um 24.63um 61.86um
paint pc
box 25.2um 28um 25.7um 28.5um
paint poly
box 25.2um 61.5um 25.7um 62um
paint poly
box 25.2um 28.5um 25.7um 61.5um
paint rhigh
box 25.37um 28.14um 25.53um 28.3um
paint pc
box 25.37um 61.7um 25.53um 61.86um
paint pc
box 26.1um 28um 26.6um 28.5um
paint poly
box 26.1um 61.5um 26.6um 62um
paint poly
box 26.1um 28.5um 26.6um 61.5um
paint rhigh
box 26.27um 28.14um 26.43um 28.3um
paint pc
box 26.27um 61.7um 26.43um 61.86um
paint pc
box 27um 28um 27.5um 28.5um
paint poly
box 27um 61.5um 27.5um 62um
paint poly
box 27um 28.5um 27.5um 61.5um
paint rhigh
box 27.17um 28.14um 27.33um 28.3um
paint pc
box 27.17um 61.7um 27.33um 61.86um
paint pc
box 27.9um 28um 28.4um 28.5um
paint poly
box 27.9um 61.5um 28.4um 62um
paint poly
box 27.9um 28.5um 28.4um 61.5um
paint rhigh
box 28.07um 28.14um 28.23um 28.3um
paint pc
box 28.07um 61.7um 28.23um 61.86um
paint pc
box 28.8um 28um 29.3um 28.5um
paint poly
box 28.8um 61.5um 29.3um 62um
paint poly
box 28.8um 28.5um 29.3um 61.5um
paint rhigh
box 28.97um 28.14um 29.13um 28.3um
paint pc
box 28.97um 61.7um 29.13um 61.86um
paint pc
box 29.7um 28um 30.2um 28.5um
paint poly
box 29.7um 61.5um 30.2um 62um
paint poly
box 29.7um 28.5um 30.2um 61.5um
paint rhigh
box 29.87um 28.14um 30.03um 28.3um
paint pc
box 29.87um 61.7um 30.03um 61.86um
paint pc
box 30.6um 28um 31.1um 28.5um
paint poly
box 30.6um 61.5um 31.1um 62um
paint poly
box 30.6um 28.5um 31.1um 61.5um
paint rhigh
box 30.77um 28.14um 30.93um 28.3um
paint pc
box 30.77um 61.7um 30.93um 61.86um
paint pc
box 31.5um 28um 32um 28.5um
paint poly
box 31.5um 61.5um 32um 62um
paint poly
box 31.5um 28.5um 32um 61.5um
paint rhigh
box 31.67um 28.14um 31.83um 28.3um
paint pc
box 31.67um 61.7um 31.83um 61.86um
paint pc
box 9.1um 61.65um 10.3um 62.1um
paint metal1
box 10um 27.9um 11.2um 28.35um
paint metal1
box 10.9um 61.65um 12.1um 62.1um
paint metal1
box 11.8um 27.9um 13um 28.35um
paint metal1
box 12.7um 61.65um 13.9um 62.1um
paint metal1
box 13.6um 27.9um 14.8um 28.35um
paint metal1
box 14.5um 61.65um 15.7um 62.1um
paint metal1
box 15.4um 27.9um 16.6um 28.35um
paint metal1
box 16.3um 61.65um 17.5um 62.1um
paint metal1
box 17.2um 27.9um 18.4um 28.35um
paint metal1
box 18.1um 61.65um 19.3um 62.1um
paint metal1
box 19um 27.9um 20.2um 28.35um
paint metal1
box 19.9um 61.65um 21.1um 62.1um
paint metal1
box 20.8um 27.9um 22um 28.35um
paint metal1
box 21.7um 61.65um 22.9um 62.1um
paint metal1
box 22.6um 27.9um 23.8um 28.35um
paint metal1
box 23.5um 61.65um 24.7um 62.1um
paint metal1
box 24.4um 27.9um 25.6um 28.35um
paint metal1
box 25.3um 61.65um 26.5um 62.1um
paint metal1
box 26.2um 27.9um 27.4um 28.35um
paint metal1
box 27.1um 61.65um 28.3um 62.1um
paint metal1
box 28um 27.9um 29.2um 28.35um
paint metal1
box 28.9um 61.65um 30.1um 62.1um
paint metal1
box 29.8um 27.9um 31um 28.35um
paint metal1
box 30.7um 61.65um 31.9um 62.1um
paint metal1
box 9.1um 27.9um 9.4um 28.35um
paint metal1
box 31.6um 27.9um 31.9um 28.35um
paint metal1
box 7um 27.9um 9.4um 28.35um
paint metal1
box 7um 27.9um 7.6um 28.35um
paint metal2
box 7.06um 27.96um 7.54um 28.29um
paint via1
box 31.6um 27.9um 33.5um 28.35um
paint metal1
box 32.2um 27.5um 33.5um 28.35um
paint metal2
box 32.26um 27.56um 32.75um 28.29um
paint via1
box 32.95um 27.56um 33.44um 28.29um
paint via2

# Rp over an NWell on iovdd
box 44.5um 87um 73.5um 115um
paint nwell
box 71um 89.5um 71.5um 90um
paint poly
box 71um 113um 71.5um 113.5um
paint poly
box 71um 90um 71.5um 113um
paint rhigh
box 71.17um 89.64um 71.33um 89.8um
paint pc
box 71.17um 113.2um 71.33um 113.36um
paint pc
box 70.1um 89.5um 70.6um 90um
paint poly
box 70.1um 113um 70.6um 113.5um
paint poly
box 70.1um 90um 70.6um 113um
paint rhigh
box 70.27um 89.64um 70.43um 89.8um
paint pc
box 70.27um 113.2um 70.43um 113.36um
paint pc
box 69.2um 89.5um 69.7um 90um
paint poly
box 69.2um 113um 69.7um 113.5um
paint poly
box 69.2um 90um 69.7um 113um
paint rhigh
box 69.37um 89.64um 69.53um 89.8um
paint pc
box 69.37um 113.2um 69.53um 113.36um
paint pc
box 68.3um 89.5um 68.8um 90um
paint poly
box 68.3um 113um 68.8um 113.5um
paint poly
box 68.3um 90um 68.8um 113um
paint rhigh
box 68.47um 89.64um 68.63um 89.8um
paint pc
box 68.47um 113.2um 68.63um 113.36um
paint pc
box 67.4um 89.5um 67.9um 90um
paint poly
box 67.4um 113um 67.9um 113.5um
paint poly
box 67.4um 90um 67.9um 113um
paint rhigh
box 67.57um 89.64um 67.73um 89.8um
paint pc
box 67.57um 113.2um 67.73um 113.36um
paint pc
box 66.5um 89.5um 67um 90um
paint poly
box 66.5um 113um 67um 113.5um
paint poly
box 66.5um 90um 67um 113um
paint rhigh
box 66.67um 89.64um 66.83um 89.8um
paint pc
box 66.67um 113.2um 66.83um 113.36um
paint pc
box 65.6um 89.5um 66.1um 90um
paint poly
box 65.6um 113um 66.1um 113.5um
paint poly
box 65.6um 90um 66.1um 113um
paint rhigh
box 65.77um 89.64um 65.93um 89.8um
paint pc
box 65.77um 113.2um 65.93um 113.36um
paint pc
box 64.7um 89.5um 65.2um 90um
paint poly
box 64.7um 113um 65.2um 113.5um
paint poly
box 64.7um 90um 65.2um 113um
paint rhigh
box 64.87um 89.64um 65.03um 89.8um
paint pc
box 64.87um 113.2um 65.03um 113.36um
paint pc
box 63.8um 89.5um 64.3um 90um
paint poly
box 63.8um 113um 64.3um 113.5um
paint poly
box 63.8um 90um 64.3um 113um
paint rhigh
box 63.97um 89.64um 64.13um 89.8um
paint pc
box 63.97um 113.2um 64.13um 113.36um
paint pc
box 62.9um 89.5um 63.4um 90um
paint poly
box 62.9um 113um 63.4um 113.5um
paint poly
box 62.9um 90um 63.4um 113um
paint rhigh
box 63.07um 89.64um 63.23um 89.8um
paint pc
box 63.07um 113.2um 63.23um 113.36um
paint pc
box 62um 89.5um 62.5um 90um
paint poly
box 62um 113um 62.5um 113.5um
paint poly
box 62um 90um 62.5um 113um
paint rhigh
box 62.17um 89.64um 62.33um 89.8um
paint pc
box 62.17um 113.2um 62.33um 113.36um
paint pc
box 61.1um 89.5um 61.6um 90um
paint poly
box 61.1um 113um 61.6um 113.5um
paint poly
box 61.1um 90um 61.6um 113um
paint rhigh
box 61.27um 89.64um 61.43um 89.8um
paint pc
box 61.27um 113.2um 61.43um 113.36um
paint pc
box 60.2um 89.5um 60.7um 90um
paint poly
box 60.2um 113um 60.7um 113.5um
paint poly
box 60.2um 90um 60.7um 113um
paint rhigh
box 60.37um 89.64um 60.53um 89.8um
paint pc
box 60.37um 113.2um 60.53um 113.36um
paint pc
box 59.3um 89.5um 59.8um 90um
paint poly
box 59.3um 113um 59.8um 113.5um
paint poly
box 59.3um 90um 59.8um 113um
paint rhigh
box 59.47um 89.64um 59.63um 89.8um
paint pc
box 59.47um 113.2um 59.63um 113.36um
paint pc
box 58.4um 89.5um 58.9um 90um
paint poly
box 58.4um 113um 58.9um 113.5um
paint poly
box 58.4um 90um 58.9um 113um
paint rhigh
box 58.57um 89.64um 58.73um 89.8um
paint pc
box 58.57um 113.2um 58.73um 113.36um
paint pc
box 57.5um 89.5um 58um 90um
paint poly
box 57.5um 113um 58um 113.5um
paint poly
box 57.5um 90um 58um 113um
paint rhigh
box 57.67um 89.64um 57.83um 89.8um
paint pc
box 57.67um 113.2um 57.83um 113.36um
paint pc
box 56.6um 89.5um 57.1um 90um
paint poly
box 56.6um 113um 57.1um 113.5um
paint poly
box 56.6um 90um 57.1um 113um
paint rhigh
box 56.77um 89.64um 56.93um 89.8um
paint pc
box 56.77um 113.2um 56.93um 113.36um
paint pc
box 55.7um 89.5um 56.2um 90um
paint poly
box 55.7um 113um 56.2um 113.5um
paint poly
box 55.7um 90um 56.2um 113um
paint rhigh
box 55.87um 89.64um 56.03um 89.8um
paint pc
box 55.87um 113.2um 56.03um 113.36um
paint pc
box 54.8um 89.5um 55.3um 90um
paint poly
box 54.8um 113um 55.3um 113.5um
paint poly
box 54.8um 90um 55.3um 113um
paint rhigh
box 54.97um 89.64um 55.13um 89.8um
paint pc
box 54.97um 113.2um 55.13um 113.36um
paint pc
box 53.9um 89.5um 54.4um 90um
paint poly
box 53.9um 113um 54.4um 113.5um
paint poly
box 53.9um 90um 54.4um 113um
paint rhigh
box 54.07um 89.64um 54.23um 89.8um
paint pc
box 54.07um 113.2um 54.23um 113.36um
paint pc
box 53um 89.5um 53.5um 90um
paint poly
box 53um 113um 53.5um 113.5um
paint poly
box 53um 90um 53.5um 113um
paint rhigh
box 53.17um 89.64um 53.33um 89.8um
paint pc
box 53.17um 113.2um 53.33um 113.36um
paint pc
box 52.1um 89.5um 52.6um 90um
paint poly
box 52.1um 113um 52.6um 113.5um
paint poly
box 52.1um 90um 52.6um 113um
paint rhigh
box 52.27um 89.64um 52.43um 89.8um
paint pc
box 52.27um 113.2um 52.43um 113.36um
paint pc
box 51.2um 89.5um 51.7um 90um
paint poly
box 51.2um 113um 51.7um 113.5um
paint poly
box 51.2um 90um 51.7um 113um
paint rhigh
box 51.37um 89.64um 51.53um 89.8um
paint pc
box 51.37um 113.2um 51.53um 113.36um
paint pc
box 50.3um 89.5um 50.8um 90um
paint poly
box 50.3um 113um 50.8um 113.5um
paint poly
box 50.3um 90um 50.8um 113um
paint rhigh
box 50.47um 89.64um 50.63um 89.8um
paint pc
box 50.47um 113.2um 50.63um 113.36um
paint pc
box 49.4um 89.5um 49.9um 90um
paint poly
box 49.4um 113um 49.9um 113.5um
paint poly
box 49.4um 90um 49.9um 113um
paint rhigh
box 49.57um 89.64um 49.73um 89.8um
paint pc
box 49.57um 113.2um 49.73um 113.36um
paint pc
box 48.5um 89.5um 49um 90um
paint poly
box 48.5um 113um 49um 113.5um
paint poly
box 48.5um 90um 49um 113um
paint rhigh
box 48.67um 89.64um 48.83um 89.8um
paint pc
box 48.67um 113.2um 48.83um 113.36um
paint pc
box 47.6um 89.5um 48.1um 90um
paint poly
box 47.6um 113um 48.1um 113.5um
paint poly
box 47.6um 90um 48.1um 113um
paint rhigh
box 47.77um 89.64um 47.93um 89.8um
paint pc
box 47.77um 113.2um 47.93um 113.36um
paint pc
box 46.7um 89.5um 47.2um 90um
paint poly
box 46.7um 113um 47.2um 113.5um
paint poly
box 46.7um 90um 47.2um 113um
paint rhigh
box 46.87um 89.64um 47.03um 89.8um
paint pc
box 46.87um 113.2um 47.03um 113.36um
paint pc
box 45.8um 89.5um 46.3um 90um
paint poly
box 45.8um 113um 46.3um 113.5um
paint poly
box 45.8um 90um 46.3um 113um
paint rhigh
box 45.97um 89.64um 46.13um 89.8um
paint pc
box 45.97um 113.2um 46.13um 113.36um
paint pc
box 70.2um 113.15um 71.4um 113.6um
paint metal1
box 69.3um 89.4um 70.5um 89.85um
paint metal1
box 68.4um 113.15um 69.6um 113.6um
paint metal1
box 67.5um 89.4um 68.7um 89.85um
paint metal1
box 66.6um 113.15um 67.8um 113.6um
paint metal1
box 65.7um 89.4um 66.9um 89.85um
paint metal1
box 64.8um 113.15um 66um 113.6um
paint metal1
box 63.9um 89.4um 65.1um 89.85um
paint metal1
box 63um 113.15um 64.2um 113.6um
paint metal1
box 62.1um 89.4um 63.3um 89.85um
paint metal1
box 61.2um 113.15um 62.4um 113.6um
paint metal1
box 60.3um 89.4um 61.5um 89.85um
paint metal1
box 59.4um 113.15um 60.6um 113.6um
paint metal1
box 58.5um 89.4um 59.7um 89.85um
paint metal1
box 57.6um 113.15um 58.8um 113.6um
paint metal1
box 56.7um 89.4um 57.9um 89.85um
paint metal1
box 55.8um 113.15um 57um 113.6um
paint metal1
box 54.9um 89.4um 56.1um 89.85um
paint metal1
box 54um 113.15um 55.2um 113.6um
paint metal1
box 53.1um 89.4um 54.3um 89.85um
paint metal1
box 52.2um 113.15um 53.4um 113.6um
paint metal1
box 51.3um 89.4um 52.5um 89.85um
paint metal1
box 50.4um 113.15um 51.6um 113.6um
paint metal1
box 49.5um 89.4um 50.7um 89.85um
paint metal1
box 48.6um 113.15um 49.8um 113.6um
paint metal1
box 47.7um 89.4um 48.9um 89.85um
paint metal1
box 46.8um 113.15um 48um 113.6um
paint metal1
box 45.9um 89.4um 47.1um 89.85um
paint metal1
box 71.1um 89.4um 71.4um 89.85um
paint metal1
box 45.9um 113.15um 46.2um 113.6um
paint metal1
box 71.1um 89.4um 72.9um 89.85um
paint metal1
box 72.3um 89.4um 72.9um 89.85um
paint metal2
box 72.36um 89.46um 72.84um 89.79um
paint via1
box 44.3um 113.15um 46.2um 113.6um
paint metal1
box 44.3um 113.15um 45.6um 114um
paint metal2
box 44.36um 113.21um 44.85um 113.94um
paint via1
box 45.05um 113.21um 45.54um 113.94um
paint via2

# Cload on the NMOS gate, to iovss
box 10.4um 134.84um 51.6um 139.16um
paint metal5
box 11um 135.44um 51um 138.56um
paint mimcap
box 11.6um 136.04um 50.4um 137.96um
paint mimcc
box 11.2um 135.64um 50.8um 138.36um
paint metal6
box 10.4um 133.5um 51.6um 135.44um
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

# Cload on the PMOS gate, to iovdd
box 11.4um 119.84um 71.1um 125.16um
paint metal5
box 12um 120.44um 70.5um 124.56um
paint mimcap
box 12.6um 121.04um 69.9um 123.96um
paint mimcc
box 12.2um 120.64um 70.3um 124.36um
paint metal6
box 11.4um 118.5um 71.1um 120.44um
paint metal5
box 72.1um 120.64um 74.5um 124.36um
paint metal3
box 72.1um 120.64um 74.5um 124.36um
paint metal4
box 72.1um 120.64um 74.5um 124.36um
paint metal5
box 72.4um 120.94um 74.2um 124.06um
paint via2
box 72.4um 120.94um 74.2um 124.06um
paint via3
box 72.4um 120.94um 74.2um 124.06um
paint via4
box 72.6um 121.14um 74um 123.86um
paint via5
box 69.5um 120.64um 74.5um 124.36um
paint metal6

# output PMOS
box 13um 75um 32um 85um
paint hvpdiff
box 13.07um 75.07um 13.89um 84.93um
paint hvpdc
box 13.07um 75.02um 13.89um 84.98um
paint metal1
box 14.61um 75.07um 15.39um 84.93um
paint hvpdc
box 14.61um 75.02um 15.39um 84.98um
paint metal1
box 16.11um 75.07um 16.89um 84.93um
paint hvpdc
box 16.11um 75.02um 16.89um 84.98um
paint metal1
box 17.61um 75.07um 18.39um 84.93um
paint hvpdc
box 17.61um 75.02um 18.39um 84.98um
paint metal1
box 19.11um 75.07um 19.89um 84.93um
paint hvpdc
box 19.11um 75.02um 19.89um 84.98um
paint metal1
box 20.61um 75.07um 21.39um 84.93um
paint hvpdc
box 20.61um 75.02um 21.39um 84.98um
paint metal1
box 22.11um 75.07um 22.89um 84.93um
paint hvpdc
box 22.11um 75.02um 22.89um 84.98um
paint metal1
box 23.61um 75.07um 24.39um 84.93um
paint hvpdc
box 23.61um 75.02um 24.39um 84.98um
paint metal1
box 25.11um 75.07um 25.89um 84.93um
paint hvpdc
box 25.11um 75.02um 25.89um 84.98um
paint metal1
box 26.61um 75.07um 27.39um 84.93um
paint hvpdc
box 26.61um 75.02um 27.39um 84.98um
paint metal1
box 28.11um 75.07um 28.89um 84.93um
paint hvpdc
box 28.11um 75.02um 28.89um 84.98um
paint metal1
box 29.61um 75.07um 30.39um 84.93um
paint hvpdc
box 29.61um 75.02um 30.39um 84.98um
paint metal1
box 31.11um 75.07um 31.93um 84.93um
paint hvpdc
box 31.11um 75.02um 31.93um 84.98um
paint metal1
box 14um 74.82um 14.5um 86.2um
paint poly
box 15.5um 74.82um 16um 86.2um
paint poly
box 17um 74.82um 17.5um 86.2um
paint poly
box 18.5um 74.82um 19um 86.2um
paint poly
box 20um 74.82um 20.5um 86.2um
paint poly
box 21.5um 74.82um 22um 86.2um
paint poly
box 23um 74.82um 23.5um 86.2um
paint poly
box 24.5um 74.82um 25um 86.2um
paint poly
box 26um 74.82um 26.5um 86.2um
paint poly
box 27.5um 74.82um 28um 86.2um
paint poly
box 29um 74.82um 29.5um 86.2um
paint poly
box 30.5um 74.82um 31um 86.2um
paint poly
box 13.9um 85.4um 31um 86.2um
paint poly
box 14.07um 85.57um 30.83um 86.03um
paint pc
box 14.02um 85.52um 30.88um 86.08um
paint metal1
box 11um 73um 34um 73.6um
paint hvntap
box 11.07um 73.07um 33.93um 73.53um
paint hvntapc
box 11.02um 73.02um 33.98um 73.58um
paint metal1
box 11um 86.9um 34um 87.5um
paint hvntap
box 11.07um 86.97um 33.93um 87.43um
paint hvntapc
box 11.02um 86.92um 33.98um 87.48um
paint metal1
box 11um 73.6um 11.6um 86.9um
paint hvntap
box 11.07um 73.67um 11.53um 86.83um
paint hvntapc
box 11.02um 73.62um 11.58um 86.88um
paint metal1
box 33.4um 73.6um 34um 86.9um
paint hvntap
box 33.47um 73.67um 33.93um 86.83um
paint hvntapc
box 33.42um 73.62um 33.98um 86.88um
paint metal1
box 11.02um 73.02um 11.58um 87.48um
paint metal1
box 33.42um 73.02um 33.98um 87.48um
paint metal1
box 10um 72um 35um 88.5um
paint nwell
box 13.07um 75.52um 13.89um 84.48um
paint metal2
box 13.13um 75.58um 13.83um 79.9um
paint via1
box 13.13um 80.1um 13.83um 84.42um
paint via2
box 14.61um 75.52um 15.39um 84.48um
paint metal2
box 14.67um 75.58um 15.33um 84.42um
paint via1
box 14.61um 68.5um 15.39um 84.48um
paint metal2
box 16.11um 75.52um 16.89um 84.48um
paint metal2
box 16.17um 75.58um 16.83um 79.9um
paint via1
box 16.17um 80.1um 16.83um 84.42um
paint via2
box 17.61um 75.52um 18.39um 84.48um
paint metal2
box 17.67um 75.58um 18.33um 84.42um
paint via1
box 17.61um 68.5um 18.39um 84.48um
paint metal2
box 19.11um 75.52um 19.89um 84.48um
paint metal2
box 19.17um 75.58um 19.83um 79.9um
paint via1
box 19.17um 80.1um 19.83um 84.42um
paint via2
box 20.61um 75.52um 21.39um 84.48um
paint metal2
box 20.67um 75.58um 21.33um 84.42um
paint via1
box 20.61um 68.5um 21.39um 84.48um
paint metal2
box 22.11um 75.52um 22.89um 84.48um
paint metal2
box 22.17um 75.58um 22.83um 79.9um
paint via1
box 22.17um 80.1um 22.83um 84.42um
paint via2
box 23.61um 75.52um 24.39um 84.48um
paint metal2
box 23.67um 75.58um 24.33um 84.42um
paint via1
box 23.61um 68.5um 24.39um 84.48um
paint metal2
box 25.11um 75.52um 25.89um 84.48um
paint metal2
box 25.17um 75.58um 25.83um 79.9um
paint via1
box 25.17um 80.1um 25.83um 84.42um
paint via2
box 26.61um 75.52um 27.39um 84.48um
paint metal2
box 26.67um 75.58um 27.33um 84.42um
paint via1
box 26.61um 68.5um 27.39um 84.48um
paint metal2
box 28.11um 75.52um 28.89um 84.48um
paint metal2
box 28.17um 75.58um 28.83um 79.9um
paint via1
box 28.17um 80.1um 28.83um 84.42um
paint via2
box 29.61um 75.52um 30.39um 84.48um
paint metal2
box 29.67um 75.58um 30.33um 84.42um
paint via1
box 29.61um 68.5um 30.39um 84.48um
paint metal2
box 31.11um 75.52um 31.93um 84.48um
paint metal2
box 31.17um 75.58um 31.87um 79.9um
paint via1
box 31.17um 80.1um 31.87um 84.42um
paint via2
box 14.61um 68.5um 41.5um 70.5um
paint metal2
box 12um 86.95um 27.6um 87.45um
paint metal2
box 12.06um 87.01um 19.7um 87.39um
paint via1
box 19.9um 87.01um 27.54um 87.39um
paint via2
box 29.8um 86.95um 33um 87.45um
paint metal2
box 29.86um 87.01um 31.3um 87.39um
paint via1
box 31.5um 87.01um 32.94um 87.39um
paint via2

# output NMOS
box 28.5um 125.5um 35.9um 135.5um
paint hvndiff
box 28.57um 125.57um 29.39um 135.43um
paint hvndc
box 28.57um 125.52um 29.39um 135.48um
paint metal1
box 30.21um 125.57um 30.99um 135.43um
paint hvndc
box 30.21um 125.52um 30.99um 135.48um
paint metal1
box 31.81um 125.57um 32.59um 135.43um
paint hvndc
box 31.81um 125.52um 32.59um 135.48um
paint metal1
box 33.41um 125.57um 34.19um 135.43um
paint hvndc
box 33.41um 125.52um 34.19um 135.48um
paint metal1
box 35.01um 125.57um 35.83um 135.43um
paint hvndc
box 35.01um 125.52um 35.83um 135.48um
paint metal1
box 29.5um 124.6um 30.1um 135.68um
paint poly
box 31.1um 124.6um 31.7um 135.68um
paint poly
box 32.7um 124.6um 33.3um 135.68um
paint poly
box 34.3um 124.6um 34.9um 135.68um
paint poly
box 29.5um 124.6um 34.9um 125.1um
paint poly
box 29.67um 124.77um 34.73um 124.93um
paint pc
box 29.62um 124.72um 34.78um 124.98um
paint metal1
box 26.5um 123um 37.9um 123.6um
paint hvptap
box 26.57um 123.07um 37.83um 123.53um
paint hvptapc
box 26.52um 123.02um 37.88um 123.58um
paint metal1
box 26.5um 136.9um 37.9um 137.5um
paint hvptap
box 26.57um 136.97um 37.83um 137.43um
paint hvptapc
box 26.52um 136.92um 37.88um 137.48um
paint metal1
box 26.5um 123.6um 27.1um 136.9um
paint hvptap
box 26.57um 123.67um 27.03um 136.83um
paint hvptapc
box 26.52um 123.62um 27.08um 136.88um
paint metal1
box 37.3um 123.6um 37.9um 136.9um
paint hvptap
box 37.37um 123.67um 37.83um 136.83um
paint hvptapc
box 37.32um 123.62um 37.88um 136.88um
paint metal1
box 26.52um 123.02um 27.08um 137.48um
paint metal1
box 37.32um 123.02um 37.88um 137.48um
paint metal1
box 28.57um 129.4um 29.39um 133.6um
paint metal2
box 28.63um 129.46um 29.33um 131.4um
paint via1
box 28.63um 131.6um 29.33um 133.54um
paint via2
box 30.21um 126.1um 30.99um 128.6um
paint metal2
box 30.27um 126.16um 30.93um 128.54um
paint via1
box 31.81um 129.4um 32.59um 133.6um
paint metal2
box 31.87um 129.46um 32.53um 131.4um
paint via1
box 31.87um 131.6um 32.53um 133.54um
paint via2
box 33.41um 126.1um 34.19um 128.6um
paint metal2
box 33.47um 126.16um 34.13um 128.54um
paint via1
box 35.01um 129.4um 35.83um 133.6um
paint metal2
box 35.07um 129.46um 35.77um 131.4um
paint via1
box 35.07um 131.6um 35.77um 133.54um
paint via2
box 30.21um 126.1um 41.5um 128.6um
paint metal2
box 40um 111.5um 41.5um 128.6um
paint metal2
box 26.55um 126.4um 27.05um 133.6um
paint metal2
box 26.61um 126.46um 26.99um 129.9um
paint via1
box 26.61um 130.1um 26.99um 133.54um
paint via2
box 33.2um 124.6um 33.6um 125.03um
paint metal1
box 33.255um 124.705um 33.545um 124.995um
paint via1

# vdd detector pull-up
box 3um 64.5um 44.6um 64.8um
paint hvpdiff
box 3.07um 64.57um 3.69um 64.73um
paint hvpdc
box 3.07um 64.52um 3.69um 64.78um
paint metal1
box 43.91um 64.57um 44.53um 64.73um
paint hvpdc
box 43.91um 64.52um 44.53um 64.78um
paint metal1
box 3.8um 63.6um 43.8um 64.98um
paint poly
box 3.8um 63.6um 43.8um 64.1um
paint poly
box 3.97um 63.77um 43.63um 63.93um
paint pc
box 3.92um 63.72um 43.68um 63.98um
paint metal1
box 11um 65.2um 44.6um 65.5um
paint hvntap
box 11.07um 65.27um 44.53um 65.43um
paint hvntapc
box 11.02um 65.22um 44.58um 65.48um
paint metal1
box 2.38um 63.88um 45.22um 65.42um
paint nwell
box 10.38um 63.88um 45.22um 66.12um
paint nwell
box 43.91um 64.52um 44.53um 65.48um
paint metal1
box 43.91um 64.52um 44.53um 65.48um
paint metal2
box 43.97um 64.58um 44.47um 65.42um
paint via1
box 43.91um 64.52um 44.53um 67um
paint metal2
box 43.97um 66.2um 44.47um 66.9um
paint via2
box 3.92um 59um 4.72um 63.98um
paint metal1
box 3.92um 59um 4.72um 59.9um
paint metal2
box 3.98um 59.06um 4.66um 59.35um
paint via1
box 3.98um 59.55um 4.66um 59.84um
paint via2
box 3.07um 64.52um 10.1um 64.78um
paint metal1
box 9.7um 64.52um 10.1um 65.2um
paint metal1
box 9.755um 64.805um 10.045um 65.095um
paint via1
box 9.75um 64.8um 10.05um 100.525um
paint metal2

# vdd detector load
box 13um 60.84um 54.2um 65.16um
paint metal5
box 13.6um 61.44um 53.6um 64.56um
paint mimcap
box 14.2um 62.04um 53um 63.96um
paint mimcc
box 13.8um 61.64um 53.4um 64.36um
paint metal6
box 13um 64.56um 54.2um 66.5um
paint metal5
box 9.3um 61.64um 12.2um 64.36um
paint metal3
box 9.3um 61.64um 12.2um 64.36um
paint metal4
box 9.3um 61.64um 12.2um 64.36um
paint metal5
box 9.6um 61.94um 11.9um 64.06um
paint via2
box 9.6um 61.94um 11.9um 64.06um
paint via3
box 9.6um 61.94um 11.9um 64.06um
paint via4
box 9.8um 62.14um 11.7um 63.86um
paint via5
box 9.3um 61.64um 14.6um 64.36um
paint metal6
box 9.75um 63.86um 10.05um 64.9um
paint metal2

# logic on iovdd
box 8.2um 102.1um 14.6um 106.1um
paint hvndiff
box 8.27um 102.17um 8.89um 106.03um
paint hvndc
box 8.27um 102.12um 8.89um 106.08um
paint metal1
box 9.71um 102.17um 10.29um 106.03um
paint hvndc
box 9.71um 102.12um 10.29um 106.08um
paint metal1
box 11.11um 102.17um 11.69um 106.03um
paint hvndc
box 11.11um 102.12um 11.69um 106.08um
paint metal1
box 12.51um 102.17um 13.09um 106.03um
paint hvndc
box 12.51um 102.12um 13.09um 106.08um
paint metal1
box 13.91um 102.17um 14.53um 106.03um
paint hvndc
box 13.91um 102.12um 14.53um 106.08um
paint metal1
box 9um 101.2um 9.6um 106.28um
paint poly
box 9um 101.2um 9.6um 101.7um
paint poly
box 9.17um 101.37um 9.43um 101.53um
paint pc
box 9.12um 101.32um 9.48um 101.58um
paint metal1
box 10.4um 101.2um 11um 106.28um
paint poly
box 10.4um 101.2um 11um 101.7um
paint poly
box 10.57um 101.37um 10.83um 101.53um
paint pc
box 10.52um 101.32um 10.88um 101.58um
paint metal1
box 11.8um 101.92um 12.4um 107um
paint poly
box 11.8um 106.5um 12.4um 107um
paint poly
box 11.97um 106.67um 12.23um 106.83um
paint pc
box 11.92um 106.62um 12.28um 106.88um
paint metal1
box 13.2um 101.92um 13.8um 107um
paint poly
box 13.2um 106.5um 13.8um 107um
paint poly
box 13.37um 106.67um 13.63um 106.83um
paint pc
box 13.32um 106.62um 13.68um 106.88um
paint metal1
box 11um 90um 14.4um 90.5um
paint hvpdiff
box 11.07um 90.07um 11.69um 90.43um
paint hvpdc
box 11.07um 90.02um 11.69um 90.48um
paint metal1
box 12.41um 90.07um 12.99um 90.43um
paint hvpdc
box 12.41um 90.02um 12.99um 90.48um
paint metal1
box 13.71um 90.07um 14.33um 90.43um
paint hvpdc
box 13.71um 90.02um 14.33um 90.48um
paint metal1
box 11.8um 89.82um 12.3um 91.4um
paint poly
box 11.8um 90.9um 12.3um 91.4um
paint poly
box 11.97um 91.07um 12.13um 91.23um
paint pc
box 11.92um 91.02um 12.18um 91.28um
paint metal1
box 13.1um 89.82um 13.6um 91.4um
paint poly
box 13.1um 90.9um 13.6um 91.4um
paint poly
box 13.27um 91.07um 13.43um 91.23um
paint pc
box 13.22um 91.02um 13.48um 91.28um
paint metal1
box 16um 102.1um 19.6um 106.1um
paint hvndiff
box 16.07um 102.17um 16.69um 106.03um
paint hvndc
box 16.07um 102.12um 16.69um 106.08um
paint metal1
box 17.51um 102.17um 18.09um 106.03um
paint hvndc
box 17.51um 102.12um 18.09um 106.08um
paint metal1
box 18.91um 102.17um 19.53um 106.03um
paint hvndc
box 18.91um 102.12um 19.53um 106.08um
paint metal1
box 16.8um 101.92um 17.4um 107um
paint poly
box 16.8um 106.5um 17.4um 107um
paint poly
box 16.97um 106.67um 17.23um 106.83um
paint pc
box 16.92um 106.62um 17.28um 106.88um
paint metal1
box 18.2um 101.92um 18.8um 107um
paint poly
box 18.2um 106.5um 18.8um 107um
paint poly
box 18.37um 106.67um 18.63um 106.83um
paint pc
box 18.32um 106.62um 18.68um 106.88um
paint metal1
box 16um 90um 19.4um 90.5um
paint hvpdiff
box 16.07um 90.07um 16.69um 90.43um
paint hvpdc
box 16.07um 90.02um 16.69um 90.48um
paint metal1
box 17.41um 90.07um 17.99um 90.43um
paint hvpdc
box 17.41um 90.02um 17.99um 90.48um
paint metal1
box 18.71um 90.07um 19.33um 90.43um
paint hvpdc
box 18.71um 90.02um 19.33um 90.48um
paint metal1
box 16.8um 89.82um 17.3um 91.4um
paint poly
box 16.8um 90.9um 17.3um 91.4um
paint poly
box 16.97um 91.07um 17.13um 91.23um
paint pc
box 16.92um 91.02um 17.18um 91.28um
paint metal1
box 18.1um 89.82um 18.6um 91.4um
paint poly
box 18.1um 90.9um 18.6um 91.4um
paint poly
box 18.27um 91.07um 18.43um 91.23um
paint pc
box 18.22um 91.02um 18.48um 91.28um
paint metal1
box 21um 102.1um 23.2um 103.1um
paint hvndiff
box 21.07um 102.17um 21.69um 103.03um
paint hvndc
box 21.07um 102.12um 21.69um 103.08um
paint metal1
box 22.51um 102.17um 23.13um 103.03um
paint hvndc
box 22.51um 102.12um 23.13um 103.08um
paint metal1
box 21.8um 101.2um 22.4um 103.28um
paint poly
box 21.8um 101.2um 22.4um 101.7um
paint poly
box 21.97um 101.37um 22.23um 101.53um
paint pc
box 21.92um 101.32um 22.28um 101.58um
paint metal1
box 21um 90um 23.1um 92um
paint hvpdiff
box 21.07um 90.07um 21.69um 91.93um
paint hvpdc
box 21.07um 90.02um 21.69um 91.98um
paint metal1
box 22.41um 90.07um 23.03um 91.93um
paint hvpdc
box 22.41um 90.02um 23.03um 91.98um
paint metal1
box 21.8um 89.82um 22.3um 92.9um
paint poly
box 21.8um 92.4um 22.3um 92.9um
paint poly
box 21.97um 92.57um 22.13um 92.73um
paint pc
box 21.92um 92.52um 22.18um 92.78um
paint metal1
box 24um 102.1um 26.2um 104.1um
paint hvndiff
box 24.07um 102.17um 24.69um 104.03um
paint hvndc
box 24.07um 102.12um 24.69um 104.08um
paint metal1
box 25.51um 102.17um 26.13um 104.03um
paint hvndc
box 25.51um 102.12um 26.13um 104.08um
paint metal1
box 24.8um 101.92um 25.4um 105um
paint poly
box 24.8um 104.5um 25.4um 105um
paint poly
box 24.97um 104.67um 25.23um 104.83um
paint pc
box 24.92um 104.62um 25.28um 104.88um
paint metal1
box 27um 102.1um 30.6um 104.1um
paint hvndiff
box 27.07um 102.17um 27.69um 104.03um
paint hvndc
box 27.07um 102.12um 27.69um 104.08um
paint metal1
box 28.51um 102.17um 29.09um 104.03um
paint hvndc
box 28.51um 102.12um 29.09um 104.08um
paint metal1
box 29.91um 102.17um 30.53um 104.03um
paint hvndc
box 29.91um 102.12um 30.53um 104.08um
paint metal1
box 27.8um 101.2um 28.4um 104.28um
paint poly
box 27.8um 101.2um 28.4um 101.7um
paint poly
box 27.97um 101.37um 28.23um 101.53um
paint pc
box 27.92um 101.32um 28.28um 101.58um
paint metal1
box 29.2um 101.2um 29.8um 104.28um
paint poly
box 29.2um 101.2um 29.8um 101.7um
paint poly
box 29.37um 101.37um 29.63um 101.53um
paint pc
box 29.32um 101.32um 29.68um 101.58um
paint metal1
box 27um 90um 30.4um 94um
paint hvpdiff
box 27.07um 90.07um 27.69um 93.93um
paint hvpdc
box 27.07um 90.02um 27.69um 93.98um
paint metal1
box 28.41um 90.07um 28.99um 93.93um
paint hvpdc
box 28.41um 90.02um 28.99um 93.98um
paint metal1
box 29.71um 90.07um 30.33um 93.93um
paint hvpdc
box 29.71um 90.02um 30.33um 93.98um
paint metal1
box 27.8um 89.82um 28.3um 94.9um
paint poly
box 27.8um 94.4um 28.3um 94.9um
paint poly
box 27.97um 94.57um 28.13um 94.73um
paint pc
box 27.92um 94.52um 28.18um 94.78um
paint metal1
box 29.1um 89.82um 29.6um 94.9um
paint poly
box 29.1um 94.4um 29.6um 94.9um
paint poly
box 29.27um 94.57um 29.43um 94.73um
paint pc
box 29.22um 94.52um 29.48um 94.78um
paint metal1
box 31.6um 102.1um 35.2um 105.1um
paint hvndiff
box 31.67um 102.17um 32.29um 105.03um
paint hvndc
box 31.67um 102.12um 32.29um 105.08um
paint metal1
box 33.11um 102.17um 33.69um 105.03um
paint hvndc
box 33.11um 102.12um 33.69um 105.08um
paint metal1
box 34.51um 102.17um 35.13um 105.03um
paint hvndc
box 34.51um 102.12um 35.13um 105.08um
paint metal1
box 32.4um 101.2um 33um 105.28um
paint poly
box 32.4um 101.2um 33um 101.7um
paint poly
box 32.57um 101.37um 32.83um 101.53um
paint pc
box 32.52um 101.32um 32.88um 101.58um
paint metal1
box 33.8um 101.2um 34.4um 105.28um
paint poly
box 33.8um 101.2um 34.4um 101.7um
paint poly
box 33.97um 101.37um 34.23um 101.53um
paint pc
box 33.92um 101.32um 34.28um 101.58um
paint metal1
box 31.6um 90um 37.6um 96um
paint hvpdiff
box 31.67um 90.07um 32.29um 95.93um
paint hvpdc
box 31.67um 90.02um 32.29um 95.98um
paint metal1
box 33.01um 90.07um 33.59um 95.93um
paint hvpdc
box 33.01um 90.02um 33.59um 95.98um
paint metal1
box 34.31um 90.07um 34.89um 95.93um
paint hvpdc
box 34.31um 90.02um 34.89um 95.98um
paint metal1
box 35.61um 90.07um 36.19um 95.93um
paint hvpdc
box 35.61um 90.02um 36.19um 95.98um
paint metal1
box 36.91um 90.07um 37.53um 95.93um
paint hvpdc
box 36.91um 90.02um 37.53um 95.98um
paint metal1
box 32.4um 89.82um 32.9um 96.9um
paint poly
box 32.4um 96.4um 32.9um 96.9um
paint poly
box 32.57um 96.57um 32.73um 96.73um
paint pc
box 32.52um 96.52um 32.78um 96.78um
paint metal1
box 33.7um 89.82um 34.2um 96.9um
paint poly
box 33.7um 96.4um 34.2um 96.9um
paint poly
box 33.87um 96.57um 34.03um 96.73um
paint pc
box 33.82um 96.52um 34.08um 96.78um
paint metal1
box 35um 89.82um 35.5um 96.9um
paint poly
box 35um 96.4um 35.5um 96.9um
paint poly
box 35.17um 96.57um 35.33um 96.73um
paint pc
box 35.12um 96.52um 35.38um 96.78um
paint metal1
box 36.3um 89.82um 36.8um 96.9um
paint poly
box 36.3um 96.4um 36.8um 96.9um
paint poly
box 36.47um 96.57um 36.63um 96.73um
paint pc
box 36.42um 96.52um 36.68um 96.78um
paint metal1
box 10.2um 88um 38.3um 96.8um
paint nwell
box 10.9um 88.8um 37.6um 89.4um
paint hvntap
box 10.97um 88.87um 37.53um 89.33um
paint hvntapc
box 10.92um 88.82um 37.58um 89.38um
paint metal1
box 9.4um 108um 38um 108.6um
paint hvptap
box 9.47um 108.07um 37.93um 108.53um
paint hvptapc
box 9.42um 108.02um 37.98um 108.58um
paint metal1

# hv sources to the taps
box 12.41um 88.9um 12.99um 90.12um
paint metal1
box 17.41um 88.9um 17.99um 90.12um
paint metal1
box 21.07um 88.9um 21.69um 90.12um
paint metal1
box 27.07um 88.9um 27.69um 90.12um
paint metal1
box 29.71um 88.9um 30.33um 90.12um
paint metal1
box 31.67um 88.9um 32.29um 90.12um
paint metal1
box 36.91um 88.9um 37.53um 90.12um
paint metal1
box 9.71um 105.98um 10.29um 108.5um
paint metal1
box 12.51um 105.98um 13.09um 108.5um
paint metal1
box 17.51um 105.98um 18.09um 108.5um
paint metal1
box 21.07um 102.98um 21.69um 108.5um
paint metal1
box 24.07um 103.98um 24.69um 108.5um
paint metal1
box 29.91um 103.98um 30.53um 108.5um
paint metal1
box 31.67um 104.98um 32.29um 108.5um
paint metal1
box 34.51um 104.98um 35.13um 108.5um
paint metal1

# hv taps to the supplies
box 24.6um 88.82um 26.4um 89.38um
paint metal2
box 24.66um 88.88um 25.4um 89.32um
paint via1
box 25.6um 88.88um 26.34um 89.32um
paint via2
box 4.2um 108.02um 9.9um 108.58um
paint metal1
box 4.355um 108.155um 4.645um 108.445um
paint via1

# hv column links
box 11.255um 90.19um 11.545um 90.48um
paint via1
box 11.255um 102.12um 11.545um 102.41um
paint via1
box 11.25um 90.19um 11.55um 102.41um
paint metal2
box 11.255um 97.435um 11.545um 97.725um
paint via1
box 13.975um 90.19um 14.265um 90.48um
paint via1
box 13.975um 102.12um 14.265um 102.41um
paint via1
box 13.97um 90.19um 14.27um 102.41um
paint metal2
box 13.975um 97.995um 14.265um 98.285um
paint via1
box 16.235um 90.19um 16.525um 90.48um
paint via1
box 16.235um 102.12um 16.525um 102.41um
paint via1
box 16.23um 90.19um 16.53um 102.41um
paint metal2
box 16.235um 98.555um 16.525um 98.845um
paint via1
box 18.975um 90.19um 19.265um 90.48um
paint via1
box 18.975um 102.12um 19.265um 102.41um
paint via1
box 18.97um 90.19um 19.27um 102.41um
paint metal2
box 18.975um 99.115um 19.265um 99.405um
paint via1
box 22.625um 91.69um 22.915um 91.98um
paint via1
box 22.625um 102.12um 22.915um 102.41um
paint via1
box 22.62um 91.69um 22.92um 102.41um
paint metal2
box 22.625um 99.675um 22.915um 99.965um
paint via1

# hv channel tracks
box 13.2um 91.02um 13.5um 91.73um
paint metal1
box 13.205um 91.44um 13.495um 91.73um
paint via1
box 13.205um 97.435um 13.495um 97.725um
paint via1
box 13.2um 91.44um 13.5um 97.725um
paint metal2
box 27.9um 94.52um 28.2um 95.23um
paint metal1
box 27.905um 94.94um 28.195um 95.23um
paint via1
box 27.905um 97.435um 28.195um 97.725um
paint via1
box 27.9um 94.94um 28.2um 97.725um
paint metal2
box 27.92um 100.87um 28.28um 101.58um
paint metal1
box 27.955um 100.87um 28.245um 101.16um
paint via1
box 27.955um 97.435um 28.245um 97.725um
paint via1
box 27.95um 97.435um 28.25um 101.16um
paint metal2
box 11.255um 97.45um 28.245um 97.71um
paint metal1
box 11.9um 91.02um 12.2um 91.73um
paint metal1
box 11.905um 91.44um 12.195um 91.73um
paint via1
box 11.905um 97.995um 12.195um 98.285um
paint via1
box 11.9um 91.44um 12.2um 98.285um
paint metal2
box 11.905um 98.01um 14.265um 98.27um
paint metal1
box 18.2um 91.02um 18.5um 91.73um
paint metal1
box 18.205um 91.44um 18.495um 91.73um
paint via1
box 18.205um 98.555um 18.495um 98.845um
paint via1
box 18.2um 91.44um 18.5um 98.845um
paint metal2
box 8.435um 102.12um 8.725um 102.41um
paint via1
box 8.435um 98.555um 8.725um 98.845um
paint via1
box 8.43um 98.555um 8.73um 102.41um
paint metal2
box 8.435um 98.57um 18.495um 98.83um
paint metal1
box 16.9um 91.02um 17.2um 91.73um
paint metal1
box 16.905um 91.44um 17.195um 91.73um
paint via1
box 16.905um 99.115um 17.195um 99.405um
paint via1
box 16.9um 91.44um 17.2um 99.405um
paint metal2
box 32.52um 100.87um 32.88um 101.58um
paint metal1
box 32.555um 100.87um 32.845um 101.16um
paint via1
box 32.555um 99.115um 32.845um 99.405um
paint via1
box 32.55um 99.115um 32.85um 101.16um
paint metal2
box 32.5um 96.52um 32.8um 97.23um
paint metal1
box 32.505um 96.94um 32.795um 97.23um
paint via1
box 32.505um 99.115um 32.795um 99.405um
paint via1
box 32.5um 96.94um 32.8um 99.405um
paint metal2
box 36.4um 96.52um 36.7um 97.23um
paint metal1
box 36.405um 96.94um 36.695um 97.23um
paint via1
box 36.405um 99.115um 36.695um 99.405um
paint via1
box 36.4um 96.94um 36.7um 99.405um
paint metal2
box 16.905um 99.13um 36.695um 99.39um
paint metal1
box 29.2um 94.52um 29.5um 95.23um
paint metal1
box 29.205um 94.94um 29.495um 95.23um
paint via1
box 29.205um 99.675um 29.495um 99.965um
paint via1
box 29.2um 94.94um 29.5um 99.965um
paint metal2
box 29.32um 100.87um 29.68um 101.58um
paint metal1
box 29.355um 100.87um 29.645um 101.16um
paint via1
box 29.355um 99.675um 29.645um 99.965um
paint via1
box 29.35um 99.675um 29.65um 101.16um
paint metal2
box 22.625um 99.69um 29.645um 99.95um
paint metal1
box 33.82um 96.52um 35.38um 96.78um
paint metal1
box 21.9um 92.52um 22.2um 93.23um
paint metal1
box 21.905um 92.94um 22.195um 93.23um
paint via1
box 21.905um 100.235um 22.195um 100.525um
paint via1
box 21.9um 92.94um 22.2um 100.525um
paint metal2
box 21.92um 100.87um 22.28um 101.58um
paint metal1
box 21.955um 100.87um 22.245um 101.16um
paint via1
box 21.955um 100.235um 22.245um 100.525um
paint via1
box 21.95um 100.235um 22.25um 101.16um
paint metal2
box 25.675um 102.12um 25.965um 102.41um
paint via1
box 25.675um 100.235um 25.965um 100.525um
paint via1
box 25.67um 100.235um 25.97um 102.41um
paint metal2
box 33.92um 100.87um 34.28um 101.58um
paint metal1
box 33.955um 100.87um 34.245um 101.16um
paint via1
box 33.955um 100.235um 34.245um 100.525um
paint via1
box 33.95um 100.235um 34.25um 101.16um
paint metal2
box 33.8um 96.52um 34.1um 97.23um
paint metal1
box 33.805um 96.94um 34.095um 97.23um
paint via1
box 33.805um 100.235um 34.095um 100.525um
paint via1
box 33.8um 96.94um 34.1um 100.525um
paint metal2
box 9.755um 100.25um 34.245um 100.51um
paint metal1
box 9.755um 100.235um 10.045um 100.525um
paint via1
box 9.12um 101.32um 10.88um 101.58um
paint metal1
box 9.755um 101.305um 10.045um 101.595um
paint via1
box 9.75um 100.38um 10.05um 101.595um
paint metal2
box 33.155um 90.175um 33.445um 90.465um
paint via1
box 35.755um 90.175um 36.045um 90.465um
paint via1
box 33.155um 90.175um 36.045um 90.465um
paint metal2

# pg to the output PMOS
box 28.555um 93.69um 28.845um 93.98um
paint via1
box 27.235um 102.12um 27.525um 102.41um
paint via1
box 28.55um 85.52um 28.85um 93.98um
paint metal2
box 27.23um 93.69um 28.85um 93.98um
paint metal2
box 27.23um 93.69um 27.53um 102.41um
paint metal2
box 28.555um 85.775um 28.845um 86.065um
paint via1

# ng up to the output NMOS
box 34.455um 95.69um 34.745um 95.98um
paint via1
box 34.45um 95.69um 35.65um 95.98um
paint metal2
box 33.255um 102.12um 33.545um 102.41um
paint via1
box 33.25um 102.12um 33.55um 124.9um
paint metal2
box 35.35um 95.69um 35.65um 102.41um
paint metal2
box 33.55um 102.12um 35.35um 102.41um
paint metal2

# decoding on vdd
box 10um 140.4um 12.13um 141.4um
paint ndiff
box 10.07um 140.47um 10.89um 141.33um
paint ndc
box 10.07um 140.42um 10.89um 141.38um
paint metal1
box 11.24um 140.47um 12.06um 141.33um
paint ndc
box 11.24um 140.42um 12.06um 141.38um
paint metal1
box 11um 140.22um 11.13um 142.3um
paint poly
box 10.815um 141.8um 11.315um 142.3um
paint poly
box 10.985um 141.97um 11.145um 142.13um
paint pc
box 10.935um 141.92um 11.195um 142.18um
paint metal1
box 10um 162um 12.13um 164um
paint pdiff
box 10.07um 162.07um 10.89um 163.93um
paint pdc
box 10.07um 162.02um 10.89um 163.98um
paint metal1
box 11.24um 162.07um 12.06um 163.93um
paint pdc
box 11.24um 162.02um 12.06um 163.98um
paint metal1
box 11um 161.1um 11.13um 164.18um
paint poly
box 10.815um 161.1um 11.315um 161.6um
paint poly
box 10.985um 161.27um 11.145um 161.43um
paint pc
box 10.935um 161.22um 11.195um 161.48um
paint metal1
box 12.8um 140.4um 16.06um 142.4um
paint ndiff
box 12.87um 140.47um 13.69um 142.33um
paint ndc
box 12.87um 140.42um 13.69um 142.38um
paint metal1
box 14.04um 140.47um 14.82um 142.33um
paint ndc
box 14.04um 140.42um 14.82um 142.38um
paint metal1
box 15.17um 140.47um 15.99um 142.33um
paint ndc
box 15.17um 140.42um 15.99um 142.38um
paint metal1
box 13.8um 140.22um 13.93um 143.3um
paint poly
box 13.615um 142.8um 14.115um 143.3um
paint poly
box 13.785um 142.97um 13.945um 143.13um
paint pc
box 13.735um 142.92um 13.995um 143.18um
paint metal1
box 14.93um 140.22um 15.06um 143.3um
paint poly
box 14.745um 142.8um 15.245um 143.3um
paint poly
box 14.915um 142.97um 15.075um 143.13um
paint pc
box 14.865um 142.92um 15.125um 143.18um
paint metal1
box 12.8um 162um 16.06um 164um
paint pdiff
box 12.87um 162.07um 13.69um 163.93um
paint pdc
box 12.87um 162.02um 13.69um 163.98um
paint metal1
box 14.04um 162.07um 14.82um 163.93um
paint pdc
box 14.04um 162.02um 14.82um 163.98um
paint metal1
box 15.17um 162.07um 15.99um 163.93um
paint pdc
box 15.17um 162.02um 15.99um 163.98um
paint metal1
box 13.8um 161.1um 13.93um 164.18um
paint poly
box 13.615um 161.1um 14.115um 161.6um
paint poly
box 13.785um 161.27um 13.945um 161.43um
paint pc
box 13.735um 161.22um 13.995um 161.48um
paint metal1
box 14.93um 161.1um 15.06um 164.18um
paint poly
box 14.745um 161.1um 15.245um 161.6um
paint poly
box 14.915um 161.27um 15.075um 161.43um
paint pc
box 14.865um 161.22um 15.125um 161.48um
paint metal1
box 16.8um 140.4um 18.93um 141.4um
paint ndiff
box 16.87um 140.47um 17.69um 141.33um
paint ndc
box 16.87um 140.42um 17.69um 141.38um
paint metal1
box 18.04um 140.47um 18.86um 141.33um
paint ndc
box 18.04um 140.42um 18.86um 141.38um
paint metal1
box 17.8um 140.22um 17.93um 142.3um
paint poly
box 17.615um 141.8um 18.115um 142.3um
paint poly
box 17.785um 141.97um 17.945um 142.13um
paint pc
box 17.735um 141.92um 17.995um 142.18um
paint metal1
box 16.8um 162um 18.93um 164um
paint pdiff
box 16.87um 162.07um 17.69um 163.93um
paint pdc
box 16.87um 162.02um 17.69um 163.98um
paint metal1
box 18.04um 162.07um 18.86um 163.93um
paint pdc
box 18.04um 162.02um 18.86um 163.98um
paint metal1
box 17.8um 161.1um 17.93um 164.18um
paint poly
box 17.615um 161.1um 18.115um 161.6um
paint poly
box 17.785um 161.27um 17.945um 161.43um
paint pc
box 17.735um 161.22um 17.995um 161.48um
paint metal1
box 19.6um 140.4um 22.86um 141.4um
paint ndiff
box 19.67um 140.47um 20.49um 141.33um
paint ndc
box 19.67um 140.42um 20.49um 141.38um
paint metal1
box 20.84um 140.47um 21.62um 141.33um
paint ndc
box 20.84um 140.42um 21.62um 141.38um
paint metal1
box 21.97um 140.47um 22.79um 141.33um
paint ndc
box 21.97um 140.42um 22.79um 141.38um
paint metal1
box 20.6um 140.22um 20.73um 142.3um
paint poly
box 20.415um 141.8um 20.915um 142.3um
paint poly
box 20.585um 141.97um 20.745um 142.13um
paint pc
box 20.535um 141.92um 20.795um 142.18um
paint metal1
box 21.73um 140.22um 21.86um 142.3um
paint poly
box 21.545um 141.8um 22.045um 142.3um
paint poly
box 21.715um 141.97um 21.875um 142.13um
paint pc
box 21.665um 141.92um 21.925um 142.18um
paint metal1
box 19.6um 162um 22.86um 166um
paint pdiff
box 19.67um 162.07um 20.49um 165.93um
paint pdc
box 19.67um 162.02um 20.49um 165.98um
paint metal1
box 20.84um 162.07um 21.62um 165.93um
paint pdc
box 20.84um 162.02um 21.62um 165.98um
paint metal1
box 21.97um 162.07um 22.79um 165.93um
paint pdc
box 21.97um 162.02um 22.79um 165.98um
paint metal1
box 20.6um 161.1um 20.73um 166.18um
paint poly
box 20.415um 161.1um 20.915um 161.6um
paint poly
box 20.585um 161.27um 20.745um 161.43um
paint pc
box 20.535um 161.22um 20.795um 161.48um
paint metal1
box 21.73um 161.1um 21.86um 166.18um
paint poly
box 21.545um 161.1um 22.045um 161.6um
paint poly
box 21.715um 161.27um 21.875um 161.43um
paint pc
box 21.665um 161.22um 21.925um 161.48um
paint metal1
box 23.4um 140.4um 25.53um 141.4um
paint ndiff
box 23.47um 140.47um 24.29um 141.33um
paint ndc
box 23.47um 140.42um 24.29um 141.38um
paint metal1
box 24.64um 140.47um 25.46um 141.33um
paint ndc
box 24.64um 140.42um 25.46um 141.38um
paint metal1
box 24.4um 140.22um 24.53um 142.3um
paint poly
box 24.215um 141.8um 24.715um 142.3um
paint poly
box 24.385um 141.97um 24.545um 142.13um
paint pc
box 24.335um 141.92um 24.595um 142.18um
paint metal1
box 23.4um 162um 25.53um 164um
paint pdiff
box 23.47um 162.07um 24.29um 163.93um
paint pdc
box 23.47um 162.02um 24.29um 163.98um
paint metal1
box 24.64um 162.07um 25.46um 163.93um
paint pdc
box 24.64um 162.02um 25.46um 163.98um
paint metal1
box 24.4um 161.1um 24.53um 164.18um
paint poly
box 24.215um 161.1um 24.715um 161.6um
paint poly
box 24.385um 161.27um 24.545um 161.43um
paint pc
box 24.335um 161.22um 24.595um 161.48um
paint metal1
box 9.2um 160.9um 31.1um 169.3um
paint nwell
box 9.8um 138.2um 38um 138.8um
paint ptap
box 9.87um 138.27um 37.93um 138.73um
paint ptapc
box 9.82um 138.22um 37.98um 138.78um
paint metal1
box 9.8um 168um 30.5um 168.6um
paint ntap
box 9.87um 168.07um 30.43um 168.53um
paint ntapc
box 9.82um 168.02um 30.48um 168.58um
paint metal1

# decoding sources
box 10.07um 139.2um 10.89um 140.52um
paint metal1
box 15.17um 139.2um 15.99um 140.52um
paint metal1
box 16.87um 139.2um 17.69um 140.52um
paint metal1
box 20.84um 139.2um 21.62um 140.52um
paint metal1
box 23.47um 139.2um 24.29um 140.52um
paint metal1
box 9.8um 139.1um 25.6um 139.45um
paint metal1
box 9um 139.1um 9.8um 141.9um
paint metal1
box 9um 140.3um 9.6um 141.9um
paint metal2
box 9.06um 140.36um 9.54um 141um
paint via1
box 9.06um 141.2um 9.54um 141.84um
paint via2
box 10.07um 163.88um 10.89um 168.1um
paint metal1
box 12.87um 163.88um 13.69um 168.1um
paint metal1
box 15.17um 163.88um 15.99um 168.1um
paint metal1
box 16.87um 163.88um 17.69um 168.1um
paint metal1
box 19.67um 165.88um 20.49um 168.1um
paint metal1
box 23.47um 163.88um 24.29um 168.1um
paint metal1
box 28.5um 168.02um 30.3um 168.58um
paint metal2
box 28.56um 168.08um 29.3um 168.52um
paint via1
box 29.5um 168.08um 30.24um 168.52um
paint via2
box 30um 137.2um 31um 138.5um
paint metal1

# decoding outputs
box 11.505um 141.09um 11.795um 141.38um
paint via1
box 11.505um 162.02um 11.795um 162.31um
paint via1
box 11.5um 141.09um 11.8um 162.31um
paint metal2
box 13.135um 142.09um 13.425um 142.38um
paint via1
box 14.285um 162.02um 14.575um 162.31um
paint via1
box 13.135um 151.785um 13.425um 152.075um
paint via1
box 13.13um 142.09um 13.43um 152.075um
paint metal2
box 14.28um 151.785um 14.58um 162.31um
paint metal2
box 18.305um 141.09um 18.595um 141.38um
paint via1
box 18.305um 162.02um 18.595um 162.31um
paint via1
box 18.3um 141.09um 18.6um 162.31um
paint metal2
box 19.935um 141.09um 20.225um 141.38um
paint via1
box 22.235um 162.02um 22.525um 162.31um
paint via1
box 19.935um 152.385um 20.225um 152.675um
paint via1
box 19.93um 141.09um 20.23um 152.675um
paint metal2
box 22.23um 152.385um 22.53um 162.31um
paint metal2
box 24.905um 141.09um 25.195um 141.38um
paint via1
box 24.905um 162.02um 25.195um 162.31um
paint via1
box 24.9um 141.09um 25.2um 162.31um
paint metal2
box 22.235um 141.09um 22.525um 141.38um
paint via1
box 19.93um 141.09um 22.53um 141.38um
paint metal2

# decoding tracks
box 10.915um 141.92um 11.215um 142.63um
paint metal1
box 10.92um 142.34um 11.21um 142.63um
paint via1
box 10.92um 150.585um 11.21um 150.875um
paint via1
box 10.915um 142.34um 11.215um 150.875um
paint metal2
box 10.915um 160.77um 11.215um 161.48um
paint metal1
box 10.92um 160.77um 11.21um 161.06um
paint via1
box 10.92um 150.585um 11.21um 150.875um
paint via1
box 10.915um 150.585um 11.215um 161.06um
paint metal2
box 14.845um 142.92um 15.145um 143.63um
paint metal1
box 14.85um 143.34um 15.14um 143.63um
paint via1
box 14.85um 150.585um 15.14um 150.875um
paint via1
box 14.845um 143.34um 15.145um 150.875um
paint metal2
box 14.845um 160.77um 15.145um 161.48um
paint metal1
box 14.85um 160.77um 15.14um 161.06um
paint via1
box 14.85um 150.585um 15.14um 150.875um
paint via1
box 14.845um 150.585um 15.145um 161.06um
paint metal2
box 13.715um 142.92um 14.015um 143.63um
paint metal1
box 13.72um 143.34um 14.01um 143.63um
paint via1
box 13.72um 149.985um 14.01um 150.275um
paint via1
box 13.715um 143.34um 14.015um 150.275um
paint metal2
box 13.715um 160.77um 14.015um 161.48um
paint metal1
box 13.72um 160.77um 14.01um 161.06um
paint via1
box 13.72um 149.985um 14.01um 150.275um
paint via1
box 13.715um 149.985um 14.015um 161.06um
paint metal2
box 20.515um 141.92um 20.815um 142.63um
paint metal1
box 20.52um 142.34um 20.81um 142.63um
paint via1
box 20.52um 149.985um 20.81um 150.275um
paint via1
box 20.515um 142.34um 20.815um 150.275um
paint metal2
box 20.515um 160.77um 20.815um 161.48um
paint metal1
box 20.52um 160.77um 20.81um 161.06um
paint via1
box 20.52um 149.985um 20.81um 150.275um
paint via1
box 20.515um 149.985um 20.815um 161.06um
paint metal2
box 21.645um 141.92um 21.945um 142.63um
paint metal1
box 21.65um 142.34um 21.94um 142.63um
paint via1
box 21.65um 151.185um 21.94um 151.475um
paint via1
box 21.645um 142.34um 21.945um 151.475um
paint metal2
box 21.645um 160.77um 21.945um 161.48um
paint metal1
box 21.65um 160.77um 21.94um 161.06um
paint via1
box 21.65um 151.185um 21.94um 151.475um
paint via1
box 21.645um 151.185um 21.945um 161.06um
paint metal2
box 17.715um 141.92um 18.015um 142.63um
paint metal1
box 17.72um 142.34um 18.01um 142.63um
paint via1
box 17.72um 151.785um 18.01um 152.075um
paint via1
box 17.715um 142.34um 18.015um 152.075um
paint metal2
box 17.715um 160.77um 18.015um 161.48um
paint metal1
box 17.72um 160.77um 18.01um 161.06um
paint via1
box 17.72um 151.785um 18.01um 152.075um
paint via1
box 17.715um 151.785um 18.015um 161.06um
paint metal2
box 24.315um 141.92um 24.615um 142.63um
paint metal1
box 24.32um 142.34um 24.61um 142.63um
paint via1
box 24.32um 152.385um 24.61um 152.675um
paint via1
box 24.315um 142.34um 24.615um 152.675um
paint metal2
box 24.315um 160.77um 24.615um 161.48um
paint metal1
box 24.32um 160.77um 24.61um 161.06um
paint via1
box 24.32um 152.385um 24.61um 152.675um
paint via1
box 24.315um 152.385um 24.615um 161.06um
paint metal2
box 11.505um 151.185um 11.795um 151.475um
paint via1
box 11.505um 151.2um 21.94um 151.46um
paint metal1
box 14.285um 151.785um 14.575um 152.075um
paint via1
box 13.135um 151.8um 18.01um 152.06um
paint metal1
box 22.235um 152.385um 22.525um 152.675um
paint via1
box 19.935um 152.4um 24.61um 152.66um
paint metal1
box 9.555um 150.6um 15.14um 150.86um
paint metal1
box 13.72um 150um 27.145um 150.26um
paint metal1

# input pins
box 9.555um 150.585um 9.845um 150.875um
paint via1
box 9.55um 150.585um 9.85um 180um
paint metal2
box 9.55um 179.4um 9.85um 180um
label c2p_en FreeSans 1um 0 0 0 c metal2
port make 7
port class input
port use signal
box 26.855um 149.985um 27.145um 150.275um
paint via1
box 26.85um 149.985um 27.15um 180um
paint metal2
box 26.85um 179.4um 27.15um 180um
label c2p FreeSans 1um 0 0 0 c metal2
port make 8
port class input
port use signal

# vdd to the detector
box 25.905um 168.155um 26.195um 168.445um
paint via1
box 24.92um 104.62um 25.28um 105.33um
paint metal1
box 24.92um 104.62um 25.28um 105.645um
paint metal1
box 24.92um 105.355um 26.195um 105.645um
paint metal1
box 25.905um 105.355um 26.195um 105.645um
paint via1
box 25.9um 105.355um 26.2um 168.6um
paint metal2

# decoded signals down to the shifters
box 11.92um 106.62um 12.28um 107.33um
paint metal1
box 13.13um 111.855um 13.43um 142.38um
paint metal2
box 13.135um 111.855um 13.425um 112.145um
paint via1
box 11.955um 111.855um 13.425um 112.145um
paint metal1
box 11.955um 111.855um 12.245um 112.145um
paint via1
box 11.955um 107.04um 12.245um 107.33um
paint via1
box 11.95um 107.04um 12.25um 112.145um
paint metal2
box 13.32um 106.62um 13.68um 107.33um
paint metal1
box 18.3um 110.855um 18.6um 141.38um
paint metal2
box 18.305um 110.855um 18.595um 111.145um
paint via1
box 13.355um 110.855um 18.595um 111.145um
paint metal1
box 13.355um 110.855um 13.645um 111.145um
paint via1
box 13.355um 107.04um 13.645um 107.33um
paint via1
box 13.35um 107.04um 13.65um 111.145um
paint metal2
box 18.32um 106.62um 18.68um 107.33um
paint metal1
box 19.93um 109.855um 20.23um 141.38um
paint metal2
box 19.935um 109.855um 20.225um 110.145um
paint via1
box 18.355um 109.855um 20.225um 110.145um
paint metal1
box 18.355um 109.855um 18.645um 110.145um
paint via1
box 18.355um 107.04um 18.645um 107.33um
paint via1
box 18.35um 107.04um 18.65um 110.145um
paint metal2
box 16.92um 106.62um 17.28um 107.33um
paint metal1
box 24.9um 112.855um 25.2um 141.38um
paint metal2
box 24.905um 112.855um 25.195um 113.145um
paint via1
box 16.955um 112.855um 25.195um 113.145um
paint metal1
box 16.955um 112.855um 17.245um 113.145um
paint via1
box 16.955um 107.04um 17.245um 107.33um
paint via1
box 16.95um 107.04um 17.25um 113.145um
paint metal2

# Write the layout
select top cell
save ucp_bidir_cc
gds write ucp_bidir_cc.gds
quit -noprompt
