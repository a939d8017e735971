* upmix top level: LO chain on the filtered supply vdd_f, mixer core into the PA-driver input

.subckt upmix lo_in bb_p bb_n code2 code1 code0 out_p out_n vdd vss

* vdd_f supply filter
* 17.4 ohm keeps the drop under 40 mV at the 2.1 mA of ff_cold. With 32 x 38 pF the RC is 21 ns,
* which takes a 35 MHz ripple down by about 13 dB. 29.5 ohm moved the ss_cold spur by 0.4 dB only
xrfilt vdd vdd_f vss rppd w=32u l=2u b=0
xcd1 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd2 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd3 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd4 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd5 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd6 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd7 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd8 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd9 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd10 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd11 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd12 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd13 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd14 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd15 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd16 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd17 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd18 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd19 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd20 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd21 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd22 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd23 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd24 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd25 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd26 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd27 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd28 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd29 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd30 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd31 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20
xcd32 vss vdd_f vss vss sg13_lv_nmos w=200u l=15u ng=20

* power-up bypass across xrfilt
* On a fast supply ramp xpucap lifts pu_sense with vdd, so the inverter holds pu_gate low and the
* bypass charges vdd_f. pu_sense then falls back through xpures and releases the bypass 8 to 19 ns
* after the ramp, close to the moment vdd_f reaches its loaded level. In operation pu_sense sits at
* vss and pu_gate at vdd, so the bypass is off and the filter alone sets the ripple.
* 2.6 ohm on at 1.2 V, so vdd_f follows the ramp within a few ns
xbypass vdd_f pu_gate vdd vdd sg13_lv_pmos w=800u l=0.13u ng=80
* 2.4 pF and 7.8 kohm, 19 ns; 12u or 20u of rppd released too early or too late at the corners
xpucap vdd pu_sense cap_cmim w=40u l=40u
xpures pu_sense vss vss rppd w=0.5u l=15u b=0
* holds the 1.2 pF bypass gate low against its coupling to vdd
xpun pu_gate pu_sense vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* turns the bypass off within about 2 ns
xpup pu_gate pu_sense vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* blocks
xlo lo_in lo vdd_f vss lo_input
xangle lo code2 code1 code0 lo_t lo_c lo_tdn lo_cdn vdd_f vss angle_gen
xdrive lo_t lo_c lo_tdn lo_cdn t c tdn cdn vdd_f vss driver
xcore t tdn c cdn bb_p bb_n out_p out_n vdd_f vss mixer_core

* estimated wire loads, ideal capacitors standing in for routing that is not drawn; the drawn core carries its own
cw_lo lo vss 4f
cw_lot lo_t vss 3f
cw_loc lo_c vss 3f
cw_lotdn lo_tdn vss 3f
cw_locdn lo_cdn vss 3f
cw_t t vss 8f
cw_c c vss 8f
cw_tdn tdn vss 8f
cw_cdn cdn vss 8f

.ends upmix
