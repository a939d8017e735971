angle_gen pulse widths and A/B offset for codes 0 to 7

* supplies: the block has its own source so that its current is measured alone
vdut vdd_f 0 {vdd}
vaux vaux 0 {vdd}

* 800 MHz LO with real edges, through a kit inverter
vlo lo_i 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
xlop lo lo_i vaux vaux sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlon lo lo_i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* code steps 0 to 7, 5 ns each after 5 ns of start-up, 50 ps edges
vc2 code2 0 pwl(0 0 24.975n 0 25.025n {vdd})
vc1 code1 0 pwl(0 0 14.975n 0 15.025n {vdd} 24.975n {vdd} 25.025n 0 34.975n 0 35.025n {vdd})
vc0 code0 0 pwl(0 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd})

xdut lo code2 code1 code0 pa_n pb_n vdd_f 0 angle_gen

* driver input stages as load
xl1pa d1a pa_n vaux vaux sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xl1na d1a pa_n 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
xl2pa d2a d1a vaux vaux sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
xl2na d2a d1a 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
xl1pb d1b pb_n vaux vaux sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xl1nb d1b pb_n 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
xl2pb d2b d1b vaux vaux sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
xl2nb d2b d1b 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1

.tran 1p 45n
.save v(lo) v(pa_n) v(pb_n) i(vdut)

* one LO period per code, starting where lo rises and both pulses are idle
.meas tran lr0 when v(lo)='vdd/2' rise=1 td=8.44n
.meas tran lf0 when v(lo)='vdd/2' fall=1 td=8.44n
.meas tran as0 when v(pa_n)='vdd/2' fall=1 td=8.44n
.meas tran ae0 when v(pa_n)='vdd/2' rise=1 td=8.44n
.meas tran bs0 when v(pb_n)='vdd/2' fall=1 td=8.44n
.meas tran be0 when v(pb_n)='vdd/2' rise=1 td=8.44n
.meas tran low_a_0 min v(pa_n) from=8.44n to=9.69n
.meas tran low_b_0 min v(pb_n) from=8.44n to=9.69n
.meas tran idd0 avg i(vdut) from=8.44n to=9.69n
.meas tran width_a_0 param='(ae0-as0)*1e12'
.meas tran width_b_0 param='(be0-bs0)*1e12'
.meas tran offset_0 param='(bs0-as0-(lf0-lr0))*1e12'
.meas tran idd_ua_0 param='-idd0*1e6'

.meas tran lr1 when v(lo)='vdd/2' rise=1 td=13.44n
.meas tran lf1 when v(lo)='vdd/2' fall=1 td=13.44n
.meas tran as1 when v(pa_n)='vdd/2' fall=1 td=13.44n
.meas tran ae1 when v(pa_n)='vdd/2' rise=1 td=13.44n
.meas tran bs1 when v(pb_n)='vdd/2' fall=1 td=13.44n
.meas tran be1 when v(pb_n)='vdd/2' rise=1 td=13.44n
.meas tran low_a_1 min v(pa_n) from=13.44n to=14.69n
.meas tran low_b_1 min v(pb_n) from=13.44n to=14.69n
.meas tran idd1 avg i(vdut) from=13.44n to=14.69n
.meas tran width_a_1 param='(ae1-as1)*1e12'
.meas tran width_b_1 param='(be1-bs1)*1e12'
.meas tran offset_1 param='(bs1-as1-(lf1-lr1))*1e12'
.meas tran idd_ua_1 param='-idd1*1e6'

.meas tran lr2 when v(lo)='vdd/2' rise=1 td=18.44n
.meas tran lf2 when v(lo)='vdd/2' fall=1 td=18.44n
.meas tran as2 when v(pa_n)='vdd/2' fall=1 td=18.44n
.meas tran ae2 when v(pa_n)='vdd/2' rise=1 td=18.44n
.meas tran bs2 when v(pb_n)='vdd/2' fall=1 td=18.44n
.meas tran be2 when v(pb_n)='vdd/2' rise=1 td=18.44n
.meas tran low_a_2 min v(pa_n) from=18.44n to=19.69n
.meas tran low_b_2 min v(pb_n) from=18.44n to=19.69n
.meas tran idd2 avg i(vdut) from=18.44n to=19.69n
.meas tran width_a_2 param='(ae2-as2)*1e12'
.meas tran width_b_2 param='(be2-bs2)*1e12'
.meas tran offset_2 param='(bs2-as2-(lf2-lr2))*1e12'
.meas tran idd_ua_2 param='-idd2*1e6'

