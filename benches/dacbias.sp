* dacbias: stability and settling of the DAC reference loop
* ----------------------------------------------------------------------------
* dacbias.sp  DAC reference loop gain and gate line settling
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vhv     vhv     0       {vhv}
iref    iref_in 0       51.2n
rref    iref_in 0       10g
cref    iref_in 0       1p
xiref   vhv vdd 0 iref_in iref ib_sense ib_ref ib_cas ref_sc ib_comp ib_dac ib_half iref_source

* ----------------------------------------------------------------------------
* Front end with its held copies on ref
* ----------------------------------------------------------------------------
* The plates are parked (S2 on, S1, S3 and S4 off) and the track switches
* closed, so the diodes and the held copies carry a bench current at sense.
* That current stands for I_sum at Cs = 20 pF, which makes the copies on ref
* carry I_sum/2. It steps on at 1 us, so the gate line starts from 0 V, and
* rises by 10 % at 1 ms for the small-step settling.
vs_on   son     0       {vhv}
vs_off  soff    0       0
rs1     soff    s1      10k
rs1b    son     s1_b    10k
rs2     son     s2      10k
rs2b    soff    s2_b    10k
rs34    soff    s34     10k
rs34b   son     s34_b   10k
rs56    son     s56     10k
rs56b   soff    s56_b   10k
isense  vhv     sense   dc 47.2n pulse(0 47.2n 1u 1u 1u 1 2)
istep   vhv     sense   dc 0 pulse(0 4.72n 1m 1u 1u 1 2)
rsense  sense   0       10g
xsc     vhv vdd 0 iref top sense ib_sense ib_ref ib_cas
+       s1 s1_b s2 s2_b s34 s34_b s56 s56_b is x ref_sc sc_interface
vrefm   ref_sc  ref     dc 0
xinv    vdd is x ib_half inversion_mirror

* comparator in reset, as in the first half of a bit cycle
vrst    rsthigh 0       {vdd}
rrst    rsthigh rst     10k
rrstb   0       rst_b   10k
xcmp    vdd 0 x rst rst_b ib_comp comp comparator

cw_x    x       0       15f
cw_is   is      0       8f
cw_ref  ref     0       10f
cw_sns  sense   0       30f
cw_top  top     0       30f

* ----------------------------------------------------------------------------
* Code 10000000
* ----------------------------------------------------------------------------
vhigh   high    0       {vdd}
rhigh   high    dhigh   10k
rlow    0       dlow    10k

* ----------------------------------------------------------------------------
* DAC with a loop probe in the gate line
* ----------------------------------------------------------------------------
xsteer  vdd 0 ref ib_dac
+       dhigh dlow dlow dlow dlow dlow dlow dlow
+       dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+       x dump line_steer b7 b6 b5 b4 b3 b2 b1 b0 bref bh is son soff son soff soff dac_steer
vprobe  line_array line_steer dc 0 ac 0
iprobe  0       line_array dc 0 ac 0
xarray  0 line_array b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

.save v(line_array) v(line_steer) i(vprobe) i(vrefm) i(vdd) v(x)
.save v(ref) v(bref) v(b7) v(xsteer.helper) v(ib_dac) v(xsteer.sink)

.control
set num_threads=1

* operating point
op
let iref_na = i(vrefm)*1e9
let ideal_unit_pa = i(vrefm)/256*1e12
print v(line_array) v(ref) v(bref) v(b7) v(x) v(xsteer.helper) v(ib_dac) v(xsteer.sink)
echo "ref_current_na = $&iref_na"

* loop gain by double injection, voltage then current
alter vprobe acmag=1
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg
let tv = -ac1.v(line_steer)/ac1.v(line_array)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let yline = (1 - i(vprobe))/v(line_array)
let cline = imag(yline)/(2*pi*frequency)
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=10
meas ac gate_line_f find cline at=100
if unity_hz > 0
  let phase_margin_deg = 180 + loop_phase
  let unity_khz = unity_hz/1e3
  let gate_line_pf = gate_line_f*1e12
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_khz = $&unity_khz"
  echo "gate_line_pf = $&gate_line_pf"
end

* settling from 0 V and after the 10 % step
tran 0.2u 1.6m
meas tran start_v find v(line_array) at=999u
meas tran step_v find v(line_array) at=1.6m
let miss = abs(v(line_array) - start_v) - 0.001*start_v
let step_miss = abs(v(line_array) - step_v) - 0.001*step_v
meas tran settled when miss=0 fall=last from=1u to=999u
meas tran step_settled when step_miss=0 fall=last from=1m to=1.6m
if settled > 0
  let settle_us = (settled - 1u)*1e6
  echo "settle_us = $&settle_us"
end
if step_settled > 0
  let step_settle_us = (step_settled - 1m)*1e6
  echo "step_settle_us = $&step_settle_us"
end
.endc
.end
