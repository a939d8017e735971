* upmix ripple bench: the sideband run with 10 mV peak (20 mV peak to peak) at 35 MHz on vdd, measured once vdd_f has settled
.include ../spice/upmix.spice
.include pa_input.sp

* rippled supply and LO source
* ripple_mv is the peak amplitude of the 35 MHz tone, in mV
.param ripple_mv = 10
vsupply vdd 0 dc {vdd} sin({vdd} {ripple_mv/1000} 35meg)
vlo lo_src 0 sin(0 0.4 800meg)
rlo lo_src lo_in 50

* baseband, 50 ohm per pin
vbbp bb_src_p 0 sin({vcm} 0.1 10meg)
vbbn bb_src_n 0 sin({vcm} -0.1 10meg)
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* code 7
vcode code_src 0 {vdd}
rcode2 code_src code2 1k
rcode1 code_src code1 1k
rcode0 code_src code0 1k

xdut lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd 0 upmix
xpa out_p out_n pa_input

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xdut.xcore.ga_n) v(vdd) v(xdut.xbypass.pu_gate)
tran 2p 350n 0 4p
let out_diff = v(out_p) - v(out_n)
wrdata ripple.txt out_diff v(xdut.xcore.ga_n) v(vdd) v(xdut.xbypass.pu_gate)
.endc
.end
