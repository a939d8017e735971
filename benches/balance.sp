* upmix balance bench: code 7, baseband at vcm and then at 200 mV differential DC, in one run
.include ../spice/upmix.spice
.include pa_input.sp

* supply and LO source
vsupply vdd 0 {vdd}
vlo lo_src 0 sin(0 0.4 800meg)
rlo lo_src lo_in 50

* baseband at vcm until 160 ns, then +/-100 mV with a 1 ns edge, 50 ohm per pin.
* The windows start at 150 ns because vdd_f settles with a 36 ns time constant after the LO starts.
vbbp bb_src_p 0 pwl(0 {vcm} 160n {vcm} 161n {vcm+0.1})
vbbn bb_src_n 0 pwl(0 {vcm} 160n {vcm} 161n {vcm-0.1})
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
save v(out_p) v(out_n) v(bb_p) v(bb_n) v(xdut.lo) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
tran 2p 180n 0 4p
let out_diff = v(out_p) - v(out_n)
let bb_diff = v(bb_p) - v(bb_n)
wrdata balance.txt out_diff bb_diff v(xdut.lo) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n)
.endc
.end
