* mixer_core output noise at 2.41 GHz with the switches held on (pulse A) and held off, PA-input tank as load

vsupply vdd 0 {vdd}

* baseband at vcm +/- 100 mV from 50 ohm per pin
vbbp bb_src_p 0 dc {vcm+0.1} ac 1
vbbn bb_src_n 0 {vcm-0.1}
rbbp bb_src_p bb_p 50
rbbn bb_src_n bb_n 50

* t and tdn high pull ga_n low (A on), c low holds gb_n high
vt t 0 {vdd}
vtdn tdn 0 {vdd}
vc c 0 0
vcdn cdn 0 {vdd}

* sense fingers: source at vcm, drain held 40 mV below as the loop holds it
vcms vcm_s 0 {vcm}
vsense sense 0 {vcm-0.04}

xcore t tdn c cdn bb_p bb_n vcm_s sense sense out_p out_n vdd 0 mixer_core
xpa out_p out_n pa_input

.control
* each noise run leaves a spectrum plot and a totals plot, so the second spectrum is noise3
noise v(out_p, out_n) vbbp lin 3 2.40g 2.42g
alter vt dc = 0
noise v(out_p, out_n) vbbp lin 3 2.40g 2.42g
let noise_on = noise1.onoise_spectrum[1]
let noise_off = noise3.onoise_spectrum[1]
print noise_on noise_off
.endc

.end
