v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=lo}
C {ipin.sym} -400 -860 0 0 {name=p2 lab=vbn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=vtrimn}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=vtrimp}
C {opin.sym} -400 -740 0 0 {name=p5 lab=lo_t}
C {opin.sym} -400 -700 0 0 {name=p6 lab=lo_c}
C {opin.sym} -400 -660 0 0 {name=p7 lab=lo_tdn}
C {opin.sym} -400 -620 0 0 {name=p8 lab=lo_cdn}
C {iopin.sym} -400 -580 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p10 lab=vss}
T {Splitter, then per phase a lead and a delay line taken from the same splitter output. lo_tdn falls one line delay after lo_t rises,} 0 -840 0 0 0.25 0.25 {}
T {so the core's nand(t, tdn) is low for the line delay less the lead delay, and the complement phase makes the B pulse the same way.} 0 -780 0 0 0.2 0.2 {}
T {Each width uses the rising-input delay of one line only, so the splitter's branch mismatch moves the A/B offset and not the widths.} 0 -740 0 0 0.2 0.2 {}
T {Both lines take the preset bias vbn from angle_lock, and the loop trims them through small devices beside every starving device.} 0 -700 0 0 0.2 0.2 {}
T {splitter: t through inverter, transmission gate, inverter; c through three inverters} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=S1TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=lS1TPt lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=lS1TPu lab=s1t}
C {lab_pin.sym} -20 -480 0 0 {name=lS1TPg lab=lo}
C {lab_pin.sym} 20 -480 0 1 {name=lS1TPb lab=vdd}
T {first stage of each branch, P/N 2 like the lo_input load} 90 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=S1TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=lS1TNt lab=s1t}
C {lab_pin.sym} 420 -450 0 1 {name=lS1TNu lab=vss}
C {lab_pin.sym} 380 -480 0 0 {name=lS1TNg lab=lo}
C {lab_pin.sym} 420 -480 0 1 {name=lS1TNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=TGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=lTGNt lab=lo_ts}
C {lab_pin.sym} 820 -450 0 1 {name=lTGNu lab=s1t}
C {lab_pin.sym} 780 -480 0 0 {name=lTGNg lab=vdd}
C {lab_pin.sym} 820 -480 0 1 {name=lTGNb lab=vss}
T {always-on gate: stands in for the c branch middle stage} 890 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=TGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=lTGPt lab=s1t}
C {lab_pin.sym} 1220 -450 0 1 {name=lTGPu lab=lo_ts}
C {lab_pin.sym} 1180 -480 0 0 {name=lTGPg lab=vss}
C {lab_pin.sym} 1220 -480 0 1 {name=lTGPb lab=vdd}
T {its PMOS half} 1290 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=S2TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=lS2TPt lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=lS2TPu lab=sx_t}
C {lab_pin.sym} 1580 -480 0 0 {name=lS2TPg lab=lo_ts}
C {lab_pin.sym} 1620 -480 0 1 {name=lS2TPb lab=vdd}
T {last splitter stage, same in both branches} 1690 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=S2TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=lS2TNt lab=sx_t}
C {lab_pin.sym} 20 -310 0 1 {name=lS2TNu lab=vss}
C {lab_pin.sym} -20 -340 0 0 {name=lS2TNg lab=lo_ts}
C {lab_pin.sym} 20 -340 0 1 {name=lS2TNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -340 0 0 {name=S1CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=lS1CPt lab=vdd}
C {lab_pin.sym} 420 -310 0 1 {name=lS1CPu lab=s1c}
C {lab_pin.sym} 380 -340 0 0 {name=lS1CPg lab=lo}
C {lab_pin.sym} 420 -340 0 1 {name=lS1CPb lab=vdd}
T {as S1T} 490 -350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=S1CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=lS1CNt lab=s1c}
C {lab_pin.sym} 820 -310 0 1 {name=lS1CNu lab=vss}
C {lab_pin.sym} 780 -340 0 0 {name=lS1CNg lab=lo}
C {lab_pin.sym} 820 -340 0 1 {name=lS1CNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=SMCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=lSMCPt lab=vdd}
C {lab_pin.sym} 1220 -310 0 1 {name=lSMCPu lab=s2c}
C {lab_pin.sym} 1180 -340 0 0 {name=lSMCPg lab=s1c}
C {lab_pin.sym} 1220 -340 0 1 {name=lSMCPb lab=vdd}
T {half size: brings the A/B offset to 0.2 ps at tt} 1290 -350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 0 {name=SMCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=lSMCNt lab=s2c}
C {lab_pin.sym} 1620 -310 0 1 {name=lSMCNu lab=vss}
C {lab_pin.sym} 1580 -340 0 0 {name=lSMCNg lab=s1c}
C {lab_pin.sym} 1620 -340 0 1 {name=lSMCNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=S2CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=lS2CPt lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=lS2CPu lab=sx_c}
C {lab_pin.sym} -20 -200 0 0 {name=lS2CPg lab=s2c}
C {lab_pin.sym} 20 -200 0 1 {name=lS2CPb lab=vdd}
T {as S2T} 90 -210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=S2CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=lS2CNt lab=sx_c}
C {lab_pin.sym} 420 -170 0 1 {name=lS2CNu lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=lS2CNg lab=s2c}
C {lab_pin.sym} 420 -200 0 1 {name=lS2CNb lab=vss}
T {leads: two inverters, the fixed start of each pulse} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=L1TP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=lL1TPt lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=lL1TPu lab=l1t}
C {lab_pin.sym} -20 20 0 0 {name=lL1TPg lab=sx_t}
C {lab_pin.sym} 20 20 0 1 {name=lL1TPb lab=vdd}
T {half-size first stage: about 10 ps slower, so the lines reach code 0 within the bias range} 90 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=L1TN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=lL1TNt lab=l1t}
C {lab_pin.sym} 420 50 0 1 {name=lL1TNu lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=lL1TNg lab=sx_t}
C {lab_pin.sym} 420 20 0 1 {name=lL1TNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=L2TP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=lL2TPt lab=vdd}
C {lab_pin.sym} 820 50 0 1 {name=lL2TPu lab=lo_t}
C {lab_pin.sym} 780 20 0 0 {name=lL2TPg lab=l1t}
C {lab_pin.sym} 820 20 0 1 {name=lL2TPb lab=vdd}
T {drives its driver chain} 890 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=L2TN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=lL2TNt lab=lo_t}
C {lab_pin.sym} 1220 50 0 1 {name=lL2TNu lab=vss}
C {lab_pin.sym} 1180 20 0 0 {name=lL2TNg lab=l1t}
C {lab_pin.sym} 1220 20 0 1 {name=lL2TNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 20 0 0 {name=L1CP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=lL1CPt lab=vdd}
C {lab_pin.sym} 1620 50 0 1 {name=lL1CPu lab=l1c}
C {lab_pin.sym} 1580 20 0 0 {name=lL1CPg lab=sx_c}
C {lab_pin.sym} 1620 20 0 1 {name=lL1CPb lab=vdd}
T {as L1T} 1690 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=L1CN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=lL1CNt lab=l1c}
C {lab_pin.sym} 20 190 0 1 {name=lL1CNu lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=lL1CNg lab=sx_c}
C {lab_pin.sym} 20 160 0 1 {name=lL1CNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=L2CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=lL2CPt lab=vdd}
C {lab_pin.sym} 420 190 0 1 {name=lL2CPu lab=lo_c}
C {lab_pin.sym} 380 160 0 0 {name=lL2CPg lab=l1c}
C {lab_pin.sym} 420 160 0 1 {name=lL2CPb lab=vdd}
T {as L2T} 490 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=L2CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=lL2CNt lab=lo_c}
C {lab_pin.sym} 820 190 0 1 {name=lL2CNu lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=lL2CNg lab=l1c}
C {lab_pin.sym} 820 160 0 1 {name=lL2CNb lab=vss}
T {delay lines: NMOS-starved, PMOS-starved, NMOS-starved. Only the edge that ends a pulse is starved, and every stage takes the common bias.} 0 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=D1PT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=lD1PTt lab=vdd}
C {lab_pin.sym} 20 410 0 1 {name=lD1PTu lab=d1t}
C {lab_pin.sym} -20 380 0 0 {name=lD1PTg lab=sx_t}
C {lab_pin.sym} 20 380 0 1 {name=lD1PTb lab=vdd}
T {unstarved pull-up, the edge that follows the pulse} 90 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=D1NT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=lD1NTt lab=d1t}
C {lab_pin.sym} 420 410 0 1 {name=lD1NTu lab=sn1t}
C {lab_pin.sym} 380 380 0 0 {name=lD1NTg lab=sx_t}
C {lab_pin.sym} 420 380 0 1 {name=lD1NTb lab=vss}
T {switch of the starved pull-down} 490 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=DS1T l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=lDS1Tt lab=sn1t}
C {lab_pin.sym} 820 410 0 1 {name=lDS1Tu lab=vss}
C {lab_pin.sym} 780 380 0 0 {name=lDS1Tg lab=vbn}
C {lab_pin.sym} 820 380 0 1 {name=lDS1Tb lab=vss}
T {starving NMOS: 12 um2 for 0.7 % current mismatch in strong inversion} 890 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=TR1T l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=lTR1Tt lab=sn1t}
C {lab_pin.sym} 1220 410 0 1 {name=lTR1Tu lab=vss}
C {lab_pin.sym} 1180 380 0 0 {name=lTR1Tg lab=vtrimn}
C {lab_pin.sym} 1220 380 0 1 {name=lTR1Tb lab=vss}
T {trim: short, so vtrimn stays a fast node} 1290 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 380 0 0 {name=DS2T l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=lDS2Tt lab=vdd}
C {lab_pin.sym} 1620 410 0 1 {name=lDS2Tu lab=sp2t}
C {lab_pin.sym} 1580 380 0 0 {name=lDS2Tg lab=vbp}
C {lab_pin.sym} 1620 380 0 1 {name=lDS2Tb lab=vdd}
T {starving PMOS: 6.4 um2} 1690 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=TR2T l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=lTR2Tt lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=lTR2Tu lab=sp2t}
C {lab_pin.sym} -20 520 0 0 {name=lTR2Tg lab=vtrimp}
C {lab_pin.sym} 20 520 0 1 {name=lTR2Tb lab=vdd}
T {trim of the PMOS-starved stage} 90 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=D2PT l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=lD2PTt lab=sp2t}
C {lab_pin.sym} 420 550 0 1 {name=lD2PTu lab=d2t}
C {lab_pin.sym} 380 520 0 0 {name=lD2PTg lab=d1t}
C {lab_pin.sym} 420 520 0 1 {name=lD2PTb lab=vdd}
T {switch of the starved pull-up; 1 um2 keeps the trip mismatch of the slow ramp near 0.2 ps} 490 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=D2NT l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=lD2NTt lab=d2t}
C {lab_pin.sym} 820 550 0 1 {name=lD2NTu lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=lD2NTg lab=d1t}
C {lab_pin.sym} 820 520 0 1 {name=lD2NTb lab=vss}
T {sets the trip point on the falling ramp} 890 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=D3PT l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=lD3PTt lab=vdd}
C {lab_pin.sym} 1220 550 0 1 {name=lD3PTu lab=lo_tdn}
C {lab_pin.sym} 1180 520 0 0 {name=lD3PTg lab=d2t}
C {lab_pin.sym} 1220 520 0 1 {name=lD3PTb lab=vdd}
T {last stage, drives its driver chain} 1290 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=D3NT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=lD3NTt lab=lo_tdn}
C {lab_pin.sym} 1620 550 0 1 {name=lD3NTu lab=s3t}
C {lab_pin.sym} 1580 520 0 0 {name=lD3NTg lab=d2t}
C {lab_pin.sym} 1620 520 0 1 {name=lD3NTb lab=vss}
T {switch of the starved pull-down} 1690 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=DS3T l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=lDS3Tt lab=s3t}
C {lab_pin.sym} 20 690 0 1 {name=lDS3Tu lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=lDS3Tg lab=vbn}
C {lab_pin.sym} 20 660 0 1 {name=lDS3Tb lab=vss}
T {on the common bias like DS1, so the whole line scales with the loop} 90 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=TR3T l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=lTR3Tt lab=s3t}
C {lab_pin.sym} 420 690 0 1 {name=lTR3Tu lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=lTR3Tg lab=vtrimn}
C {lab_pin.sym} 420 660 0 1 {name=lTR3Tb lab=vss}
T {trim} 490 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=D1PC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=lD1PCt lab=vdd}
C {lab_pin.sym} 820 690 0 1 {name=lD1PCu lab=d1c}
C {lab_pin.sym} 780 660 0 0 {name=lD1PCg lab=sx_c}
C {lab_pin.sym} 820 660 0 1 {name=lD1PCb lab=vdd}
T {unstarved pull-up, the edge that follows the pulse} 890 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=D1NC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=lD1NCt lab=d1c}
C {lab_pin.sym} 1220 690 0 1 {name=lD1NCu lab=sn1c}
C {lab_pin.sym} 1180 660 0 0 {name=lD1NCg lab=sx_c}
C {lab_pin.sym} 1220 660 0 1 {name=lD1NCb lab=vss}
T {switch of the starved pull-down} 1290 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=DS1C l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=lDS1Ct lab=sn1c}
C {lab_pin.sym} 1620 690 0 1 {name=lDS1Cu lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=lDS1Cg lab=vbn}
C {lab_pin.sym} 1620 660 0 1 {name=lDS1Cb lab=vss}
T {starving NMOS: 12 um2 for 0.7 % current mismatch in strong inversion} 1690 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=TR1C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lTR1Ct lab=sn1c}
C {lab_pin.sym} 20 830 0 1 {name=lTR1Cu lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=lTR1Cg lab=vtrimn}
C {lab_pin.sym} 20 800 0 1 {name=lTR1Cb lab=vss}
T {trim: short, so vtrimn stays a fast node} 90 790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=DS2C l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lDS2Ct lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=lDS2Cu lab=sp2c}
C {lab_pin.sym} 380 800 0 0 {name=lDS2Cg lab=vbp}
C {lab_pin.sym} 420 800 0 1 {name=lDS2Cb lab=vdd}
T {starving PMOS: 6.4 um2} 490 790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=TR2C l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=lTR2Ct lab=vdd}
C {lab_pin.sym} 820 830 0 1 {name=lTR2Cu lab=sp2c}
C {lab_pin.sym} 780 800 0 0 {name=lTR2Cg lab=vtrimp}
C {lab_pin.sym} 820 800 0 1 {name=lTR2Cb lab=vdd}
T {trim of the PMOS-starved stage} 890 790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=D2PC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lD2PCt lab=sp2c}
C {lab_pin.sym} 1220 830 0 1 {name=lD2PCu lab=d2c}
C {lab_pin.sym} 1180 800 0 0 {name=lD2PCg lab=d1c}
C {lab_pin.sym} 1220 800 0 1 {name=lD2PCb lab=vdd}
T {switch of the starved pull-up; 1 um2 keeps the trip mismatch of the slow ramp near 0.2 ps} 1290 790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=D2NC l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=lD2NCt lab=d2c}
C {lab_pin.sym} 1620 830 0 1 {name=lD2NCu lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=lD2NCg lab=d1c}
C {lab_pin.sym} 1620 800 0 1 {name=lD2NCb lab=vss}
T {sets the trip point on the falling ramp} 1690 790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=D3PC l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=lD3PCt lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=lD3PCu lab=lo_cdn}
C {lab_pin.sym} -20 940 0 0 {name=lD3PCg lab=d2c}
C {lab_pin.sym} 20 940 0 1 {name=lD3PCb lab=vdd}
T {last stage, drives its driver chain} 90 930 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=D3NC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 1 {name=lD3NCt lab=lo_cdn}
C {lab_pin.sym} 420 970 0 1 {name=lD3NCu lab=s3c}
C {lab_pin.sym} 380 940 0 0 {name=lD3NCg lab=d2c}
C {lab_pin.sym} 420 940 0 1 {name=lD3NCb lab=vss}
T {switch of the starved pull-down} 490 930 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 940 0 0 {name=DS3C l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 1 {name=lDS3Ct lab=s3c}
C {lab_pin.sym} 820 970 0 1 {name=lDS3Cu lab=vss}
C {lab_pin.sym} 780 940 0 0 {name=lDS3Cg lab=vbn}
C {lab_pin.sym} 820 940 0 1 {name=lDS3Cb lab=vss}
T {on the common bias like DS1, so the whole line scales with the loop} 890 930 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=TR3C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=lTR3Ct lab=s3c}
C {lab_pin.sym} 1220 970 0 1 {name=lTR3Cu lab=vss}
C {lab_pin.sym} 1180 940 0 0 {name=lTR3Cg lab=vtrimn}
C {lab_pin.sym} 1220 940 0 1 {name=lTR3Cb lab=vss}
T {trim} 1290 930 0 0 0.16 0.16 {}
T {PMOS starving bias: a copy of the preset current into a PMOS diode} 0 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=lMCPt lab=vbp}
C {lab_pin.sym} 20 1190 0 1 {name=lMCPu lab=vss}
C {lab_pin.sym} -20 1160 0 0 {name=lMCPg lab=vbn}
C {lab_pin.sym} 20 1160 0 1 {name=lMCPb lab=vss}
T {as MB0 of angle_lock: the PMOS stage runs near the NMOS stages} 90 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1160 0 0 {name=MPD l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=lMPDt lab=vdd}
C {lab_pin.sym} 420 1190 0 1 {name=lMPDu lab=vbp}
C {lab_pin.sym} 380 1160 0 0 {name=lMPDg lab=vbp}
C {lab_pin.sym} 420 1160 0 1 {name=lMPDb lab=vdd}
T {PMOS diode, same length as the starving PMOS} 490 1150 0 0 0.16 0.16 {}
