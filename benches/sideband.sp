* upmix sideband bench: code 7, 200 mV differential sine baseband at 10 MHz, 250 ns
.include ../spice/upmix.spice
.include pa_input.sp

* supply and LO source
vsupply vdd 0 {vdd}
vlo lo_src 0 sin(0 0.4 800meg)
rlo lo_src lo_in 50

* baseband, 50 ohm per pin
vbbp bb_src_p 0 sin({vcm} 0.1 10meg)
vbbn bb_src_n 0 sin({vcm} -0.1 10meg)
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* code 7 from a CMOS driver's output resistance
vcode code_src 0 {vdd}
rcode2 code_src code2 1k
rcode1 code_src code1 1k
rcode0 code_src code0 1k

xdut lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd 0 upmix
xpa out_p out_n pa_input

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(bb_p) v(bb_n) v(bb_src_p) v(bb_src_n) v(vdd) i(vsupply)
tran 2p 250n 0 4p

* power into vdd and both baseband pins, over the window
let p_supply = -v(vdd)*i(vsupply)
let p_baseband = v(bb_p)*(v(bb_src_p)-v(bb_p))/50 + v(bb_n)*(v(bb_src_n)-v(bb_n))/50
meas tran p_supply_avg avg p_supply from=50n to=250n
meas tran p_baseband_avg avg p_baseband from=50n to=250n
let power_mw = 1e3*(p_supply_avg + p_baseband_avg)
let supply_ma = 1e3*p_supply_avg/v(vdd)[0]
print power_mw supply_ma

let out_diff = v(out_p) - v(out_n)
let bb_diff = v(bb_p) - v(bb_n)
wrdata sideband.txt out_diff bb_diff
.endc
.end
