v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two matched tapered chains, A above and B below, drawn as mirror images.} 0 -760 0 0 0.3 0.3 {}
T {Taper of about 3 per stage from 3 fF at pa_n to the core's last inverter (about 75 fF).} 0 -730 0 0 0.25 0.25 {}
C {ipin.sym} -100 -560 0 0 {name=p1 lab=pa_n}
C {ipin.sym} -100 -160 0 0 {name=p2 lab=pb_n}
C {opin.sym} 900 -560 0 0 {name=p3 lab=da}
C {opin.sym} 900 -160 0 0 {name=p4 lab=db}
C {iopin.sym} -100 -680 0 1 {name=p5 lab=vdd}
C {iopin.sym} -100 -40 0 1 {name=p6 lab=vss}
N 80 -620 80 -520 {lab=pa_n}
N 120 -590 120 -550 {lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -620 0 0 {name=MPA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -520 0 0 {name=MNA1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -650 0 1 {name=lA1a lab=vdd}
C {lab_pin.sym} 120 -620 0 1 {name=lA1b lab=vdd}
C {lab_pin.sym} 120 -490 0 1 {name=lA1c lab=vss}
C {lab_pin.sym} 120 -520 0 1 {name=lA1d lab=vss}
C {lab_pin.sym} 80 -620 0 0 {name=lA1e lab=pa_n}
C {lab_pin.sym} 120 -590 0 1 {name=lA1f lab=a1}
T {small input load on the NAND of angle_gen} 130 -680 0 0 0.2 0.2 {}
N 330 -620 330 -520 {lab=a1}
N 370 -590 370 -550 {lab=a2}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -620 0 0 {name=MPA2 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -520 0 0 {name=MNA2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -650 0 1 {name=lA2a lab=vdd}
C {lab_pin.sym} 370 -620 0 1 {name=lA2b lab=vdd}
C {lab_pin.sym} 370 -490 0 1 {name=lA2c lab=vss}
C {lab_pin.sym} 370 -520 0 1 {name=lA2d lab=vss}
C {lab_pin.sym} 330 -620 0 0 {name=lA2e lab=a1}
C {lab_pin.sym} 370 -590 0 1 {name=lA2f lab=a2}
T {fanout 3} 380 -680 0 0 0.2 0.2 {}
N 580 -620 580 -520 {lab=a2}
N 620 -590 620 -550 {lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -620 0 0 {name=MPA3 l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -520 0 0 {name=MNA3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -650 0 1 {name=lA3a lab=vdd}
C {lab_pin.sym} 620 -620 0 1 {name=lA3b lab=vdd}
C {lab_pin.sym} 620 -490 0 1 {name=lA3c lab=vss}
C {lab_pin.sym} 620 -520 0 1 {name=lA3d lab=vss}
C {lab_pin.sym} 580 -620 0 0 {name=lA3e lab=a2}
C {lab_pin.sym} 620 -590 0 1 {name=lA3f lab=da}
T {fanout 3 into the core's 38u/19u inverter} 630 -680 0 0 0.2 0.2 {}
N 80 -220 80 -120 {lab=pb_n}
N 120 -190 120 -150 {lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MPB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MNB1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=lB1a lab=vdd}
C {lab_pin.sym} 120 -220 0 1 {name=lB1b lab=vdd}
C {lab_pin.sym} 120 -90 0 1 {name=lB1c lab=vss}
C {lab_pin.sym} 120 -120 0 1 {name=lB1d lab=vss}
C {lab_pin.sym} 80 -220 0 0 {name=lB1e lab=pb_n}
C {lab_pin.sym} 120 -190 0 1 {name=lB1f lab=b1}
T {same as A1} 130 -280 0 0 0.2 0.2 {}
N 330 -220 330 -120 {lab=b1}
N 370 -190 370 -150 {lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -220 0 0 {name=MPB2 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -120 0 0 {name=MNB2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -250 0 1 {name=lB2a lab=vdd}
C {lab_pin.sym} 370 -220 0 1 {name=lB2b lab=vdd}
C {lab_pin.sym} 370 -90 0 1 {name=lB2c lab=vss}
C {lab_pin.sym} 370 -120 0 1 {name=lB2d lab=vss}
C {lab_pin.sym} 330 -220 0 0 {name=lB2e lab=b1}
C {lab_pin.sym} 370 -190 0 1 {name=lB2f lab=b2}
T {same as A2} 380 -280 0 0 0.2 0.2 {}
N 580 -220 580 -120 {lab=b2}
N 620 -190 620 -150 {lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MPB3 l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MNB3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=lB3a lab=vdd}
C {lab_pin.sym} 620 -220 0 1 {name=lB3b lab=vdd}
C {lab_pin.sym} 620 -90 0 1 {name=lB3c lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=lB3d lab=vss}
C {lab_pin.sym} 580 -220 0 0 {name=lB3e lab=b2}
C {lab_pin.sym} 620 -190 0 1 {name=lB3f lab=db}
T {same as A3} 630 -280 0 0 0.2 0.2 {}
