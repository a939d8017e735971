v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO input stage: MIM coupling capacitor, inverter self-biased by a poly feedback resistor, second inverter.} -400 -420 0 0 0.3 0.3 {}
T {fb is the far end of the feedback resistor. lo_input ties it to in. The loop bench keeps them apart to open the loop.} -400 -390 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=lo_in}
C {opin.sym} 800 -300 0 0 {name=p2 lab=lo}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=in}
C {iopin.sym} -400 -220 0 1 {name=p4 lab=fb}
C {iopin.sym} -400 -180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -140 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CC model=cap_cmim w=16.0e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=lCCa lab=lo_in}
C {lab_pin.sym} -200 30 0 0 {name=lCCb lab=in}
T {about 385 fF against the gate load at in, so 88 % of the LO swing reaches the gate} -180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=RF w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 200 -280 0 0 {name=lRFa lab=o1}
C {lab_pin.sym} 200 -220 0 0 {name=lRFb lab=fb}
T {about 15.6 kohm, so Rf*Cc is 6.0 ns (7.3 ns at res/cap wcs), under 8 ns for start-up} 260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MP1 l=0.13u w=15.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=lP1a lab=vdd}
C {lab_pin.sym} 220 -50 0 1 {name=lP1b lab=vdd}
C {lab_pin.sym} 180 -50 0 0 {name=lP1c lab=in}
C {lab_pin.sym} 220 -20 0 1 {name=lP1d lab=o1}
T {P/N = 1.53 in both inverters trims the LO duty to 50.0 % at tt} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 70 0 0 {name=MN1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 40 0 1 {name=lN1a lab=o1}
C {lab_pin.sym} 180 70 0 0 {name=lN1b lab=in}
C {lab_pin.sym} 220 70 0 1 {name=lN1c lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=lN1d lab=vss}
T {twice the second inverter, so that o1 slews fast from a 2 mV/ps sine (the block draws about 110 uA at tt)} 240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=MP2 l=0.13u w=7.65u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=lP2a lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=lP2b lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=lP2c lab=o1}
C {lab_pin.sym} 520 -20 0 1 {name=lP2d lab=lo}
T {same P/N ratio as the first inverter, so it switches at the self-bias point} 540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 70 0 0 {name=MN2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=lN2a lab=lo}
C {lab_pin.sym} 480 70 0 0 {name=lN2b lab=o1}
C {lab_pin.sym} 520 70 0 1 {name=lN2c lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=lN2d lab=vss}
T {half the first inverter, sized for edges of 20 to 30 ps (20-80 %) into the input of angle_gen} 540 130 0 0 0.2 0.2 {}
