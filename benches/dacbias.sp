* dacbias: stability and settling of the DAC reference loop
* ----------------------------------------------------------------------------
* dacbias.sp  DAC reference loop gain and gate line settling
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     bias    dc 8n
rbias   vdd     bias    100g

* Reference sink of I_sum/2 at Cs = 20 pF. It steps on at 1 us, so the gate
* line starts from 0 V, and rises by 10 % at 1 ms for the small-step settling.
vrefm   ref     refsink dc 0
isink   refsink 0       dc 23.6n pulse(0 23.6n 1u 1u 1u 1 2)
istep   refsink 0       dc 0 pulse(0 2.36n 1m 1u 1u 1 2)
rsink   refsink 0       10g
cref    ref     0       100f

* out held near the comparator trip point, dump at vdd
vout    outsrc  0       0.8
rout    outsrc  out     10k
cx      out     0       100f

* ----------------------------------------------------------------------------
* Code 10000000
* ----------------------------------------------------------------------------
vhigh   high    0       {vdd}
rhigh   high    dhigh   10k
rlow    0       dlow    10k

* ----------------------------------------------------------------------------
* DAC with a loop probe in the gate line
* ----------------------------------------------------------------------------
xsteer  vdd 0 ref bias
+       dhigh dlow dlow dlow dlow dlow dlow dlow
+       dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+       out vdd line_steer b7 b6 b5 b4 b3 b2 b1 b0 bref dac_steer
vprobe  line_array line_steer dc 0 ac 0
iprobe  0       line_array dc 0 ac 0
xarray  0 line_array b7 b6 b5 b4 b3 b2 b1 b0 bref vdd dac_array

.save v(line_array) v(line_steer) i(vprobe) i(vrefm) i(vdd) i(vout)
.save v(ref) v(bref) v(b7) v(xsteer.helper) v(bias) v(xsteer.sink)

.control
set num_threads=1

* operating point
op
let iref_na = i(vrefm)*1e9
let idd_na = -i(vdd)*1e9
let ideal_unit_pa = i(vrefm)/256*1e12
print v(line_array) v(ref) v(bref) v(b7) v(xsteer.helper) v(bias) v(xsteer.sink)
echo "ref_current_na = $&iref_na"
echo "supply_na = $&idd_na"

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
