v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator  current-starved integrating comparator} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in}
C {ipin.sym} -400 90 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p5 lab=rst_b}
C {ipin.sym} -400 150 0 0 {name=p6 lab=bias}
C {opin.sym} -400 180 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB[3:0]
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 nA diode} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB1_0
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
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 nA into the PMOS diode} 580 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP0_0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS diode} 1100 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP1S[4:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {25 nA starve} 1620 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP1_0
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {LVT keeps headroom at 1.62 V} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 0 0 0 {name=MN1_0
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
C {lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 30 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {thick oxide lifts the trip point} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MP1_1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MN1_1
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
C {lab_pin.sym} 540 230 0 1 {name=l29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 290 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MP1_2
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 260 0 0 {name=MN1_2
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
C {lab_pin.sym} 1580 230 0 1 {name=l37 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 290 0 1 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 260 0 0 {name=MP1_3
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2060 260 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 230 0 1 {name=l43 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 260 0 0 {name=MN1_3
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
C {lab_pin.sym} 2620 230 0 1 {name=l45 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2580 260 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 290 0 1 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2620 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MP1_4
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 520 0 0 {name=MN1_4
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
C {lab_pin.sym} 540 490 0 1 {name=l53 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 550 0 1 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MN1S[9:0]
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
C {lab_pin.sym} 1060 490 0 1 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 520 0 0 {name=l58 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1060 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {50 nA limit} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MRN
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1580 490 0 1 {name=l61 sig_type=std_logic lab=in}
C {lab_pin.sym} 1540 520 0 0 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 550 0 1 {name=l63 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1580 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum, for low injection} 1620 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 520 0 0 {name=MRP
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 2100 550 0 1 {name=l65 sig_type=std_logic lab=in}
C {lab_pin.sym} 2060 520 0 0 {name=l66 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2100 490 0 1 {name=l67 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2100 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {long, for low leakage} 2140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 520 0 0 {name=MP2S[1:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 2620 550 0 1 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2580 520 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2620 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {10 nA starve} 2660 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MP2_0
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 750 0 1 {name=l75 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {as first inverter} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 780 0 0 {name=MN2_0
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
C {lab_pin.sym} 540 750 0 1 {name=l77 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 500 780 0 0 {name=l78 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 540 810 0 1 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as first inverter} 580 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MP2_1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1060 810 0 1 {name=l81 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1020 780 0 0 {name=l82 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1060 750 0 1 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1060 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 780 0 0 {name=MN2_1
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
C {lab_pin.sym} 1580 750 0 1 {name=l85 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1540 780 0 0 {name=l86 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1580 810 0 1 {name=l87 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 780 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=MN2S[3:0]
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
C {lab_pin.sym} 2100 750 0 1 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2060 780 0 0 {name=l90 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2100 810 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 780 0 1 {name=l92 sig_type=std_logic lab=vss}
T {20 nA limit} 2140 820 0 0 0.25 0.25 {}
C {capa.sym} 2600 780 0 0 {name=CWIN
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 750 0 1 {name=l93 sig_type=std_logic lab=in}
C {lab_pin.sym} 2600 810 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 820 0 0 0.25 0.25 {}
C {capa.sym} 0 1040 0 0 {name=CWSTAGE1
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1010 0 1 {name=l95 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 0 1070 0 1 {name=l96 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1080 0 0 0.25 0.25 {}
C {capa.sym} 520 1040 0 0 {name=CWOUT
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1010 0 1 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 1070 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1080 0 0 0.25 0.25 {}
C {capa.sym} 1040 1040 0 0 {name=CWBIAS
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 1010 0 1 {name=l99 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1040 1070 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=MP3S
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1580 1070 0 1 {name=l101 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1540 1040 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 1010 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1040 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {5 nA starve, latch} 1620 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1040 0 0 {name=MP3
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 2100 1070 0 1 {name=l105 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2060 1040 0 0 {name=l106 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2100 1010 0 1 {name=l107 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2100 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {latch inverter, standard threshold for low leakage when hot} 2140 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1040 0 0 {name=MN3
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 2620 1010 0 1 {name=l109 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2580 1040 0 0 {name=l110 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2620 1070 0 1 {name=l111 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2620 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {latch inverter, thin oxide for a mid-rail trip} 2660 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN3S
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
C {lab_pin.sym} 20 1270 0 1 {name=l113 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 1300 0 0 {name=l114 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {5 nA limit, latch} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MPKS
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 1330 0 1 {name=l117 sig_type=std_logic lab=pk}
C {lab_pin.sym} 500 1300 0 0 {name=l118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 1270 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {keeper 5 nA, a quarter of the second stage sink} 580 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=MPK
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1060 1330 0 1 {name=l121 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1020 1300 0 0 {name=l122 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1060 1270 0 1 {name=l123 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1060 1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {keeper, as the latch inverter} 1100 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=MNK
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1580 1270 0 1 {name=l125 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1540 1300 0 0 {name=l126 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1580 1330 0 1 {name=l127 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1580 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {keeper, as the latch inverter} 1620 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1300 0 0 {name=MNKS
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
C {lab_pin.sym} 2100 1270 0 1 {name=l129 sig_type=std_logic lab=nk}
C {lab_pin.sym} 2060 1300 0 0 {name=l130 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2100 1330 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {keeper 5 nA, half the second stage source} 2140 1340 0 0 0.25 0.25 {}
C {capa.sym} 2600 1300 0 0 {name=CWOUTB
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 1270 0 1 {name=l133 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2600 1330 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPG
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 20 1590 0 1 {name=l135 sig_type=std_logic lab=latch}
C {lab_pin.sym} -20 1560 0 0 {name=l136 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1530 0 1 {name=l137 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 1560 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {L 0.5 for low leakage, opens the second stage in reset so the latch holds} 60 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=MNG
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 540 1530 0 1 {name=l139 sig_type=std_logic lab=latch}
C {lab_pin.sym} 500 1560 0 0 {name=l140 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 1590 0 1 {name=l141 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 540 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
T {as MPG} 580 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=MP4S[1:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 1060 1590 0 1 {name=l143 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1020 1560 0 0 {name=l144 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 1530 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1560 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {10 nA starve, output buffer} 1100 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1560 0 0 {name=MP4
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.5
L=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58}
C {lab_pin.sym} 1580 1590 0 1 {name=l147 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 1560 0 0 {name=l148 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1580 1530 0 1 {name=l149 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1580 1560 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {buffer, keeps the output load off the latch, standard threshold} 1620 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1560 0 0 {name=MN4
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 2100 1530 0 1 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 2060 1560 0 0 {name=l152 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2100 1590 0 1 {name=l153 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2100 1560 0 1 {name=l154 sig_type=std_logic lab=vss}
T {buffer, as the latch inverter} 2140 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1560 0 0 {name=MN4S[1:0]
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
C {lab_pin.sym} 2620 1530 0 1 {name=l155 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2580 1560 0 0 {name=l156 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2620 1590 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1560 0 1 {name=l158 sig_type=std_logic lab=vss}
T {10 nA limit, output buffer} 2660 1600 0 0 0.25 0.25 {}
C {capa.sym} 0 1820 0 0 {name=CWLATCH
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1790 0 1 {name=l159 sig_type=std_logic lab=latch}
C {lab_pin.sym} 0 1850 0 1 {name=l160 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1820 0 0 {name=CS1
model=cap_mim_m3_1
W=2.2
L=2.2
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 520 1790 0 1 {name=l161 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 520 1850 0 1 {name=l162 sig_type=std_logic lab=vss}
T {10 fF, damps the kick of the latch back into the first stage} 580 1860 0 0 0.25 0.25 {}
