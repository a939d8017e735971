v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-balanced core. Pulse A puts bb_p on out_p and bb_n on out_n, pulse B the reverse,} 0 -900 0 0 0.3 0.3 {}
T {and the series feet pull an output down only while neither pulse is present.} 0 -870 0 0 0.3 0.3 {}
T {The two halves are mirror images and are drawn so in the layout.} 0 -840 0 0 0.3 0.3 {}
C {ipin.sym} -200 -700 0 0 {name=p1 lab=da}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=db}
C {iopin.sym} -200 -620 0 1 {name=p3 lab=bb_p}
C {iopin.sym} -200 -580 0 1 {name=p4 lab=bb_n}
C {opin.sym} 1100 -620 0 0 {name=p5 lab=out_p}
C {opin.sym} 1100 -580 0 0 {name=p6 lab=out_n}
C {iopin.sym} -200 -780 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p8 lab=vss}
N -20 -760 -20 -660 {lab=da}
N 20 -730 20 -690 {lab=ga_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=MPA l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=MNA l=0.13u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=lAa lab=vdd}
C {lab_pin.sym} 20 -760 0 1 {name=lAb lab=vdd}
C {lab_pin.sym} 20 -630 0 1 {name=lAc lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=lAd lab=vss}
C {lab_pin.sym} -20 -760 0 0 {name=lAe lab=da}
C {lab_pin.sym} 20 -730 0 1 {name=lAf lab=ga_n}
T {last driver stage: about 200 fF of switch gates at 20-25 ps edges} 40 -820 0 0 0.2 0.2 {}
N -20 -360 -20 -260 {lab=db}
N 20 -330 20 -290 {lab=gb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPB l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MNB l=0.13u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=lBa lab=vdd}
C {lab_pin.sym} 20 -360 0 1 {name=lBb lab=vdd}
C {lab_pin.sym} 20 -230 0 1 {name=lBc lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=lBd lab=vss}
C {lab_pin.sym} -20 -360 0 0 {name=lBe lab=db}
C {lab_pin.sym} 20 -330 0 1 {name=lBf lab=gb_n}
T {same as the A inverter} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MSAP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=lMSAPd lab=out_p}
C {lab_pin.sym} 280 -700 0 0 {name=lMSAPg lab=ga_n}
C {lab_pin.sym} 320 -730 0 1 {name=lMSAPs lab=bb_p}
C {lab_pin.sym} 320 -700 0 1 {name=lMSAPb lab=vdd}
T {switch: 32u gives about 100 ohm on, Ra near 300 ohm with the 50 ohm sources} 340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MSBP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=lMSBPd lab=out_p}
C {lab_pin.sym} 480 -700 0 0 {name=lMSBPg lab=gb_n}
C {lab_pin.sym} 520 -730 0 1 {name=lMSBPs lab=bb_n}
C {lab_pin.sym} 520 -700 0 1 {name=lMSBPb lab=vdd}
T {B switch of out_p, same as MSAP} 540 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MSAN l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=lMSANd lab=out_n}
C {lab_pin.sym} 680 -700 0 0 {name=lMSANg lab=ga_n}
C {lab_pin.sym} 720 -730 0 1 {name=lMSANs lab=bb_n}
C {lab_pin.sym} 720 -700 0 1 {name=lMSANb lab=vdd}
T {mirror of MSAP} 740 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MSBN l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=lMSBNd lab=out_n}
C {lab_pin.sym} 880 -700 0 0 {name=lMSBNg lab=gb_n}
C {lab_pin.sym} 920 -730 0 1 {name=lMSBNs lab=bb_p}
C {lab_pin.sym} 920 -700 0 1 {name=lMSBNb lab=vdd}
T {mirror of MSBP} 940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MFAP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=lMFAPd lab=out_p}
C {lab_pin.sym} 280 -450 0 0 {name=lMFAPg lab=ga_n}
C {lab_pin.sym} 320 -420 0 1 {name=lMFAPs lab=foot_p}
C {lab_pin.sym} 320 -450 0 1 {name=lMFAPb lab=vss}
T {foot: 1u/4u is weak (Rb far above 3 Ra) and 4 um2 of gate for matching} 340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MFBP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=lMFBPd lab=foot_p}
C {lab_pin.sym} 280 -350 0 0 {name=lMFBPg lab=gb_n}
C {lab_pin.sym} 320 -320 0 1 {name=lMFBPs lab=vss}
C {lab_pin.sym} 320 -350 0 1 {name=lMFBPb lab=vss}
T {series foot, same as MFAP} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=MFAN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=lMFANd lab=out_n}
C {lab_pin.sym} 680 -450 0 0 {name=lMFANg lab=ga_n}
C {lab_pin.sym} 720 -420 0 1 {name=lMFANs lab=foot_n}
C {lab_pin.sym} 720 -450 0 1 {name=lMFANb lab=vss}
T {mirror of MFAP} 740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=MFBN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=lMFBNd lab=foot_n}
C {lab_pin.sym} 680 -350 0 0 {name=lMFBNg lab=gb_n}
C {lab_pin.sym} 720 -320 0 1 {name=lMFBNs lab=vss}
C {lab_pin.sym} 720 -350 0 1 {name=lMFBNb lab=vss}
T {mirror of MFBP} 740 -410 0 0 0.2 0.2 {}
