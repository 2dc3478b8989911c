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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=MU_sense[29:0]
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
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vhv}
T {30 units, 24 nA of Ib into the sense diode} 2140 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MC_sense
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
C {lab_pin.sym} 2620 30 0 1 {name=l21 sig_type=std_logic lab=ib_sense}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=sense_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 2660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MU_ref[29:0]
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
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vhv}
T {30 units, Ib into the Cr diode, sets Cr-branch settling at 20 pF} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 260 0 0 {name=MC_ref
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
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=ref_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 580 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 260 0 0 {name=MU_sub[29:0]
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
C {lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=sub_mid}
C {lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=vhv}
T {30 units, Ib taken back at ref} 1100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 260 0 0 {name=MC_sub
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
C {lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=ib_sub}
C {lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1580 230 0 1 {name=l39 sig_type=std_logic lab=sub_mid}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=sub_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 1620 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 260 0 0 {name=MU_cas[4:0]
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
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=cas_mid}
C {lab_pin.sym} 2060 260 0 0 {name=l42 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 2100 230 0 1 {name=l43 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=vhv}
T {5 units, NMOS cascode bias} 2140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 260 0 0 {name=MC_cas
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
C {lab_pin.sym} 2620 290 0 1 {name=l45 sig_type=std_logic lab=ib_cas}
C {lab_pin.sym} 2580 260 0 0 {name=l46 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2620 230 0 1 {name=l47 sig_type=std_logic lab=cas_mid}
C {lab_pin.sym} 2620 260 0 1 {name=l48 sig_type=std_logic lab=cas_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 2660 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MU_comp[24:0]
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
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=comp_mid}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vhv}
T {25 units, comparator starve} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 520 0 0 {name=MC_comp
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=100
L=1
nf=13
ad=15.6154
as=15.6154
pd=111.752
ps=111.752}
C {lab_pin.sym} 540 550 0 1 {name=l53 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 540 490 0 1 {name=l55 sig_type=std_logic lab=comp_mid}
C {lab_pin.sym} 540 520 0 1 {name=l56 sig_type=std_logic lab=comp_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 580 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 520 0 0 {name=MU_dac[9:0]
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
C {lab_pin.sym} 1060 550 0 1 {name=l57 sig_type=std_logic lab=dac_mid}
C {lab_pin.sym} 1020 520 0 0 {name=l58 sig_type=std_logic lab=iref_in}
C {lab_pin.sym} 1060 490 0 1 {name=l59 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1060 520 0 1 {name=l60 sig_type=std_logic lab=vhv}
T {10 units, DAC beta helper} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 520 0 0 {name=MC_dac
model=pfet_g5v0d10v5
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"
W=40
L=1
nf=5
ad=6.96
as=6.96
pd=49.74
ps=49.74}
C {lab_pin.sym} 1580 550 0 1 {name=l61 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1540 520 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1580 490 0 1 {name=l63 sig_type=std_logic lab=dac_mid}
C {lab_pin.sym} 1580 520 0 1 {name=l64 sig_type=std_logic lab=dac_mid}
T {own well, no body effect; L 1 um, so its drop leaves the units 0.11 V or more} 1620 560 0 0 0.25 0.25 {}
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
C {opin.sym} -400 300 0 0 {name=p11 lab=ib_half}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1300 0 0 {name=MN_half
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
C {lab_pin.sym} 1060 1270 0 1 {name=l109 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 1020 1300 0 0 {name=l110 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1060 1330 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1300 0 1 {name=l112 sig_type=std_logic lab=vss}
T {about 3.7 nA at tt, so P1 and P2 at twice that take about 60 % of Ib/2: their own mismatch then costs less than the rest left in the mirror, and the mirror never runs dry} 1100 1340 0 0 0.25 0.25 {}
C {capa.sym} 1560 1300 0 0 {name=Cw_half
value=20f
format="@name @pinlist @value"}
C {lab_pin.sym} 1560 1270 0 1 {name=l113 sig_type=std_logic lab=ib_half}
C {lab_pin.sym} 1560 1330 0 1 {name=l114 sig_type=std_logic lab=vss}
T {wire load estimate} 1620 1340 0 0 0.25 0.25 {}
