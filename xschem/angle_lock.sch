v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=bb_p}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=bb_n}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=code0}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=sense}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=vcm_s}
C {opin.sym} -400 -620 0 0 {name=p8 lab=vbn}
C {opin.sym} -400 -580 0 0 {name=p9 lab=vtrimn}
C {opin.sym} -400 -540 0 0 {name=p10 lab=vtrimp}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p12 lab=vss}
T {Conduction loop. The sense fingers in mixer_core drain into sense, the reference finger REF into ref, and AR holds ref at the sense voltage,} 0 -840 0 0 0.25 0.25 {}
T {so both see the same drop from vcm_s. The code selects one sink leg, a fixed fraction of the reference current, and sense integrates the sense} 0 -780 0 0 0.2 0.2 {}
T {current less that sink on CX. The preamplifier and the transconductor turn the distance of sense from vref into the trim currents of both lines.} 0 -740 0 0 0.2 0.2 {}
T {baseband common mode: 300 ohm from each pin into 20 pF of MIM} 0 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=RCP w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -550 0 1 {name=lRCPa lab=bb_p}
C {lab_pin.sym} 0 -490 0 1 {name=lRCPb lab=vcm_s}
T {300 ohm, the most the sense may see} 90 -530 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 -520 0 0 {name=RCN w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -550 0 1 {name=lRCNa lab=bb_n}
C {lab_pin.sym} 400 -490 0 1 {name=lRCNb lab=vcm_s}
T {same} 490 -530 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 -520 0 0 {name=CCM1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -550 0 0 {name=lCCM1a lab=vcm_s}
C {lab_pin.sym} 800 -490 0 0 {name=lCCM1b lab=vss}
T {5 pF, four in all: a code-7 pulse moves vcm_s under 1 mV} 890 -530 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -520 0 0 {name=CCM2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -550 0 0 {name=lCCM2a lab=vcm_s}
C {lab_pin.sym} 1200 -490 0 0 {name=lCCM2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -520 0 0 {name=CCM3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -550 0 0 {name=lCCM3a lab=vcm_s}
C {lab_pin.sym} 1600 -490 0 0 {name=lCCM3b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -380 0 0 {name=CCM4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -410 0 0 {name=lCCM4a lab=vcm_s}
C {lab_pin.sym} 0 -350 0 0 {name=lCCM4b lab=vss}
T {bias: rppd from vdd into an NMOS diode, about 12 uA, and its PMOS copy} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RBI w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 1 {name=lRBIa lab=vdd}
C {lab_pin.sym} 0 -130 0 1 {name=lRBIb lab=nb}
T {60 kohm} 90 -170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=lMNBt lab=nb}
C {lab_pin.sym} 420 -130 0 1 {name=lMNBu lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=lMNBg lab=nb}
C {lab_pin.sym} 420 -160 0 1 {name=lMNBb lab=vss}
T {unit of every NMOS bias} 490 -170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=lMNB2t lab=pb}
C {lab_pin.sym} 820 -130 0 1 {name=lMNB2u lab=vss}
C {lab_pin.sym} 780 -160 0 0 {name=lMNB2g lab=nb}
C {lab_pin.sym} 820 -160 0 1 {name=lMNB2b lab=vss}
T {feeds the PMOS diode} 890 -170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=lMPBt lab=vdd}
C {lab_pin.sym} 1220 -130 0 1 {name=lMPBu lab=pb}
C {lab_pin.sym} 1180 -160 0 0 {name=lMPBg lab=pb}
C {lab_pin.sym} 1220 -160 0 1 {name=lMPBb lab=vdd}
T {unit of every PMOS bias} 1290 -170 0 0 0.16 0.16 {}
T {reference finger and its sink, held at the sense voltage} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=REF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lREFt lab=vcm_s}
C {lab_pin.sym} 20 90 0 1 {name=lREFu lab=ref}
C {lab_pin.sym} -20 60 0 0 {name=lREFg lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=lREFb lab=vdd}
T {one core switch finger held on} 90 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MR l=2u w=12.45u ng=83 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lMRt lab=ref}
C {lab_pin.sym} 420 90 0 1 {name=lMRu lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=lMRg lab=vg}
C {lab_pin.sym} 420 60 0 1 {name=lMRb lab=vss}
T {83 units of 0.15u/2u: in moderate inversion, so vg stays inside the amplifier range} 490 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=F1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=lF1t lab=vdd}
C {lab_pin.sym} 820 90 0 1 {name=lF1u lab=fx}
C {lab_pin.sym} 780 60 0 0 {name=lF1g lab=sense}
C {lab_pin.sym} 820 60 0 1 {name=lF1b lab=vss}
T {follower: shifts sense down to the PMOS pair, 32 um2 for a small offset} 890 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=F2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=lF2t lab=vdd}
C {lab_pin.sym} 1220 90 0 1 {name=lF2u lab=fr}
C {lab_pin.sym} 1180 60 0 0 {name=lF2g lab=ref}
C {lab_pin.sym} 1220 60 0 1 {name=lF2b lab=vss}
T {same for ref} 1290 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=FS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=lFS1t lab=fx}
C {lab_pin.sym} 1620 90 0 1 {name=lFS1u lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=lFS1g lab=nb}
C {lab_pin.sym} 1620 60 0 1 {name=lFS1b lab=vss}
T {12 uA} 1690 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=FS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lFS2t lab=fr}
C {lab_pin.sym} 20 230 0 1 {name=lFS2u lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=lFS2g lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=lFS2b lab=vss}
T {12 uA} 90 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=A1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lA1t lab=at}
C {lab_pin.sym} 420 230 0 1 {name=lA1u lab=a1}
C {lab_pin.sym} 380 200 0 0 {name=lA1g lab=fr}
C {lab_pin.sym} 420 200 0 1 {name=lA1b lab=vdd}
T {PMOS pair: at 0.85 V and 1.05 V of supply an NMOS pair has no headroom} 490 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=A2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=lA2t lab=at}
C {lab_pin.sym} 820 230 0 1 {name=lA2u lab=vg}
C {lab_pin.sym} 780 200 0 0 {name=lA2g lab=fx}
C {lab_pin.sym} 820 200 0 1 {name=lA2b lab=vdd}
T {same} 890 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=A3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=lA3t lab=a1}
C {lab_pin.sym} 1220 230 0 1 {name=lA3u lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=lA3g lab=a1}
C {lab_pin.sym} 1220 200 0 1 {name=lA3b lab=vss}
T {mirror load} 1290 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=A4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=lA4t lab=vg}
C {lab_pin.sym} 1620 230 0 1 {name=lA4u lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=lA4g lab=a1}
C {lab_pin.sym} 1620 200 0 1 {name=lA4b lab=vss}
T {same} 1690 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=AT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=lATt lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=lATu lab=at}
C {lab_pin.sym} -20 340 0 0 {name=lATg lab=pb}
C {lab_pin.sym} 20 340 0 1 {name=lATb lab=vdd}
T {48 uA: vg follows sense within a few ns} 90 330 0 0 0.16 0.16 {}
T {code complements} 0 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=I0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=lI0Pt lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=lI0Pu lab=c0n}
C {lab_pin.sym} -20 560 0 0 {name=lI0Pg lab=code0}
C {lab_pin.sym} 20 560 0 1 {name=lI0Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=I0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=lI0Nt lab=c0n}
C {lab_pin.sym} 420 590 0 1 {name=lI0Nu lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=lI0Ng lab=code0}
C {lab_pin.sym} 420 560 0 1 {name=lI0Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=lI1Pt lab=vdd}
C {lab_pin.sym} 820 590 0 1 {name=lI1Pu lab=c1n}
C {lab_pin.sym} 780 560 0 0 {name=lI1Pg lab=code1}
C {lab_pin.sym} 820 560 0 1 {name=lI1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=lI1Nt lab=c1n}
C {lab_pin.sym} 1220 590 0 1 {name=lI1Nu lab=vss}
C {lab_pin.sym} 1180 560 0 0 {name=lI1Ng lab=code1}
C {lab_pin.sym} 1220 560 0 1 {name=lI1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=I2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=lI2Pt lab=vdd}
C {lab_pin.sym} 1620 590 0 1 {name=lI2Pu lab=c2n}
C {lab_pin.sym} 1580 560 0 0 {name=lI2Pg lab=code2}
C {lab_pin.sym} 1620 560 0 1 {name=lI2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=lI2Nt lab=c2n}
C {lab_pin.sym} 20 730 0 1 {name=lI2Nu lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=lI2Ng lab=code2}
C {lab_pin.sym} 20 700 0 1 {name=lI2Nb lab=vss}
T {sink legs: one per code behind three series switches, 2, 3, 5, 7, 12, 18, 28 and 45 units against the 83 of MR (a 1.56 ratio a code)} 0 800 0 0 0.25 0.25 {}
T {Each leg sinks its share of the reference current, so the loop locks the sensed conduction of the six fingers at units/83/6 of a period.} 0 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=S02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=lS02t lab=sense}
C {lab_pin.sym} 20 990 0 1 {name=lS02u lab=l0a}
C {lab_pin.sym} -20 960 0 0 {name=lS02g lab=c2n}
C {lab_pin.sym} 20 960 0 1 {name=lS02b lab=vss}
T {code 0} 90 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=S01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=lS01t lab=l0a}
C {lab_pin.sym} 420 990 0 1 {name=lS01u lab=l0b}
C {lab_pin.sym} 380 960 0 0 {name=lS01g lab=c1n}
C {lab_pin.sym} 420 960 0 1 {name=lS01b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=S00 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=lS00t lab=l0b}
C {lab_pin.sym} 820 990 0 1 {name=lS00u lab=l0c}
C {lab_pin.sym} 780 960 0 0 {name=lS00g lab=c0n}
C {lab_pin.sym} 820 960 0 1 {name=lS00b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=K0 l=2u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=lK0t lab=l0c}
C {lab_pin.sym} 1220 990 0 1 {name=lK0u lab=vss}
C {lab_pin.sym} 1180 960 0 0 {name=lK0g lab=vg}
C {lab_pin.sym} 1220 960 0 1 {name=lK0b lab=vss}
T {2 units} 1290 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=S12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=lS12t lab=sense}
C {lab_pin.sym} 1620 990 0 1 {name=lS12u lab=l1a}
C {lab_pin.sym} 1580 960 0 0 {name=lS12g lab=c2n}
C {lab_pin.sym} 1620 960 0 1 {name=lS12b lab=vss}
T {code 1} 1690 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=S11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=lS11t lab=l1a}
C {lab_pin.sym} 20 1130 0 1 {name=lS11u lab=l1b}
C {lab_pin.sym} -20 1100 0 0 {name=lS11g lab=c1n}
C {lab_pin.sym} 20 1100 0 1 {name=lS11b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=S10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=lS10t lab=l1b}
C {lab_pin.sym} 420 1130 0 1 {name=lS10u lab=l1c}
C {lab_pin.sym} 380 1100 0 0 {name=lS10g lab=code0}
C {lab_pin.sym} 420 1100 0 1 {name=lS10b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=K1 l=2u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=lK1t lab=l1c}
C {lab_pin.sym} 820 1130 0 1 {name=lK1u lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=lK1g lab=vg}
C {lab_pin.sym} 820 1100 0 1 {name=lK1b lab=vss}
T {3 units} 890 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=S22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=lS22t lab=sense}
C {lab_pin.sym} 1220 1130 0 1 {name=lS22u lab=l2a}
C {lab_pin.sym} 1180 1100 0 0 {name=lS22g lab=c2n}
C {lab_pin.sym} 1220 1100 0 1 {name=lS22b lab=vss}
T {code 2} 1290 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=S21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=lS21t lab=l2a}
C {lab_pin.sym} 1620 1130 0 1 {name=lS21u lab=l2b}
C {lab_pin.sym} 1580 1100 0 0 {name=lS21g lab=code1}
C {lab_pin.sym} 1620 1100 0 1 {name=lS21b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=S20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=lS20t lab=l2b}
C {lab_pin.sym} 20 1270 0 1 {name=lS20u lab=l2c}
C {lab_pin.sym} -20 1240 0 0 {name=lS20g lab=c0n}
C {lab_pin.sym} 20 1240 0 1 {name=lS20b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=K2 l=2u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1210 0 1 {name=lK2t lab=l2c}
C {lab_pin.sym} 420 1270 0 1 {name=lK2u lab=vss}
C {lab_pin.sym} 380 1240 0 0 {name=lK2g lab=vg}
C {lab_pin.sym} 420 1240 0 1 {name=lK2b lab=vss}
T {5 units} 490 1230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=S32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1210 0 1 {name=lS32t lab=sense}
C {lab_pin.sym} 820 1270 0 1 {name=lS32u lab=l3a}
C {lab_pin.sym} 780 1240 0 0 {name=lS32g lab=c2n}
C {lab_pin.sym} 820 1240 0 1 {name=lS32b lab=vss}
T {code 3} 890 1230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1240 0 0 {name=S31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1210 0 1 {name=lS31t lab=l3a}
C {lab_pin.sym} 1220 1270 0 1 {name=lS31u lab=l3b}
C {lab_pin.sym} 1180 1240 0 0 {name=lS31g lab=code1}
C {lab_pin.sym} 1220 1240 0 1 {name=lS31b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1240 0 0 {name=S30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1210 0 1 {name=lS30t lab=l3b}
C {lab_pin.sym} 1620 1270 0 1 {name=lS30u lab=l3c}
C {lab_pin.sym} 1580 1240 0 0 {name=lS30g lab=code0}
C {lab_pin.sym} 1620 1240 0 1 {name=lS30b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=K3 l=2u w=1.05u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=lK3t lab=l3c}
C {lab_pin.sym} 20 1410 0 1 {name=lK3u lab=vss}
C {lab_pin.sym} -20 1380 0 0 {name=lK3g lab=vg}
C {lab_pin.sym} 20 1380 0 1 {name=lK3b lab=vss}
T {7 units} 90 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1380 0 0 {name=S42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1350 0 1 {name=lS42t lab=sense}
C {lab_pin.sym} 420 1410 0 1 {name=lS42u lab=l4a}
C {lab_pin.sym} 380 1380 0 0 {name=lS42g lab=code2}
C {lab_pin.sym} 420 1380 0 1 {name=lS42b lab=vss}
T {code 4} 490 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1380 0 0 {name=S41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1350 0 1 {name=lS41t lab=l4a}
C {lab_pin.sym} 820 1410 0 1 {name=lS41u lab=l4b}
C {lab_pin.sym} 780 1380 0 0 {name=lS41g lab=c1n}
C {lab_pin.sym} 820 1380 0 1 {name=lS41b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1380 0 0 {name=S40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=lS40t lab=l4b}
C {lab_pin.sym} 1220 1410 0 1 {name=lS40u lab=l4c}
C {lab_pin.sym} 1180 1380 0 0 {name=lS40g lab=c0n}
C {lab_pin.sym} 1220 1380 0 1 {name=lS40b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1380 0 0 {name=K4 l=2u w=1.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=lK4t lab=l4c}
C {lab_pin.sym} 1620 1410 0 1 {name=lK4u lab=vss}
C {lab_pin.sym} 1580 1380 0 0 {name=lK4g lab=vg}
C {lab_pin.sym} 1620 1380 0 1 {name=lK4b lab=vss}
T {12 units} 1690 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=S52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=lS52t lab=sense}
C {lab_pin.sym} 20 1550 0 1 {name=lS52u lab=l5a}
C {lab_pin.sym} -20 1520 0 0 {name=lS52g lab=code2}
C {lab_pin.sym} 20 1520 0 1 {name=lS52b lab=vss}
T {code 5} 90 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=S51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1490 0 1 {name=lS51t lab=l5a}
C {lab_pin.sym} 420 1550 0 1 {name=lS51u lab=l5b}
C {lab_pin.sym} 380 1520 0 0 {name=lS51g lab=c1n}
C {lab_pin.sym} 420 1520 0 1 {name=lS51b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1520 0 0 {name=S50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 1 {name=lS50t lab=l5b}
C {lab_pin.sym} 820 1550 0 1 {name=lS50u lab=l5c}
C {lab_pin.sym} 780 1520 0 0 {name=lS50g lab=code0}
C {lab_pin.sym} 820 1520 0 1 {name=lS50b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=K5 l=2u w=2.7u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 1 {name=lK5t lab=l5c}
C {lab_pin.sym} 1220 1550 0 1 {name=lK5u lab=vss}
C {lab_pin.sym} 1180 1520 0 0 {name=lK5g lab=vg}
C {lab_pin.sym} 1220 1520 0 1 {name=lK5b lab=vss}
T {18 units} 1290 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1520 0 0 {name=S62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 1 {name=lS62t lab=sense}
C {lab_pin.sym} 1620 1550 0 1 {name=lS62u lab=l6a}
C {lab_pin.sym} 1580 1520 0 0 {name=lS62g lab=code2}
C {lab_pin.sym} 1620 1520 0 1 {name=lS62b lab=vss}
T {code 6} 1690 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=S61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=lS61t lab=l6a}
C {lab_pin.sym} 20 1690 0 1 {name=lS61u lab=l6b}
C {lab_pin.sym} -20 1660 0 0 {name=lS61g lab=code1}
C {lab_pin.sym} 20 1660 0 1 {name=lS61b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1660 0 0 {name=S60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=lS60t lab=l6b}
C {lab_pin.sym} 420 1690 0 1 {name=lS60u lab=l6c}
C {lab_pin.sym} 380 1660 0 0 {name=lS60g lab=c0n}
C {lab_pin.sym} 420 1660 0 1 {name=lS60b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1660 0 0 {name=K6 l=2u w=4.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=lK6t lab=l6c}
C {lab_pin.sym} 820 1690 0 1 {name=lK6u lab=vss}
C {lab_pin.sym} 780 1660 0 0 {name=lK6g lab=vg}
C {lab_pin.sym} 820 1660 0 1 {name=lK6b lab=vss}
T {28 units} 890 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=S72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=lS72t lab=sense}
C {lab_pin.sym} 1220 1690 0 1 {name=lS72u lab=l7a}
C {lab_pin.sym} 1180 1660 0 0 {name=lS72g lab=code2}
C {lab_pin.sym} 1220 1660 0 1 {name=lS72b lab=vss}
T {code 7} 1290 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1660 0 0 {name=S71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=lS71t lab=l7a}
C {lab_pin.sym} 1620 1690 0 1 {name=lS71u lab=l7b}
C {lab_pin.sym} 1580 1660 0 0 {name=lS71g lab=code1}
C {lab_pin.sym} 1620 1660 0 1 {name=lS71b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=S70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lS70t lab=l7b}
C {lab_pin.sym} 20 1830 0 1 {name=lS70u lab=l7c}
C {lab_pin.sym} -20 1800 0 0 {name=lS70g lab=code0}
C {lab_pin.sym} 20 1800 0 1 {name=lS70b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=K7 l=2u w=6.75u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=lK7t lab=l7c}
C {lab_pin.sym} 420 1830 0 1 {name=lK7u lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=lK7g lab=vg}
C {lab_pin.sym} 420 1800 0 1 {name=lK7b lab=vss}
T {45 units} 490 1790 0 0 0.16 0.16 {}
T {sense node: the loop integrator} 0 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2020 0 0 {name=CX model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=lCXa lab=sense}
C {lab_pin.sym} 0 2050 0 0 {name=lCXb lab=vss}
T {2 pF: a finger kick of about 6 fC moves sense by 3 mV, and code 0 recovers from a dead line in about 50 ns} 90 2010 0 0 0.16 0.16 {}
T {rest clamp: a PMOS from vdd holds sense at vcl while no LO reaches the fingers, and is off once sense rises 30 mV past vcl} 0 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=CLA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=lCLAt lab=cg}
C {lab_pin.sym} 20 2270 0 1 {name=lCLAu lab=ct}
C {lab_pin.sym} -20 2240 0 0 {name=lCLAg lab=vcl}
C {lab_pin.sym} 20 2240 0 1 {name=lCLAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2240 0 0 {name=CLB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=lCLBt lab=cgb}
C {lab_pin.sym} 420 2270 0 1 {name=lCLBu lab=ct}
C {lab_pin.sym} 380 2240 0 0 {name=lCLBg lab=sense}
C {lab_pin.sym} 420 2240 0 1 {name=lCLBb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=CLT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2210 0 1 {name=lCLTt lab=ct}
C {lab_pin.sym} 820 2270 0 1 {name=lCLTu lab=vss}
C {lab_pin.sym} 780 2240 0 0 {name=lCLTg lab=nb}
C {lab_pin.sym} 820 2240 0 1 {name=lCLTb lab=vss}
T {12 uA} 890 2230 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1200 2240 0 0 {name=RCG w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2210 0 1 {name=lRCGa lab=vdd}
C {lab_pin.sym} 1200 2270 0 1 {name=lRCGb lab=cg}
T {60 kohm: the full tail turns CL on} 1290 2230 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 2240 0 0 {name=RCGB w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2210 0 1 {name=lRCGBa lab=vdd}
C {lab_pin.sym} 1600 2270 0 1 {name=lRCGBb lab=cgb}
T {same} 1690 2230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=CL l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=lCLt lab=vdd}
C {lab_pin.sym} 20 2410 0 1 {name=lCLu lab=sense}
C {lab_pin.sym} -20 2380 0 0 {name=lCLg lab=cg}
C {lab_pin.sym} 20 2380 0 1 {name=lCLb lab=vdd}
T {sources the code-7 sink at rest at ss_cold} 90 2370 0 0 0.16 0.16 {}
T {overrange clamp: a comparator pulls sense down hard once it rises past vhi, 10 mV below vcm_s, where the fingers would lose their drop} 0 2480 0 0 0.25 0.25 {}
T {Above vcm_s the reference current and so every sink vanish, and a dead line could hold sense there for good.} 0 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=CUA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=lCUAt lab=cua}
C {lab_pin.sym} 20 2670 0 1 {name=lCUAu lab=cut}
C {lab_pin.sym} -20 2640 0 0 {name=lCUAg lab=sense}
C {lab_pin.sym} 20 2640 0 1 {name=lCUAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=CUB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2610 0 1 {name=lCUBt lab=cub}
C {lab_pin.sym} 420 2670 0 1 {name=lCUBu lab=cut}
C {lab_pin.sym} 380 2640 0 0 {name=lCUBg lab=vhi}
C {lab_pin.sym} 420 2640 0 1 {name=lCUBb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2640 0 0 {name=CUC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2610 0 1 {name=lCUCt lab=vdd}
C {lab_pin.sym} 820 2670 0 1 {name=lCUCu lab=cua}
C {lab_pin.sym} 780 2640 0 0 {name=lCUCg lab=cua}
C {lab_pin.sym} 820 2640 0 1 {name=lCUCb lab=vdd}
T {mirror load} 890 2630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2640 0 0 {name=CUD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 1 {name=lCUDt lab=vdd}
C {lab_pin.sym} 1220 2670 0 1 {name=lCUDu lab=cub}
C {lab_pin.sym} 1180 2640 0 0 {name=lCUDg lab=cua}
C {lab_pin.sym} 1220 2640 0 1 {name=lCUDb lab=vdd}
T {same} 1290 2630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2640 0 0 {name=CUT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 1 {name=lCUTt lab=cut}
C {lab_pin.sym} 1620 2670 0 1 {name=lCUTu lab=vss}
C {lab_pin.sym} 1580 2640 0 0 {name=lCUTg lab=nb}
C {lab_pin.sym} 1620 2640 0 1 {name=lCUTb lab=vss}
T {6 uA} 1690 2630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2780 0 0 {name=CUP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=lCUP1t lab=vdd}
C {lab_pin.sym} 20 2810 0 1 {name=lCUP1u lab=cu1}
C {lab_pin.sym} -20 2780 0 0 {name=lCUP1g lab=cub}
C {lab_pin.sym} 20 2780 0 1 {name=lCUP1b lab=vdd}
T {inverter} 90 2770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2780 0 0 {name=CUN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2750 0 1 {name=lCUN1t lab=cu1}
C {lab_pin.sym} 420 2810 0 1 {name=lCUN1u lab=vss}
C {lab_pin.sym} 380 2780 0 0 {name=lCUN1g lab=cub}
C {lab_pin.sym} 420 2780 0 1 {name=lCUN1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2780 0 0 {name=CUP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2750 0 1 {name=lCUP2t lab=vdd}
C {lab_pin.sym} 820 2810 0 1 {name=lCUP2u lab=cu2}
C {lab_pin.sym} 780 2780 0 0 {name=lCUP2g lab=cu1}
C {lab_pin.sym} 820 2780 0 1 {name=lCUP2b lab=vdd}
T {inverter: rail-to-rail gate, no leak below vhi} 890 2770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2780 0 0 {name=CUN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2750 0 1 {name=lCUN2t lab=cu2}
C {lab_pin.sym} 1220 2810 0 1 {name=lCUN2u lab=vss}
C {lab_pin.sym} 1180 2780 0 0 {name=lCUN2g lab=cu1}
C {lab_pin.sym} 1220 2780 0 1 {name=lCUN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2780 0 0 {name=CU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2750 0 1 {name=lCUt lab=sense}
C {lab_pin.sym} 1620 2810 0 1 {name=lCUu lab=vss}
C {lab_pin.sym} 1580 2780 0 0 {name=lCUg lab=cu2}
C {lab_pin.sym} 1620 2780 0 1 {name=lCUb lab=vss}
T {pull-down} 1690 2770 0 0 0.16 0.16 {}
T {drop reference: vhi 10 mV, vref 40 mV and vcl 80 mV below vcm_s, from 3 uA} 0 2920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 3040 0 0 {name=RDH w=0.5e-6 l=7.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3010 0 1 {name=lRDHa lab=vcm_s}
C {lab_pin.sym} 0 3070 0 1 {name=lRDHb lab=vhi}
T {4 kohm} 90 3030 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 3040 0 0 {name=RD w=0.5e-6 l=23.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3010 0 1 {name=lRDa lab=vhi}
C {lab_pin.sym} 400 3070 0 1 {name=lRDb lab=vref}
T {12 kohm} 490 3030 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 800 3040 0 0 {name=RD2 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3010 0 1 {name=lRD2a lab=vref}
C {lab_pin.sym} 800 3070 0 1 {name=lRD2b lab=vcl}
T {14 kohm} 890 3030 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3040 0 0 {name=MD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3010 0 1 {name=lMDt lab=vcl}
C {lab_pin.sym} 1220 3070 0 1 {name=lMDu lab=vss}
C {lab_pin.sym} 1180 3040 0 0 {name=lMDg lab=nb}
C {lab_pin.sym} 1220 3040 0 1 {name=lMDb lab=vss}
T {3 uA} 1290 3030 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3040 0 0 {name=CR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3010 0 0 {name=lCRa lab=vref}
C {lab_pin.sym} 1600 3070 0 0 {name=lCRb lab=vss}
T {0.2 pF against the LO ripple} 1690 3030 0 0 0.16 0.16 {}
T {preamplifier: gain near 10, its offset only moves the drop} 0 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=P1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=lP1t lab=pa_x}
C {lab_pin.sym} 20 3330 0 1 {name=lP1u lab=pt}
C {lab_pin.sym} -20 3300 0 0 {name=lP1g lab=sense}
C {lab_pin.sym} 20 3300 0 1 {name=lP1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=P2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=lP2t lab=pa_r}
C {lab_pin.sym} 420 3330 0 1 {name=lP2u lab=pt}
C {lab_pin.sym} 380 3300 0 0 {name=lP2g lab=vref}
C {lab_pin.sym} 420 3300 0 1 {name=lP2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=PT l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=lPTt lab=pt}
C {lab_pin.sym} 820 3330 0 1 {name=lPTu lab=vss}
C {lab_pin.sym} 780 3300 0 0 {name=lPTg lab=nb}
C {lab_pin.sym} 820 3300 0 1 {name=lPTb lab=vss}
T {24 uA} 890 3290 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=RL1 w=0.5e-6 l=59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3270 0 1 {name=lRL1a lab=vdd}
C {lab_pin.sym} 1200 3330 0 1 {name=lRL1b lab=pa_x}
T {30 kohm} 1290 3290 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 3300 0 0 {name=RL2 w=0.5e-6 l=59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3270 0 1 {name=lRL2a lab=vdd}
C {lab_pin.sym} 1600 3330 0 1 {name=lRL2b lab=pa_r}
T {same} 1690 3290 0 0 0.16 0.16 {}
T {transconductor: its tail follows the preset, so the trim range and the loop gain scale with the code} 0 3440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3560 0 0 {name=T3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=lT3t lab=vtrimp}
C {lab_pin.sym} 20 3590 0 1 {name=lT3u lab=tt}
C {lab_pin.sym} -20 3560 0 0 {name=lT3g lab=pa_r}
C {lab_pin.sym} 20 3560 0 1 {name=lT3b lab=vss}
T {sense above vref: more trim} 90 3550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3560 0 0 {name=T4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3530 0 1 {name=lT4t lab=t4}
C {lab_pin.sym} 420 3590 0 1 {name=lT4u lab=tt}
C {lab_pin.sym} 380 3560 0 0 {name=lT4g lab=pa_x}
C {lab_pin.sym} 420 3560 0 1 {name=lT4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3560 0 0 {name=TT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3530 0 1 {name=lTTt lab=tt}
C {lab_pin.sym} 820 3590 0 1 {name=lTTu lab=vss}
C {lab_pin.sym} 780 3560 0 0 {name=lTTg lab=vbn}
C {lab_pin.sym} 820 3560 0 1 {name=lTTb lab=vss}
T {as MB0 at code 0: the tail follows the preset} 890 3550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3560 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3530 0 1 {name=lP3t lab=vdd}
C {lab_pin.sym} 1220 3590 0 1 {name=lP3u lab=vtrimp}
C {lab_pin.sym} 1180 3560 0 0 {name=lP3g lab=vtrimp}
C {lab_pin.sym} 1220 3560 0 1 {name=lP3b lab=vdd}
T {diode of the PMOS trims, 1:8} 1290 3550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3560 0 0 {name=P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3530 0 1 {name=lP4t lab=vdd}
C {lab_pin.sym} 1620 3590 0 1 {name=lP4u lab=t4}
C {lab_pin.sym} 1580 3560 0 0 {name=lP4g lab=t4}
C {lab_pin.sym} 1620 3560 0 1 {name=lP4b lab=vdd}
T {dummy load} 1690 3550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=PM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=lPMt lab=vdd}
C {lab_pin.sym} 20 3730 0 1 {name=lPMu lab=vtrimn}
C {lab_pin.sym} -20 3700 0 0 {name=lPMg lab=vtrimp}
C {lab_pin.sym} 20 3700 0 1 {name=lPMb lab=vdd}
T {copy into the NMOS diode} 90 3690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3700 0 0 {name=DN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=lDNt lab=vtrimn}
C {lab_pin.sym} 420 3730 0 1 {name=lDNu lab=vss}
C {lab_pin.sym} 380 3700 0 0 {name=lDNg lab=vtrimn}
C {lab_pin.sym} 420 3700 0 1 {name=lDNb lab=vss}
T {diode of the NMOS trims, 1:8} 490 3690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3700 0 0 {name=SN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3670 0 1 {name=lSNt lab=vdd}
C {lab_pin.sym} 820 3730 0 1 {name=lSNu lab=vtrimn}
C {lab_pin.sym} 780 3700 0 0 {name=lSNg lab=pb}
C {lab_pin.sym} 820 3700 0 1 {name=lSNb lab=vdd}
T {about 2 uA standing} 890 3690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=SP l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=lSPt lab=vtrimp}
C {lab_pin.sym} 1220 3730 0 1 {name=lSPu lab=vss}
C {lab_pin.sym} 1180 3700 0 0 {name=lSPg lab=nb}
C {lab_pin.sym} 1220 3700 0 1 {name=lSPb lab=vss}
T {same} 1290 3690 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3700 0 0 {name=CTN model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3670 0 0 {name=lCTNa lab=vtrimn}
C {lab_pin.sym} 1600 3730 0 0 {name=lCTNb lab=vss}
T {0.25 pF: the trims couple the starved nodes into vtrimn} 1690 3690 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 3840 0 0 {name=CTP model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=lCTPa lab=vdd}
C {lab_pin.sym} 0 3870 0 0 {name=lCTPb lab=vtrimp}
T {same for vtrimp} 90 3830 0 0 0.16 0.16 {}
T {preset of the starving bias: rppd into a diode bank that grows with the code} 0 3940 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 4060 0 0 {name=RB w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4030 0 1 {name=lRBa lab=vdd}
C {lab_pin.sym} 0 4090 0 1 {name=lRBb lab=vbn}
T {15 kohm: about 40 uA} 90 4050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4060 0 0 {name=MB0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4030 0 1 {name=lMB0t lab=vbn}
C {lab_pin.sym} 420 4090 0 1 {name=lMB0u lab=vss}
C {lab_pin.sym} 380 4060 0 0 {name=lMB0g lab=vbn}
C {lab_pin.sym} 420 4060 0 1 {name=lMB0b lab=vss}
T {code-0 diode, same length as the starving NMOS: DS1 and DS3 run at three times its current} 490 4050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4060 0 0 {name=MB1 l=1u w=0.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4030 0 1 {name=lMB1t lab=vbn}
C {lab_pin.sym} 820 4090 0 1 {name=lMB1u lab=k0}
C {lab_pin.sym} 780 4060 0 0 {name=lMB1g lab=vbn}
C {lab_pin.sym} 820 4060 0 1 {name=lMB1b lab=vss}
T {a fourteenth of MB0} 890 4050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4060 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4030 0 1 {name=lMK1t lab=k0}
C {lab_pin.sym} 1220 4090 0 1 {name=lMK1u lab=vss}
C {lab_pin.sym} 1180 4060 0 0 {name=lMK1g lab=code0}
C {lab_pin.sym} 1220 4060 0 1 {name=lMK1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4060 0 0 {name=MB2 l=1u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4030 0 1 {name=lMB2t lab=vbn}
C {lab_pin.sym} 1620 4090 0 1 {name=lMB2u lab=k1}
C {lab_pin.sym} 1580 4060 0 0 {name=lMB2g lab=vbn}
C {lab_pin.sym} 1620 4060 0 1 {name=lMB2b lab=vss}
T {one seventh} 1690 4050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=lMK2t lab=k1}
C {lab_pin.sym} 20 4230 0 1 {name=lMK2u lab=vss}
C {lab_pin.sym} -20 4200 0 0 {name=lMK2g lab=code1}
C {lab_pin.sym} 20 4200 0 1 {name=lMK2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MB4 l=1u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=lMB4t lab=vbn}
C {lab_pin.sym} 420 4230 0 1 {name=lMB4u lab=k2}
C {lab_pin.sym} 380 4200 0 0 {name=lMB4g lab=vbn}
C {lab_pin.sym} 420 4200 0 1 {name=lMB4b lab=vss}
T {two sevenths: code 7 runs at two thirds of the code-0 current} 490 4190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4200 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4170 0 1 {name=lMK4t lab=k2}
C {lab_pin.sym} 820 4230 0 1 {name=lMK4u lab=vss}
C {lab_pin.sym} 780 4200 0 0 {name=lMK4g lab=code2}
C {lab_pin.sym} 820 4200 0 1 {name=lMK4b lab=vss}
