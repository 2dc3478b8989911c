v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_source  wide-swing cascode reference mirror} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vhv}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=iref_in}
C {opin.sym} -400 90 0 0 {name=p4 lab=iref_out}
C {opin.sym} -400 120 0 0 {name=p5 lab=ib_sense}
C {opin.sym} -400 150 0 0 {name=p6 lab=ib_ref}
C {opin.sym} -400 180 0 0 {name=p7 lab=ib_cas}
C {opin.sym} -400 210 0 0 {name=p8 lab=ib_sub}
C {opin.sym} -400 240 0 0 {name=p9 lab=ib_comp}
C {opin.sym} -400 270 0 0 {name=p10 lab=ib_dac}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MU_in[63:0]
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=8
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vhv}
T {64 units, bench current} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MC_in
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=256
L=1
nf=32
ad=37.12
as=39.44
pd=265.28
ps=281.86}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=in_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 580 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MU_out[63:0]
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=8
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vhv}
T {64 units, I_ref 1:1 to the top plate} 1100 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MC_out
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=256
L=2
nf=32
ad=37.12
as=39.44
pd=265.28
ps=281.86}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=iref_out}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=pcas_out}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=out_mid}
T {own well, no body effect; L 2 um: 0.24 V or more below threshold, so the units keep 0.16 V or more; its drain-gate overlap carries the top plate ramp into pcas_out} 1620 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MU_sense[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {30 units, 24 nA of Ib into the sense diode; W 4 um L 10 um for 0.3 % sigma of the copy} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MC_sense[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 2620 30 0 1 {name=l21 sig_type=std_logic lab=ib_sense}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=sense_mid}
T {one narrow unit per mirror unit, own well: W 0.42 um sits about 0.13 V below the wide units in threshold, so the units keep 0.16 V or more at slow} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MU_ref[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {30 units, Ib into the Cr diode, sets Cr-branch settling at 20 pF; 0.3 % sigma} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MC_ref[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=ref_mid}
T {one narrow unit per mirror unit, own well: W 0.42 um sits about 0.13 V below the wide units in threshold, so the units keep 0.16 V or more at slow} 580 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MU_sub[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=sub_mid}
C {lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {30 units, Ib taken back at ref; 0.3 % sigma} 1100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=MC_sub[29:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=ib_sub}
C {lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 1580 230 0 1 {name=l39 sig_type=std_logic lab=sub_mid}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=sub_mid}
T {one narrow unit per mirror unit, own well: W 0.42 um sits about 0.13 V below the wide units in threshold, so the units keep 0.16 V or more at slow} 1620 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=MU_cas[4:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2060 260 0 0 {name=l42 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 2100 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {5 units, NMOS cascode bias; a diode load, so no cascode} 2140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MU_comp[24:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {25 units, comparator starve; a diode load, so no cascode} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MU_dac[9:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 550 0 1 {name=l57 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1020 520 0 0 {name=l58 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 1060 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {10 units, DAC beta helper; a diode load, so no cascode} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 520 0 0 {name=MU_bias[1:0]
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=8
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 2100 550 0 1 {name=l65 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2060 520 0 0 {name=l66 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 2100 490 0 1 {name=l67 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 2100 520 0 1 {name=l68 sig_type=std_logic lab=vhv}
T {1.6 nA, no cascode} 2140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 520 0 0 {name=MN_sink_diode
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=4
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 2620 490 0 1 {name=l69 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2580 520 0 0 {name=l70 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2620 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sink diode} 2660 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MP_pcas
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
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 750 0 1 {name=l75 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vhv}
T {gate diode} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 780 0 0 {name=MN_sink
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=8
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 540 750 0 1 {name=l77 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 500 780 0 0 {name=l78 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 540 810 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {sinks the gate diode current, a fifth of the sink diode, so MP_pcas stays 24 mV or more below threshold} 580 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 780 0 0 {name=MP_pcas_out
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=3
L=10
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58}
C {lab_pin.sym} 1060 810 0 1 {name=l81 sig_type=std_logic lab=pcas_out}
C {lab_pin.sym} 1020 780 0 0 {name=l82 sig_type=std_logic lab=pcas_out}
C {lab_pin.sym} 1060 750 0 1 {name=l83 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1060 780 0 1 {name=l84 sig_type=std_logic lab=vhv}
T {output gate diode, W 3 um L 10 um: 36 mV or more below threshold at twice the sink current} 1100 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 780 0 0 {name=MN_sink_out
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=4
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 1580 750 0 1 {name=l85 sig_type=std_logic lab=pcas_out}
C {lab_pin.sym} 1540 780 0 0 {name=l86 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1580 810 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {twice the sink diode, 5.7 nA: pcas_out must come back after the top plate's ramp pushed it up through MC_out's overlap; at 0.7 of the sink current and MC_out twice as wide it was still 50 mV high in the MSB window (1.5 pF, slow)} 1620 820 0 0 0.25 0.25 {}
C {capa.sym} 2080 780 0 0 {name=Cw_gate
value=60f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 750 0 1 {name=l89 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 2080 810 0 1 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 820 0 0 0.25 0.25 {}
C {capa.sym} 2600 780 0 0 {name=Cw_out
value=30f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 750 0 1 {name=l91 sig_type=std_logic lab=iref_out}
C {lab_pin.sym} 2600 810 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 820 0 0 0.25 0.25 {}
C {capa.sym} 0 1040 0 0 {name=Cw_pcas
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1010 0 1 {name=l93 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 0 1070 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1080 0 0 0.25 0.25 {}
C {capa.sym} 520 1040 0 0 {name=Cw_pcas_out
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1010 0 1 {name=l95 sig_type=std_logic lab=pcas_out}
C {lab_pin.sym} 520 1070 0 1 {name=l96 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1080 0 0 0.25 0.25 {}
C {capa.sym} 1040 1040 0 0 {name=Cw_sense
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 1040 1010 0 1 {name=l97 sig_type=std_logic lab=ib_sense}
C {lab_pin.sym} 1040 1070 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load estimate} 1100 1080 0 0 0.25 0.25 {}
C {capa.sym} 1560 1040 0 0 {name=Cw_ref
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1010 0 1 {name=l99 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} 1560 1070 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 1080 0 0 0.25 0.25 {}
C {capa.sym} 2080 1040 0 0 {name=Cw_sub
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 1010 0 1 {name=l101 sig_type=std_logic lab=ib_sub}
C {lab_pin.sym} 2080 1070 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1080 0 0 0.25 0.25 {}
C {capa.sym} 2600 1040 0 0 {name=Cw_cas
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 1010 0 1 {name=l103 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2600 1070 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 1080 0 0 0.25 0.25 {}
C {capa.sym} 0 1300 0 0 {name=Cw_comp
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 0 1270 0 1 {name=l105 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 0 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1340 0 0 0.25 0.25 {}
C {capa.sym} 520 1300 0 0 {name=Cw_dac
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1270 0 1 {name=l107 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 520 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1340 0 0 0.25 0.25 {}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 1300 0 0 {name=MN_copy[15:0]
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=16
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2100 1270 0 1 {name=l109 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 2060 1300 0 0 {name=l110 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 2100 1330 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1300 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as MN_lv_ref, 14 nA into the 1.8 V diode, under a cascode of the same density} 2140 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1300 0 0 {name=MU_lv[15:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 2620 1330 0 1 {name=l113 sig_type=std_logic lab=lv_mid}
C {lab_pin.sym} 2580 1300 0 0 {name=l114 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 2620 1270 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1300 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {16 units, 1.8 V diode; sets the level of every copy. With 4 units, lv_gate took about 200 us to recover from the 3 mV dip that ib_sub gives when ref first falls from vdd, which spoiled the first conversion after a short reset} 2660 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MC_lv[15:0]
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 20 1590 0 1 {name=l117 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} -20 1560 0 0 {name=l118 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 20 1530 0 1 {name=l119 sig_type=std_logic lab=lv_mid}
C {lab_pin.sym} 20 1560 0 1 {name=l120 sig_type=std_logic lab=lv_mid}
T {own well, same density as the copies' cascodes, so the diode units sit at the copies' drain voltage} 60 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=MP_lv_cas
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 540 1590 0 1 {name=l121 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 500 1560 0 0 {name=l122 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 540 1530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1560 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {cascode gate diode, one mirror unit at twice the units' density} 580 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1560 0 0 {name=MN_lv_sink[1:0]
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=16
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 1060 1530 0 1 {name=l125 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 1020 1560 0 0 {name=l126 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 1060 1590 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1560 0 1 {name=l128 sig_type=std_logic lab=vss}
T {an eighth of MN_lv_ref} 1100 1600 0 0 0.25 0.25 {}
C {capa.sym} 1560 1560 0 0 {name=Cw_lv_gate
value=60f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1530 0 1 {name=l129 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 1560 1590 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate, the line runs along all 146 units} 1620 1600 0 0 0.25 0.25 {}
C {capa.sym} 2080 1560 0 0 {name=Cw_lv_cas
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 2080 1530 0 1 {name=l131 sig_type=std_logic lab=lv_cas}
C {lab_pin.sym} 2080 1590 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1560 0 0 {name=MU_lv_ref[15:0]
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=2
L=8
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58}
C {lab_pin.sym} 2620 1590 0 1 {name=l133 sig_type=std_logic lab=lv_ref_top}
C {lab_pin.sym} 2580 1560 0 0 {name=l134 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 2620 1530 0 1 {name=l135 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 2620 1560 0 1 {name=l136 sig_type=std_logic lab=vhv}
T {16 units of the reference units' size, about 14 nA; units of W 4 um L 16 um read 17 % apart from slow to fast} 2660 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1820 0 0 {name=MN_lv_ref[15:0]
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=16
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 1790 0 1 {name=l137 sig_type=std_logic lab=lv_ref_mid}
C {lab_pin.sym} -20 1820 0 0 {name=l138 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 20 1850 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l140 sig_type=std_logic lab=vss}
T {diode of the 1.8 V side's copy; L 16 um for about 2 % sigma against MN_copy, 16 units so lv_ref charges within about 100 us of power-up} 60 1860 0 0 0.25 0.25 {}
C {capa.sym} 520 1820 0 0 {name=Cw_lv_ref
value=10f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 1790 0 1 {name=l141 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 520 1850 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 580 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1820 0 0 {name=MN_lv_ref_cas
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=16
L=1
nf=1
ad=4.64
as=4.64
pd=32.58
ps=32.58}
C {lab_pin.sym} 1060 1790 0 1 {name=l143 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 1020 1820 0 0 {name=l144 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 1060 1850 0 1 {name=l145 sig_type=std_logic lab=lv_ref_mid}
C {lab_pin.sym} 1060 1820 0 1 {name=l146 sig_type=std_logic lab=vss}
T {self-cascode on the shared gate: 1.8 V threshold and four times the density hold the L 16 um units' drains alike in diode and copy, so the copy does not follow lv_gate as vdd moves} 1100 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1820 0 0 {name=MN_copy_cas
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=16
L=1
nf=1
ad=4.64
as=4.64
pd=32.58
ps=32.58}
C {lab_pin.sym} 1580 1790 0 1 {name=l147 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 1540 1820 0 0 {name=l148 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 1580 1850 0 1 {name=l149 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1580 1820 0 1 {name=l150 sig_type=std_logic lab=vss}
T {same self-cascode as MN_lv_ref_cas} 1620 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1820 0 0 {name=MC_lv_ref
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=20
L=1
nf=3
ad=3.8667
as=3.8667
pd=27.8267
ps=27.8267}
C {lab_pin.sym} 2100 1850 0 1 {name=l151 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 2060 1820 0 0 {name=l152 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2100 1790 0 1 {name=l153 sig_type=std_logic lab=lv_ref_top}
C {lab_pin.sym} 2100 1820 0 1 {name=l154 sig_type=std_logic lab=lv_ref_top}
T {own well; holds MU_lv_ref at the reference units' drain voltage, so the 1.8 V side's level follows the reference across corners} 2140 1860 0 0 0.25 0.25 {}
C {opin.sym} -400 330 0 0 {name=p12 lab=ib_half}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2120 0 0 {name=MN_half
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1.5
L=4
nf=1
ad=0.435
as=0.435
pd=3.58
ps=3.58}
C {lab_pin.sym} 20 2090 0 1 {name=l155 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} -20 2120 0 0 {name=l156 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 2150 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2120 0 1 {name=l158 sig_type=std_logic lab=vss}
T {about 3.7 nA at tt, so P1 and P2 at twice that take about 60 % of Ib/2: their own mismatch then costs less than the rest left in the mirror, and the mirror never runs dry} 60 2160 0 0 0.25 0.25 {}
C {capa.sym} 520 2120 0 0 {name=Cw_half
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 520 2090 0 1 {name=l159 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 520 2150 0 1 {name=l160 sig_type=std_logic lab=vss}
T {wire load estimate} 580 2160 0 0 0.25 0.25 {}
T {Start-up kick: while lv_gate sits near vdd after power-up, the copy MSU_copy is off, su falls and the inverter turns MSU_kick on, which pulls lv_gate down. Once the copies conduct, su rises above the inverter's threshold and the kick is off for good.} 0 2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MSU_copy
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=4
L=10
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58}
C {lab_pin.sym} 20 2670 0 1 {name=l161 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 2640 0 0 {name=l162 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 20 2610 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {one mirror unit, about 0.9 nA, holds su at vdd} 60 2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2640 0 0 {name=MSU_sink
model=nfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=1
L=16
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58}
C {lab_pin.sym} 540 2610 0 1 {name=l165 sig_type=std_logic lab=su}
C {lab_pin.sym} 500 2640 0 0 {name=l166 sig_type=std_logic lab=lv_ref}
C {lab_pin.sym} 540 2670 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2640 0 1 {name=l168 sig_type=std_logic lab=vss}
T {a quarter of an lv_ref unit, about 0.2 nA, pulls su down while the copies are off} 580 2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2640 0 0 {name=MSU_invp
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=1
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 1060 2670 0 1 {name=l169 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 2640 0 0 {name=l170 sig_type=std_logic lab=su}
C {lab_pin.sym} 1060 2610 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2640 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {inverter, minimum size} 1100 2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2640 0 0 {name=MSU_invn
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
C {lab_pin.sym} 1580 2610 0 1 {name=l173 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1540 2640 0 0 {name=l174 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 2670 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2640 0 1 {name=l176 sig_type=std_logic lab=vss}
T {inverter, minimum size} 1620 2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2640 0 0 {name=MSU_kick
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=0.42
L=4
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42}
C {lab_pin.sym} 2100 2610 0 1 {name=l177 sig_type=std_logic lab=lv_gate}
C {lab_pin.sym} 2060 2640 0 0 {name=l178 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2100 2670 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2640 0 1 {name=l180 sig_type=std_logic lab=vss}
T {L 4 um keeps its leakage off lv_gate at fast} 2140 2680 0 0 0.25 0.25 {}
C {capa.sym} 2600 2640 0 0 {name=Cw_su
value=5f
format="@name @pinlist @value"}
C {lab_pin.sym} 2600 2610 0 1 {name=l181 sig_type=std_logic lab=su}
C {lab_pin.sym} 2600 2670 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire load estimate} 2660 2680 0 0 0.25 0.25 {}
