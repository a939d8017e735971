v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Splitter, then per phase a lead and a delay line taken from the same splitter output. lo_tdn falls one line delay after lo_t rises,} -400 -1500 0 0 0.3 0.3 {}
T {so the core's nand(t, tdn) is low for the line delay less the lead delay, and the complement phase makes the B pulse the same way.} -400 -1470 0 0 0.3 0.3 {}
T {Each width uses the rising-input delay of one line only, so the splitter's branch mismatch moves the A/B offset and not the widths.} -400 -1440 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1380 0 0 {name=p1 lab=lo}
C {ipin.sym} -400 -1340 0 0 {name=p2 lab=code2}
C {ipin.sym} -400 -1300 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -1260 0 0 {name=p4 lab=code0}
C {opin.sym} -400 -1220 0 0 {name=p5 lab=lo_t}
C {opin.sym} -400 -1180 0 0 {name=p6 lab=lo_c}
C {opin.sym} -400 -1140 0 0 {name=p7 lab=lo_tdn}
C {opin.sym} -400 -1100 0 0 {name=p8 lab=lo_cdn}
C {iopin.sym} -400 -1060 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -1020 0 0 {name=p10 lab=vss}
T {splitter: t through inverter, transmission gate, inverter; c through three inverters} 0 -1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1240 0 0 {name=S1TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1270 0 1 {name=lS1TPt lab=vdd}
C {lab_pin.sym} 20 -1210 0 1 {name=lS1TPu lab=s1t}
C {lab_pin.sym} -20 -1240 0 0 {name=lS1TPg lab=lo}
C {lab_pin.sym} 20 -1240 0 1 {name=lS1TPb lab=vdd}
T {first stage of each branch, P/N 2 like the lo_input load} 90 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1140 0 0 {name=S1TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1170 0 1 {name=lS1TNt lab=s1t}
C {lab_pin.sym} 20 -1110 0 1 {name=lS1TNu lab=vss}
C {lab_pin.sym} -20 -1140 0 0 {name=lS1TNg lab=lo}
C {lab_pin.sym} 20 -1140 0 1 {name=lS1TNb lab=vss}
T {same stage} 90 -1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1240 0 0 {name=TGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1270 0 1 {name=lTGNt lab=lo_ts}
C {lab_pin.sym} 420 -1210 0 1 {name=lTGNu lab=s1t}
C {lab_pin.sym} 380 -1240 0 0 {name=lTGNg lab=vdd}
C {lab_pin.sym} 420 -1240 0 1 {name=lTGNb lab=vss}
T {always-on gate: stands in for the c branch middle stage} 490 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1140 0 0 {name=TGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1170 0 1 {name=lTGPt lab=s1t}
C {lab_pin.sym} 420 -1110 0 1 {name=lTGPu lab=lo_ts}
C {lab_pin.sym} 380 -1140 0 0 {name=lTGPg lab=vss}
C {lab_pin.sym} 420 -1140 0 1 {name=lTGPb lab=vdd}
T {its PMOS half} 490 -1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1240 0 0 {name=S2TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1270 0 1 {name=lS2TPt lab=vdd}
C {lab_pin.sym} 820 -1210 0 1 {name=lS2TPu lab=sx_t}
C {lab_pin.sym} 780 -1240 0 0 {name=lS2TPg lab=lo_ts}
C {lab_pin.sym} 820 -1240 0 1 {name=lS2TPb lab=vdd}
T {last splitter stage, same in both branches} 890 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1140 0 0 {name=S2TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1170 0 1 {name=lS2TNt lab=sx_t}
C {lab_pin.sym} 820 -1110 0 1 {name=lS2TNu lab=vss}
C {lab_pin.sym} 780 -1140 0 0 {name=lS2TNg lab=lo_ts}
C {lab_pin.sym} 820 -1140 0 1 {name=lS2TNb lab=vss}
T {same stage} 890 -1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1240 0 0 {name=S1CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 1 {name=lS1CPt lab=vdd}
C {lab_pin.sym} 1220 -1210 0 1 {name=lS1CPu lab=s1c}
C {lab_pin.sym} 1180 -1240 0 0 {name=lS1CPg lab=lo}
C {lab_pin.sym} 1220 -1240 0 1 {name=lS1CPb lab=vdd}
T {as S1T} 1290 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1140 0 0 {name=S1CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1170 0 1 {name=lS1CNt lab=s1c}
C {lab_pin.sym} 1220 -1110 0 1 {name=lS1CNu lab=vss}
C {lab_pin.sym} 1180 -1140 0 0 {name=lS1CNg lab=lo}
C {lab_pin.sym} 1220 -1140 0 1 {name=lS1CNb lab=vss}
T {same stage} 1290 -1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1240 0 0 {name=SMCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1270 0 1 {name=lSMCPt lab=vdd}
C {lab_pin.sym} 1620 -1210 0 1 {name=lSMCPu lab=s2c}
C {lab_pin.sym} 1580 -1240 0 0 {name=lSMCPg lab=s1c}
C {lab_pin.sym} 1620 -1240 0 1 {name=lSMCPb lab=vdd}
T {half size: brings the A/B offset to 0.2 ps at tt} 1690 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1140 0 0 {name=SMCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1170 0 1 {name=lSMCNt lab=s2c}
C {lab_pin.sym} 1620 -1110 0 1 {name=lSMCNu lab=vss}
C {lab_pin.sym} 1580 -1140 0 0 {name=lSMCNg lab=s1c}
C {lab_pin.sym} 1620 -1140 0 1 {name=lSMCNb lab=vss}
T {same stage} 1690 -1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1240 0 0 {name=S2CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1270 0 1 {name=lS2CPt lab=vdd}
C {lab_pin.sym} 2020 -1210 0 1 {name=lS2CPu lab=sx_c}
C {lab_pin.sym} 1980 -1240 0 0 {name=lS2CPg lab=s2c}
C {lab_pin.sym} 2020 -1240 0 1 {name=lS2CPb lab=vdd}
T {as S2T} 2090 -1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1140 0 0 {name=S2CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1170 0 1 {name=lS2CNt lab=sx_c}
C {lab_pin.sym} 2020 -1110 0 1 {name=lS2CNu lab=vss}
C {lab_pin.sym} 1980 -1140 0 0 {name=lS2CNg lab=s2c}
C {lab_pin.sym} 2020 -1140 0 1 {name=lS2CNb lab=vss}
T {same stage} 2090 -1150 0 0 0.16 0.16 {}
T {leads: two inverters, the fixed start of each pulse} 0 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -940 0 0 {name=L1TP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -970 0 1 {name=lL1TPt lab=vdd}
C {lab_pin.sym} 20 -910 0 1 {name=lL1TPu lab=l1t}
C {lab_pin.sym} -20 -940 0 0 {name=lL1TPg lab=sx_t}
C {lab_pin.sym} 20 -940 0 1 {name=lL1TPb lab=vdd}
T {small first stage: sets the code-0 overlap with the line's extra stage} 90 -950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -840 0 0 {name=L1TN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=lL1TNt lab=l1t}
C {lab_pin.sym} 20 -810 0 1 {name=lL1TNu lab=vss}
C {lab_pin.sym} -20 -840 0 0 {name=lL1TNg lab=sx_t}
C {lab_pin.sym} 20 -840 0 1 {name=lL1TNb lab=vss}
T {same stage} 90 -850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -940 0 0 {name=L2TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -970 0 1 {name=lL2TPt lab=vdd}
C {lab_pin.sym} 420 -910 0 1 {name=lL2TPu lab=lo_t}
C {lab_pin.sym} 380 -940 0 0 {name=lL2TPg lab=l1t}
C {lab_pin.sym} 420 -940 0 1 {name=lL2TPb lab=vdd}
T {drives its driver chain} 490 -950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -840 0 0 {name=L2TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -870 0 1 {name=lL2TNt lab=lo_t}
C {lab_pin.sym} 420 -810 0 1 {name=lL2TNu lab=vss}
C {lab_pin.sym} 380 -840 0 0 {name=lL2TNg lab=l1t}
C {lab_pin.sym} 420 -840 0 1 {name=lL2TNb lab=vss}
T {same stage} 490 -850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -940 0 0 {name=L1CP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -970 0 1 {name=lL1CPt lab=vdd}
C {lab_pin.sym} 820 -910 0 1 {name=lL1CPu lab=l1c}
C {lab_pin.sym} 780 -940 0 0 {name=lL1CPg lab=sx_c}
C {lab_pin.sym} 820 -940 0 1 {name=lL1CPb lab=vdd}
T {small first stage: sets the code-0 overlap with the line's extra stage} 890 -950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -840 0 0 {name=L1CN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -870 0 1 {name=lL1CNt lab=l1c}
C {lab_pin.sym} 820 -810 0 1 {name=lL1CNu lab=vss}
C {lab_pin.sym} 780 -840 0 0 {name=lL1CNg lab=sx_c}
C {lab_pin.sym} 820 -840 0 1 {name=lL1CNb lab=vss}
T {same stage} 890 -850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -940 0 0 {name=L2CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 1 {name=lL2CPt lab=vdd}
C {lab_pin.sym} 1220 -910 0 1 {name=lL2CPu lab=lo_c}
C {lab_pin.sym} 1180 -940 0 0 {name=lL2CPg lab=l1c}
C {lab_pin.sym} 1220 -940 0 1 {name=lL2CPb lab=vdd}
T {drives its driver chain} 1290 -950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -840 0 0 {name=L2CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 1 {name=lL2CNt lab=lo_c}
C {lab_pin.sym} 1220 -810 0 1 {name=lL2CNu lab=vss}
C {lab_pin.sym} 1180 -840 0 0 {name=lL2CNg lab=l1c}
C {lab_pin.sym} 1220 -840 0 1 {name=lL2CNb lab=vss}
T {same stage} 1290 -850 0 0 0.16 0.16 {}
T {delay lines: NMOS-starved, PMOS-starved, then an NMOS-starved last stage from the fixed bias vbx. Only the edge that ends a pulse is starved.} 0 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=D1PT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=lD1PTt lab=vdd}
C {lab_pin.sym} 20 -610 0 1 {name=lD1PTu lab=d1t}
C {lab_pin.sym} -20 -640 0 0 {name=lD1PTg lab=sx_t}
C {lab_pin.sym} 20 -640 0 1 {name=lD1PTb lab=vdd}
T {unstarved pull-up, the edge that follows the pulse} 90 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=D1NT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=lD1NTt lab=d1t}
C {lab_pin.sym} 20 -510 0 1 {name=lD1NTu lab=sn1t}
C {lab_pin.sym} -20 -540 0 0 {name=lD1NTg lab=sx_t}
C {lab_pin.sym} 20 -540 0 1 {name=lD1NTb lab=vss}
T {switch of the starved pull-down} 90 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=DS1T l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=lDS1Tt lab=sn1t}
C {lab_pin.sym} 20 -410 0 1 {name=lDS1Tu lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=lDS1Tg lab=vbn}
C {lab_pin.sym} 20 -440 0 1 {name=lDS1Tb lab=vss}
T {starving NMOS: 12 um2 for 0.7 % current mismatch in strong inversion} 90 -450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -740 0 0 {name=DS2T l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=lDS2Tt lab=vdd}
C {lab_pin.sym} 420 -710 0 1 {name=lDS2Tu lab=sp2t}
C {lab_pin.sym} 380 -740 0 0 {name=lDS2Tg lab=vbp}
C {lab_pin.sym} 420 -740 0 1 {name=lDS2Tb lab=vdd}
T {starving PMOS: 6.4 um2} 490 -750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=D2PT l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=lD2PTt lab=sp2t}
C {lab_pin.sym} 420 -610 0 1 {name=lD2PTu lab=d2t}
C {lab_pin.sym} 380 -640 0 0 {name=lD2PTg lab=d1t}
C {lab_pin.sym} 420 -640 0 1 {name=lD2PTb lab=vdd}
T {switch of the starved pull-up; 1 um2 keeps the trip mismatch of the slow ramp near 0.2 ps} 490 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -540 0 0 {name=D2NT l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=lD2NTt lab=d2t}
C {lab_pin.sym} 420 -510 0 1 {name=lD2NTu lab=vss}
C {lab_pin.sym} 380 -540 0 0 {name=lD2NTg lab=d1t}
C {lab_pin.sym} 420 -540 0 1 {name=lD2NTb lab=vss}
T {2.1u sets the trip point on the falling ramp, and so the code-0 overlap: code 0 conducts at ff_cold on the drawn core} 490 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=D3PT l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=lD3PTt lab=vdd}
C {lab_pin.sym} 820 -610 0 1 {name=lD3PTu lab=lo_tdn}
C {lab_pin.sym} 780 -640 0 0 {name=lD3PTg lab=d2t}
C {lab_pin.sym} 820 -640 0 1 {name=lD3PTb lab=vdd}
T {last stage, drives its driver chain} 890 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -540 0 0 {name=D3NT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=lD3NTt lab=lo_tdn}
C {lab_pin.sym} 820 -510 0 1 {name=lD3NTu lab=s3t}
C {lab_pin.sym} 780 -540 0 0 {name=lD3NTg lab=d2t}
C {lab_pin.sym} 820 -540 0 1 {name=lD3NTb lab=vss}
T {switch of the vbx-starved pull-down} 890 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 0 {name=DS3T l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=lDS3Tt lab=s3t}
C {lab_pin.sym} 820 -410 0 1 {name=lDS3Tu lab=vss}
C {lab_pin.sym} 780 -440 0 0 {name=lDS3Tg lab=vbx}
C {lab_pin.sym} 820 -440 0 1 {name=lDS3Tb lab=vss}
T {starved near threshold: slower at cold, where the switches need a longer overlap} 890 -450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -640 0 0 {name=D1PC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=lD1PCt lab=vdd}
C {lab_pin.sym} 1620 -610 0 1 {name=lD1PCu lab=d1c}
C {lab_pin.sym} 1580 -640 0 0 {name=lD1PCg lab=sx_c}
C {lab_pin.sym} 1620 -640 0 1 {name=lD1PCb lab=vdd}
T {unstarved pull-up, the edge that follows the pulse} 1690 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -540 0 0 {name=D1NC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=lD1NCt lab=d1c}
C {lab_pin.sym} 1620 -510 0 1 {name=lD1NCu lab=sn1c}
C {lab_pin.sym} 1580 -540 0 0 {name=lD1NCg lab=sx_c}
C {lab_pin.sym} 1620 -540 0 1 {name=lD1NCb lab=vss}
T {switch of the starved pull-down} 1690 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=DS1C l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 1 {name=lDS1Ct lab=sn1c}
C {lab_pin.sym} 1620 -410 0 1 {name=lDS1Cu lab=vss}
C {lab_pin.sym} 1580 -440 0 0 {name=lDS1Cg lab=vbn}
C {lab_pin.sym} 1620 -440 0 1 {name=lDS1Cb lab=vss}
T {starving NMOS: 12 um2 for 0.7 % current mismatch in strong inversion} 1690 -450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -740 0 0 {name=DS2C l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -770 0 1 {name=lDS2Ct lab=vdd}
C {lab_pin.sym} 2020 -710 0 1 {name=lDS2Cu lab=sp2c}
C {lab_pin.sym} 1980 -740 0 0 {name=lDS2Cg lab=vbp}
C {lab_pin.sym} 2020 -740 0 1 {name=lDS2Cb lab=vdd}
T {starving PMOS: 6.4 um2} 2090 -750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -640 0 0 {name=D2PC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=lD2PCt lab=sp2c}
C {lab_pin.sym} 2020 -610 0 1 {name=lD2PCu lab=d2c}
C {lab_pin.sym} 1980 -640 0 0 {name=lD2PCg lab=d1c}
C {lab_pin.sym} 2020 -640 0 1 {name=lD2PCb lab=vdd}
T {switch of the starved pull-up; 1 um2 keeps the trip mismatch of the slow ramp near 0.2 ps} 2090 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -540 0 0 {name=D2NC l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=lD2NCt lab=d2c}
C {lab_pin.sym} 2020 -510 0 1 {name=lD2NCu lab=vss}
C {lab_pin.sym} 1980 -540 0 0 {name=lD2NCg lab=d1c}
C {lab_pin.sym} 2020 -540 0 1 {name=lD2NCb lab=vss}
T {2.1u sets the trip point on the falling ramp, and so the code-0 overlap: code 0 conducts at ff_cold on the drawn core} 2090 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -640 0 0 {name=D3PC l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=lD3PCt lab=vdd}
C {lab_pin.sym} 2420 -610 0 1 {name=lD3PCu lab=lo_cdn}
C {lab_pin.sym} 2380 -640 0 0 {name=lD3PCg lab=d2c}
C {lab_pin.sym} 2420 -640 0 1 {name=lD3PCb lab=vdd}
T {last stage, drives its driver chain} 2490 -650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=D3NC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=lD3NCt lab=lo_cdn}
C {lab_pin.sym} 2420 -510 0 1 {name=lD3NCu lab=s3c}
C {lab_pin.sym} 2380 -540 0 0 {name=lD3NCg lab=d2c}
C {lab_pin.sym} 2420 -540 0 1 {name=lD3NCb lab=vss}
T {switch of the vbx-starved pull-down} 2490 -550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -440 0 0 {name=DS3C l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 1 {name=lDS3Ct lab=s3c}
C {lab_pin.sym} 2420 -410 0 1 {name=lDS3Cu lab=vss}
C {lab_pin.sym} 2380 -440 0 0 {name=lDS3Cg lab=vbx}
C {lab_pin.sym} 2420 -440 0 1 {name=lDS3Cb lab=vss}
T {starved near threshold: slower at cold, where the switches need a longer overlap} 2490 -450 0 0 0.16 0.16 {}
T {code bias: rppd from vdd into a diode bank that grows with the code, so the starving current falls and the delay rises linearly} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RB w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=lRBa lab=vdd}
C {lab_pin.sym} 0 -90 0 1 {name=lRBb lab=vbn}
T {5.7 kohm: about 120 uA at code 7} 90 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MB0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMB0t lab=vbn}
C {lab_pin.sym} 420 -90 0 1 {name=lMB0u lab=vss}
C {lab_pin.sym} 380 -120 0 0 {name=lMB0g lab=vbn}
C {lab_pin.sym} 420 -120 0 1 {name=lMB0b lab=vss}
T {code-0 diode: so narrow that code 0 is barely starved} 490 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MB1 l=1u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=lMB1t lab=vbn}
C {lab_pin.sym} 820 -90 0 1 {name=lMB1u lab=k0}
C {lab_pin.sym} 780 -120 0 0 {name=lMB1g lab=vbn}
C {lab_pin.sym} 820 -120 0 1 {name=lMB1b lab=vss}
T {unit leg, same length as the starving NMOS; 0.78u keeps the top code step positive at ss} 890 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=lMK1t lab=k0}
C {lab_pin.sym} 820 10 0 1 {name=lMK1u lab=vss}
C {lab_pin.sym} 780 -20 0 0 {name=lMK1g lab=code0}
C {lab_pin.sym} 820 -20 0 1 {name=lMK1b lab=vss}
T {leg switch, well under 10 mV drop} 890 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MB2 l=1u w=1.56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=lMB2t lab=vbn}
C {lab_pin.sym} 1220 -90 0 1 {name=lMB2u lab=k1}
C {lab_pin.sym} 1180 -120 0 0 {name=lMB2g lab=vbn}
C {lab_pin.sym} 1220 -120 0 1 {name=lMB2b lab=vss}
T {two unit fingers} 1290 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=MK2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=lMK2t lab=k1}
C {lab_pin.sym} 1220 10 0 1 {name=lMK2u lab=vss}
C {lab_pin.sym} 1180 -20 0 0 {name=lMK2g lab=code1}
C {lab_pin.sym} 1220 -20 0 1 {name=lMK2b lab=vss}
T {leg switch} 1290 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MB4 l=1u w=3.12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=lMB4t lab=vbn}
C {lab_pin.sym} 1620 -90 0 1 {name=lMB4u lab=k2}
C {lab_pin.sym} 1580 -120 0 0 {name=lMB4g lab=vbn}
C {lab_pin.sym} 1620 -120 0 1 {name=lMB4b lab=vss}
T {four unit fingers} 1690 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=MK4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -50 0 1 {name=lMK4t lab=k2}
C {lab_pin.sym} 1620 10 0 1 {name=lMK4u lab=vss}
C {lab_pin.sym} 1580 -20 0 0 {name=lMK4g lab=code2}
C {lab_pin.sym} 1620 -20 0 1 {name=lMK4b lab=vss}
T {leg switch} 1690 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=lMCPt lab=vbp}
C {lab_pin.sym} 2020 -90 0 1 {name=lMCPu lab=vss}
C {lab_pin.sym} 1980 -120 0 0 {name=lMCPg lab=vbn}
C {lab_pin.sym} 2020 -120 0 1 {name=lMCPb lab=vss}
T {copy of the starving current into the PMOS diode} 2090 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -20 0 0 {name=MPD l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 1 {name=lMPDt lab=vdd}
C {lab_pin.sym} 2020 10 0 1 {name=lMPDu lab=vbp}
C {lab_pin.sym} 1980 -20 0 0 {name=lMPDg lab=vbp}
C {lab_pin.sym} 2020 -20 0 1 {name=lMPDb lab=vdd}
T {PMOS diode, same length as the starving PMOS} 2090 -30 0 0 0.16 0.16 {}
T {vbx: a fixed fraction of vdd, so the last stage's current follows the NMOS threshold and the temperature} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RX1 w=0.5e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=lRX1a lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=lRX1b lab=vbx}
T {with RX2 puts vbx at 0.47 vdd} 90 190 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RX2 w=0.5e-6 l=23.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=lRX2a lab=vbx}
C {lab_pin.sym} 400 230 0 1 {name=lRX2b lab=vss}
T {26 kohm in all, 46 uA} 490 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MCX l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=lMCXt lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=lMCXu lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=lMCXg lab=vbx}
C {lab_pin.sym} 820 200 0 1 {name=lMCXb lab=vss}
T {3.6 pF: with RX1 and RX2 a 25 ns filter, so a supply ripple barely reaches the near-threshold stages} 890 190 0 0 0.16 0.16 {}
