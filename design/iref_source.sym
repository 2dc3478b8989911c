v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} -90 205 0 0 0.25 0.25 {}
B 5 117.5 -2.5 122.5 2.5 {name=vhv dir=inout}
L 4 120 0 100 0 {}
T {vhv} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 120 20 100 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref_in dir=in}
L 4 -120 0 -100 0 {}
T {iref_in} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=iref_out dir=out}
L 4 120 40 100 40 {}
T {iref_out} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ib_sense dir=out}
L 4 120 60 100 60 {}
T {ib_sense} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=ib_ref dir=out}
L 4 120 80 100 80 {}
T {ib_ref} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=ib_cas dir=out}
L 4 120 100 100 100 {}
T {ib_cas} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=ib_sub dir=out}
L 4 120 120 100 120 {}
T {ib_sub} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=ib_comp dir=out}
L 4 120 140 100 140 {}
T {ib_comp} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=ib_dac dir=out}
L 4 120 160 100 160 {}
T {ib_dac} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=ib_half dir=out}
L 4 120 180 100 180 {}
T {ib_half} 95 174 0 1 0.2 0.2 {}
