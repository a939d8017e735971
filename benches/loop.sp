LO input stage self-bias loop, opened at the feedback resistor

vsupply vdd_f 0 {vdd}

* The closed cell only brings lo_input_core into the netlist. The open copy has the far end of
* its feedback resistor (fb) apart from the gate node (in), with a Tian probe between them, so
* every device of the cell stays in the loop with its own loading and operating point.
xdut lo_in lo vdd_f 0 lo_input
rsource lo_in 0 50

xopen open_in open_lo gate feedback vdd_f 0 lo_input_core
rsource_open open_in 0 50
vprobe gate feedback dc 0 ac 1
iprobe 0 gate dc 0 ac 0

* the splitter input of angle_gen: two inverters
xmnload1 load1 open_lo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpload1 load1 open_lo vdd_f vdd_f sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xmnload2 load2 open_lo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpload2 load2 open_lo vdd_f vdd_f sg13_lv_pmos w=4u l=0.13u ng=2 m=1

.control
* voltage injection, then current injection
ac dec 50 1meg 100g
set voltage_run = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1meg 100g

* loop gain by Tian's formula, positive at DC for negative feedback
let tv = -{$voltage_run}.v(feedback)/{$voltage_run}.v(gate)
let ti = i(vprobe)/(1 - i(vprobe))
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)

meas ac dc_gain_db find gain_db at=1meg
meas ac unity_hz when gain_db=0
meas ac unity_phase find phase_deg at=unity_hz
let phase_margin_deg = 180 + unity_phase
print phase_margin_deg
.endc

.end
