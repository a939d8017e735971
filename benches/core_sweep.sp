mixer_core alone: cg3 and conduction against the overlap of t and tdn, stepped in one run
.include pa_input.sp

vsupply vdd 0 {vdd}

* overlap of t and tdn at the sources, set by the control loop below
.param overlap_ps=100

* 800 MHz squares before the inverters: t rises at 0.2 ns and tdn falls overlap_ps later,
* c and cdn do the same half a period later
vt t_src 0 pulse({vdd} 0 0.2n 20p 20p 605p 1.25n)
vtdn tdn_src 0 pulse(0 {vdd} {0.2e-9+overlap_ps*1e-12} 20p 20p 605p 1.25n)
vc c_src 0 pulse(0 {vdd} 0.2n 20p 20p 605p 1.25n)
vcdn cdn_src 0 pulse({vdd} 0 {0.2e-9+overlap_ps*1e-12} 20p 20p 605p 1.25n)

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
xpa out_p out_n pa_input

* switch replicas: conductance at 10 mV across with the source at vcm and vcm +/- 100 mV,
* and the saturated current with the source at vcm + 100 mV for |Vtp|
vrep_gate rep_g 0 0
vrep_mid rep_s_mid 0 {vcm}
vrep_hi rep_s_hi 0 {vcm+0.1}
vrep_lo rep_s_lo 0 {vcm-0.1}
vrep_dmid rep_d_mid 0 {vcm-0.01}
vrep_dhi rep_d_hi 0 {vcm+0.09}
vrep_dlo rep_d_lo 0 {vcm-0.11}
vrep_dsat rep_d_sat 0 0
xrep_mid rep_d_mid rep_g rep_s_mid vdd sg13_lv_pmos w=32u l=0.13u ng=16
xrep_hi rep_d_hi rep_g rep_s_hi vdd sg13_lv_pmos w=32u l=0.13u ng=16
xrep_lo rep_d_lo rep_g rep_s_lo vdd sg13_lv_pmos w=32u l=0.13u ng=16
xrep_sat rep_d_sat rep_g rep_s_hi vdd sg13_lv_pmos w=32u l=0.13u ng=16

.control
set wr_singlescale
set wr_vecnames
dc vrep_gate -0.3 1.7 0.005
let g_mid = i(vrep_dmid)/0.01
let g_hi = i(vrep_dhi)/0.01
let g_lo = i(vrep_dlo)/0.01
let i_sat = i(vrep_dsat)
let source_hi = v(rep_s_hi)
wrdata core_sweep_switch.txt g_mid g_hi g_lo i_sat source_hi

* Overlap in 5 ps steps where the switches stay off at every corner, in 1 ps steps where they
* turn on or the conduction is small at some corner, in 0.5 ps steps around 60 ps (ss_hot near
* 0.005 of a period), then coarser. Each step settles for 5 LO periods (the tank's time constant
* is about 1 ns) and the post script measures the next 8.
setplot const
let overlap = 0
while overlap <= 230
  alterparam overlap_ps = $&overlap
  reset
  save v(out_p) v(out_n) v(bb_p) v(bb_n) v(xdut.ga_n) v(xdut.gb_n)
  tran 2p 16.25n 0 4p
  let out_diff = v(out_p) - v(out_n)
  let bb_diff = v(bb_p) - v(bb_n)
  wrdata core_sweep_{$&overlap}.txt out_diff bb_diff v(xdut.ga_n) v(xdut.gb_n)
  echo "overlap_step $&overlap"
  if overlap < 10
    let overlap = overlap + 5
  else
    if overlap >= 57 and overlap < 70
      let overlap = overlap + 0.5
    else
      if overlap < 95
        let overlap = overlap + 1
      else
        if overlap < 140
          let overlap = overlap + 2.5
        else
          let overlap = overlap + 5
        end
      end
    end
  end
end
.endc
.end
