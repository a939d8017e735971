LO input stage start-up from a supply ramp

* supply ramp, LO running from t = 0
vsupply vdd_f 0 pwl(0 0 10n {vdd})
vlo source 0 sin(0 0.4 800meg)
rsource source lo_in 50

xdut lo_in lo vdd_f 0 lo_input

* its load: the splitter input of angle_gen, two inverters on the same ramping supply
xmnload1 load1 lo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpload1 load1 lo vdd_f vdd_f sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xmnload2 load2 lo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpload2 load2 lo vdd_f vdd_f sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* upmix.settle reads startup.txt and prints startup_ns
.control
set wr_singlescale
set wr_vecnames
save v(lo) v(vdd_f)
tran 1p 100n 0 1p
wrdata startup.txt v(lo) v(vdd_f)
.endc

.end
