# ucp_ground_iovss: written by ucp/draw/grounds.py; do not edit

load ucp_ground_iovss -silent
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
box 5um -70um 75um 0um
label iovss FreeSans 1um 0 0 0 c metal1
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal2
box 5.005um -69.995um 74.995um -0.005um
label iovss FreeSans 1um 0 0 0 c metal2
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal3
box 5.01um -69.99um 74.99um -0.01um
label iovss FreeSans 1um 0 0 0 c metal3
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal4
box 5.015um -69.985um 74.985um -0.015um
label iovss FreeSans 1um 0 0 0 c metal4
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal5
box 5.02um -69.98um 74.98um -0.02um
label iovss FreeSans 1um 0 0 0 c metal5
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal6
box 5.025um -69.975um 74.975um -0.025um
label iovss FreeSans 1um 0 0 0 c metal6
port make 2
port class inout
port use ground
box 5um -70um 75um 0um
paint metal7
box 5.03um -69.97um 74.97um -0.03um
label iovss FreeSans 1um 0 0 0 c metal7
port make 2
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

# pad to the iovss rails
box 5um 0um 25um 7.5um
paint metal3
box 30um 0um 50um 7.5um
paint metal3
box 55um 0um 75um 7.5um
paint metal3
box 5um 0um 25um 7.5um
paint metal4
box 30um 0um 50um 7.5um
paint metal4
box 55um 0um 75um 7.5um
paint metal4
box 5um 0um 25um 7.5um
paint metal5
box 30um 0um 50um 7.5um
paint metal5
box 55um 0um 75um 7.5um
paint metal5
box 5um 0um 25um 7.5um
paint metal6
box 30um 0um 50um 7.5um
paint metal6
box 55um 0um 75um 7.5um
paint metal6
box 5um 0um 25um 9um
paint metal7
box 30um 0um 50um 9um
paint metal7
box 55um 0um 75um 9um
paint metal7

# p+ diode from iovss to iovdd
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
box 28.5um 0um 51.5um 103.3um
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
box 29um 7.5um 51um 32um
paint via2
box 29um 35um 51um 59.5um
paint via2

# outer ring to the anode bus
box 28.5um 78.55um 51.5um 79.05um
paint metal2
box 28.56um 78.61um 51.44um 78.99um
paint via1

# NWell ring to the iovdd rails
box 26.95um 81.4um 27.45um 91um
paint metal2
box 27.01um 81.46um 27.39um 86.1um
paint via1
box 27.01um 86.3um 27.39um 90.94um
paint via2
box 52.55um 81.4um 53.05um 91um
paint metal2
box 52.61um 81.46um 52.99um 86.1um
paint via1
box 52.61um 86.3um 52.99um 90.94um
paint via2
box 26.95um 94um 27.45um 103.6um
paint metal2
box 27.01um 94.06um 27.39um 98.7um
paint via1
box 27.01um 98.9um 27.39um 103.54um
paint via2
box 52.55um 94um 53.05um 103.6um
paint metal2
box 52.61um 94.06um 52.99um 98.7um
paint via1
box 52.61um 98.9um 52.99um 103.54um
paint via2

# Write the layout
select top cell
save ucp_ground_iovss
gds write ucp_ground_iovss.gds
quit -noprompt
