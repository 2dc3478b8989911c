v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_array  binary-weighted DAC unit current sources} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 30 0 0 {name=p2 lab=gate}
C {opin.sym} -400 60 0 0 {name=p3 lab=b7}
C {opin.sym} -400 90 0 0 {name=p4 lab=b6}
C {opin.sym} -400 120 0 0 {name=p5 lab=b5}
C {opin.sym} -400 150 0 0 {name=p6 lab=b4}
C {opin.sym} -400 180 0 0 {name=p7 lab=b3}
C {opin.sym} -400 210 0 0 {name=p8 lab=b2}
C {opin.sym} -400 240 0 0 {name=p9 lab=b1}
C {opin.sym} -400 270 0 0 {name=p10 lab=b0}
C {opin.sym} -400 300 0 0 {name=p11 lab=bref}
C {opin.sym} -400 330 0 0 {name=p12 lab=bh}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB7[127:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=b7}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {50 um2 keeps the unit sigma under 1.5 %} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB6[63:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=b6}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MB5[31:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MB4[15:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MB3[7:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MB2[3:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB1[1:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MB0_0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 540 230 0 1 {name=l29 sig_type=std_logic lab=b0}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MR[31:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1060 230 0 1 {name=l33 sig_type=std_logic lab=bref}
C {lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MH
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 1580 230 0 1 {name=l37 sig_type=std_logic lab=bh}
T {unit for the half-LSB offset} 1620 300 0 0 0.25 0.25 {}
C {lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MD[71:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=10
L=5
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58}
C {lab_pin.sym} 2100 230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=vss}
