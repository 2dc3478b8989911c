* rangecdc comparator decision at half an LSB with the real devices on x
* Case deck for rangecdc.run_cases, which adds the corner, the cells, the
* electrode cs, the trim current trim, the probe resistance rforce, and the
* trial code bits: prior_k up to 1.5 ms and code_k in the measured bit cycle
* from 1.5 ms to 1.6 ms.
.include $ROOT/benches/cdc_bench.inc
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}

* phases and comparator reset from the logic, trial bits from the bench
xfix vdd 0 iref_in top sense comp
+ phi0 phi1 phi2 phi34 cmp_rst nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_fixture cs={cs}

xiref vhv vdd 0 iref_in iref ib_sense ib_ref ib_cas ref_sc ib_comp ib_dac ib_half iref_source
xsc vhv vdd 0 iref top sense ib_sense ib_ref ib_cas
+ s1 s1_b s2 s2_b s34 s34_b s56 s56_b is x ref_sc sc_interface
xinv vdd is x ib_half inversion_mirror
xsteer vdd 0 ref ib_dac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0
+ x dump gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh is s1_b s34 s34_b s56 s1 dac_steer
xarray 0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array
xcmp vdd 0 x rst rst_b ib_comp comp comparator
xdrv vhv vdd 0 phi0 phi1 phi2 phi34 cmp_rst
+ trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ s1 s1_b s56 s56_b s2 s2_b s34 s34_b rst rst_b
+ d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 drivers

* trial bits change on the rising clock edge at 1.5 ms, with logic edges
vt7 t7 0 pwl(0 {prior_7*vdd} 1.5m {prior_7*vdd} 1.50001m {code_7*vdd})
vt6 t6 0 pwl(0 {prior_6*vdd} 1.5m {prior_6*vdd} 1.50001m {code_6*vdd})
vt5 t5 0 pwl(0 {prior_5*vdd} 1.5m {prior_5*vdd} 1.50001m {code_5*vdd})
vt4 t4 0 pwl(0 {prior_4*vdd} 1.5m {prior_4*vdd} 1.50001m {code_4*vdd})
vt3 t3 0 pwl(0 {prior_3*vdd} 1.5m {prior_3*vdd} 1.50001m {code_3*vdd})
vt2 t2 0 pwl(0 {prior_2*vdd} 1.5m {prior_2*vdd} 1.50001m {code_2*vdd})
vt1 t1 0 pwl(0 {prior_1*vdd} 1.5m {prior_1*vdd} 1.50001m {code_1*vdd})
vt0 t0 0 pwl(0 {prior_0*vdd} 1.5m {prior_0*vdd} 1.50001m {code_0*vdd})
rt7 t7 trial7 2k
rt6 t6 trial6 2k
rt5 t5 trial5 2k
rt4 t4 trial4 2k
rt3 t3 trial3 2k
rt2 t2 trial2 2k
rt1 t1 trial1 2k
rt0 t0 trial0 2k

* bench trim that sets the net current at x
itrim 0 x {trim}

* x is held at the comparator's reset level through rforce when the net
* current is being read (1 Ohm), and left free otherwise (1e15 Ohm)
xtrip vdd 0 xt vdd 0 ib_trip xt_out comparator
itrip vdd ib_trip 20n
ex xf 0 xt 0 1
vprobe xf xp 0
rforce xp x {rforce}

* reference current, I_sum/2, for the size of the LSB
vref ref_sc ref 0

cw_x  x   0 15f
cw_is is  0 8f
cw_rf ref 0 10f

* KLU in place of the default sparse solver, as in the converter case
* deck, where it took about a quarter off the power deck's run (rangecdc
* Design Notes, section 1.77)
.options klu

.control
set filetype=ascii
save v(comp) i(vprobe) i(vref)
tran 0.5u 1.62m
write case.raw v(comp) i(vprobe) i(vref)
echo "done" > case.txt
.endc
.end