.meas tran lr3 when v(lo)='vdd/2' rise=1 td=23.44n
.meas tran lf3 when v(lo)='vdd/2' fall=1 td=23.44n
.meas tran as3 when v(pa_n)='vdd/2' fall=1 td=23.44n
.meas tran ae3 when v(pa_n)='vdd/2' rise=1 td=23.44n
.meas tran bs3 when v(pb_n)='vdd/2' fall=1 td=23.44n
.meas tran be3 when v(pb_n)='vdd/2' rise=1 td=23.44n
.meas tran low_a_3 min v(pa_n) from=23.44n to=24.69n
.meas tran low_b_3 min v(pb_n) from=23.44n to=24.69n
.meas tran idd3 avg i(vdut) from=23.44n to=24.69n
.meas tran width_a_3 param='(ae3-as3)*1e12'
.meas tran width_b_3 param='(be3-bs3)*1e12'
.meas tran offset_3 param='(bs3-as3-(lf3-lr3))*1e12'
.meas tran idd_ua_3 param='-idd3*1e6'

.meas tran lr4 when v(lo)='vdd/2' rise=1 td=28.44n
.meas tran lf4 when v(lo)='vdd/2' fall=1 td=28.44n
.meas tran as4 when v(pa_n)='vdd/2' fall=1 td=28.44n
.meas tran ae4 when v(pa_n)='vdd/2' rise=1 td=28.44n
.meas tran bs4 when v(pb_n)='vdd/2' fall=1 td=28.44n
.meas tran be4 when v(pb_n)='vdd/2' rise=1 td=28.44n
.meas tran low_a_4 min v(pa_n) from=28.44n to=29.69n
.meas tran low_b_4 min v(pb_n) from=28.44n to=29.69n
.meas tran idd4 avg i(vdut) from=28.44n to=29.69n
.meas tran width_a_4 param='(ae4-as4)*1e12'
.meas tran width_b_4 param='(be4-bs4)*1e12'
.meas tran offset_4 param='(bs4-as4-(lf4-lr4))*1e12'
.meas tran idd_ua_4 param='-idd4*1e6'

.meas tran lr5 when v(lo)='vdd/2' rise=1 td=33.44n
.meas tran lf5 when v(lo)='vdd/2' fall=1 td=33.44n
.meas tran as5 when v(pa_n)='vdd/2' fall=1 td=33.44n
.meas tran ae5 when v(pa_n)='vdd/2' rise=1 td=33.44n
.meas tran bs5 when v(pb_n)='vdd/2' fall=1 td=33.44n
.meas tran be5 when v(pb_n)='vdd/2' rise=1 td=33.44n
.meas tran low_a_5 min v(pa_n) from=33.44n to=34.69n
.meas tran low_b_5 min v(pb_n) from=33.44n to=34.69n
.meas tran idd5 avg i(vdut) from=33.44n to=34.69n
.meas tran width_a_5 param='(ae5-as5)*1e12'
.meas tran width_b_5 param='(be5-bs5)*1e12'
.meas tran offset_5 param='(bs5-as5-(lf5-lr5))*1e12'
.meas tran idd_ua_5 param='-idd5*1e6'

.meas tran lr6 when v(lo)='vdd/2' rise=1 td=38.44n
.meas tran lf6 when v(lo)='vdd/2' fall=1 td=38.44n
.meas tran as6 when v(pa_n)='vdd/2' fall=1 td=38.44n
.meas tran ae6 when v(pa_n)='vdd/2' rise=1 td=38.44n
.meas tran bs6 when v(pb_n)='vdd/2' fall=1 td=38.44n
.meas tran be6 when v(pb_n)='vdd/2' rise=1 td=38.44n
.meas tran low_a_6 min v(pa_n) from=38.44n to=39.69n
.meas tran low_b_6 min v(pb_n) from=38.44n to=39.69n
.meas tran idd6 avg i(vdut) from=38.44n to=39.69n
.meas tran width_a_6 param='(ae6-as6)*1e12'
.meas tran width_b_6 param='(be6-bs6)*1e12'
.meas tran offset_6 param='(bs6-as6-(lf6-lr6))*1e12'
.meas tran idd_ua_6 param='-idd6*1e6'

.meas tran lr7 when v(lo)='vdd/2' rise=1 td=43.44n
.meas tran lf7 when v(lo)='vdd/2' fall=1 td=43.44n
.meas tran as7 when v(pa_n)='vdd/2' fall=1 td=43.44n
.meas tran ae7 when v(pa_n)='vdd/2' rise=1 td=43.44n
.meas tran bs7 when v(pb_n)='vdd/2' fall=1 td=43.44n
.meas tran be7 when v(pb_n)='vdd/2' rise=1 td=43.44n
.meas tran low_a_7 min v(pa_n) from=43.44n to=44.69n
.meas tran low_b_7 min v(pb_n) from=43.44n to=44.69n
.meas tran idd7 avg i(vdut) from=43.44n to=44.69n
.meas tran width_a_7 param='(ae7-as7)*1e12'
.meas tran width_b_7 param='(be7-bs7)*1e12'
.meas tran offset_7 param='(bs7-as7-(lf7-lr7))*1e12'
.meas tran idd_ua_7 param='-idd7*1e6'

.end
