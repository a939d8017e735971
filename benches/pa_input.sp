* PA-driver input model across out_p and out_n: gate capacitance on a lumped tank at 2.41 GHz, Q = 8

* ideal elements, outside the IP
* 8 nH with 545 fF in all resonates at 2.41 GHz, and 969 ohm sets Q = 8.
* The trim capacitor brings the total to 545 fF with the core's own 24 fF (differential, tt).
.subckt pa_input in_p in_n
cgate in_p in_n 250f
ctrim in_p in_n 271f
ltank in_p in_n 8n
rloss in_p in_n 969
.ends pa_input
