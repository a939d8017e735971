* small extracted core for the coupling parser: hand-written values in fF
.subckt other_cell t out_p
C0 t out_p 100f
.ends other_cell
.subckt mixer_core t tdn c cdn bb_p bb_n out_p out_n vdd vss
X0 out_p ga_n bb_p vdd sg13_lv_pmos w=4u l=0.13u
X1 out_n gb_n bb_p vdd
+ sg13_lv_pmos w=4u l=0.13u
X2 ga_n t na vss sg13_lv_nmos w=4u l=0.13u
X3 gb_n c nb vss sg13_lv_nmos w=4u l=0.13u
Cw0 ga_n out_p 1.5e-15
Cw1 ga_n out_n 1.2f
Cw2 out_p__1 ga_n 0.1f
Cw3 gb_n out_p 0.8e-15
Cw4 gb_n out_n 0.9e-15
Cw5 t out_p 0.30f
Cw6 t out_n 0.10f
Cw7 c out_p 0.05f
Cw8 tdn out_n 0.02f
Cw9 cdn out_p 0.01f
Cw10 vdd vss 1p
.ends mixer_core
