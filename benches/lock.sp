* upmix lock bench: the conduction loop from rest with the LO arriving late at code 0, then code 0 to 7 and back
.include ../spice/upmix.spice
.include pa_input.sp

* supply, and the LO source at rest until 20 ns
vsupply vdd 0 {vdd}
vlo lo_src 0 sin(0 0.4 800meg 20n)
rlo lo_src lo_in 50

* DC baseband, +/-100 mV around vcm, 50 ohm per pin
vbbp bb_src_p 0 {vcm+0.1}
vbbn bb_src_n 0 {vcm-0.1}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* code 0 to 130 ns, code 7 to 220 ns, code 0 to the end. Both steps fall on whole LO periods after
* the LO's arrival. 100 ps edges through 1 kohm, as from a CMOS register
vcode code_src 0 pwl(0 0 130n 0 130.1n {vdd} 220n {vdd} 220.1n 0)
rcode2 code_src code2 1k
rcode1 code_src code1 1k
rcode0 code_src code0 1k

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
wrdata lock_switch.txt g_mid g_hi g_lo

* switch gates, loop nodes, and the reference fingers and sink legs for the sensed conduction
save v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.sense) v(xdut.vtrimn)
save @n.xdut.xlock.xref.nsg13_lv_pmos[ids]
save @n.xdut.xlock.xk0.nsg13_lv_nmos[ids] @n.xdut.xlock.xk1.nsg13_lv_nmos[ids] @n.xdut.xlock.xk2.nsg13_lv_nmos[ids] @n.xdut.xlock.xk3.nsg13_lv_nmos[ids]
save @n.xdut.xlock.xk4.nsg13_lv_nmos[ids] @n.xdut.xlock.xk5.nsg13_lv_nmos[ids] @n.xdut.xlock.xk6.nsg13_lv_nmos[ids] @n.xdut.xlock.xk7.nsg13_lv_nmos[ids]
* the loop's supply current and bias nodes, for its power and their ripple at fLO
save i(v.xdut.vlock) v(vdd) v(xdut.vtrimp) v(xdut.vbn)
tran 2p 320n 0 4p
let i_ref = @n.xdut.xlock.xref.nsg13_lv_pmos[ids]
let i_sink = @n.xdut.xlock.xk0.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk1.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk2.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk3.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk4.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk5.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk6.nsg13_lv_nmos[ids] + @n.xdut.xlock.xk7.nsg13_lv_nmos[ids]
let i_loop = i(v.xdut.vlock)
wrdata lock.txt v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.sense) v(xdut.vtrimn) i_ref i_sink v(xdut.vtrimp) v(xdut.vbn) i_loop v(vdd)
.endc
.end
