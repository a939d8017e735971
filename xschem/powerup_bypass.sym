v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 70 {}
T {@symname} -60 75 0 0 0.3 0.3 {}
T {@name} -100 -35 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
T {vdd} -95 4 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd_f dir=inout}
T {vdd_f} 95 4 0 1 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
T {vss} -95 44 0 0 0.2 0.2 {}
