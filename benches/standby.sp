upmix supply current with the LO stopped, code 7, baseband at its common mode
.include ../spice/upmix.spice
.include pa_input.sp

vsupply vdd 0 {vdd}
vlo lo_src 0 0
rlo lo_src lo_in 50
vbbp bb_src_p 0 {vcm}
vbbn bb_src_n 0 {vcm}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}

xdut lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd 0 upmix
xpa out_p out_n pa_input

* a transient, because a failed operating point would pass silently as one; vdd_f settles in about 100 ns
.save i(vsupply)
.tran 100p 300n
.meas tran idd avg i(vsupply) from=250n to=300n
.meas tran standby_ua param='-idd*1e6'
.end
