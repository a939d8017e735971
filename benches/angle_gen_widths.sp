angle_gen overlap widths, A/B offset and code settling at the eight code presets, loop held at rest

* supplies: the block has its own source so that its current is measured alone
vdut vdd_f 0 {vdd}
vaux vaux 0 {vdd}

* 800 MHz LO with real edges, through a kit inverter
vlo lo_i 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
xlop lo lo_i vaux vaux sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlon lo lo_i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* code k holds from 10+10k ns for 10 ns, 50 ps edges
vc0 code0 0 pwl(0 0 19.975n 0 20.025n {vdd} 29.975n {vdd} 30.025n 0 39.975n 0 40.025n {vdd} 49.975n {vdd} 50.025n 0 59.975n 0 60.025n {vdd} 69.975n {vdd} 70.025n 0 79.975n 0 80.025n {vdd})
vc1 code1 0 pwl(0 0 29.975n 0 30.025n {vdd} 49.975n {vdd} 50.025n 0 69.975n 0 70.025n {vdd})
vc2 code2 0 pwl(0 0 49.975n 0 50.025n {vdd})

xdut lo vbn vtrimn vtrimp lo_t lo_c lo_tdn lo_cdn vdd_f 0 angle_gen

* the loop's preset bank and trim drive on their own supply, the sense node held below the drop
* reference, so the trims stay at rest and each code runs at its preset alone (its widest conduction)
vbb bb 0 {vcm}
vsense sense 0 {vcm-0.1}
xlock bb bb code2 code1 code0 sense vcm_s vbn vtrimn vtrimp vaux 0 angle_lock

* the first stages of the driver chains as load
xlt1 mt lo_t vaux vaux sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xlt2 mt lo_t 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlc1 mc lo_c vaux vaux sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xlc2 mc lo_c 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xltd1 mtd lo_tdn vaux vaux sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xltd2 mtd lo_tdn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlcd1 mcd lo_cdn vaux vaux sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xlcd2 mcd lo_cdn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* upmix.measure reads widths.txt
.control
set wr_singlescale
set wr_vecnames
save v(lo) v(lo_t) v(lo_c) v(lo_tdn) v(lo_cdn) i(vdut)
tran 1p 90n 0 1p
wrdata widths.txt v(lo) v(lo_t) v(lo_c) v(lo_tdn) v(lo_cdn) i(vdut)
.endc

.end
