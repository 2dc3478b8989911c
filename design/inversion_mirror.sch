v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inversion_mirror  self-biased cascoded PMOS mirror} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 30 0 0 {name=p2 lab=in}
C {opin.sym} -400 60 0 0 {name=p3 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIN_0[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror unit of ten, 400 um2 for 0.5 % gain sigma, 9 to 15 nA; W 5 L 8 keeps 1 % per volt of drain, where the kit's wider and longer bins give 10 %} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MCIN_0
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=in_mid}
T {LVT cascode, own well: the units keep 0.15 V or more at slow} 580 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MIN_1[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MCIN_1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=in_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MOUT_0[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror unit of ten, 400 um2 for 0.5 % gain sigma, 9 to 15 nA; W 5 L 8 keeps 1 % per volt of drain, where the kit's wider and longer bins give 10 %} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MCOUT_0
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 2620 30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=out_mid}
T {cascode, own well} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MOUT_1[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MCOUT_1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=out_mid}
C {capa.sym} 1040 260 0 0 {name=CW_IN
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 230 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 290 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {wire load estimate} 1100 300 0 0 0.25 0.25 {}
C {capa.sym} 1560 260 0 0 {name=CW_IN_MID
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 230 0 1 {name=l35 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 1560 290 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {wire load estimate} 1620 300 0 0 0.25 0.25 {}
C {capa.sym} 2080 260 0 0 {name=CW_OUT_MID
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 230 0 1 {name=l37 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 2080 290 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {wire load estimate} 2140 300 0 0 0.25 0.25 {}
C {capa.sym} 2600 260 0 0 {name=CW_OUT
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 230 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 2600 290 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {wire load estimate} 2660 300 0 0 0.25 0.25 {}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ib_half}
T {Half-bias return: P1 into in and P2 into out take most of Ib/2 out of the mirror's current} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MBD[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {bias diode, one mirror unit of ten, sets the gate from the ib_half sink} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MBDC
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 540 550 0 1 {name=l45 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 540 490 0 1 {name=l47 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 540 520 0 1 {name=l48 sig_type=std_logic lab=bias_mid}
T {LVT cascode replica, own well} 580 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MP1[19:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 1060 550 0 1 {name=l49 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 1020 520 0 0 {name=l50 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 1060 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {P1, two mirror units at about 7 nA: 1 % between P1 and P2 is about 0.8 LSB at 1.5 pF} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MP1C
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 1580 550 0 1 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 1540 520 0 0 {name=l54 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 1580 490 0 1 {name=l55 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 1580 520 0 1 {name=l56 sig_type=std_logic lab=p1_mid}
T {cascode, own well} 1620 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 520 0 0 {name=MP2[19:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=8
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 2100 550 0 1 {name=l57 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 2060 520 0 0 {name=l58 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 2100 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {P2, P1's size} 2140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 520 0 0 {name=MP2C
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=2
ad=2.9
as=5.8
pd=20.58
ps=41.16}
C {lab_pin.sym} 2620 550 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 2580 520 0 0 {name=l62 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 2620 490 0 1 {name=l63 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 2620 520 0 1 {name=l64 sig_type=std_logic lab=p2_mid}
T {cascode, own well, keeps P2 still while out swings} 2660 560 0 0 0.25 0.25 {}
C {capa.sym} 0 780 0 0 {name=CW_HALF
value=3f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 750 0 1 {name=l65 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 0 810 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {wire load estimate} 60 820 0 0 0.25 0.25 {}
C {capa.sym} 520 780 0 0 {name=CW_BIAS_MID
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 750 0 1 {name=l67 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 520 810 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {wire load estimate} 580 820 0 0 0.25 0.25 {}
C {capa.sym} 1040 780 0 0 {name=CW_P1_MID
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 750 0 1 {name=l69 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 1040 810 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {wire load estimate} 1100 820 0 0 0.25 0.25 {}
C {capa.sym} 1560 780 0 0 {name=CW_P2_MID
value=2f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 750 0 1 {name=l71 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 1560 810 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {wire load estimate} 1620 820 0 0 0.25 0.25 {}
