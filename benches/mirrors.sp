* mirrors: gains of the copies that set a code, one mismatch draw
* ----------------------------------------------------------------------------
* mirrors.sp  copy gains, denominator bend and untrimmed error
* ----------------------------------------------------------------------------
* The front end is held in track with bench currents in place of the
* displacement currents, so every copy is read at DC. Each gain is the
* incremental ratio against its nominal value (1 is exact). The DAC loop
* runs at code 0, so the unit current is read from the reference units.

.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
vhv     vhv      0  {vhv}
vdd     vdd      0  {vdd}
iref    iref_in  0  51.2n
rref    iref_in  0  10g

* ----------------------------------------------------------------------------
* Phases: track on, plates released, S1 open
* ----------------------------------------------------------------------------
vs1     s1       0  0
vs1b    s1_b     0  {vhv}
vs2     s2       0  0
vs2b    s2_b     0  {vhv}
vs34    s34      0  0
vs34b   s34_b    0  {vhv}
vs56    s56      0  {vhv}
vs56b   s56_b    0  0

* ----------------------------------------------------------------------------
* Front end with bench displacement currents
* ----------------------------------------------------------------------------
xiref   vhv vdd 0 iref_in iref ib_sense ib_ref ib_cas ref ib_comp ib_dac ib_half iref_source
xsc     vhv vdd 0 iref top sense ib_sense ib_ref ib_cas
+       s1 s1_b s2 s2_b s34 s34_b s56 s56_b is_sc ir_sc ref_sc sc_interface
rtop    top      0  1g
icopy1  0        sense         39.38n
icopy2  0        xsc.cr_bottom 7.88n

* ammeters on every copy output
vis     is_sc    is    0
vrefsc  ref_sc   ref   0
xinv    vdd is x_inv ib_half inversion_mirror

* x held at the comparator's reset level
vxinv   x_inv    x     0
vxir    x        ir_sc 0
vx      x        0     0.65

* ----------------------------------------------------------------------------
* DAC reference loop at code 0
* ----------------------------------------------------------------------------
vdlow   dlow     0  0
vdhigh  dhigh    0  {vdd}
vrefdac ref      ref_dac 0
xsteer  vdd 0 ref_dac ib_dac
+       dlow dlow dlow dlow dlow dlow dlow dlow
+       dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+       x vdd gate b7 b6 b5 b4 b3 b2 b1 b0 bref_steer bh vdd
+       dhigh dlow dhigh dlow dlow dac_steer
vbref   bref_steer bref 0
xarray  0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
* op1 at Cs = 5 pF, op2 and op3 with one diode current raised by 2 nA, op4
* to op6 at the diode currents of the signal table for 1.5, 5 and 20 pF.
op
let half_p1 = @m.xinv.xmp1c.msky130_fd_pr__pfet_01v8_lvt[id]
let half_p2 = @m.xinv.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id]
alter icopy1 dc = 41.38e-9
op
alter icopy1 dc = 39.38e-9
alter icopy2 dc = 9.88e-9
op
alter icopy1 dc = 25.60e-9
alter icopy2 dc = 17.07e-9
op
alter icopy1 dc = 39.38e-9
alter icopy2 dc = 7.88e-9
op
alter icopy1 dc = 47.63e-9
alter icopy2 dc = 2.38e-9
op

* ----------------------------------------------------------------------------
* Incremental gains against their nominal ratios
* ----------------------------------------------------------------------------
* Half copies, a 1:1 inversion mirror and 512 units per reference current.
let step        = 2e-9
let gain_m1b    = (op1.i(vis) - op2.i(vis))/step/0.5
let gain_m1c    = (op1.i(vrefsc) - op2.i(vrefsc))/step/0.5
let gain_m2b    = (op3.i(vxir) - op1.i(vxir))/step/0.5
let gain_m2c    = (op1.i(vrefsc) - op3.i(vrefsc))/step/0.5
let gain_inv    = (op2.i(vxinv) - op1.i(vxinv))/(op1.i(vis) - op2.i(vis))
let gain_return = (op2.i(vbref) - op1.i(vbref))/32*512/((op1.i(vrefdac) - op2.i(vrefdac))*2)
let bend_lsb    = 32*abs(gain_m1c - gain_m2c)/((gain_m1c + gain_m2c)/2)
let half_pct    = 100*(op1.half_p2 - op1.half_p1)/op1.half_p1
let half_na     = op1.half_p1*1e9
let offset_lsb  = (op1.i(vxinv) + gain_inv*op1.i(vis))/(op1.i(vbref)/32)
let m1b_pct     = 100*(gain_m1b - 1)
let m1c_pct     = 100*(gain_m1c - 1)
let m2b_pct     = 100*(gain_m2b - 1)
let m2c_pct     = 100*(gain_m2c - 1)
let inv_pct     = 100*(gain_inv - 1)
let return_pct  = 100*(gain_return - 1)
echo "gain_m1b_pct = $&m1b_pct"
echo "gain_m1c_pct = $&m1c_pct"
echo "gain_m2b_pct = $&m2b_pct"
echo "gain_m2c_pct = $&m2c_pct"
echo "gain_inv_pct = $&inv_pct"
echo "gain_return_pct = $&return_pct"
echo "bend_lsb = $&bend_lsb"
echo "half_na = $&half_na"
echo "half_mismatch_pct = $&half_pct"
echo "offset_inv_lsb = $&offset_lsb"

* ----------------------------------------------------------------------------
* Untrimmed held code at the three electrodes
* ----------------------------------------------------------------------------
* The ideal code is taken from the same diode currents, so the corner's Cr
* drops out. The held code is the net current into x in units.
let held_1p5  = (op4.i(vxinv) - op4.i(vxir))/(op4.i(vbref)/32)
let held_5p   = (op5.i(vxinv) - op5.i(vxir))/(op5.i(vbref)/32)
let held_20p  = (op6.i(vxinv) - op6.i(vxir))/(op6.i(vbref)/32)
let error_1p5 = held_1p5 - 256*(25.60 - 17.07)/(25.60 + 17.07)
let error_5p  = held_5p  - 256*(39.38 - 7.88)/(39.38 + 7.88)
let error_20p = held_20p - 256*(47.63 - 2.38)/(47.63 + 2.38)
let worst     = max(abs(error_1p5), max(abs(error_5p), abs(error_20p)))
echo "held_code_1p5 = $&held_1p5"
echo "held_code_5p = $&held_5p"
echo "held_code_20p = $&held_20p"
echo "untrimmed_error_lsb_1p5 = $&error_1p5"
echo "untrimmed_error_lsb_5p = $&error_5p"
echo "untrimmed_error_lsb_20p = $&error_20p"
echo "untrimmed_error_lsb = $&worst"
.endc
.end
