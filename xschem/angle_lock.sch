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
T {The sink legs follow the code about 4 ns late, once the preset has moved the lines, so a code step does not wind up the integrator.} 0 -700 0 0 0.2 0.2 {}
T {baseband common mode: 300 ohm from each pin into 20 pF of MIM} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RCP w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 1 {name=lRCPa lab=bb_p}
C {lab_pin.sym} 0 -450 0 1 {name=lRCPb lab=vcm_s}
T {300 ohm, the most the sense may see} 90 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 -480 0 0 {name=RCN w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -510 0 1 {name=lRCNa lab=bb_n}
C {lab_pin.sym} 400 -450 0 1 {name=lRCNb lab=vcm_s}
T {same} 490 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 -480 0 0 {name=CCM1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -510 0 0 {name=lCCM1a lab=vcm_s}
C {lab_pin.sym} 800 -450 0 0 {name=lCCM1b lab=vss}
T {5 pF, four in all: a code-7 pulse moves vcm_s under 1 mV} 890 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -480 0 0 {name=CCM2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -510 0 0 {name=lCCM2a lab=vcm_s}
C {lab_pin.sym} 1200 -450 0 0 {name=lCCM2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -480 0 0 {name=CCM3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -510 0 0 {name=lCCM3a lab=vcm_s}
C {lab_pin.sym} 1600 -450 0 0 {name=lCCM3b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -340 0 0 {name=CCM4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=lCCM4a lab=vcm_s}
C {lab_pin.sym} 0 -310 0 0 {name=lCCM4b lab=vss}
T {bias: rppd from vdd into an NMOS diode, about 12 uA, and its PMOS copy} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RBI w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=lRBIa lab=vdd}
C {lab_pin.sym} 0 -90 0 1 {name=lRBIb lab=nb}
T {60 kohm} 90 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMNBt lab=nb}
C {lab_pin.sym} 420 -90 0 1 {name=lMNBu lab=vss}
C {lab_pin.sym} 380 -120 0 0 {name=lMNBg lab=nb}
C {lab_pin.sym} 420 -120 0 1 {name=lMNBb lab=vss}
T {unit of every NMOS bias} 490 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=lMNB2t lab=pb}
C {lab_pin.sym} 820 -90 0 1 {name=lMNB2u lab=vss}
C {lab_pin.sym} 780 -120 0 0 {name=lMNB2g lab=nb}
C {lab_pin.sym} 820 -120 0 1 {name=lMNB2b lab=vss}
T {feeds the PMOS diode} 890 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=lMPBt lab=vdd}
C {lab_pin.sym} 1220 -90 0 1 {name=lMPBu lab=pb}
C {lab_pin.sym} 1180 -120 0 0 {name=lMPBg lab=pb}
C {lab_pin.sym} 1220 -120 0 1 {name=lMPBb lab=vdd}
T {unit of every PMOS bias} 1290 -130 0 0 0.16 0.16 {}
T {reference finger and its sink, held at the sense voltage} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=REF l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=lREFt lab=vcm_s}
C {lab_pin.sym} 20 130 0 1 {name=lREFu lab=ref}
C {lab_pin.sym} -20 100 0 0 {name=lREFg lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=lREFb lab=vdd}
T {two core switch fingers held on} 90 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MR l=2u w=12.45u ng=83 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=lMRt lab=ref}
C {lab_pin.sym} 420 130 0 1 {name=lMRu lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=lMRg lab=vg}
C {lab_pin.sym} 420 100 0 1 {name=lMRb lab=vss}
T {83 units of 0.15u/2u: in moderate inversion, so vg stays inside the amplifier range} 490 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=F1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=lF1t lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=lF1u lab=fx}
C {lab_pin.sym} 780 100 0 0 {name=lF1g lab=sense}
C {lab_pin.sym} 820 100 0 1 {name=lF1b lab=vss}
T {follower: shifts sense down to the PMOS pair, 32 um2 for a small offset} 890 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=F2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=lF2t lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=lF2u lab=fr}
C {lab_pin.sym} 1180 100 0 0 {name=lF2g lab=ref}
C {lab_pin.sym} 1220 100 0 1 {name=lF2b lab=vss}
T {same for ref} 1290 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=FS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=lFS1t lab=fx}
C {lab_pin.sym} 1620 130 0 1 {name=lFS1u lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=lFS1g lab=nb}
C {lab_pin.sym} 1620 100 0 1 {name=lFS1b lab=vss}
T {12 uA} 1690 90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=FS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=lFS2t lab=fr}
C {lab_pin.sym} 20 270 0 1 {name=lFS2u lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=lFS2g lab=nb}
C {lab_pin.sym} 20 240 0 1 {name=lFS2b lab=vss}
T {12 uA} 90 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=A1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=lA1t lab=at}
C {lab_pin.sym} 420 270 0 1 {name=lA1u lab=a1}
C {lab_pin.sym} 380 240 0 0 {name=lA1g lab=fr}
C {lab_pin.sym} 420 240 0 1 {name=lA1b lab=vdd}
T {PMOS pair: at 0.85 V and 1.05 V of supply an NMOS pair has no headroom} 490 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=A2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=lA2t lab=at}
C {lab_pin.sym} 820 270 0 1 {name=lA2u lab=vg}
C {lab_pin.sym} 780 240 0 0 {name=lA2g lab=fx}
C {lab_pin.sym} 820 240 0 1 {name=lA2b lab=vdd}
T {same} 890 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=A3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=lA3t lab=a1}
C {lab_pin.sym} 1220 270 0 1 {name=lA3u lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=lA3g lab=a1}
C {lab_pin.sym} 1220 240 0 1 {name=lA3b lab=vss}
T {mirror load} 1290 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=A4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=lA4t lab=vg}
C {lab_pin.sym} 1620 270 0 1 {name=lA4u lab=vss}
C {lab_pin.sym} 1580 240 0 0 {name=lA4g lab=a1}
C {lab_pin.sym} 1620 240 0 1 {name=lA4b lab=vss}
T {same} 1690 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=AT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=lATt lab=vdd}
C {lab_pin.sym} 20 410 0 1 {name=lATu lab=at}
C {lab_pin.sym} -20 380 0 0 {name=lATg lab=pb}
C {lab_pin.sym} 20 380 0 1 {name=lATb lab=vdd}
T {48 uA: vg follows sense within a few ns} 90 370 0 0 0.16 0.16 {}
T {code bits for the sink legs, delayed by an RC: the lines answer a code step through vbn in about 4 ns, and a sink that switched at once wound sense up by tens of millivolts} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RDL0 w=0.5e-6 l=157e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=lRDL0a lab=code0}
C {lab_pin.sym} 0 630 0 1 {name=lRDL0b lab=r0}
T {80 kohm} 90 590 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CDL0 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=lCDL0a lab=r0}
C {lab_pin.sym} 400 630 0 0 {name=lCDL0b lab=vss}
T {73 fF: the inverter trips about 4 ns after the code} 490 590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=I0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=lI0Pt lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=lI0Pu lab=c0n}
C {lab_pin.sym} 780 600 0 0 {name=lI0Pg lab=r0}
C {lab_pin.sym} 820 600 0 1 {name=lI0Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=I0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=lI0Nt lab=c0n}
C {lab_pin.sym} 1220 630 0 1 {name=lI0Nu lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=lI0Ng lab=r0}
C {lab_pin.sym} 1220 600 0 1 {name=lI0Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=J0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=lJ0Pt lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=lJ0Pu lab=cd0}
C {lab_pin.sym} 1580 600 0 0 {name=lJ0Pg lab=c0n}
C {lab_pin.sym} 1620 600 0 1 {name=lJ0Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=J0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=lJ0Nt lab=cd0}
C {lab_pin.sym} 20 770 0 1 {name=lJ0Nu lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=lJ0Ng lab=c0n}
C {lab_pin.sym} 20 740 0 1 {name=lJ0Nb lab=vss}
C {sg13g2_pr/rppd.sym} 400 740 0 0 {name=RDL1 w=0.5e-6 l=157e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 710 0 1 {name=lRDL1a lab=code1}
C {lab_pin.sym} 400 770 0 1 {name=lRDL1b lab=r1}
T {80 kohm} 490 730 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 740 0 0 {name=CDL1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=lCDL1a lab=r1}
C {lab_pin.sym} 800 770 0 0 {name=lCDL1b lab=vss}
T {73 fF: the inverter trips about 4 ns after the code} 890 730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=lI1Pt lab=vdd}
C {lab_pin.sym} 1220 770 0 1 {name=lI1Pu lab=c1n}
C {lab_pin.sym} 1180 740 0 0 {name=lI1Pg lab=r1}
C {lab_pin.sym} 1220 740 0 1 {name=lI1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 710 0 1 {name=lI1Nt lab=c1n}
C {lab_pin.sym} 1620 770 0 1 {name=lI1Nu lab=vss}
C {lab_pin.sym} 1580 740 0 0 {name=lI1Ng lab=r1}
C {lab_pin.sym} 1620 740 0 1 {name=lI1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=J1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=lJ1Pt lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=lJ1Pu lab=cd1}
C {lab_pin.sym} -20 880 0 0 {name=lJ1Pg lab=c1n}
C {lab_pin.sym} 20 880 0 1 {name=lJ1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=J1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=lJ1Nt lab=cd1}
C {lab_pin.sym} 420 910 0 1 {name=lJ1Nu lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=lJ1Ng lab=c1n}
C {lab_pin.sym} 420 880 0 1 {name=lJ1Nb lab=vss}
C {sg13g2_pr/rppd.sym} 800 880 0 0 {name=RDL2 w=0.5e-6 l=157e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 850 0 1 {name=lRDL2a lab=code2}
C {lab_pin.sym} 800 910 0 1 {name=lRDL2b lab=r2}
T {80 kohm} 890 870 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=CDL2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=lCDL2a lab=r2}
C {lab_pin.sym} 1200 910 0 0 {name=lCDL2b lab=vss}
T {73 fF: the inverter trips about 4 ns after the code} 1290 870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=I2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=lI2Pt lab=vdd}
C {lab_pin.sym} 1620 910 0 1 {name=lI2Pu lab=c2n}
C {lab_pin.sym} 1580 880 0 0 {name=lI2Pg lab=r2}
C {lab_pin.sym} 1620 880 0 1 {name=lI2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=lI2Nt lab=c2n}
C {lab_pin.sym} 20 1050 0 1 {name=lI2Nu lab=vss}
C {lab_pin.sym} -20 1020 0 0 {name=lI2Ng lab=r2}
C {lab_pin.sym} 20 1020 0 1 {name=lI2Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=J2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=lJ2Pt lab=vdd}
C {lab_pin.sym} 420 1050 0 1 {name=lJ2Pu lab=cd2}
C {lab_pin.sym} 380 1020 0 0 {name=lJ2Pg lab=c2n}
C {lab_pin.sym} 420 1020 0 1 {name=lJ2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=J2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=lJ2Nt lab=cd2}
C {lab_pin.sym} 820 1050 0 1 {name=lJ2Nu lab=vss}
C {lab_pin.sym} 780 1020 0 0 {name=lJ2Ng lab=c2n}
C {lab_pin.sym} 820 1020 0 1 {name=lJ2Nb lab=vss}
T {sink legs: one per code behind three series switches, 2, 3, 5, 7, 12, 18, 28 and 45 units against the 83 of MR (a 1.56 ratio a code)} 0 1120 0 0 0.25 0.25 {}
T {Each leg sinks its share of the reference current, so the loop locks the sensed conduction of the six fingers at units/83/6 of a period.} 0 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=S02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=lS02t lab=sense}
C {lab_pin.sym} 20 1310 0 1 {name=lS02u lab=l0a}
C {lab_pin.sym} -20 1280 0 0 {name=lS02g lab=c2n}
C {lab_pin.sym} 20 1280 0 1 {name=lS02b lab=vss}
T {code 0} 90 1270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=S01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=lS01t lab=l0a}
C {lab_pin.sym} 420 1310 0 1 {name=lS01u lab=l0b}
C {lab_pin.sym} 380 1280 0 0 {name=lS01g lab=c1n}
C {lab_pin.sym} 420 1280 0 1 {name=lS01b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=S00 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=lS00t lab=l0b}
C {lab_pin.sym} 820 1310 0 1 {name=lS00u lab=l0c}
C {lab_pin.sym} 780 1280 0 0 {name=lS00g lab=c0n}
C {lab_pin.sym} 820 1280 0 1 {name=lS00b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=K0 l=2u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=lK0t lab=l0c}
C {lab_pin.sym} 1220 1310 0 1 {name=lK0u lab=vss}
C {lab_pin.sym} 1180 1280 0 0 {name=lK0g lab=vg}
C {lab_pin.sym} 1220 1280 0 1 {name=lK0b lab=vss}
T {2 units} 1290 1270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=S12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 1 {name=lS12t lab=sense}
C {lab_pin.sym} 1620 1310 0 1 {name=lS12u lab=l1a}
C {lab_pin.sym} 1580 1280 0 0 {name=lS12g lab=c2n}
C {lab_pin.sym} 1620 1280 0 1 {name=lS12b lab=vss}
T {code 1} 1690 1270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=S11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=lS11t lab=l1a}
C {lab_pin.sym} 20 1450 0 1 {name=lS11u lab=l1b}
C {lab_pin.sym} -20 1420 0 0 {name=lS11g lab=c1n}
C {lab_pin.sym} 20 1420 0 1 {name=lS11b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1420 0 0 {name=S10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1390 0 1 {name=lS10t lab=l1b}
C {lab_pin.sym} 420 1450 0 1 {name=lS10u lab=l1c}
C {lab_pin.sym} 380 1420 0 0 {name=lS10g lab=cd0}
C {lab_pin.sym} 420 1420 0 1 {name=lS10b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1420 0 0 {name=K1 l=2u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1390 0 1 {name=lK1t lab=l1c}
C {lab_pin.sym} 820 1450 0 1 {name=lK1u lab=vss}
C {lab_pin.sym} 780 1420 0 0 {name=lK1g lab=vg}
C {lab_pin.sym} 820 1420 0 1 {name=lK1b lab=vss}
T {3 units} 890 1410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1420 0 0 {name=S22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 1 {name=lS22t lab=sense}
C {lab_pin.sym} 1220 1450 0 1 {name=lS22u lab=l2a}
C {lab_pin.sym} 1180 1420 0 0 {name=lS22g lab=c2n}
C {lab_pin.sym} 1220 1420 0 1 {name=lS22b lab=vss}
T {code 2} 1290 1410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1420 0 0 {name=S21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 1 {name=lS21t lab=l2a}
C {lab_pin.sym} 1620 1450 0 1 {name=lS21u lab=l2b}
C {lab_pin.sym} 1580 1420 0 0 {name=lS21g lab=cd1}
C {lab_pin.sym} 1620 1420 0 1 {name=lS21b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=S20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=lS20t lab=l2b}
C {lab_pin.sym} 20 1590 0 1 {name=lS20u lab=l2c}
C {lab_pin.sym} -20 1560 0 0 {name=lS20g lab=c0n}
C {lab_pin.sym} 20 1560 0 1 {name=lS20b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=K2 l=2u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=lK2t lab=l2c}
C {lab_pin.sym} 420 1590 0 1 {name=lK2u lab=vss}
C {lab_pin.sym} 380 1560 0 0 {name=lK2g lab=vg}
C {lab_pin.sym} 420 1560 0 1 {name=lK2b lab=vss}
T {5 units} 490 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=S32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=lS32t lab=sense}
C {lab_pin.sym} 820 1590 0 1 {name=lS32u lab=l3a}
C {lab_pin.sym} 780 1560 0 0 {name=lS32g lab=c2n}
C {lab_pin.sym} 820 1560 0 1 {name=lS32b lab=vss}
T {code 3} 890 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=S31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=lS31t lab=l3a}
C {lab_pin.sym} 1220 1590 0 1 {name=lS31u lab=l3b}
C {lab_pin.sym} 1180 1560 0 0 {name=lS31g lab=cd1}
C {lab_pin.sym} 1220 1560 0 1 {name=lS31b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=S30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=lS30t lab=l3b}
C {lab_pin.sym} 1620 1590 0 1 {name=lS30u lab=l3c}
C {lab_pin.sym} 1580 1560 0 0 {name=lS30g lab=cd0}
C {lab_pin.sym} 1620 1560 0 1 {name=lS30b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=K3 l=2u w=1.05u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=lK3t lab=l3c}
C {lab_pin.sym} 20 1730 0 1 {name=lK3u lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=lK3g lab=vg}
C {lab_pin.sym} 20 1700 0 1 {name=lK3b lab=vss}
T {7 units} 90 1690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=S42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=lS42t lab=sense}
C {lab_pin.sym} 420 1730 0 1 {name=lS42u lab=l4a}
C {lab_pin.sym} 380 1700 0 0 {name=lS42g lab=cd2}
C {lab_pin.sym} 420 1700 0 1 {name=lS42b lab=vss}
T {code 4} 490 1690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=S41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=lS41t lab=l4a}
C {lab_pin.sym} 820 1730 0 1 {name=lS41u lab=l4b}
C {lab_pin.sym} 780 1700 0 0 {name=lS41g lab=c1n}
C {lab_pin.sym} 820 1700 0 1 {name=lS41b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=S40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=lS40t lab=l4b}
C {lab_pin.sym} 1220 1730 0 1 {name=lS40u lab=l4c}
C {lab_pin.sym} 1180 1700 0 0 {name=lS40g lab=c0n}
C {lab_pin.sym} 1220 1700 0 1 {name=lS40b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=K4 l=2u w=1.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=lK4t lab=l4c}
C {lab_pin.sym} 1620 1730 0 1 {name=lK4u lab=vss}
C {lab_pin.sym} 1580 1700 0 0 {name=lK4g lab=vg}
C {lab_pin.sym} 1620 1700 0 1 {name=lK4b lab=vss}
T {12 units} 1690 1690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=S52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=lS52t lab=sense}
C {lab_pin.sym} 20 1870 0 1 {name=lS52u lab=l5a}
C {lab_pin.sym} -20 1840 0 0 {name=lS52g lab=cd2}
C {lab_pin.sym} 20 1840 0 1 {name=lS52b lab=vss}
T {code 5} 90 1830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1840 0 0 {name=S51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1810 0 1 {name=lS51t lab=l5a}
C {lab_pin.sym} 420 1870 0 1 {name=lS51u lab=l5b}
C {lab_pin.sym} 380 1840 0 0 {name=lS51g lab=c1n}
C {lab_pin.sym} 420 1840 0 1 {name=lS51b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1840 0 0 {name=S50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1810 0 1 {name=lS50t lab=l5b}
C {lab_pin.sym} 820 1870 0 1 {name=lS50u lab=l5c}
C {lab_pin.sym} 780 1840 0 0 {name=lS50g lab=cd0}
C {lab_pin.sym} 820 1840 0 1 {name=lS50b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1840 0 0 {name=K5 l=2u w=2.7u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1810 0 1 {name=lK5t lab=l5c}
C {lab_pin.sym} 1220 1870 0 1 {name=lK5u lab=vss}
C {lab_pin.sym} 1180 1840 0 0 {name=lK5g lab=vg}
C {lab_pin.sym} 1220 1840 0 1 {name=lK5b lab=vss}
T {18 units} 1290 1830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1840 0 0 {name=S62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1810 0 1 {name=lS62t lab=sense}
C {lab_pin.sym} 1620 1870 0 1 {name=lS62u lab=l6a}
C {lab_pin.sym} 1580 1840 0 0 {name=lS62g lab=cd2}
C {lab_pin.sym} 1620 1840 0 1 {name=lS62b lab=vss}
T {code 6} 1690 1830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=S61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=lS61t lab=l6a}
C {lab_pin.sym} 20 2010 0 1 {name=lS61u lab=l6b}
C {lab_pin.sym} -20 1980 0 0 {name=lS61g lab=cd1}
C {lab_pin.sym} 20 1980 0 1 {name=lS61b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1980 0 0 {name=S60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=lS60t lab=l6b}
C {lab_pin.sym} 420 2010 0 1 {name=lS60u lab=l6c}
C {lab_pin.sym} 380 1980 0 0 {name=lS60g lab=c0n}
C {lab_pin.sym} 420 1980 0 1 {name=lS60b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1980 0 0 {name=K6 l=2u w=4.2u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1950 0 1 {name=lK6t lab=l6c}
C {lab_pin.sym} 820 2010 0 1 {name=lK6u lab=vss}
C {lab_pin.sym} 780 1980 0 0 {name=lK6g lab=vg}
C {lab_pin.sym} 820 1980 0 1 {name=lK6b lab=vss}
T {28 units} 890 1970 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1980 0 0 {name=S72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 1 {name=lS72t lab=sense}
C {lab_pin.sym} 1220 2010 0 1 {name=lS72u lab=l7a}
C {lab_pin.sym} 1180 1980 0 0 {name=lS72g lab=cd2}
C {lab_pin.sym} 1220 1980 0 1 {name=lS72b lab=vss}
T {code 7} 1290 1970 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1980 0 0 {name=S71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=lS71t lab=l7a}
C {lab_pin.sym} 1620 2010 0 1 {name=lS71u lab=l7b}
C {lab_pin.sym} 1580 1980 0 0 {name=lS71g lab=cd1}
C {lab_pin.sym} 1620 1980 0 1 {name=lS71b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=S70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=lS70t lab=l7b}
C {lab_pin.sym} 20 2150 0 1 {name=lS70u lab=l7c}
C {lab_pin.sym} -20 2120 0 0 {name=lS70g lab=cd0}
C {lab_pin.sym} 20 2120 0 1 {name=lS70b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2120 0 0 {name=K7 l=2u w=6.75u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2090 0 1 {name=lK7t lab=l7c}
C {lab_pin.sym} 420 2150 0 1 {name=lK7u lab=vss}
C {lab_pin.sym} 380 2120 0 0 {name=lK7g lab=vg}
C {lab_pin.sym} 420 2120 0 1 {name=lK7b lab=vss}
T {45 units} 490 2110 0 0 0.16 0.16 {}
T {sense node: the loop integrator, 0.7 pF for codes 0 to 3 and 2.6 pF for codes 4 to 7, which carry up to twenty times the sense current} 0 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CX model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=lCXa lab=sense}
C {lab_pin.sym} 0 2370 0 0 {name=lCXb lab=vss}
T {0.7 pF: code 0 settles in about 45 to 70 ns after a step from code 7} 90 2330 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 400 2340 0 0 {name=CXB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2310 0 0 {name=lCXBa lab=cxb}
C {lab_pin.sym} 400 2370 0 0 {name=lCXBb lab=vss}
T {1.9 pF more for codes 4 to 7: their loop gain is about three times that of codes 0 to 3} 490 2330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=SWB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=lSWBt lab=sense}
C {lab_pin.sym} 820 2370 0 1 {name=lSWBu lab=cxb}
C {lab_pin.sym} 780 2340 0 0 {name=lSWBg lab=cxn}
C {lab_pin.sym} 820 2340 0 1 {name=lSWBb lab=vdd}
T {about 1 kohm: the code-7 pulses share into CXB within a period} 890 2330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=SWK l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=lSWKt lab=vref}
C {lab_pin.sym} 1220 2370 0 1 {name=lSWKu lab=cxb}
C {lab_pin.sym} 1180 2340 0 0 {name=lSWKg lab=vss}
C {lab_pin.sym} 1220 2340 0 1 {name=lSWKb lab=vdd}
T {keeper of a few megohms: CXB starts from vref and keeps its last voltage while out} 1290 2330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=XP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=lXP1t lab=vdd}
C {lab_pin.sym} 1620 2370 0 1 {name=lXP1u lab=xn1}
C {lab_pin.sym} 1580 2340 0 0 {name=lXP1g lab=code2}
C {lab_pin.sym} 1620 2340 0 1 {name=lXP1b lab=vdd}
T {NOR of code2 and a late copy: CXB joins at once and leaves about 11 ns late} 1690 2330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=XP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=lXP2t lab=xn1}
C {lab_pin.sym} 20 2510 0 1 {name=lXP2u lab=cxn}
C {lab_pin.sym} -20 2480 0 0 {name=lXP2g lab=cl2}
C {lab_pin.sym} 20 2480 0 1 {name=lXP2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=XN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=lXN1t lab=cxn}
C {lab_pin.sym} 420 2510 0 1 {name=lXN1u lab=vss}
C {lab_pin.sym} 380 2480 0 0 {name=lXN1g lab=code2}
C {lab_pin.sym} 420 2480 0 1 {name=lXN1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2480 0 0 {name=XN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2450 0 1 {name=lXN2t lab=cxn}
C {lab_pin.sym} 820 2510 0 1 {name=lXN2u lab=vss}
C {lab_pin.sym} 780 2480 0 0 {name=lXN2g lab=cl2}
C {lab_pin.sym} 820 2480 0 1 {name=lXN2b lab=vss}
C {sg13g2_pr/rppd.sym} 1200 2480 0 0 {name=RDL3 w=0.5e-6 l=157e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2450 0 1 {name=lRDL3a lab=code2}
C {lab_pin.sym} 1200 2510 0 1 {name=lRDL3b lab=r3}
T {80 kohm} 1290 2470 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2480 0 0 {name=CDL3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2450 0 0 {name=lCDL3a lab=r3}
C {lab_pin.sym} 1600 2510 0 0 {name=lCDL3b lab=vss}
T {0.21 pF: a step down from code 7 winds up on the large capacitor} 1690 2470 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=I3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=lI3Pt lab=vdd}
C {lab_pin.sym} 20 2650 0 1 {name=lI3Pu lab=c3n}
C {lab_pin.sym} -20 2620 0 0 {name=lI3Pg lab=r3}
C {lab_pin.sym} 20 2620 0 1 {name=lI3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2620 0 0 {name=I3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2590 0 1 {name=lI3Nt lab=c3n}
C {lab_pin.sym} 420 2650 0 1 {name=lI3Nu lab=vss}
C {lab_pin.sym} 380 2620 0 0 {name=lI3Ng lab=r3}
C {lab_pin.sym} 420 2620 0 1 {name=lI3Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2620 0 0 {name=J3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2590 0 1 {name=lJ3Pt lab=vdd}
C {lab_pin.sym} 820 2650 0 1 {name=lJ3Pu lab=cl2}
C {lab_pin.sym} 780 2620 0 0 {name=lJ3Pg lab=c3n}
C {lab_pin.sym} 820 2620 0 1 {name=lJ3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2620 0 0 {name=J3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=lJ3Nt lab=cl2}
C {lab_pin.sym} 1220 2650 0 1 {name=lJ3Nu lab=vss}
C {lab_pin.sym} 1180 2620 0 0 {name=lJ3Ng lab=c3n}
C {lab_pin.sym} 1220 2620 0 1 {name=lJ3Nb lab=vss}
T {rest clamp: a PMOS from vdd holds sense at vcl while no LO reaches the fingers, and is off once sense rises 30 mV past vcl} 0 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=CLA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=lCLAt lab=cg}
C {lab_pin.sym} 20 2870 0 1 {name=lCLAu lab=ct}
C {lab_pin.sym} -20 2840 0 0 {name=lCLAg lab=vcl}
C {lab_pin.sym} 20 2840 0 1 {name=lCLAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2840 0 0 {name=CLB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2810 0 1 {name=lCLBt lab=cgb}
C {lab_pin.sym} 420 2870 0 1 {name=lCLBu lab=ct}
C {lab_pin.sym} 380 2840 0 0 {name=lCLBg lab=sense}
C {lab_pin.sym} 420 2840 0 1 {name=lCLBb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2840 0 0 {name=CLT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2810 0 1 {name=lCLTt lab=ct}
C {lab_pin.sym} 820 2870 0 1 {name=lCLTu lab=vss}
C {lab_pin.sym} 780 2840 0 0 {name=lCLTg lab=nb}
C {lab_pin.sym} 820 2840 0 1 {name=lCLTb lab=vss}
T {12 uA} 890 2830 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1200 2840 0 0 {name=RCG w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2810 0 1 {name=lRCGa lab=vdd}
C {lab_pin.sym} 1200 2870 0 1 {name=lRCGb lab=cg}
T {60 kohm: the full tail turns CL on} 1290 2830 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 2840 0 0 {name=RCGB w=0.5e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2810 0 1 {name=lRCGBa lab=vdd}
C {lab_pin.sym} 1600 2870 0 1 {name=lRCGBb lab=cgb}
T {same} 1690 2830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2980 0 0 {name=CL l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2950 0 1 {name=lCLt lab=vdd}
C {lab_pin.sym} 20 3010 0 1 {name=lCLu lab=sense}
C {lab_pin.sym} -20 2980 0 0 {name=lCLg lab=cg}
C {lab_pin.sym} 20 2980 0 1 {name=lCLb lab=vdd}
T {sources the code-7 sink at rest at ss_cold} 90 2970 0 0 0.16 0.16 {}
T {overrange clamp: a comparator pulls sense down hard once it rises past vhi, 10 mV below vcm_s, where the fingers would lose their drop} 0 3080 0 0 0.25 0.25 {}
T {Above vcm_s the reference current and so every sink vanish, and a dead line could hold sense there for good.} 0 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=CUA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=lCUAt lab=cua}
C {lab_pin.sym} 20 3270 0 1 {name=lCUAu lab=cut}
C {lab_pin.sym} -20 3240 0 0 {name=lCUAg lab=sense}
C {lab_pin.sym} 20 3240 0 1 {name=lCUAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3240 0 0 {name=CUB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3210 0 1 {name=lCUBt lab=cub}
C {lab_pin.sym} 420 3270 0 1 {name=lCUBu lab=cut}
C {lab_pin.sym} 380 3240 0 0 {name=lCUBg lab=vhi}
C {lab_pin.sym} 420 3240 0 1 {name=lCUBb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3240 0 0 {name=CUC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3210 0 1 {name=lCUCt lab=vdd}
C {lab_pin.sym} 820 3270 0 1 {name=lCUCu lab=cua}
C {lab_pin.sym} 780 3240 0 0 {name=lCUCg lab=cua}
C {lab_pin.sym} 820 3240 0 1 {name=lCUCb lab=vdd}
T {mirror load} 890 3230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3240 0 0 {name=CUD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3210 0 1 {name=lCUDt lab=vdd}
C {lab_pin.sym} 1220 3270 0 1 {name=lCUDu lab=cub}
C {lab_pin.sym} 1180 3240 0 0 {name=lCUDg lab=cua}
C {lab_pin.sym} 1220 3240 0 1 {name=lCUDb lab=vdd}
T {same} 1290 3230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3240 0 0 {name=CUT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3210 0 1 {name=lCUTt lab=cut}
C {lab_pin.sym} 1620 3270 0 1 {name=lCUTu lab=vss}
C {lab_pin.sym} 1580 3240 0 0 {name=lCUTg lab=nb}
C {lab_pin.sym} 1620 3240 0 1 {name=lCUTb lab=vss}
T {6 uA} 1690 3230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=CUP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=lCUP1t lab=vdd}
C {lab_pin.sym} 20 3410 0 1 {name=lCUP1u lab=cu1}
C {lab_pin.sym} -20 3380 0 0 {name=lCUP1g lab=cub}
C {lab_pin.sym} 20 3380 0 1 {name=lCUP1b lab=vdd}
T {inverter} 90 3370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3380 0 0 {name=CUN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3350 0 1 {name=lCUN1t lab=cu1}
C {lab_pin.sym} 420 3410 0 1 {name=lCUN1u lab=vss}
C {lab_pin.sym} 380 3380 0 0 {name=lCUN1g lab=cub}
C {lab_pin.sym} 420 3380 0 1 {name=lCUN1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3380 0 0 {name=CUP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3350 0 1 {name=lCUP2t lab=vdd}
C {lab_pin.sym} 820 3410 0 1 {name=lCUP2u lab=cu2}
C {lab_pin.sym} 780 3380 0 0 {name=lCUP2g lab=cu1}
C {lab_pin.sym} 820 3380 0 1 {name=lCUP2b lab=vdd}
T {inverter: rail-to-rail gate, no leak below vhi} 890 3370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3380 0 0 {name=CUN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 1 {name=lCUN2t lab=cu2}
C {lab_pin.sym} 1220 3410 0 1 {name=lCUN2u lab=vss}
C {lab_pin.sym} 1180 3380 0 0 {name=lCUN2g lab=cu1}
C {lab_pin.sym} 1220 3380 0 1 {name=lCUN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=CU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 1 {name=lCUt lab=sense}
C {lab_pin.sym} 1620 3410 0 1 {name=lCUu lab=vss}
C {lab_pin.sym} 1580 3380 0 0 {name=lCUg lab=cu2}
C {lab_pin.sym} 1620 3380 0 1 {name=lCUb lab=vss}
T {pull-down} 1690 3370 0 0 0.16 0.16 {}
T {drop reference: vhi 10 mV, vref 40 mV and vcl 80 mV below vcm_s, from 3 uA} 0 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=RDH w=0.5e-6 l=7.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3610 0 1 {name=lRDHa lab=vcm_s}
C {lab_pin.sym} 0 3670 0 1 {name=lRDHb lab=vhi}
T {4 kohm} 90 3630 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 3640 0 0 {name=RD w=0.5e-6 l=23.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3610 0 1 {name=lRDa lab=vhi}
C {lab_pin.sym} 400 3670 0 1 {name=lRDb lab=vref}
T {12 kohm} 490 3630 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 800 3640 0 0 {name=RD2 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3610 0 1 {name=lRD2a lab=vref}
C {lab_pin.sym} 800 3670 0 1 {name=lRD2b lab=vcl}
T {14 kohm} 890 3630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3640 0 0 {name=MD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 1 {name=lMDt lab=vcl}
C {lab_pin.sym} 1220 3670 0 1 {name=lMDu lab=vss}
C {lab_pin.sym} 1180 3640 0 0 {name=lMDg lab=nb}
C {lab_pin.sym} 1220 3640 0 1 {name=lMDb lab=vss}
T {3 uA} 1290 3630 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3640 0 0 {name=CR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3610 0 0 {name=lCRa lab=vref}
C {lab_pin.sym} 1600 3670 0 0 {name=lCRb lab=vss}
T {0.2 pF against the LO ripple} 1690 3630 0 0 0.16 0.16 {}
T {preamplifier: gain near 5 with its output pole near 0.1 ns, so the trim follows sense within a nanosecond; its offset only moves the drop} 0 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=P1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=lP1t lab=pa_x}
C {lab_pin.sym} 20 3930 0 1 {name=lP1u lab=pt}
C {lab_pin.sym} -20 3900 0 0 {name=lP1g lab=sense}
C {lab_pin.sym} 20 3900 0 1 {name=lP1b lab=vss}
T {wide, near weak inversion at 30 uA} 90 3890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=P2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=lP2t lab=pa_r}
C {lab_pin.sym} 420 3930 0 1 {name=lP2u lab=pt}
C {lab_pin.sym} 380 3900 0 0 {name=lP2g lab=vref}
C {lab_pin.sym} 420 3900 0 1 {name=lP2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=PT l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 1 {name=lPTt lab=pt}
C {lab_pin.sym} 820 3930 0 1 {name=lPTu lab=vss}
C {lab_pin.sym} 780 3900 0 0 {name=lPTg lab=nb}
C {lab_pin.sym} 820 3900 0 1 {name=lPTb lab=vss}
T {60 uA} 890 3890 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1200 3900 0 0 {name=RL1 w=0.5e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3870 0 1 {name=lRL1a lab=vdd}
C {lab_pin.sym} 1200 3930 0 1 {name=lRL1b lab=pa_x}
T {12 kohm: the same 0.36 V drop as 30 kohm at 24 uA, with a fifth of its time constant} 1290 3890 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 3900 0 0 {name=RL2 w=0.5e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3870 0 1 {name=lRL2a lab=vdd}
C {lab_pin.sym} 1600 3930 0 1 {name=lRL2b lab=pa_r}
T {same} 1690 3890 0 0 0.16 0.16 {}
T {transconductor: its tail follows the preset, so the trim range and the loop gain scale with the code} 0 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=T3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=lT3t lab=vtrimp}
C {lab_pin.sym} 20 4190 0 1 {name=lT3u lab=tt}
C {lab_pin.sym} -20 4160 0 0 {name=lT3g lab=pa_r}
C {lab_pin.sym} 20 4160 0 1 {name=lT3b lab=vss}
T {sense above vref: more trim} 90 4150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4160 0 0 {name=T4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4130 0 1 {name=lT4t lab=t4}
C {lab_pin.sym} 420 4190 0 1 {name=lT4u lab=tt}
C {lab_pin.sym} 380 4160 0 0 {name=lT4g lab=pa_x}
C {lab_pin.sym} 420 4160 0 1 {name=lT4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4160 0 0 {name=TT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4130 0 1 {name=lTTt lab=tt}
C {lab_pin.sym} 820 4190 0 1 {name=lTTu lab=vss}
C {lab_pin.sym} 780 4160 0 0 {name=lTTg lab=vbn}
C {lab_pin.sym} 820 4160 0 1 {name=lTTb lab=vss}
T {as MB0 at code 0: the tail follows the preset} 890 4150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4160 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4130 0 1 {name=lP3t lab=vdd}
C {lab_pin.sym} 1220 4190 0 1 {name=lP3u lab=vtrimp}
C {lab_pin.sym} 1180 4160 0 0 {name=lP3g lab=vtrimp}
C {lab_pin.sym} 1220 4160 0 1 {name=lP3b lab=vdd}
T {diode of the PMOS trims, 1:8} 1290 4150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4160 0 0 {name=P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4130 0 1 {name=lP4t lab=vdd}
C {lab_pin.sym} 1620 4190 0 1 {name=lP4u lab=t4}
C {lab_pin.sym} 1580 4160 0 0 {name=lP4g lab=t4}
C {lab_pin.sym} 1620 4160 0 1 {name=lP4b lab=vdd}
T {dummy load} 1690 4150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=PM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=lPMt lab=vdd}
C {lab_pin.sym} 20 4330 0 1 {name=lPMu lab=vtrimn}
C {lab_pin.sym} -20 4300 0 0 {name=lPMg lab=vtrimp}
C {lab_pin.sym} 20 4300 0 1 {name=lPMb lab=vdd}
T {copy into the NMOS diode} 90 4290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=DN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=lDNt lab=vtrimn}
C {lab_pin.sym} 420 4330 0 1 {name=lDNu lab=vss}
C {lab_pin.sym} 380 4300 0 0 {name=lDNg lab=vtrimn}
C {lab_pin.sym} 420 4300 0 1 {name=lDNb lab=vss}
T {diode of the NMOS trims, 1:8} 490 4290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4300 0 0 {name=SN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4270 0 1 {name=lSNt lab=vdd}
C {lab_pin.sym} 820 4330 0 1 {name=lSNu lab=vtrimn}
C {lab_pin.sym} 780 4300 0 0 {name=lSNg lab=pb}
C {lab_pin.sym} 820 4300 0 1 {name=lSNb lab=vdd}
T {about 2 uA standing} 890 4290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4300 0 0 {name=SP l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4270 0 1 {name=lSPt lab=vtrimp}
C {lab_pin.sym} 1220 4330 0 1 {name=lSPu lab=vss}
C {lab_pin.sym} 1180 4300 0 0 {name=lSPg lab=nb}
C {lab_pin.sym} 1220 4300 0 1 {name=lSPb lab=vss}
T {same} 1290 4290 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1600 4300 0 0 {name=CTN model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4270 0 0 {name=lCTNa lab=vtrimn}
C {lab_pin.sym} 1600 4330 0 0 {name=lCTNb lab=vss}
T {0.25 pF: the trims couple the starved nodes into vtrimn} 1690 4290 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 4440 0 0 {name=CTP model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4410 0 0 {name=lCTPa lab=vdd}
C {lab_pin.sym} 0 4470 0 0 {name=lCTPb lab=vtrimp}
T {same for vtrimp} 90 4430 0 0 0.16 0.16 {}
T {preset of the starving bias: rppd into a diode bank that grows with the code} 0 4540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 4660 0 0 {name=RB w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4630 0 1 {name=lRBa lab=vdd}
C {lab_pin.sym} 0 4690 0 1 {name=lRBb lab=vbn}
T {15 kohm: about 40 uA} 90 4650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4660 0 0 {name=MB0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4630 0 1 {name=lMB0t lab=vbn}
C {lab_pin.sym} 420 4690 0 1 {name=lMB0u lab=vss}
C {lab_pin.sym} 380 4660 0 0 {name=lMB0g lab=vbn}
C {lab_pin.sym} 420 4660 0 1 {name=lMB0b lab=vss}
T {code-0 diode, same length as the starving NMOS: DS1 and DS3 run at three times its current} 490 4650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4660 0 0 {name=MB1 l=1u w=0.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4630 0 1 {name=lMB1t lab=vbn}
C {lab_pin.sym} 820 4690 0 1 {name=lMB1u lab=k0}
C {lab_pin.sym} 780 4660 0 0 {name=lMB1g lab=vbn}
C {lab_pin.sym} 820 4660 0 1 {name=lMB1b lab=vss}
T {a fourteenth of MB0} 890 4650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4660 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4630 0 1 {name=lMK1t lab=k0}
C {lab_pin.sym} 1220 4690 0 1 {name=lMK1u lab=vss}
C {lab_pin.sym} 1180 4660 0 0 {name=lMK1g lab=code0}
C {lab_pin.sym} 1220 4660 0 1 {name=lMK1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4660 0 0 {name=MB2 l=1u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4630 0 1 {name=lMB2t lab=vbn}
C {lab_pin.sym} 1620 4690 0 1 {name=lMB2u lab=k1}
C {lab_pin.sym} 1580 4660 0 0 {name=lMB2g lab=vbn}
C {lab_pin.sym} 1620 4660 0 1 {name=lMB2b lab=vss}
T {one seventh} 1690 4650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=lMK2t lab=k1}
C {lab_pin.sym} 20 4830 0 1 {name=lMK2u lab=vss}
C {lab_pin.sym} -20 4800 0 0 {name=lMK2g lab=code1}
C {lab_pin.sym} 20 4800 0 1 {name=lMK2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4800 0 0 {name=MB4 l=1u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4770 0 1 {name=lMB4t lab=vbn}
C {lab_pin.sym} 420 4830 0 1 {name=lMB4u lab=k2}
C {lab_pin.sym} 380 4800 0 0 {name=lMB4g lab=vbn}
C {lab_pin.sym} 420 4800 0 1 {name=lMB4b lab=vss}
T {two sevenths: code 7 runs at two thirds of the code-0 current} 490 4790 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4800 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4770 0 1 {name=lMK4t lab=k2}
C {lab_pin.sym} 820 4830 0 1 {name=lMK4u lab=vss}
C {lab_pin.sym} 780 4800 0 0 {name=lMK4g lab=code2}
C {lab_pin.sym} 820 4800 0 1 {name=lMK4b lab=vss}
