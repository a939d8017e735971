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
* It follows the drop across the filter, not a timer: on above 8 % of vdd, off below about 5 %,
* so every ramp from 10 ns to 1 us ends with vdd_f near its loaded level.
xbypass vdd vdd_f vss powerup_bypass

* blocks
xlo lo_in lo vdd_f vss lo_input
xangle lo vbn vtrimn vtrimp lo_t lo_c lo_tdn lo_cdn vdd_f vss angle_gen
* the loop's supply through a 0 V source, so that the lock bench reads its current
vlock vdd_f vdd_lock 0
xlock bb_p bb_n code2 code1 code0 sense vcm_s vbn vtrimn vtrimp vdd_lock vss angle_lock
xdrive lo_t lo_c lo_tdn lo_cdn t c tdn cdn vdd_f vss driver
xcore t tdn c cdn bb_p bb_n vcm_s sense sense out_p out_n vdd_f vss mixer_core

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
cw_sense sense vss 10f
cw_vtrimn vtrimn vss 10f
cw_vtrimp vtrimp vss 10f

.ends upmix
