v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The devices are in lo_input_core. Its loop is closed here by tying fb to in.} -300 -160 0 0 0.3 0.3 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=lo_in}
C {opin.sym} 300 -60 0 0 {name=p2 lab=lo}
C {iopin.sym} -300 -20 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 20 0 1 {name=p4 lab=vss}
C {xschem/lo_input_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -120 10 0 0 {name=l1 lab=lo_in}
C {lab_pin.sym} 120 10 0 1 {name=l2 lab=lo}
C {lab_pin.sym} -120 30 0 0 {name=l3 lab=in}
C {lab_pin.sym} -120 50 0 0 {name=l4 lab=in}
C {lab_pin.sym} -120 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -120 90 0 0 {name=l6 lab=vss}
