v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up bypass of the vdd_f filter resistor. A comparator with hysteresis watches the drop from vdd to vdd_f and turns the bypass on above 8 % of vdd, off again below about 5 %.} -400 -1020 0 0 0.3 0.3 {}
T {Both thresholds sit well above the 31 to 40 mV that the chain's current and 10 mV of ripple put across the filter, so pu_gate stays at vdd in operation.} -400 -990 0 0 0.25 0.25 {}
C {iopin.sym} -400 -920 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -880 0 1 {name=p2 lab=vdd_f}
C {iopin.sym} -400 -840 0 1 {name=p3 lab=vss}
T {drop sense} -400 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -700 0 0 {name=RF1 w=1e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -730 0 0 {name=lRF1a lab=vdd_f}
C {lab_pin.sym} -300 -670 0 0 {name=lRF1b lab=sense_f}
T {39 kohm, with RF2 sense_f is 2/3 of vdd_f, where the NMOS pair keeps its headroom at 1.08 V} -240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -580 0 0 {name=RF2 w=1e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -610 0 0 {name=lRF2a lab=sense_f}
C {lab_pin.sym} -300 -550 0 0 {name=lRF2b lab=vss}
T {twice RF1} -240 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -700 0 0 {name=RX w=1e-6 l=17.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -730 0 0 {name=lRXa lab=vdd}
C {lab_pin.sym} 500 -670 0 0 {name=lRXb lab=ntop}
T {shorted by SH while the bypass is on, which lifts ref from 2/3 of 0.92 vdd to 2/3 of 0.955 vdd} 560 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -580 0 0 {name=RY w=1e-6 l=171.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -610 0 0 {name=lRYa lab=ntop}
C {lab_pin.sym} 500 -550 0 0 {name=lRYb lab=ref}
T {same unit as RF1 and RF2, so both dividers track over process and temperature} 560 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -460 0 0 {name=RZ w=1e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -490 0 0 {name=lRZa lab=ref}
C {lab_pin.sym} 500 -430 0 0 {name=lRZb lab=vss}
T {as RF2} 560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=SH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=lSHs lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=lSHd lab=ntop}
C {lab_pin.sym} 880 -700 0 0 {name=lSHg lab=pu_gate}
C {lab_pin.sym} 920 -700 0 1 {name=lSHb lab=vdd}
T {0.3 to 0.7 kohm against the 4.7 kohm of RX, so the release drop reads about 5 %} 990 -710 0 0 0.2 0.2 {}
T {comparator} -400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RB w=1e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 0 {name=lRBa lab=vdd}
C {lab_pin.sym} -300 -270 0 0 {name=lRBb lab=bias}
T {18 uA at tt and about 13 uA at ss_cold, enough for a release within a few ns} -240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=NB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=lNBd lab=bias}
C {lab_pin.sym} -320 -150 0 0 {name=lNBg lab=bias}
C {lab_pin.sym} -280 -120 0 1 {name=lNBs lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=lNBb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=NT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=lNTd lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=lNTg lab=bias}
C {lab_pin.sym} 20 -120 0 1 {name=lNTs lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=lNTb lab=vss}
T {tail mirrors the bias one to one} 90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=N1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=lN1d lab=mirror}
C {lab_pin.sym} 280 -150 0 0 {name=lN1g lab=sense_f}
C {lab_pin.sym} 320 -120 0 1 {name=lN1s lab=tail}
C {lab_pin.sym} 320 -150 0 1 {name=lN1b lab=vss}
T {2 um2 a side: about 7 mV of offset (1 sigma) at the drop, small against both thresholds} 390 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=N2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=lN2d lab=comp}
C {lab_pin.sym} 680 -150 0 0 {name=lN2g lab=ref}
C {lab_pin.sym} 720 -120 0 1 {name=lN2s lab=tail}
C {lab_pin.sym} 720 -150 0 1 {name=lN2b lab=vss}
T {as N1; comp rises once sense_f is above ref} 790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=P1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=lP1s lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=lP1d lab=mirror}
C {lab_pin.sym} 280 -300 0 0 {name=lP1g lab=mirror}
C {lab_pin.sym} 320 -300 0 1 {name=lP1b lab=vdd}
T {wide and short, so the mirror node stays high enough to keep N1 saturated at 1.32 V} 390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=P2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=lP2s lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=lP2d lab=comp}
C {lab_pin.sym} 680 -300 0 0 {name=lP2g lab=mirror}
C {lab_pin.sym} 720 -300 0 1 {name=lP2b lab=vdd}
T {as P1} 790 -310 0 0 0.2 0.2 {}
T {gate drive and bypass} -400 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=IP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=lIP1s lab=vdd}
C {lab_pin.sym} -280 130 0 1 {name=lIP1d lab=pre}
C {lab_pin.sym} -320 100 0 0 {name=lIP1g lab=comp}
C {lab_pin.sym} -280 100 0 1 {name=lIP1b lab=vdd}
T {a light load on comp} -210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=IN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 190 0 1 {name=lIN1d lab=pre}
C {lab_pin.sym} -320 220 0 0 {name=lIN1g lab=comp}
C {lab_pin.sym} -280 250 0 1 {name=lIN1s lab=vss}
C {lab_pin.sym} -280 220 0 1 {name=lIN1b lab=vss}
T {same stage} -210 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=IP2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=lIP2s lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=lIP2d lab=pu_gate}
C {lab_pin.sym} 80 100 0 0 {name=lIP2g lab=pre}
C {lab_pin.sym} 120 100 0 1 {name=lIP2b lab=vdd}
T {turns the bypass off in about 1 ns, and holds its gate at vdd in operation} 190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=IN2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=lIN2d lab=pu_gate}
C {lab_pin.sym} 80 220 0 0 {name=lIN2g lab=pre}
C {lab_pin.sym} 120 250 0 1 {name=lIN2s lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=lIN2b lab=vss}
T {holds the bypass gate low against its coupling to vdd during a fast ramp} 190 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=BP l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=lBPs lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=lBPd lab=vdd_f}
C {lab_pin.sym} 580 100 0 0 {name=lBPg lab=pu_gate}
C {lab_pin.sym} 620 100 0 1 {name=lBPb lab=vdd}
T {2.6 ohm on at 1.2 V, a time constant of about 3 ns with the 1.2 nF of decoupling} 690 90 0 0 0.2 0.2 {}
