* upmix codes bench: 200 mV differential DC baseband, code stepped 0 to 7 in one run with the loop locked
.include ../spice/upmix.spice
.include pa_input.sp

* supply and LO source
vsupply vdd 0 {vdd}
vlo lo_src 0 sin(0 0.4 800meg)
rlo lo_src lo_in 50

* DC baseband, +/-100 mV around vcm, 50 ohm per pin
vbbp bb_src_p 0 {vcm+0.1}
vbbn bb_src_n 0 {vcm-0.1}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* code 0 holds from the operating point to 130 ns and is measured over its last 10 ns, which covers the
* loop's lock from rest; every later code holds 90 ns, 80 ns for the loop and a 10 ns window, so code k
* is measured from 120+90k to 130+90k ns. 100 ps edges through 1 kohm, as from a CMOS register
vc0 code_src0 0 pwl(0 0 130n 0 130.1n {vdd} 220n {vdd} 220.1n 0 310n 0 310.1n {vdd} 400n {vdd} 400.1n 0 490n 0 490.1n {vdd} 580n {vdd} 580.1n 0 670n 0 670.1n {vdd})
vc1 code_src1 0 pwl(0 0 220n 0 220.1n {vdd} 400n {vdd} 400.1n 0 580n 0 580.1n {vdd})
vc2 code_src2 0 pwl(0 0 400n 0 400.1n {vdd})
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k

xdut lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd 0 upmix
xpa out_p out_n pa_input

* switch replicas for the conductance table g(vg): source at vcm and vcm +/- 100 mV, 10 mV across
vrep_gate rep_g 0 0
vrep_mid rep_s_mid 0 {vcm}
vrep_hi rep_s_hi 0 {vcm+0.1}
vrep_lo rep_s_lo 0 {vcm-0.1}
vrep_dmid rep_d_mid 0 {vcm-0.01}
vrep_dhi rep_d_hi 0 {vcm+0.09}
vrep_dlo rep_d_lo 0 {vcm-0.11}
xrep_mid rep_d_mid rep_g rep_s_mid vdd sg13_lv_pmos w=32u l=0.13u ng=16
xrep_hi rep_d_hi rep_g rep_s_hi vdd sg13_lv_pmos w=32u l=0.13u ng=16
xrep_lo rep_d_lo rep_g rep_s_lo vdd sg13_lv_pmos w=32u l=0.13u ng=16

.control
set wr_singlescale
set wr_vecnames
dc vrep_gate -0.3 1.7 0.005
let g_mid = i(vrep_dmid)/0.01
let g_hi = i(vrep_dhi)/0.01
let g_lo = i(vrep_dlo)/0.01
wrdata codes_switch.txt g_mid g_hi g_lo

* the loop's reference fingers and their sink legs, for the sensed conduction of each code
save v(out_p) v(out_n) v(bb_p) v(bb_n) v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.sense)
save @n.xdut.xlock.xref.nsg13_lv_pmos[ids]
save @n.xdut.xlock.xk0.nsg13_lv_nmos[ids] @n.xdut.xlock.xk1.nsg13_lv_nmos[ids] @n.xdut.xlock.xk2.nsg13_lv_nmos[ids] @n.xdut.xlock.xk3.nsg13_lv_nmos[ids]
save @n.xdut.xlock.xk4.nsg13_lv_nmos[ids] @n.xdut.xlock.xk5.nsg13_lv_nmos[ids] @n.xdut.xlock.xk6.nsg13_lv_nmos[ids] @n.xdut.xlock.xk7.nsg13_lv_nmos[ids]
tran 2p 760n 0 4p
let out_diff = v(out_p) - v(out_n)
let bb_diff = v(bb_p) - v(bb_n)
let i_ref = @n.xdut.xlock.xref.nsg13_lv_pmos[ids]
let i_sink = @n.xdut.xlock.xk0.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk1.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk2.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk3.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk4.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk5.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk6.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk7.nsg13_lv_nmos[ids]
wrdata codes.txt out_diff bb_diff v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.sense) i_ref i_sink
.endc
.end
