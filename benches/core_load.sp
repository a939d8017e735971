* mixer_core loads with both pulses off at 2.41 GHz: capacitance of each output against its voltage
* (both outputs moved together), of bb_p, and the conductance of out_p at vcm

vsupply vdd 0 {vdd}
vbbp bb_p 0 dc {vcm} ac 0
vbbn bb_n 0 {vcm}

* t and c low hold ga_n and gb_n high, so the switches are off and the feet on
vt t 0 0
vtdn tdn 0 {vdd}
vc c 0 0
vcdn cdn 0 {vdd}

vout_p out_p 0 dc {vcm} ac 1
vout_n out_n 0 dc {vcm} ac 1

* sense fingers: source at vcm, drain held 40 mV below as the loop holds it
vcms vcm_s 0 {vcm}
vsense sense 0 {vcm-0.04}

xcore t tdn c cdn bb_p bb_n vcm_s sense sense out_p out_n vdd 0 mixer_core

.control
ac lin 1 2.41g 2.41g
let g_out = real(-i(vout_p))
print g_out
alter vout_p acmag = 0
alter vout_n acmag = 0
alter vbbp acmag = 1
ac lin 1 2.41g 2.41g
let c_pin = imag(-i(vbbp)) / (2 * pi * 2.41e9)
print c_pin
alter vbbp acmag = 0
alter vout_p acmag = 1
alter vout_n acmag = 1
foreach level -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.35
  alter vout_p dc = $level
  alter vout_n dc = $level
  ac lin 1 2.41g 2.41g
  let c_out = imag(-i(vout_p)) / (2 * pi * 2.41e9)
  echo "c_out_at $level $&c_out"
end
.endc

.end
