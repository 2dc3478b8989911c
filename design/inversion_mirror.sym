v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 40 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} -90 45 0 0 0.25 0.25 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in dir=in}
L 4 -120 0 -100 0 {}
T {in} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=out dir=out}
L 4 120 20 100 20 {}
T {out} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ib_half dir=in}
L 4 -120 20 -100 20 {}
T {ib_half} -95 14 0 0 0.2 0.2 {}
