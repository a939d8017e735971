v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four identical tapered chains, fanout about four, into the NAND2 inputs of the core (about 90 fF each).} -400 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -850 0 0 {name=p1 lab=lo_t}
C {ipin.sym} -400 -810 0 0 {name=p2 lab=lo_c}
C {ipin.sym} -400 -770 0 0 {name=p3 lab=lo_tdn}
C {ipin.sym} -400 -730 0 0 {name=p4 lab=lo_cdn}
C {opin.sym} -400 -690 0 0 {name=p5 lab=t}
C {opin.sym} -400 -650 0 0 {name=p6 lab=c}
C {opin.sym} -400 -610 0 0 {name=p7 lab=tdn}
C {opin.sym} -400 -570 0 0 {name=p8 lab=cdn}
C {iopin.sym} -400 -530 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -490 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=ATP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=lATPt lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=lATPu lab=mt}
C {lab_pin.sym} -20 -700 0 0 {name=lATPg lab=lo_t}
C {lab_pin.sym} 20 -700 0 1 {name=lATPb lab=vdd}
T {first stage, a light load on angle_gen} 90 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=ATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=lATNt lab=mt}
C {lab_pin.sym} 20 -570 0 1 {name=lATNu lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=lATNg lab=lo_t}
C {lab_pin.sym} 20 -600 0 1 {name=lATNb lab=vss}
T {same stage} 90 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=BTP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=lBTPt lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=lBTPu lab=t}
C {lab_pin.sym} -20 -450 0 0 {name=lBTPg lab=mt}
C {lab_pin.sym} 20 -450 0 1 {name=lBTPb lab=vdd}
T {16u/8u into about 90 fF: 20 to 25 ps edges} 90 -460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=BTN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=lBTNt lab=t}
C {lab_pin.sym} 20 -320 0 1 {name=lBTNu lab=vss}
C {lab_pin.sym} -20 -350 0 0 {name=lBTNg lab=mt}
C {lab_pin.sym} 20 -350 0 1 {name=lBTNb lab=vss}
T {same stage} 90 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=ACP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=lACPt lab=vdd}
C {lab_pin.sym} 420 -670 0 1 {name=lACPu lab=mc}
C {lab_pin.sym} 380 -700 0 0 {name=lACPg lab=lo_c}
C {lab_pin.sym} 420 -700 0 1 {name=lACPb lab=vdd}
T {as the first chain} 490 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=ACN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=lACNt lab=mc}
C {lab_pin.sym} 420 -570 0 1 {name=lACNu lab=vss}
C {lab_pin.sym} 380 -600 0 0 {name=lACNg lab=lo_c}
C {lab_pin.sym} 420 -600 0 1 {name=lACNb lab=vss}
T {same stage} 490 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=BCP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=lBCPt lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=lBCPu lab=c}
C {lab_pin.sym} 380 -450 0 0 {name=lBCPg lab=mc}
C {lab_pin.sym} 420 -450 0 1 {name=lBCPb lab=vdd}
T {as the first chain} 490 -460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=BCN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=lBCNt lab=c}
C {lab_pin.sym} 420 -320 0 1 {name=lBCNu lab=vss}
C {lab_pin.sym} 380 -350 0 0 {name=lBCNg lab=mc}
C {lab_pin.sym} 420 -350 0 1 {name=lBCNb lab=vss}
T {same stage} 490 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=ATDNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=lATDNPt lab=vdd}
C {lab_pin.sym} 820 -670 0 1 {name=lATDNPu lab=mtdn}
C {lab_pin.sym} 780 -700 0 0 {name=lATDNPg lab=lo_tdn}
C {lab_pin.sym} 820 -700 0 1 {name=lATDNPb lab=vdd}
T {as the first chain} 890 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=ATDNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=lATDNNt lab=mtdn}
C {lab_pin.sym} 820 -570 0 1 {name=lATDNNu lab=vss}
C {lab_pin.sym} 780 -600 0 0 {name=lATDNNg lab=lo_tdn}
C {lab_pin.sym} 820 -600 0 1 {name=lATDNNb lab=vss}
T {same stage} 890 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=BTDNP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=lBTDNPt lab=vdd}
C {lab_pin.sym} 820 -420 0 1 {name=lBTDNPu lab=tdn}
C {lab_pin.sym} 780 -450 0 0 {name=lBTDNPg lab=mtdn}
C {lab_pin.sym} 820 -450 0 1 {name=lBTDNPb lab=vdd}
T {as the first chain} 890 -460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=BTDNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=lBTDNNt lab=tdn}
C {lab_pin.sym} 820 -320 0 1 {name=lBTDNNu lab=vss}
C {lab_pin.sym} 780 -350 0 0 {name=lBTDNNg lab=mtdn}
C {lab_pin.sym} 820 -350 0 1 {name=lBTDNNb lab=vss}
T {same stage} 890 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=ACDNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=lACDNPt lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=lACDNPu lab=mcdn}
C {lab_pin.sym} 1180 -700 0 0 {name=lACDNPg lab=lo_cdn}
C {lab_pin.sym} 1220 -700 0 1 {name=lACDNPb lab=vdd}
T {as the first chain} 1290 -710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=ACDNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=lACDNNt lab=mcdn}
C {lab_pin.sym} 1220 -570 0 1 {name=lACDNNu lab=vss}
C {lab_pin.sym} 1180 -600 0 0 {name=lACDNNg lab=lo_cdn}
C {lab_pin.sym} 1220 -600 0 1 {name=lACDNNb lab=vss}
T {same stage} 1290 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=BCDNP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=lBCDNPt lab=vdd}
C {lab_pin.sym} 1220 -420 0 1 {name=lBCDNPu lab=cdn}
C {lab_pin.sym} 1180 -450 0 0 {name=lBCDNPg lab=mcdn}
C {lab_pin.sym} 1220 -450 0 1 {name=lBCDNPb lab=vdd}
T {as the first chain} 1290 -460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=BCDNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=lBCDNNt lab=cdn}
C {lab_pin.sym} 1220 -320 0 1 {name=lBCDNNu lab=vss}
C {lab_pin.sym} 1180 -350 0 0 {name=lBCDNNg lab=mcdn}
C {lab_pin.sym} 1220 -350 0 1 {name=lBCDNNb lab=vss}
T {same stage} 1290 -360 0 0 0.16 0.16 {}
