v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_steer  DAC reference loop, cascodes and steering} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=bias}
C {ipin.sym} -400 120 0 0 {name=p5 lab=d7}
C {ipin.sym} -400 150 0 0 {name=p6 lab=d6}
C {ipin.sym} -400 180 0 0 {name=p7 lab=d5}
C {ipin.sym} -400 210 0 0 {name=p8 lab=d4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=d3}
C {ipin.sym} -400 270 0 0 {name=p10 lab=d2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=d1}
C {ipin.sym} -400 330 0 0 {name=p12 lab=d0}
C {ipin.sym} -400 360 0 0 {name=p13 lab=db7}
C {ipin.sym} -400 390 0 0 {name=p14 lab=db6}
C {ipin.sym} -400 420 0 0 {name=p15 lab=db5}
C {ipin.sym} -400 450 0 0 {name=p16 lab=db4}
C {ipin.sym} -400 480 0 0 {name=p17 lab=db3}
C {ipin.sym} -400 510 0 0 {name=p18 lab=db2}
C {ipin.sym} -400 540 0 0 {name=p19 lab=db1}
C {ipin.sym} -400 570 0 0 {name=p20 lab=db0}
C {opin.sym} -400 600 0 0 {name=p21 lab=out}
C {iopin.sym} -400 630 0 0 {name=p22 lab=dump}
C {opin.sym} -400 660 0 0 {name=p23 lab=gate}
C {iopin.sym} -400 690 0 0 {name=p24 lab=b7}
C {iopin.sym} -400 720 0 0 {name=p25 lab=b6}
C {iopin.sym} -400 750 0 0 {name=p26 lab=b5}
C {iopin.sym} -400 780 0 0 {name=p27 lab=b4}
C {iopin.sym} -400 810 0 0 {name=p28 lab=b3}
C {iopin.sym} -400 840 0 0 {name=p29 lab=b2}
C {iopin.sym} -400 870 0 0 {name=p30 lab=b1}
C {iopin.sym} -400 900 0 0 {name=p31 lab=b0}
C {iopin.sym} -400 930 0 0 {name=p32 lab=bref}
C {iopin.sym} -400 960 0 0 {name=p33 lab=bh}
C {iopin.sym} -400 990 0 0 {name=p34 lab=half}
C {ipin.sym} -400 1020 0 0 {name=p35 lab=s1_b}
C {ipin.sym} -400 1050 0 0 {name=p36 lab=s34}
C {ipin.sym} -400 1080 0 0 {name=p37 lab=s34_b}
C {ipin.sym} -400 1110 0 0 {name=p38 lab=s56}
C {ipin.sym} -400 1140 0 0 {name=p39 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP[7:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=8
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long L, 1 % per volt of drain} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPC
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=8
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=mpcd}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1:8 copy of I_sum/2, gate held only in the warm-up's S1 cycles and the plate reset; drain kept at ref's level by MPK} 580 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MCR
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=16
L=4
nf=2
ad=2.32
as=4.64
pd=16.58
ps=33.16}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=helper}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {holds bref at the bit lines' level; same W/L per unit as MC7..MC0} 1100 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CC
model=cap_mim_m3_1
W=31
L=31
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 1560 -30 0 1 {name=l13 sig_type=std_logic lab=helper}
C {lab_pin.sym} 1560 30 0 1 {name=l14 sig_type=std_logic lab=vss}
T {dominant pole, 1.9 pF keeps 45 deg at ff and 0 C} 1620 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MF
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l16 sig_type=std_logic lab=helper}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {drives the unit gate line} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MFS[59:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=2
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2620 -30 0 1 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2580 0 0 0 {name=l20 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2620 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {follower current, puts the line pole above unity gain} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MCB
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=44
L=4
nf=6
ad=6.38
as=8.5067
pd=45.74
ps=60.9867}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {LVT, L 4 um as the cascodes, bit lines about 0.1 V below sink} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MBN[1:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=2
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=sink}
C {lab_pin.sym} 500 260 0 0 {name=l28 sig_type=std_logic lab=sink}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {sink diode, follower unit size} 580 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MC7
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=64
L=4
nf=8
ad=9.28
as=11.6
pd=66.32
ps=82.9}
C {lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 1020 260 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1060 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {width follows the bit weight; L 4 um for gain against x} 1100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MS7
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1580 230 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 260 0 0 {name=l36 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 1580 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {steer to x, small load} 1620 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MD7
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 230 0 1 {name=l39 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2060 260 0 0 {name=l40 sig_type=std_logic lab=db7}
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 2100 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {steer to dump} 2140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MC6
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=32
L=4
nf=4
ad=4.64
as=6.96
pd=33.16
ps=49.74}
C {lab_pin.sym} 2620 230 0 1 {name=l43 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 2580 260 0 0 {name=l44 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2620 290 0 1 {name=l45 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2620 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS6
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=d6}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {steer to x, small load} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MD6
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 540 490 0 1 {name=l51 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 520 0 0 {name=l52 sig_type=std_logic lab=db6}
C {lab_pin.sym} 540 550 0 1 {name=l53 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 540 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {steer to dump} 580 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MC5
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=16
L=4
nf=2
ad=2.32
as=4.64
pd=16.58
ps=33.16}
C {lab_pin.sym} 1060 490 0 1 {name=l55 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 1020 520 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 550 0 1 {name=l57 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 520 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MS5
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1580 490 0 1 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 520 0 0 {name=l60 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1580 550 0 1 {name=l61 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 1580 520 0 1 {name=l62 sig_type=std_logic lab=vss}
T {steer to x, small load} 1620 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=MD5
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 490 0 1 {name=l63 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2060 520 0 0 {name=l64 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2100 550 0 1 {name=l65 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 2100 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {steer to dump} 2140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=MC4
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=8
L=4
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58}
C {lab_pin.sym} 2620 490 0 1 {name=l67 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2580 520 0 0 {name=l68 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2620 550 0 1 {name=l69 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2620 520 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MS4
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 750 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 780 0 0 {name=l72 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=vss}
T {steer to x, small load} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MD4
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 540 750 0 1 {name=l75 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 780 0 0 {name=l76 sig_type=std_logic lab=db4}
C {lab_pin.sym} 540 810 0 1 {name=l77 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 540 780 0 1 {name=l78 sig_type=std_logic lab=vss}
T {steer to dump} 580 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MC3
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 750 0 1 {name=l79 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1020 780 0 0 {name=l80 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 810 0 1 {name=l81 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 780 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=MS3
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1580 750 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 780 0 0 {name=l84 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1580 810 0 1 {name=l85 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1580 780 0 1 {name=l86 sig_type=std_logic lab=vss}
T {steer to x, small load} 1620 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=MD3
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 750 0 1 {name=l87 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2060 780 0 0 {name=l88 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2100 810 0 1 {name=l89 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2100 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {steer to dump} 2140 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 780 0 0 {name=MC2
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=4
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 2620 750 0 1 {name=l91 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2580 780 0 0 {name=l92 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2620 810 0 1 {name=l93 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2620 780 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MS2
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 1010 0 1 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1040 0 0 {name=l96 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 1070 0 1 {name=l97 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 1040 0 1 {name=l98 sig_type=std_logic lab=vss}
T {steer to x, small load} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MD2
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 540 1010 0 1 {name=l99 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 1040 0 0 {name=l100 sig_type=std_logic lab=db2}
C {lab_pin.sym} 540 1070 0 1 {name=l101 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 540 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
T {steer to dump} 580 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MC1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1060 1010 0 1 {name=l103 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1020 1040 0 0 {name=l104 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 1070 0 1 {name=l105 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 1040 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=MS1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1580 1010 0 1 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 1040 0 0 {name=l108 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1070 0 1 {name=l109 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1580 1040 0 1 {name=l110 sig_type=std_logic lab=vss}
T {steer to x, small load} 1620 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1040 0 0 {name=MD1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 1010 0 1 {name=l111 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2060 1040 0 0 {name=l112 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2100 1070 0 1 {name=l113 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2100 1040 0 1 {name=l114 sig_type=std_logic lab=vss}
T {steer to dump} 2140 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1040 0 0 {name=MC0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=4
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2620 1010 0 1 {name=l115 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 2580 1040 0 0 {name=l116 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2620 1070 0 1 {name=l117 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2620 1040 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MS0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 1270 0 1 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l120 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 1330 0 1 {name=l121 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 20 1300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {steer to x, small load} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MD0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 540 1270 0 1 {name=l123 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 1300 0 0 {name=l124 sig_type=std_logic lab=db0}
C {lab_pin.sym} 540 1330 0 1 {name=l125 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 540 1300 0 1 {name=l126 sig_type=std_logic lab=vss}
T {steer to dump} 580 1340 0 0 0.25 0.25 {}
C {capa.sym} 1040 1300 0 0 {name=CWH
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 1270 0 1 {name=l127 sig_type=std_logic lab=helper}
C {lab_pin.sym} 1040 1330 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 1340 0 0 0.25 0.25 {}
C {capa.sym} 1560 1300 0 0 {name=CWG
value=30f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1270 0 1 {name=l129 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1560 1330 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 1340 0 0 0.25 0.25 {}
C {capa.sym} 2080 1300 0 0 {name=CWO
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 1270 0 1 {name=l131 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 1330 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1340 0 0 0.25 0.25 {}
C {capa.sym} 2600 1300 0 0 {name=CWD
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 1270 0 1 {name=l133 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2600 1330 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 1340 0 0 0.25 0.25 {}
C {capa.sym} 0 1560 0 0 {name=CWT7
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1530 0 1 {name=l135 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 0 1590 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1600 0 0 0.25 0.25 {}
C {capa.sym} 520 1560 0 0 {name=CWT6
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1530 0 1 {name=l137 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 520 1590 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1600 0 0 0.25 0.25 {}
C {capa.sym} 1040 1560 0 0 {name=CWT5
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 1530 0 1 {name=l139 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 1040 1590 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 1600 0 0 0.25 0.25 {}
C {capa.sym} 1560 1560 0 0 {name=CWT4
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1530 0 1 {name=l141 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1560 1590 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 1600 0 0 0.25 0.25 {}
C {capa.sym} 2080 1560 0 0 {name=CWT3
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 1530 0 1 {name=l143 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2080 1590 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1600 0 0 0.25 0.25 {}
C {capa.sym} 2600 1560 0 0 {name=CWT2
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 1530 0 1 {name=l145 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2600 1590 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 1600 0 0 0.25 0.25 {}
C {capa.sym} 0 1820 0 0 {name=CWT1
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1790 0 1 {name=l147 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 0 1850 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1860 0 0 0.25 0.25 {}
C {capa.sym} 520 1820 0 0 {name=CWT0
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1790 0 1 {name=l149 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 520 1850 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1820 0 0 {name=MPL
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=8
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 1850 0 1 {name=l151 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1020 1820 0 0 {name=l152 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 1790 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1820 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {one return unit, 3 nA clamp reference} 1100 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1820 0 0 {name=MCLD
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1580 1790 0 1 {name=l155 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1540 1820 0 0 {name=l156 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1580 1850 0 1 {name=l157 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 1580 1820 0 1 {name=l158 sig_type=std_logic lab=vss}
T {clamp replica} 1620 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1820 0 0 {name=MCLB
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=7.5
L=2
nf=1
ad=2.175
as=2.175
pd=15.58
ps=15.58}
C {lab_pin.sym} 2100 1790 0 1 {name=l159 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 2060 1820 0 0 {name=l160 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 2100 1850 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1820 0 1 {name=l162 sig_type=std_logic lab=vss}
T {sink diode density, sets the clamp level} 2140 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1820 0 0 {name=MCL
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=1
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2620 1790 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1820 0 0 {name=l164 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 2620 1850 0 1 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 1820 0 1 {name=l166 sig_type=std_logic lab=vss}
T {holds out above the bit-cascode knee} 2660 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MHX
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 20 2050 0 1 {name=l167 sig_type=std_logic lab=half}
C {lab_pin.sym} -20 2080 0 0 {name=l168 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 2110 0 1 {name=l169 sig_type=std_logic lab=bh}
C {lab_pin.sym} 20 2080 0 1 {name=l170 sig_type=std_logic lab=vss}
T {half of the half-LSB unit to half} 60 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=MHD
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 2050 0 1 {name=l171 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 2080 0 0 {name=l172 sig_type=std_logic lab=bias}
C {lab_pin.sym} 540 2110 0 1 {name=l173 sig_type=std_logic lab=bh}
C {lab_pin.sym} 540 2080 0 1 {name=l174 sig_type=std_logic lab=vss}
T {other half to dump, matched pair} 580 2120 0 0 0.25 0.25 {}
C {capa.sym} 1040 2080 0 0 {name=CWCG
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 2050 0 1 {name=l175 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 1040 2110 0 1 {name=l176 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 2120 0 0 0.25 0.25 {}
C {capa.sym} 1560 2080 0 0 {name=CWCB
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 2050 0 1 {name=l177 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 1560 2110 0 1 {name=l178 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 2120 0 0 0.25 0.25 {}
C {capa.sym} 2080 2080 0 0 {name=CWBH
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 2050 0 1 {name=l179 sig_type=std_logic lab=bh}
C {lab_pin.sym} 2080 2110 0 1 {name=l180 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 2120 0 0 0.25 0.25 {}
C {capa.sym} 2600 2080 0 0 {name=CWHF
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 2050 0 1 {name=l181 sig_type=std_logic lab=half}
C {lab_pin.sym} 2600 2110 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MPD
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=8
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 2370 0 1 {name=l183 sig_type=std_logic lab=dump_gate}
C {lab_pin.sym} -20 2340 0 0 {name=l184 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 2310 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {one return unit, 3 nA dump reference} 60 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2340 0 0 {name=MDG
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 2310 0 1 {name=l187 sig_type=std_logic lab=dump_gate}
C {lab_pin.sym} 500 2340 0 0 {name=l188 sig_type=std_logic lab=dump_gate}
C {lab_pin.sym} 540 2370 0 1 {name=l189 sig_type=std_logic lab=dump_base}
C {lab_pin.sym} 540 2340 0 1 {name=l190 sig_type=std_logic lab=vss}
T {follower replica, one tenth} 580 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2340 0 0 {name=MDB
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1060 2310 0 1 {name=l191 sig_type=std_logic lab=dump_base}
C {lab_pin.sym} 1020 2340 0 0 {name=l192 sig_type=std_logic lab=dump_base}
C {lab_pin.sym} 1060 2370 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2340 0 1 {name=l194 sig_type=std_logic lab=vss}
T {comparator input device: dump tracks the trip point} 1100 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2340 0 0 {name=MDF
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=1
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1580 2310 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2340 0 0 {name=l196 sig_type=std_logic lab=dump_gate}
C {lab_pin.sym} 1580 2370 0 1 {name=l197 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 2340 0 1 {name=l198 sig_type=std_logic lab=vss}
T {dump follower} 1620 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2340 0 0 {name=MDS[4:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=2
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2100 2310 0 1 {name=l199 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2060 2340 0 0 {name=l200 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2100 2370 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2340 0 1 {name=l202 sig_type=std_logic lab=vss}
T {20 nA keeps the follower on at every code} 2140 2380 0 0 0.25 0.25 {}
C {capa.sym} 2600 2340 0 0 {name=CWDG
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 2310 0 1 {name=l203 sig_type=std_logic lab=dump_gate}
C {lab_pin.sym} 2600 2370 0 1 {name=l204 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 2380 0 0 0.25 0.25 {}
C {capa.sym} 0 2600 0 0 {name=CWDB
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 2570 0 1 {name=l205 sig_type=std_logic lab=dump_base}
C {lab_pin.sym} 0 2630 0 1 {name=l206 sig_type=std_logic lab=vss}
T {wire load estimate} 60 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2600 0 0 {name=CRH
model=cap_mim_m3_1
W=45
L=45
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 2080 2570 0 1 {name=l219 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 2080 2630 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {4 pF keeps the switch charge under 0.2 mV} 2140 2640 0 0 0.25 0.25 {}
C {capa.sym} 2600 2600 0 0 {name=CWRH
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 2570 0 1 {name=l221 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 2600 2630 0 1 {name=l222 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=CBD
model=cap_mim_m3_1
W=55
L=55
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 0 2830 0 1 {name=l223 sig_type=std_logic lab=bias}
C {lab_pin.sym} 0 2890 0 1 {name=l224 sig_type=std_logic lab=vss}
T {6 pF holds the cascode gates when x swings} 60 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3120 0 0 {name=MRA
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.84
L=0.5
nf=1
ad=0.2436
as=0.2436
pd=1
ps=1}
C {lab_pin.sym} 20 3090 0 1 {name=l225 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 3120 0 0 {name=l226 sig_type=std_logic lab=s34_b}
C {lab_pin.sym} 20 3150 0 1 {name=l227 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 3120 0 1 {name=l228 sig_type=std_logic lab=vss}
T {opens first, at the plate reset} 60 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3120 0 0 {name=MRAD
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0
as=0.1218
pd=0
ps=1.42}
C {lab_pin.sym} 540 3090 0 1 {name=l229 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 500 3120 0 0 {name=l230 sig_type=std_logic lab=s34}
C {lab_pin.sym} 540 3150 0 1 {name=l231 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 540 3120 0 1 {name=l232 sig_type=std_logic lab=vss}
T {half-size dummy on the middle node} 580 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3120 0 0 {name=MRB
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.84
L=0.5
nf=1
ad=0.2436
as=0.2436
pd=1
ps=1}
C {lab_pin.sym} 2100 3090 0 1 {name=l241 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 2060 3120 0 0 {name=l242 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 2100 3150 0 1 {name=l243 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2100 3120 0 1 {name=l244 sig_type=std_logic lab=vss}
T {held side, closes last, when S1 opens} 2140 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 3120 0 0 {name=MRR
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.84
L=0.5
nf=1
ad=0.2436
as=0.2436
pd=1
ps=1}
C {lab_pin.sym} 2620 3090 0 1 {name=l245 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2580 3120 0 0 {name=l246 sig_type=std_logic lab=s56}
C {lab_pin.sym} 2620 3150 0 1 {name=l247 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2620 3120 0 1 {name=l248 sig_type=std_logic lab=vss}
T {and while tracking, so the warm-up reaches it in reset} 2660 3160 0 0 0.25 0.25 {}
C {capa.sym} 520 3380 0 0 {name=CWM1
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 3350 0 1 {name=l253 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 520 3410 0 1 {name=l254 sig_type=std_logic lab=vss}
T {wire load estimate} 580 3420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 3380 0 0 {name=MCH
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 3410 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 3380 0 0 {name=l260 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 2100 3350 0 1 {name=l261 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 3380 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {holds out below about 1.25 V} 2140 3420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 3380 0 0 {name=CCB
model=cap_mim_m3_1
W=11
L=11
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 2600 3350 0 1 {name=l263 sig_type=std_logic lab=clamp_base}
C {lab_pin.sym} 2600 3410 0 1 {name=l264 sig_type=std_logic lab=vss}
T {keeps x off the clamp level} 2660 3420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3640 0 0 {name=CDB
model=cap_mim_m3_1
W=11
L=11
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 0 3610 0 1 {name=l265 sig_type=std_logic lab=dump_base}
C {lab_pin.sym} 0 3670 0 1 {name=l266 sig_type=std_logic lab=vss}
T {keeps the dump level still} 60 3680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3640 0 0 {name=MRBD
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0
as=0.1218
pd=0
ps=1.42}
C {lab_pin.sym} 540 3610 0 1 {name=l267 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 500 3640 0 0 {name=l268 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 3670 0 1 {name=l269 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 540 3640 0 1 {name=l270 sig_type=std_logic lab=vss}
T {half-size dummy on the held side} 580 3680 0 0 0.25 0.25 {}
T {MPC's cascode and its bias: MPC runs at its diodes' source-drain voltage where helper sits below ref} 0 3800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=MPK
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 3870 0 1 {name=l280 sig_type=std_logic lab=mpcd}
C {lab_pin.sym} -20 3900 0 0 {name=l281 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 20 3930 0 1 {name=l282 sig_type=std_logic lab=helper}
C {lab_pin.sym} 20 3900 0 1 {name=l283 sig_type=std_logic lab=vdd}
T {LVT cascode, short L: low drop, drain-side load only} 60 3940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3900 0 0 {name=MKD1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=8
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 540 3870 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 3900 0 0 {name=l285 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 540 3930 0 1 {name=l286 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 540 3900 0 1 {name=l287 sig_type=std_logic lab=vdd}
T {a return diode's size: kn1 at ref's level} 580 3940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3900 0 0 {name=MKD2
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 3870 0 1 {name=l288 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 1020 3900 0 0 {name=l289 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1060 3930 0 1 {name=l290 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1060 3900 0 1 {name=l291 sig_type=std_logic lab=vdd}
T {MPK's replica, vbk one LVT drop below kn1} 1100 3940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3900 0 0 {name=MKS
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=2
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1580 3870 0 1 {name=l292 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1540 3900 0 0 {name=l293 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1580 3930 0 1 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3900 0 1 {name=l295 sig_type=std_logic lab=vss}
T {one follower unit, about 4 nA through the pair} 1620 3940 0 0 0.25 0.25 {}
C {capa.sym} 2080 3900 0 0 {name=CWK
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 3870 0 1 {name=l296 sig_type=std_logic lab=mpcd}
C {lab_pin.sym} 2080 3930 0 1 {name=l297 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 3940 0 0 0.25 0.25 {}
C {capa.sym} 2600 3900 0 0 {name=CWKB
value=3f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 3870 0 1 {name=l298 sig_type=std_logic lab=vbk}
C {lab_pin.sym} 2600 3930 0 1 {name=l299 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 3940 0 0 0.25 0.25 {}
C {capa.sym} 0 4160 0 0 {name=CWKN
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 4130 0 1 {name=l300 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 0 4190 0 1 {name=l301 sig_type=std_logic lab=vss}
T {wire load estimate} 60 4200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 4160 0 0 {name=MRH
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.84
L=0.5
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26}
C {lab_pin.sym} 540 4190 0 1 {name=l302 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 500 4160 0 0 {name=l303 sig_type=std_logic lab=db7}
C {lab_pin.sym} 540 4130 0 1 {name=l304 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 540 4160 0 1 {name=l305 sig_type=std_logic lab=ref_mid}
T {joins ref from the charge cycle on, LVT in its own well so it is on at 0.7 V} 580 4200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4160 0 0 {name=MRHD
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0
as=0.1218
pd=0
ps=1.42}
C {lab_pin.sym} 1060 4190 0 1 {name=l306 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 1020 4160 0 0 {name=l307 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1060 4130 0 1 {name=l308 sig_type=std_logic lab=ref_held}
C {lab_pin.sym} 1060 4160 0 1 {name=l309 sig_type=std_logic lab=ref_held}
T {half-size dummy on the held side} 1100 4200 0 0 0.25 0.25 {}
