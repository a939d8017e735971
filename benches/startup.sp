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

* upmix.settle reads startup_10.txt and startup_100.txt and prints startup_ns, the worse of the two
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd)
tran 2p 150n 0 4p
wrdata startup_10.txt v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd)
destroy all
alterparam ramp = 100n
reset
save v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd)
tran 2p 240n 0 4p
wrdata startup_100.txt v(xdut.lo) v(xdut.vdd_f) v(xdut.xbypass.pu_gate) v(vdd)
.endc
.end
