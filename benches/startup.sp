upmix start-up from a ramp on the vdd pin, 10 ns then 100 ns, code 7, baseband at its common mode
.include ../spice/upmix.spice
.include pa_input.sp

* supply ramp time; each run goes on for 140 ns after its ramp
.param ramp = 10n

* supply ramp, LO running from t = 0
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlo lo_src 0 sin(0 0.4 800meg)
rlo lo_src lo_in 50

* baseband at vcm, 50 ohm per pin
vbbp bb_src_p 0 {vcm}
vbbn bb_src_n 0 {vcm}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* code 7 from a CMOS driver on the same supply
vcode code_src 0 pwl(0 0 {ramp} {vdd})
rcode2 code_src code2 1k
rcode1 code_src code1 1k
rcode0 code_src code0 1k

xdut lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd 0 upmix
xpa out_p out_n pa_input

* switch replicas for the conductance table g(vg): source at vcm and vcm +/- 100 mV, 10 mV across.
* Their bulk has its own source, because the vdd pin sits at 0 V in the operating point of the ramp.
vrep_gate rep_g 0 0
vrep_bulk rep_b 0 {vdd}
vrep_mid rep_s_mid 0 {vcm}
vrep_hi rep_s_hi 0 {vcm+0.1}
vrep_lo rep_s_lo 0 {vcm-0.1}
vrep_dmid rep_d_mid 0 {vcm-0.01}
vrep_dhi rep_d_hi 0 {vcm+0.09}
vrep_dlo rep_d_lo 0 {vcm-0.11}
xrep_mid rep_d_mid rep_g rep_s_mid rep_b sg13_lv_pmos w=32u l=0.13u ng=16
xrep_hi rep_d_hi rep_g rep_s_hi rep_b sg13_lv_pmos w=32u l=0.13u ng=16
xrep_lo rep_d_lo rep_g rep_s_lo rep_b sg13_lv_pmos w=32u l=0.13u ng=16

* upmix.settle reads startup_switch.txt, startup_10.txt and startup_100.txt and prints startup_ns and
* lock_ns, the worse of the two ramps
.control
set wr_singlescale
set wr_vecnames
dc vrep_gate -0.3 1.7 0.005
let g_mid = i(vrep_dmid)/0.01
let g_hi = i(vrep_dhi)/0.01
let g_lo = i(vrep_dlo)/0.01
wrdata startup_switch.txt g_mid g_hi g_lo

save v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
tran 2p 150n 0 4p
wrdata startup_10.txt v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
destroy all
alterparam ramp = 100n
reset
save v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
tran 2p 240n 0 4p
wrdata startup_100.txt v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
.endc
.end
