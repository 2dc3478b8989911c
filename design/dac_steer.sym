v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 440 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} -90 445 0 0 0.25 0.25 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 120 20 100 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ref dir=inout}
L 4 120 40 100 40 {}
T {ref} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bias dir=in}
L 4 -120 0 -100 0 {}
T {bias} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=d7 dir=in}
L 4 -120 20 -100 20 {}
T {d7} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=d6 dir=in}
L 4 -120 40 -100 40 {}
T {d6} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=d5 dir=in}
L 4 -120 60 -100 60 {}
T {d5} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=d4 dir=in}
L 4 -120 80 -100 80 {}
T {d4} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=d3 dir=in}
L 4 -120 100 -100 100 {}
T {d3} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=d2 dir=in}
L 4 -120 120 -100 120 {}
T {d2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=d1 dir=in}
L 4 -120 140 -100 140 {}
T {d1} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=d0 dir=in}
L 4 -120 160 -100 160 {}
T {d0} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=db7 dir=in}
L 4 -120 180 -100 180 {}
T {db7} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=db6 dir=in}
L 4 -120 200 -100 200 {}
T {db6} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=db5 dir=in}
L 4 -120 220 -100 220 {}
T {db5} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=db4 dir=in}
L 4 -120 240 -100 240 {}
T {db4} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=db3 dir=in}
L 4 -120 260 -100 260 {}
T {db3} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=db2 dir=in}
L 4 -120 280 -100 280 {}
T {db2} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=db1 dir=in}
L 4 -120 300 -100 300 {}
T {db1} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=db0 dir=in}
L 4 -120 320 -100 320 {}
T {db0} -95 314 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=out dir=out}
L 4 120 60 100 60 {}
T {out} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=dump dir=inout}
L 4 120 80 100 80 {}
T {dump} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=gate dir=out}
L 4 120 100 100 100 {}
T {gate} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=b7 dir=inout}
L 4 120 120 100 120 {}
T {b7} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=b6 dir=inout}
L 4 120 140 100 140 {}
T {b6} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=b5 dir=inout}
L 4 120 160 100 160 {}
T {b5} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=b4 dir=inout}
L 4 120 180 100 180 {}
T {b4} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=b3 dir=inout}
L 4 120 200 100 200 {}
T {b3} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=b2 dir=inout}
L 4 120 220 100 220 {}
T {b2} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=b1 dir=inout}
L 4 120 240 100 240 {}
T {b1} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=b0 dir=inout}
L 4 120 260 100 260 {}
T {b0} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=bref dir=inout}
L 4 120 280 100 280 {}
T {bref} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=bh dir=inout}
L 4 120 300 100 300 {}
T {bh} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=half dir=inout}
L 4 120 320 100 320 {}
T {half} 95 314 0 1 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=s1_b dir=in}
L 4 -120 340 -100 340 {}
T {s1_b} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=s34 dir=in}
L 4 -120 360 -100 360 {}
T {s34} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=s34_b dir=in}
L 4 -120 380 -100 380 {}
T {s34_b} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=s56 dir=in}
L 4 -120 400 -100 400 {}
T {s56} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=s1 dir=in}
L 4 -120 420 -100 420 {}
T {s1} -95 414 0 0 0.2 0.2 {}
