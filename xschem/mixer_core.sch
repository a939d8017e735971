v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-balanced core with its own pulse narrowers. ga_n = nand(t, tdn) is low for one delay after t rises, gb_n = nand(c, cdn) likewise after c rises.} 0 -1000 0 0 0.3 0.3 {}
T {Pulse A puts bb_p on out_p and bb_n on out_n, pulse B the reverse. Each output has two foot stacks in both orders, so A and B load it alike.} 0 -970 0 0 0.3 0.3 {}
T {The late input of each NAND2 (t, c) is the top of its stack. Both NAND2 sit on the out_p/out_n axis in the layout.} 0 -940 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=t}
C {ipin.sym} -400 -860 0 0 {name=p2 lab=tdn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=c}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=cdn}
C {iopin.sym} -400 -740 0 0 {name=p5 lab=bb_p}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=bb_n}
C {opin.sym} -400 -660 0 0 {name=p7 lab=out_p}
C {opin.sym} -400 -620 0 0 {name=p8 lab=out_n}
C {iopin.sym} -400 -580 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p10 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=vcm_s}
C {opin.sym} -400 -460 0 0 {name=p12 lab=sense_a}
C {opin.sym} -400 -420 0 0 {name=p13 lab=sense_b}
T {pulse narrower A} 0 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=MPA1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=lMPA1t lab=vdd}
C {lab_pin.sym} 20 -730 0 1 {name=lMPA1u lab=ga_n}
C {lab_pin.sym} -20 -760 0 0 {name=lMPA1g lab=t}
C {lab_pin.sym} 20 -760 0 1 {name=lMPA1b lab=vdd}
T {pull-up: about 40 ps back to vdd from 200 fF of gates} 90 -770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MPA2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -790 0 1 {name=lMPA2t lab=vdd}
C {lab_pin.sym} 420 -730 0 1 {name=lMPA2u lab=ga_n}
C {lab_pin.sym} 380 -760 0 0 {name=lMPA2g lab=tdn}
C {lab_pin.sym} 420 -760 0 1 {name=lMPA2b lab=vdd}
T {same as MPA1} 490 -770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -640 0 0 {name=MNA1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=lMNA1t lab=ga_n}
C {lab_pin.sym} 20 -610 0 1 {name=lMNA1u lab=na}
C {lab_pin.sym} -20 -640 0 0 {name=lMNA1g lab=t}
C {lab_pin.sym} 20 -640 0 1 {name=lMNA1b lab=vss}
T {stack of two: under 35 ps fall at the switch gates at ss_cold on the drawn core} 90 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MNA2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=lMNA2t lab=na}
C {lab_pin.sym} 20 -510 0 1 {name=lMNA2u lab=vss}
C {lab_pin.sym} -20 -540 0 0 {name=lMNA2g lab=tdn}
C {lab_pin.sym} 20 -540 0 1 {name=lMNA2b lab=vss}
T {same as MNA1} 90 -550 0 0 0.16 0.16 {}
T {pulse narrower B, a copy of A} 1000 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -760 0 0 {name=MPB1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=lMPB1t lab=vdd}
C {lab_pin.sym} 1020 -730 0 1 {name=lMPB1u lab=gb_n}
C {lab_pin.sym} 980 -760 0 0 {name=lMPB1g lab=c}
C {lab_pin.sym} 1020 -760 0 1 {name=lMPB1b lab=vdd}
T {as MPA1} 1090 -770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=MPB2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 1 {name=lMPB2t lab=vdd}
C {lab_pin.sym} 1420 -730 0 1 {name=lMPB2u lab=gb_n}
C {lab_pin.sym} 1380 -760 0 0 {name=lMPB2g lab=cdn}
C {lab_pin.sym} 1420 -760 0 1 {name=lMPB2b lab=vdd}
T {as MPA2} 1490 -770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -640 0 0 {name=MNB1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=lMNB1t lab=gb_n}
C {lab_pin.sym} 1020 -610 0 1 {name=lMNB1u lab=nb}
C {lab_pin.sym} 980 -640 0 0 {name=lMNB1g lab=c}
C {lab_pin.sym} 1020 -640 0 1 {name=lMNB1b lab=vss}
T {as MNA1} 1090 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -540 0 0 {name=MNB2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=lMNB2t lab=nb}
C {lab_pin.sym} 1020 -510 0 1 {name=lMNB2u lab=vss}
C {lab_pin.sym} 980 -540 0 0 {name=lMNB2g lab=cdn}
C {lab_pin.sym} 1020 -540 0 1 {name=lMNB2b lab=vss}
T {as MNA2} 1090 -550 0 0 0.16 0.16 {}
T {switches} 0 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MSAP l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=lMSAPt lab=bb_p}
C {lab_pin.sym} 20 -330 0 1 {name=lMSAPu lab=out_p}
C {lab_pin.sym} -20 -360 0 0 {name=lMSAPg lab=ga_n}
C {lab_pin.sym} 20 -360 0 1 {name=lMSAPb lab=vdd}
T {32u: about 100 ohm on, Ra near 300 ohm with the 50 ohm sources. 16 fingers of 2u, since the kit's length variation is per finger and sets the carrier} 90 -370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=MSBP l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=lMSBPt lab=bb_n}
C {lab_pin.sym} 420 -330 0 1 {name=lMSBPu lab=out_p}
C {lab_pin.sym} 380 -360 0 0 {name=lMSBPg lab=gb_n}
C {lab_pin.sym} 420 -360 0 1 {name=lMSBPb lab=vdd}
T {same as MSAP} 490 -370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MSAN l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=lMSANt lab=bb_n}
C {lab_pin.sym} 820 -330 0 1 {name=lMSANu lab=out_n}
C {lab_pin.sym} 780 -360 0 0 {name=lMSANg lab=ga_n}
C {lab_pin.sym} 820 -360 0 1 {name=lMSANb lab=vdd}
T {mirror of MSAP} 890 -370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=MSBN l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=lMSBNt lab=bb_p}
C {lab_pin.sym} 1220 -330 0 1 {name=lMSBNu lab=out_n}
C {lab_pin.sym} 1180 -360 0 0 {name=lMSBNg lab=gb_n}
C {lab_pin.sym} 1220 -360 0 1 {name=lMSBNb lab=vdd}
T {mirror of MSBP} 1290 -370 0 0 0.16 0.16 {}
T {feet: an output is pulled down only while neither pulse is present} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MF1P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=lMF1Pt lab=out_p}
C {lab_pin.sym} 20 -150 0 1 {name=lMF1Pu lab=fp1}
C {lab_pin.sym} -20 -180 0 0 {name=lMF1Pg lab=ga_n}
C {lab_pin.sym} 20 -180 0 1 {name=lMF1Pb lab=vss}
T {2u/1u: Rb near 2 kohm a side, above 3 Ra, and it lifts the code span} 90 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MF2P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=lMF2Pt lab=fp1}
C {lab_pin.sym} 20 -50 0 1 {name=lMF2Pu lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=lMF2Pg lab=gb_n}
C {lab_pin.sym} 20 -80 0 1 {name=lMF2Pb lab=vss}
T {same} 90 -90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MF3P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=lMF3Pt lab=out_p}
C {lab_pin.sym} 420 -150 0 1 {name=lMF3Pu lab=fp3}
C {lab_pin.sym} 380 -180 0 0 {name=lMF3Pg lab=gb_n}
C {lab_pin.sym} 420 -180 0 1 {name=lMF3Pb lab=vss}
T {second stack in the other order, so ga_n and gb_n see the same foot} 490 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MF4P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=lMF4Pt lab=fp3}
C {lab_pin.sym} 420 -50 0 1 {name=lMF4Pu lab=vss}
C {lab_pin.sym} 380 -80 0 0 {name=lMF4Pg lab=ga_n}
C {lab_pin.sym} 420 -80 0 1 {name=lMF4Pb lab=vss}
T {same} 490 -90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MF1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=lMF1Nt lab=out_n}
C {lab_pin.sym} 820 -150 0 1 {name=lMF1Nu lab=fn1}
C {lab_pin.sym} 780 -180 0 0 {name=lMF1Ng lab=ga_n}
C {lab_pin.sym} 820 -180 0 1 {name=lMF1Nb lab=vss}
T {mirror of MF1P} 890 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MF2N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=lMF2Nt lab=fn1}
C {lab_pin.sym} 820 -50 0 1 {name=lMF2Nu lab=vss}
C {lab_pin.sym} 780 -80 0 0 {name=lMF2Ng lab=gb_n}
C {lab_pin.sym} 820 -80 0 1 {name=lMF2Nb lab=vss}
T {mirror of MF2P} 890 -90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MF3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=lMF3Nt lab=out_n}
C {lab_pin.sym} 1220 -150 0 1 {name=lMF3Nu lab=fn3}
C {lab_pin.sym} 1180 -180 0 0 {name=lMF3Ng lab=gb_n}
C {lab_pin.sym} 1220 -180 0 1 {name=lMF3Nb lab=vss}
T {mirror of MF3P} 1290 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MF4N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=lMF4Nt lab=fn3}
C {lab_pin.sym} 1220 -50 0 1 {name=lMF4Nu lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=lMF4Ng lab=ga_n}
C {lab_pin.sym} 1220 -80 0 1 {name=lMF4Nb lab=vss}
T {mirror of MF4P} 1290 -90 0 0 0.16 0.16 {}
T {sense fingers: six core switch fingers on each gate, source at vcm_s, drain at the loop's held sense node} 0 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MSEA l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=lMSEAt lab=vcm_s}
C {lab_pin.sym} 20 150 0 1 {name=lMSEAu lab=sense_a}
C {lab_pin.sym} -20 120 0 0 {name=lMSEAg lab=ga_n}
C {lab_pin.sym} 20 120 0 1 {name=lMSEAb lab=vdd}
T {six fingers of 2u, as in MSAP: at least 0.5 uA at code 0 with a quarter more gate load} 90 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MSEB l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=lMSEBt lab=vcm_s}
C {lab_pin.sym} 420 150 0 1 {name=lMSEBu lab=sense_b}
C {lab_pin.sym} 380 120 0 0 {name=lMSEBg lab=gb_n}
C {lab_pin.sym} 420 120 0 1 {name=lMSEBb lab=vdd}
T {same as MSEA, on gb_n} 490 110 0 0 0.16 0.16 {}
