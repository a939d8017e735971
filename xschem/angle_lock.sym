v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 160 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -100 -35 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=bb_p dir=inout}
T {bb_p} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=bb_n dir=inout}
T {bb_n} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=code2 dir=in}
T {code2} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=code1 dir=in}
T {code1} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=code0 dir=in}
T {code0} -95 84 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=sense dir=inout}
T {sense} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vcm_s dir=inout}
T {vcm_s} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vbn dir=out}
T {vbn} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vtrimn dir=out}
T {vtrimn} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vtrimp dir=out}
T {vtrimp} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vdd dir=inout}
T {vdd} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=vss dir=inout}
T {vss} 95 124 0 1 0.2 0.2 {}
