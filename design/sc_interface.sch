v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_interface  top-plate switches, diodes and held copies} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vhv}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 90 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 120 0 0 {name=p5 lab=top}
C {iopin.sym} -400 150 0 0 {name=p6 lab=sense}
C {ipin.sym} -400 180 0 0 {name=p7 lab=ib_sense}
C {ipin.sym} -400 210 0 0 {name=p8 lab=ib_ref}
C {ipin.sym} -400 240 0 0 {name=p9 lab=ib_cas}
C {ipin.sym} -400 270 0 0 {name=p10 lab=s1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=s1_b}
C {ipin.sym} -400 330 0 0 {name=p12 lab=s2}
C {ipin.sym} -400 360 0 0 {name=p13 lab=s2_b}
C {ipin.sym} -400 390 0 0 {name=p14 lab=s34}
C {ipin.sym} -400 420 0 0 {name=p15 lab=s34_b}
C {ipin.sym} -400 450 0 0 {name=p16 lab=s56}
C {ipin.sym} -400 480 0 0 {name=p17 lab=s56_b}
C {opin.sym} -400 510 0 0 {name=p18 lab=is}
C {opin.sym} -400 540 0 0 {name=p19 lab=ir}
C {opin.sym} -400 570 0 0 {name=p20 lab=ref}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=S1_n
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {charge} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=S1_p
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vhv}
T {PMOS half, minimum L} 580 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=S2_n
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=14
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {top reset, vdd-level gate and L 14 keep the discharge to a few uA} 1100 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=S2_p
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vhv}
T {PMOS half, L 20 keeps it weaker than the NMOS} 1620 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=S3_n
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=s34}
C {lab_pin.sym} 2100 30 0 1 {name=l19 sig_type=std_logic lab=pre_s}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {long L limits leakage, clamps to pre_s} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=S3_p
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 2620 30 0 1 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=s34_b}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 sig_type=std_logic lab=pre_s}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vhv}
T {PMOS half, minimum L} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=S4_n
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=s34}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=pre_r}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 260 0 0 {name=S4_p
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=s34_b}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=pre_r}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=vhv}
T {PMOS half, minimum L} 580 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=CR
model=cap_mim_m3_1
W=22.21
L=22.21
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 1040 230 0 1 {name=l33 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 1040 290 0 1 {name=l34 sig_type=std_logic lab=top}
T {Cr 1.00 pF} 1100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M1A[39:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 1580 230 0 1 {name=l35 sig_type=std_logic lab=diode1_drain}
C {lab_pin.sym} 1540 260 0 0 {name=l36 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {diode, 40 units, 1000 um2 so copies match to 0.8 %} 1620 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MC1A[7:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 230 0 1 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2060 260 0 0 {name=l40 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=diode1_drain}
C {lab_pin.sym} 2100 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {8 cascodes, low Vgs keeps the diode saturated at 50 nA} 2140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=M2A[39:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 2620 230 0 1 {name=l43 sig_type=std_logic lab=diode2_drain}
C {lab_pin.sym} 2580 260 0 0 {name=l44 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 2620 290 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {diode, 40 units, as the sense diode} 2660 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MC2A[7:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=diode2_drain}
C {lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {8 cascodes, as the sense side} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 520 0 0 {name=S5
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
C {lab_pin.sym} 540 490 0 1 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 520 0 0 {name=l52 sig_type=std_logic lab=s56}
C {lab_pin.sym} 540 550 0 1 {name=l53 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 540 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {track switch} 580 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 520 0 0 {name=S5_dummy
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
C {lab_pin.sym} 1060 490 0 1 {name=l55 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 1020 520 0 0 {name=l56 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 1060 550 0 1 {name=l57 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 1060 520 0 1 {name=l58 sig_type=std_logic lab=vss}
T {hold-side dummy} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 520 0 0 {name=S5_diode_dummy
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
C {lab_pin.sym} 1580 490 0 1 {name=l59 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1540 520 0 0 {name=l60 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 1580 550 0 1 {name=l61 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 520 0 1 {name=l62 sig_type=std_logic lab=vss}
T {diode-side dummy} 1620 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 520 0 0 {name=CH5
model=cap_mim_m3_1
W=12.1
L=12.1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 2080 490 0 1 {name=l63 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 2080 550 0 1 {name=l64 sig_type=std_logic lab=vss}
T {hold 0.30 pF} 2140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 520 0 0 {name=S6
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
C {lab_pin.sym} 2620 490 0 1 {name=l65 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 2580 520 0 0 {name=l66 sig_type=std_logic lab=s56}
C {lab_pin.sym} 2620 550 0 1 {name=l67 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 2620 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {track switch} 2660 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=S6_dummy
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
C {lab_pin.sym} 20 750 0 1 {name=l69 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} -20 780 0 0 {name=l70 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 20 810 0 1 {name=l71 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 20 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {hold-side dummy} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 780 0 0 {name=S6_diode_dummy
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
C {lab_pin.sym} 540 750 0 1 {name=l73 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 500 780 0 0 {name=l74 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 540 810 0 1 {name=l75 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 540 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {diode-side dummy} 580 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=CH6
model=cap_mim_m3_1
W=12.1
L=12.1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 1040 750 0 1 {name=l77 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 1040 810 0 1 {name=l78 sig_type=std_logic lab=vss}
T {hold 0.30 pF} 1100 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M1B[19:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 1580 750 0 1 {name=l79 sig_type=std_logic lab=m1b_drain}
C {lab_pin.sym} 1540 780 0 0 {name=l80 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 1580 810 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l82 sig_type=std_logic lab=vss}
T {20 units, half of the diode} 1620 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=MC1B[3:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 750 0 1 {name=l83 sig_type=std_logic lab=is}
C {lab_pin.sym} 2060 780 0 0 {name=l84 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2100 810 0 1 {name=l85 sig_type=std_logic lab=m1b_drain}
C {lab_pin.sym} 2100 780 0 1 {name=l86 sig_type=std_logic lab=vss}
T {4 cascodes, diode cascode density} 2140 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 780 0 0 {name=M1C[19:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 2620 750 0 1 {name=l87 sig_type=std_logic lab=m1c_drain}
C {lab_pin.sym} 2580 780 0 0 {name=l88 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 2620 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {20 units, reference half copy, area sets the bend} 2660 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MC1C[3:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 1010 0 1 {name=l91 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 1040 0 0 {name=l92 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 20 1070 0 1 {name=l93 sig_type=std_logic lab=m1c_drain}
C {lab_pin.sym} 20 1040 0 1 {name=l94 sig_type=std_logic lab=vss}
T {4 cascodes, diode cascode density} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M2B[19:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 540 1010 0 1 {name=l95 sig_type=std_logic lab=m2b_drain}
C {lab_pin.sym} 500 1040 0 0 {name=l96 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 540 1070 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l98 sig_type=std_logic lab=vss}
T {20 units, half of the diode} 580 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MC2B[3:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 1010 0 1 {name=l99 sig_type=std_logic lab=ir}
C {lab_pin.sym} 1020 1040 0 0 {name=l100 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 1060 1070 0 1 {name=l101 sig_type=std_logic lab=m2b_drain}
C {lab_pin.sym} 1060 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
T {4 cascodes, diode cascode density} 1100 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=M2C[19:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=5
L=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58}
C {lab_pin.sym} 1580 1010 0 1 {name=l103 sig_type=std_logic lab=m2c_drain}
C {lab_pin.sym} 1540 1040 0 0 {name=l104 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 1580 1070 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1040 0 1 {name=l106 sig_type=std_logic lab=vss}
T {20 units, reference half copy, area sets the bend} 1620 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1040 0 0 {name=MC2C[3:0]
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 1010 0 1 {name=l107 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2060 1040 0 0 {name=l108 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2100 1070 0 1 {name=l109 sig_type=std_logic lab=m2c_drain}
C {lab_pin.sym} 2100 1040 0 1 {name=l110 sig_type=std_logic lab=vss}
T {4 cascodes, diode cascode density} 2140 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1040 0 0 {name=MCB_top
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2620 1010 0 1 {name=l111 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2580 1040 0 0 {name=l112 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2620 1070 0 1 {name=l113 sig_type=std_logic lab=cas_base}
C {lab_pin.sym} 2620 1040 0 1 {name=l114 sig_type=std_logic lab=vss}
T {cascode replica} 2660 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MCB_base
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=1
ad=5.8
as=5.8
pd=40.58
ps=40.58}
C {lab_pin.sym} 20 1270 0 1 {name=l115 sig_type=std_logic lab=cas_base}
C {lab_pin.sym} -20 1300 0 0 {name=l116 sig_type=std_logic lab=cas_base}
C {lab_pin.sym} 20 1330 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {sets unit Vds} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1300 0 0 {name=SW_warm
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 1270 0 1 {name=l119 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 1300 0 0 {name=l120 sig_type=std_logic lab=warm_en}
C {lab_pin.sym} 540 1330 0 1 {name=l121 sig_type=std_logic lab=warm_drain}
C {lab_pin.sym} 540 1300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {on in the warm-up cycles only (S3 to S6 closed); no series node floats} 580 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1300 0 0 {name=MW[13:0]
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=1
ad=5.8
as=5.8
pd=40.58
ps=40.58}
C {lab_pin.sym} 1580 1270 0 1 {name=l127 sig_type=std_logic lab=warm_drain}
C {lab_pin.sym} 1540 1300 0 0 {name=l128 sig_type=std_logic lab=cas_base}
C {lab_pin.sym} 1580 1330 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l130 sig_type=std_logic lab=vss}
T {14 x ib_cas, about 56 nA, slews the gate line within 200 us} 1620 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_m1.sym} 2080 1300 0 0 {name=R_sense_bias
model=res_generic_m1
W=0.5
L=2
format="@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 2080 1330 0 1 {name=l131 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2080 1270 0 1 {name=l132 sig_type=std_logic lab=ib_sense}
T {metal strap, 0.5 ohm} 2140 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_m1.sym} 2600 1300 0 0 {name=R_cr_bias
model=res_generic_m1
W=0.5
L=2
format="@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 2600 1330 0 1 {name=l133 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 2600 1270 0 1 {name=l134 sig_type=std_logic lab=ib_ref}
T {metal strap, 0.5 ohm} 2660 1340 0 0 0.25 0.25 {}
C {capa.sym} 0 1560 0 0 {name=Cw_top
value=40f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1530 0 1 {name=l135 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1590 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1600 0 0 0.25 0.25 {}
C {capa.sym} 520 1560 0 0 {name=Cw_sense
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1530 0 1 {name=l137 sig_type=std_logic lab=sense}
C {lab_pin.sym} 520 1590 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1600 0 0 0.25 0.25 {}
C {capa.sym} 1040 1560 0 0 {name=Cw_cr
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 1530 0 1 {name=l139 sig_type=std_logic lab=cr_bottom}
C {lab_pin.sym} 1040 1590 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 1600 0 0 0.25 0.25 {}
C {capa.sym} 1560 1560 0 0 {name=Cw_sense_hold
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1530 0 1 {name=l141 sig_type=std_logic lab=sense_hold}
C {lab_pin.sym} 1560 1590 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 1600 0 0 0.25 0.25 {}
C {capa.sym} 2080 1560 0 0 {name=Cw_cr_hold
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 1530 0 1 {name=l143 sig_type=std_logic lab=cr_hold}
C {lab_pin.sym} 2080 1590 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1600 0 0 0.25 0.25 {}
C {capa.sym} 2600 1560 0 0 {name=Cw_is
value=15f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 1530 0 1 {name=l145 sig_type=std_logic lab=is}
C {lab_pin.sym} 2600 1590 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 1600 0 0 0.25 0.25 {}
C {capa.sym} 0 1820 0 0 {name=Cw_ir
value=15f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1790 0 1 {name=l147 sig_type=std_logic lab=ir}
C {lab_pin.sym} 0 1850 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1860 0 0 0.25 0.25 {}
C {capa.sym} 520 1820 0 0 {name=Cw_ref
value=15f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1790 0 1 {name=l149 sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 1850 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1860 0 0 0.25 0.25 {}
T {Plate reset clamps each bottom plate to a follower one cascode-bias Vgs below ib_cas, so each diode starts its charge near its own level and not from 0 V. The Cr side has its own follower, so the electrode's discharge does not pull it down.} 0 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MPRE_S
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 2310 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l152 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 20 2370 0 1 {name=l153 sig_type=std_logic lab=pre_s}
C {lab_pin.sym} 20 2340 0 1 {name=l154 sig_type=std_logic lab=vss}
T {follower, MCB_top's size so pre_s sits near cas_base} 60 2380 0 0 0.25 0.25 {}
C {capa.sym} 520 2340 0 0 {name=Cw_pre_s
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 2310 0 1 {name=l155 sig_type=std_logic lab=pre_s}
C {lab_pin.sym} 520 2370 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire load estimate} 580 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2340 0 0 {name=MPRE_R
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=1
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 2310 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2340 0 0 {name=l158 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 1060 2370 0 1 {name=l159 sig_type=std_logic lab=pre_r}
C {lab_pin.sym} 1060 2340 0 1 {name=l160 sig_type=std_logic lab=vss}
T {follower of the Cr side, same size} 1100 2380 0 0 0.25 0.25 {}
C {capa.sym} 1560 2340 0 0 {name=Cw_pre_r
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 2310 0 1 {name=l161 sig_type=std_logic lab=pre_r}
C {lab_pin.sym} 1560 2370 0 1 {name=l162 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 2380 0 0 0.25 0.25 {}
T {warm-up enable: a 5 V NOR of s34_b and s56_b, high only while S3, S4, S5 and S6 are all closed} 0 2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=MWN_P1
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 20 2570 0 1 {name=l200 sig_type=std_logic lab=vhv}
C {lab_pin.sym} -20 2600 0 0 {name=l201 sig_type=std_logic lab=s34_b}
C {lab_pin.sym} 20 2630 0 1 {name=l202 sig_type=std_logic lab=warm_nor_mid}
C {lab_pin.sym} 20 2600 0 1 {name=l203 sig_type=std_logic lab=vhv}
T {series pull-up, minimum length} 60 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2600 0 0 {name=MWN_P2
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=0.5
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 2570 0 1 {name=l204 sig_type=std_logic lab=warm_nor_mid}
C {lab_pin.sym} 500 2600 0 0 {name=l205 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 540 2630 0 1 {name=l206 sig_type=std_logic lab=warm_en}
C {lab_pin.sym} 540 2600 0 1 {name=l207 sig_type=std_logic lab=vhv}
T {series pull-up, minimum length} 580 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2600 0 0 {name=MWN_N1
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1060 2570 0 1 {name=l208 sig_type=std_logic lab=warm_en}
C {lab_pin.sym} 1020 2600 0 0 {name=l209 sig_type=std_logic lab=s34_b}
C {lab_pin.sym} 1060 2630 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2600 0 1 {name=l211 sig_type=std_logic lab=vss}
T {pull-down, minimum size} 1100 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2600 0 0 {name=MWN_N2
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=0.5
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1580 2570 0 1 {name=l212 sig_type=std_logic lab=warm_en}
C {lab_pin.sym} 1540 2600 0 0 {name=l213 sig_type=std_logic lab=s56_b}
C {lab_pin.sym} 1580 2630 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2600 0 1 {name=l215 sig_type=std_logic lab=vss}
T {pull-down, minimum size} 1620 2640 0 0 0.25 0.25 {}
C {capa.sym} 2080 2600 0 0 {name=CWWE
value=3f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 2570 0 1 {name=l216 sig_type=std_logic lab=warm_en}
C {lab_pin.sym} 2080 2630 0 1 {name=l217 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 2640 0 0 0.25 0.25 {}
C {capa.sym} 2600 2600 0 0 {name=CWWN
value=1f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 2570 0 1 {name=l218 sig_type=std_logic lab=warm_nor_mid}
C {lab_pin.sym} 2600 2630 0 1 {name=l219 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2860 0 0 {name=S1_steer
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=20
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 20 2830 0 1 {name=l220 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 2860 0 0 {name=l221 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 20 2890 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l223 sig_type=std_logic lab=vss}
T {steers the charge current to vss while S1 is open, so the reference output never collapses and its mirror gate stays still; L 20 um keeps it weak, so an overlap with S1 barely discharges the top plate} 60 2900 0 0 0.25 0.25 {}
