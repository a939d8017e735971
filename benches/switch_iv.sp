* switch and foot tables for the model: current against gate and drain, the switch at eleven source levels,
* and the gate charge that each device couples into its drain and source against gate voltage

vsupply vdd 0 {vdd}
vg g 0 0
vd d 0 0

* one core switch (PMOS 32 um in 16 fingers, body at vdd) per source level, vcm - 300 mV to vcm + 200 mV
vs0 s0 0 {vcm-0.30}
vs1 s1 0 {vcm-0.25}
vs2 s2 0 {vcm-0.20}
vs3 s3 0 {vcm-0.15}
vs4 s4 0 {vcm-0.10}
vs5 s5 0 {vcm-0.05}
vs6 s6 0 {vcm}
vs7 s7 0 {vcm+0.05}
vs8 s8 0 {vcm+0.10}
vs9 s9 0 {vcm+0.15}
vs10 s10 0 {vcm+0.20}
xs0 d g s0 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs1 d g s1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs2 d g s2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs3 d g s3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs4 d g s4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs5 d g s5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs6 d g s6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs7 d g s7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs8 d g s8 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs9 d g s9 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xs10 d g s10 vdd sg13_lv_pmos w=32u l=0.13u ng=16

* one foot stack, both gates tied
vfoot foot 0 0
xf1 d g f1 0 sg13_lv_nmos w=2u l=1u ng=1
xf2 f1 g foot 0 sg13_lv_nmos w=2u l=1u ng=1

* gate coupling: drain near the middle of the outputs' swing, the switch source at vcm, the foot's other gate high
vga ga 0 dc 0 ac 1
vsa sa 0 {vcm}
vda da 0 {vcm-0.4}
xsa da ga sa vdd sg13_lv_pmos w=32u l=0.13u ng=16
vfd fd 0 {vcm-0.4}
vfg fg 0 {vdd}
xfa fd ga fa 0 sg13_lv_nmos w=2u l=1u ng=1
xfb fa fg 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set wr_singlescale
set wr_vecnames
dc vg -0.3 1.5 0.025 vd -0.5 1.5 0.025
wrdata switch_iv.txt i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vfoot)

* capacitance from the gate into each terminal at 2.41 GHz, gate from -0.3 V to 1.5 V
foreach gate -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vga dc = $gate
  ac lin 1 2.41g 2.41g
  let switch_drain = imag(i(vda)) / (2 * pi * 2.41e9)
  let switch_source = imag(i(vsa)) / (2 * pi * 2.41e9)
  let foot_drain = imag(i(vfd)) / (2 * pi * 2.41e9)
  echo "coupling $gate $&switch_drain $&switch_source $&foot_drain"
end
.endc

.end
