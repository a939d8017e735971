v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=lo}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=code2}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=code0}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=pa_n}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=pb_n}
C {iopin.sym} -400 -960 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -920 0 0 {name=p8 lab=vss}
T {Two pulses per LO period: pa_n low from the rising edge of lo, pb_n low from the falling edge.} -400 -1400 0 0 0.3 0.3 {}
T {pa_n = nand(lo_t, lo_dc) and pb_n = nand(lo_c, lo_dt). The lead path (X1 to X3) copies the fixed part of the trail path (S1, S2, R1),} -400 -1370 0 0 0.25 0.25 {}
T {so the width is the extra delay of the two starved inverters only. Both splitters feed identical buffers and identical NAND2 gates.} -400 -1345 0 0 0.25 0.25 {}
T {threshold-referenced core: I = Vgs(M1)/R1} 0 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -1100 0 0 {name=R1 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l1 lab=ra}
C {lab_pin.sym} 0 -1070 0 1 {name=l2 lab=vss}
T {39 kohm, core current Vgs(M1)/R1 near 8 uA} 90 -1110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 1 {name=l3 lab=rb}
C {lab_pin.sym} 420 -1070 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 380 -1100 0 0 {name=l5 lab=ra}
C {lab_pin.sym} 420 -1100 0 1 {name=l6 lab=vss}
T {wide and long, near threshold: the current rises with Vth at the slow corners} 490 -1110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1300 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1330 0 1 {name=l7 lab=rc}
C {lab_pin.sym} 420 -1270 0 1 {name=l8 lab=ra}
C {lab_pin.sym} 380 -1300 0 0 {name=l9 lab=rb}
C {lab_pin.sym} 420 -1300 0 1 {name=l10 lab=vss}
T {follower that holds Vgs(M1) across R1} 490 -1310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1300 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1270 0 1 {name=l11 lab=rc}
C {lab_pin.sym} 820 -1330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 780 -1300 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 820 -1300 0 1 {name=l14 lab=vdd}
T {core mirror, one 2 um finger} 890 -1310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1100 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1070 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 820 -1130 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 780 -1100 0 0 {name=l17 lab=rc}
C {lab_pin.sym} 820 -1100 0 1 {name=l18 lab=vdd}
T {same as M3} 890 -1110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=M5 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 1 {name=l19 lab=rb}
C {lab_pin.sym} 1220 -1330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1180 -1300 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1220 -1300 0 1 {name=l22 lab=vdd}
T {start-up leak into rb, so the zero-current state cannot hold} 1290 -1310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1100 0 0 {name=M6 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1070 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1220 -1130 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1180 -1100 0 0 {name=l25 lab=rc}
C {lab_pin.sym} 1220 -1100 0 1 {name=l26 lab=vdd}
T {five times the core current into the code bank} 1290 -1110 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 -1100 0 0 {name=R2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1600 -1070 0 1 {name=l28 lab=vbn}
T {41 kohm from vdd, a (vdd-Vgs)/R share; sets the code 7 width near 0.12 duty at tt} 1690 -1110 0 0 0.16 0.16 {}
T {code bank: the diode grows with the code, so the mirrored current falls and the delay rises linearly} 0 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M7 l=0.26u w=4.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 20 -670 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 20 -700 0 1 {name=l32 lab=vss}
T {code 0 diode, 7 fingers of 0.6 um: a wider code-0 pulse, the narrowest the driver passes at tt} 90 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=M8 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l33 lab=leg1}
C {lab_pin.sym} 420 -670 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 380 -700 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 420 -700 0 1 {name=l36 lab=vss}
T {leg of one finger} 490 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 420 -870 0 1 {name=l38 lab=leg1}
C {lab_pin.sym} 380 -900 0 0 {name=l39 lab=code0}
C {lab_pin.sym} 420 -900 0 1 {name=l40 lab=vss}
T {leg switch, drop well under 10 mV} 490 -910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=M10 l=0.26u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l41 lab=leg2}
C {lab_pin.sym} 820 -670 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 780 -700 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 820 -700 0 1 {name=l44 lab=vss}
T {leg of two fingers} 890 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=M11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 820 -870 0 1 {name=l46 lab=leg2}
C {lab_pin.sym} 780 -900 0 0 {name=l47 lab=code1}
C {lab_pin.sym} 820 -900 0 1 {name=l48 lab=vss}
T {leg switch} 890 -910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=M12 l=0.26u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l49 lab=leg4}
C {lab_pin.sym} 1220 -670 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1180 -700 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1220 -700 0 1 {name=l52 lab=vss}
T {leg of four fingers} 1290 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=M13 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1220 -870 0 1 {name=l54 lab=leg4}
C {lab_pin.sym} 1180 -900 0 0 {name=l55 lab=code2}
C {lab_pin.sym} 1220 -900 0 1 {name=l56 lab=vss}
T {leg switch} 1290 -910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=M14 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 1620 -670 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1580 -700 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1620 -700 0 1 {name=l60 lab=vss}
T {one bank finger into the PMOS diode} 1690 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=M15 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -870 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 1620 -930 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1580 -900 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 1620 -900 0 1 {name=l64 lab=vdd}
T {PMOS diode, one 1.2 um finger} 1690 -910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=M16 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2020 -670 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1980 -700 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 2020 -700 0 1 {name=l68 lab=vss}
T {MOS decoupling, holds vbn against the kicks of the starving gates} 2090 -710 0 0 0.16 0.16 {}
T {trail: two identical starved inverters, then one restoring inverter} 0 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=S1PS l=0.26u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l69 lab=s1p}
C {lab_pin.sym} 20 -270 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 20 -240 0 1 {name=l72 lab=vdd}
T {starving PMOS, 14 fingers of 1.2 um, 2 times the NMOS for equal current} 90 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=S1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 20 -150 0 1 {name=l74 lab=s1p}
C {lab_pin.sym} -20 -120 0 0 {name=l75 lab=lo}
C {lab_pin.sym} 20 -120 0 1 {name=l76 lab=vdd}
T {starved inverter 1} 90 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=S1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 20 90 0 1 {name=l78 lab=s1n}
C {lab_pin.sym} -20 60 0 0 {name=l79 lab=lo}
C {lab_pin.sym} 20 60 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=S1NS l=0.26u w=8.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l81 lab=s1n}
C {lab_pin.sym} 20 210 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 20 180 0 1 {name=l84 lab=vss}
T {starving NMOS, 14 fingers of 0.6 um, same finger as the bank} 90 170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=S2PS l=0.26u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l85 lab=s2p}
C {lab_pin.sym} 720 -270 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 680 -240 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 720 -240 0 1 {name=l88 lab=vdd}
T {starving PMOS, 14 fingers of 1.2 um, 2 times the NMOS for equal current} 790 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=S2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 720 -150 0 1 {name=l90 lab=s2p}
C {lab_pin.sym} 680 -120 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 720 -120 0 1 {name=l92 lab=vdd}
T {starved inverter 2, same as S1} 790 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=S2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l93 lab=s2}
C {lab_pin.sym} 720 90 0 1 {name=l94 lab=s2n}
C {lab_pin.sym} 680 60 0 0 {name=l95 lab=s1}
C {lab_pin.sym} 720 60 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=S2NS l=0.26u w=8.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l97 lab=s2n}
C {lab_pin.sym} 720 210 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 720 180 0 1 {name=l100 lab=vss}
T {starving NMOS, 14 fingers of 0.6 um, same finger as the bank} 790 170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=R1P l=0.13u w=1.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l101 lab=lo_db}
C {lab_pin.sym} 1420 -90 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l103 lab=s2}
C {lab_pin.sym} 1420 -60 0 1 {name=l104 lab=vdd}
T {restores the starved ramp} 1490 -70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=R1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l105 lab=lo_db}
C {lab_pin.sym} 1420 90 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1380 60 0 0 {name=l107 lab=s2}
C {lab_pin.sym} 1420 60 0 1 {name=l108 lab=vss}
T {lead: S1 and S2 with their starving devices held on, and a copy of R1} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=X1PS l=0.26u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l109 lab=x1p}
C {lab_pin.sym} 20 430 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l112 lab=vdd}
T {starving PMOS, 14 fingers of 1.2 um, 2 times the NMOS for equal current} 90 450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=X1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l113 lab=x1}
C {lab_pin.sym} 20 550 0 1 {name=l114 lab=x1p}
C {lab_pin.sym} -20 580 0 0 {name=l115 lab=lo}
C {lab_pin.sym} 20 580 0 1 {name=l116 lab=vdd}
T {copy of S1} 90 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=X1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l117 lab=x1}
C {lab_pin.sym} 20 790 0 1 {name=l118 lab=x1n}
C {lab_pin.sym} -20 760 0 0 {name=l119 lab=lo}
C {lab_pin.sym} 20 760 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=X1NS l=0.26u w=8.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l121 lab=x1n}
C {lab_pin.sym} 20 910 0 1 {name=l122 lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l124 lab=vss}
T {starving NMOS, 14 fingers of 0.6 um, same finger as the bank} 90 870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 460 0 0 {name=X2PS l=0.26u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l125 lab=x2p}
C {lab_pin.sym} 720 430 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 680 460 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 720 460 0 1 {name=l128 lab=vdd}
T {starving PMOS, 14 fingers of 1.2 um, 2 times the NMOS for equal current} 790 450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 580 0 0 {name=X2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l129 lab=x2}
C {lab_pin.sym} 720 550 0 1 {name=l130 lab=x2p}
C {lab_pin.sym} 680 580 0 0 {name=l131 lab=x1}
C {lab_pin.sym} 720 580 0 1 {name=l132 lab=vdd}
T {copy of S2} 790 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=X2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l133 lab=x2}
C {lab_pin.sym} 720 790 0 1 {name=l134 lab=x2n}
C {lab_pin.sym} 680 760 0 0 {name=l135 lab=x1}
C {lab_pin.sym} 720 760 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=X2NS l=0.26u w=8.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l137 lab=x2n}
C {lab_pin.sym} 720 910 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 680 880 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 720 880 0 1 {name=l140 lab=vss}
T {starving NMOS, 14 fingers of 0.6 um, same finger as the bank} 790 870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=X3P l=0.13u w=2.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l141 lab=lo_xb}
C {lab_pin.sym} 1420 610 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l143 lab=x2}
C {lab_pin.sym} 1420 640 0 1 {name=l144 lab=vdd}
T {copy of R1, PMOS trimmed for A/B offset} 1490 630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 760 0 0 {name=X3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l145 lab=lo_xb}
C {lab_pin.sym} 1420 790 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1380 760 0 0 {name=l147 lab=x2}
C {lab_pin.sym} 1420 760 0 1 {name=l148 lab=vss}
T {balanced splitters: inverter against transmission gate, each output buffered by the same inverter} 2200 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 0 {name=I1P l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l149 lab=lead_i}
C {lab_pin.sym} 2220 -210 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 2180 -180 0 0 {name=l151 lab=lo_xb}
C {lab_pin.sym} 2220 -180 0 1 {name=l152 lab=vdd}
T {splitter inverter, sized against the gate for equal delay at every corner} 2290 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=I1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 1 {name=l153 lab=lead_i}
C {lab_pin.sym} 2220 -30 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2180 -60 0 0 {name=l155 lab=lo_xb}
C {lab_pin.sym} 2220 -60 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=T1N l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l157 lab=lead_t}
C {lab_pin.sym} 2220 290 0 1 {name=l158 lab=lo_xb}
C {lab_pin.sym} 2180 260 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2220 260 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 140 0 0 {name=T1P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l161 lab=lead_t}
C {lab_pin.sym} 2220 110 0 1 {name=l162 lab=lo_xb}
C {lab_pin.sym} 2180 140 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2220 140 0 1 {name=l164 lab=vdd}
T {transmission gate, always on} 2290 130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=B1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l165 lab=lo_c}
C {lab_pin.sym} 2820 -210 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2780 -180 0 0 {name=l167 lab=lead_i}
C {lab_pin.sym} 2820 -180 0 1 {name=l168 lab=vdd}
T {buffer, restores the gate output edge} 2890 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -60 0 0 {name=B1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l169 lab=lo_c}
C {lab_pin.sym} 2820 -30 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2780 -60 0 0 {name=l171 lab=lead_i}
C {lab_pin.sym} 2820 -60 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 140 0 0 {name=B2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l173 lab=lo_t}
C {lab_pin.sym} 2820 110 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2780 140 0 0 {name=l175 lab=lead_t}
C {lab_pin.sym} 2820 140 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=B2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l177 lab=lo_t}
C {lab_pin.sym} 2820 290 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 2780 260 0 0 {name=l179 lab=lead_t}
C {lab_pin.sym} 2820 260 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 520 0 0 {name=I2P l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 550 0 1 {name=l181 lab=trail_i}
C {lab_pin.sym} 2220 490 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 2180 520 0 0 {name=l183 lab=lo_db}
C {lab_pin.sym} 2220 520 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=I2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 610 0 1 {name=l185 lab=trail_i}
C {lab_pin.sym} 2220 670 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2180 640 0 0 {name=l187 lab=lo_db}
C {lab_pin.sym} 2220 640 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=T2N l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l189 lab=trail_t}
C {lab_pin.sym} 2220 990 0 1 {name=l190 lab=lo_db}
C {lab_pin.sym} 2180 960 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2220 960 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 840 0 0 {name=T2P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l193 lab=trail_t}
C {lab_pin.sym} 2220 810 0 1 {name=l194 lab=lo_db}
C {lab_pin.sym} 2180 840 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2220 840 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=B3P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=l197 lab=lo_dc}
C {lab_pin.sym} 2820 490 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 2780 520 0 0 {name=l199 lab=trail_i}
C {lab_pin.sym} 2820 520 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=B3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l201 lab=lo_dc}
C {lab_pin.sym} 2820 670 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2780 640 0 0 {name=l203 lab=trail_i}
C {lab_pin.sym} 2820 640 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=B4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l205 lab=lo_dt}
C {lab_pin.sym} 2820 810 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2780 840 0 0 {name=l207 lab=trail_t}
C {lab_pin.sym} 2820 840 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=B4N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l209 lab=lo_dt}
C {lab_pin.sym} 2820 990 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2780 960 0 0 {name=l211 lab=trail_t}
C {lab_pin.sym} 2820 960 0 1 {name=l212 lab=vss}
T {identical NAND2 gates, lead edge on input a, trail edge on input b} 3400 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=GAPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -170 0 1 {name=l213 lab=pa_n}
C {lab_pin.sym} 3420 -230 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 3380 -200 0 0 {name=l215 lab=lo_t}
C {lab_pin.sym} 3420 -200 0 1 {name=l216 lab=vdd}
T {pulse A} 3490 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -200 0 0 {name=GAPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -170 0 1 {name=l217 lab=pa_n}
C {lab_pin.sym} 3720 -230 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 3680 -200 0 0 {name=l219 lab=lo_dc}
C {lab_pin.sym} 3720 -200 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=GANA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l221 lab=pa_n}
C {lab_pin.sym} 3420 30 0 1 {name=l222 lab=gam}
C {lab_pin.sym} 3380 0 0 0 {name=l223 lab=lo_t}
C {lab_pin.sym} 3420 0 0 1 {name=l224 lab=vss}
T {NMOS 2 times the PMOS: a fast, clean pull-down for the narrow code-0 pulse} 3490 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 120 0 0 {name=GANB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 90 0 1 {name=l225 lab=gam}
C {lab_pin.sym} 3420 150 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 3380 120 0 0 {name=l227 lab=lo_dc}
C {lab_pin.sym} 3420 120 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 500 0 0 {name=GBPA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 530 0 1 {name=l229 lab=pb_n}
C {lab_pin.sym} 3420 470 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 3380 500 0 0 {name=l231 lab=lo_c}
C {lab_pin.sym} 3420 500 0 1 {name=l232 lab=vdd}
T {pulse B} 3490 490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 500 0 0 {name=GBPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 530 0 1 {name=l233 lab=pb_n}
C {lab_pin.sym} 3720 470 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 3680 500 0 0 {name=l235 lab=lo_dt}
C {lab_pin.sym} 3720 500 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=GBNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 1 {name=l237 lab=pb_n}
C {lab_pin.sym} 3420 730 0 1 {name=l238 lab=gbm}
C {lab_pin.sym} 3380 700 0 0 {name=l239 lab=lo_c}
C {lab_pin.sym} 3420 700 0 1 {name=l240 lab=vss}
T {NMOS 2 times the PMOS: a fast, clean pull-down for the narrow code-0 pulse} 3490 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 820 0 0 {name=GBNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 790 0 1 {name=l241 lab=gbm}
C {lab_pin.sym} 3420 850 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 3380 820 0 0 {name=l243 lab=lo_dt}
C {lab_pin.sym} 3420 820 0 1 {name=l244 lab=vss}
