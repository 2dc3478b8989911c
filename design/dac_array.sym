v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} -90 225 0 0 0.25 0.25 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 4 120 0 100 0 {}
T {vss} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gate dir=in}
L 4 -120 0 -100 0 {}
T {gate} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=b7 dir=out}
L 4 120 20 100 20 {}
T {b7} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=b6 dir=out}
L 4 120 40 100 40 {}
T {b6} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=b5 dir=out}
L 4 120 60 100 60 {}
T {b5} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=b4 dir=out}
L 4 120 80 100 80 {}
T {b4} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=b3 dir=out}
L 4 120 100 100 100 {}
T {b3} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=b2 dir=out}
L 4 120 120 100 120 {}
T {b2} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=b1 dir=out}
L 4 120 140 100 140 {}
T {b1} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=b0 dir=out}
L 4 120 160 100 160 {}
T {b0} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=bref dir=out}
L 4 120 180 100 180 {}
T {bref} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=bh dir=out}
L 4 120 200 100 200 {}
T {bh} 95 194 0 1 0.2 0.2 {}
