mixer_core alone: fall of the A switch gate with real edges at the NAND inputs

vsupply vdd 0 {vdd}

* 800 MHz squares before the inverters: t high 0.2 to 0.825 ns, tdn its inverse 150 ps later,
* c the complement of t, cdn the inverse of c 150 ps later
vt t_src 0 pulse({vdd} 0 0.2n 20p 20p 605p 1.25n)
vtdn tdn_src 0 pulse(0 {vdd} 0.35n 20p 20p 605p 1.25n)
vc c_src 0 pulse(0 {vdd} 0.2n 20p 20p 605p 1.25n)
vcdn cdn_src 0 pulse({vdd} 0 0.35n 20p 20p 605p 1.25n)

* one kit inverter per input, the size of the driver's last stage
xpt t t_src vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xnt t t_src 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xptdn tdn tdn_src vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xntdn tdn tdn_src 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xpc c c_src vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xnc c c_src 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xpcdn cdn cdn_src vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xncdn cdn cdn_src 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* baseband at vcm +/- 100 mV DC, 50 ohm per pin
vbbp bb_src_p 0 {vcm+0.1}
vbbn bb_src_n 0 {vcm-0.1}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* sensed common mode, and the sense drains held 40 mV below it as the loop holds them
vvcms vcm_s 0 {vcm}
vsensea sense_a 0 {vcm-0.04}
vsenseb sense_b 0 {vcm-0.04}

xdut t tdn c cdn bb_p bb_n vcm_s sense_a sense_b out_p out_n vdd 0 mixer_core

.include pa_input.sp
xpa out_p out_n pa_input

.tran 1p 5n
.save v(xdut.ga_n) v(xdut.gb_n)

* third falling edge of ga_n, after the outputs have settled for two periods
.meas tran gate_fall trig v(xdut.ga_n) val='0.8*vdd' fall=3 targ v(xdut.ga_n) val='0.2*vdd' fall=3
.meas tran gate_fall_ps param='gate_fall*1e12'
.end
