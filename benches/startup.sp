LO input stage start-up from a supply ramp

* supply ramp, LO running from t = 0
vsupply vdd_f 0 pwl(0 0 10n {vdd})
vlo source 0 sin(0 0.4 800meg)
rsource source lo_in 50

xdut lo_in lo vdd_f 0 lo_input

* its load: angle_gen at code 7, the code pins on the same ramping supply
rcode2 vdd_f code2 1k
rcode1 vdd_f code1 1k
rcode0 vdd_f code0 1k
xload lo code2 code1 code0 pa_n pb_n vdd_f 0 angle_gen
cpa pa_n 0 3f
cpb pb_n 0 3f

* upmix.settle reads startup.txt and prints startup_ns
.control
set wr_singlescale
set wr_vecnames
save v(lo) v(vdd_f)
tran 1p 100n 0 1p
wrdata startup.txt v(lo) v(vdd_f)
.endc

.end
