* rangecdc drift of the held differential current across one conversion
* Case deck for rangecdc.run_cases, which adds the corner, the cells and the
* parameter cs.
.include $ROOT/benches/cdc_bench.inc
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* pads of the bench electrode, raised by the parasitics characterisation
.param cpad_top=0.5p cpad_sense=0.5p

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}

* The trial bits are held at zero, so every unit current goes to dump and x
* carries the held differential current alone.
xfix vdd 0 iref_in top sense comp
+ phi0 phi1 phi2 phi34 cmp_rst nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_fixture cs={cs}
+ cpad_top={cpad_top} cpad_sense={cpad_sense}

xiref vhv vdd 0 iref_in iref ib_sense ib_ref ib_cas ref_sc ib_comp ib_dac ib_half iref_source
xsc vhv vdd 0 iref top sense ib_sense ib_ref ib_cas
+ s1 s1_b s2 s2_b s34 s34_b s56 s56_b is x_ir ref_sc sc_interface
xinv vdd is x_cs ib_half inversion_mirror
xsteer vdd 0 ref ib_dac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0
+ x dump gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh is s1_b s34 s34_b s56 s1 dac_steer
xarray 0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array
xcmp vdd 0 x rst rst_b ib_comp comp comparator
xdrv vhv vdd 0 phi0 phi1 phi2 phi34 cmp_rst zero zero zero zero zero zero zero zero
+ s1 s1_b s56 s56_b s2 s2_b s34 s34_b rst rst_b
+ d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 drivers
vzero zero 0 0

* ammeters: inversion mirror and Cr half-copy into x, reference into the DAC
vcs  x_cs   x 0
vcr  x      x_ir 0
vref ref_sc ref 0
* x is held at the comparator's reset level, taken from a replica in reset
xtrip vdd 0 xt vdd 0 ib_trip xt_out comparator
itrip vdd ib_trip 20n
ex x 0 xt 0 1

cw_x  x     0 15f
cw_is is    0 8f
cw_rf ref   0 10f

* KLU in place of the default sparse solver, as in the converter case
* deck, where it took about a quarter off the power deck's run (rangecdc
* Design Notes, section 1.77)
.options klu

.control
set filetype=ascii
save i(vcs) i(vcr) i(vref)

* every node of sc_interface, for the lowest voltage through the plate reset
save v(vhv) v(vdd) v(iref) v(top) v(sense) v(ib_sense) v(ib_ref) v(ib_cas)
save v(s1) v(s1_b) v(s2) v(s2_b) v(s34) v(s34_b) v(s56) v(s56_b)
save v(is) v(x_ir) v(ref_sc)
save v(xsc.cas_base) v(xsc.cr_bottom) v(xsc.cr_hold) v(xsc.diode1_drain)
save v(xsc.diode2_drain) v(xsc.m1b_drain) v(xsc.m1c_drain) v(xsc.m2b_drain)
save v(xsc.m2c_drain) v(xsc.sense_hold) v(xsc.warm_drain) v(xsc.warm_en)
save v(xsc.warm_nor_mid)
save v(xsc.pre_s) v(xsc.pre_r)
tran 0.5u 2.0m
write case.raw
echo "done" > case.txt
.endc
.end
