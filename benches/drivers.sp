switch drivers delay, levels and static power
* ----------------------------------------------------------------------------
* drivers.sp  driver delay, swing and static power
* ----------------------------------------------------------------------------
* Every input rises at 2 us and falls at 6 us, with 10 ns edges through 1 kOhm
* as from the logic bridges. Switch drives are loaded with 40 fF MIM
* capacitors, the reset pair with a copy of the comparator reset switch and
* the trial bits with one steering transistor each. s2 swings to vdd only,
* because the top-reset NMOS is kept weak by its gate level.

.param edge = 10n

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDD      vdd     0  {vdd}
VHV      vhv     0  {vhv}
VIN      in_source  0  PULSE(0 {vdd} 2u {edge} {edge} 4u 10u)
RPHI0    in_source  phi0     1k
RPHI1    in_source  phi1     1k
RPHI2    in_source  phi2     1k
RPHI34   in_source  phi34    1k
RRST     in_source  cmp_rst  1k
RT7      in_source  trial7   1k
RT6      in_source  trial6   1k
RT5      in_source  trial5   1k
RT4      in_source  trial4   1k
RT3      in_source  trial3   1k
RT2      in_source  trial2   1k
RT1      in_source  trial1   1k
RT0      in_source  trial0   1k

XDUT vhv vdd 0 phi0 phi1 phi2 phi34 cmp_rst
+    trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+    s1 s1_b s56 s56_b s2 s2_b s34 s34_b rst rst_b
+    d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 drivers

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
XCS1     s1      0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS1B    s1_b    0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS56    s56     0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS56B   s56_b   0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS2     s2      0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS2B    s2_b    0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS34    s34     0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCS34B   s34_b   0  sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4

VX       x       0  0.65
XMRN     x  rst    stage  0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP     x  rst_b  stage  vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSTAGE   stage   0  10f

VCAS     cascode  0  0.3
XMS7     cascode  d7   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6     cascode  d6   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5     cascode  d5   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4     cascode  d4   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3     cascode  d3   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2     cascode  d2   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1     cascode  d1   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0     cascode  d0   cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB7    cascode  db7  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB6    cascode  db6  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB5    cascode  db5  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB4    cascode  db4  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3    cascode  db3  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2    cascode  db2  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1    cascode  db1  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB0    cascode  db0  cascode  0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
option num_threads=1
* Gear integration, because trapezoidal ringing in the supply current is
* far larger than the leakage to be read.
option method=gear
save v(vdd) v(vhv) i(vdd) i(vhv) v(phi0)
save v(s1) v(s1_b) v(s56) v(s56_b) v(s2) v(s2_b) v(s34) v(s34_b) v(rst) v(rst_b)
save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
save v(db7) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0)
tran 1n 10u 0 20n

* Vector sums instead of meas, because meas prints every intermediate value
* as a figure. A crossing that never happens leaves a time of about 1 s.
let supply = v(vdd)[0]
let high_voltage = v(vhv)[0]
let logic_mid = supply / 2
let switch_mid = high_voltage / 2
let rising = (time ge 2u) * (time lt 6u)
let falling = time ge 6u

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
* From the input crossing vdd/2 to each output crossing its own mid-rail.
let in_rise = vecmin(time + 1 - rising * (v(phi0) gt logic_mid))
let in_fall = vecmin(time + 1 - falling * (v(phi0) lt logic_mid))
let delay = 0
foreach net s1 s56 s2 s34
  let delay = max(delay, vecmin(time + 1 - rising * (v({$net}_b) lt switch_mid)) - in_rise)
  let delay = max(delay, vecmin(time + 1 - falling * (v({$net}_b) gt switch_mid)) - in_fall)
end
foreach net s1 s56 s34
  let delay = max(delay, vecmin(time + 1 - rising * (v($net) gt switch_mid)) - in_rise)
  let delay = max(delay, vecmin(time + 1 - falling * (v($net) lt switch_mid)) - in_fall)
end
foreach net s2 rst d7 d6 d5 d4 d3 d2 d1 d0
  let delay = max(delay, vecmin(time + 1 - rising * (v($net) gt logic_mid)) - in_rise)
  let delay = max(delay, vecmin(time + 1 - falling * (v($net) lt logic_mid)) - in_fall)
end
foreach net rst_b db7 db6 db5 db4 db3 db2 db1 db0
  let delay = max(delay, vecmin(time + 1 - rising * (v($net) lt logic_mid)) - in_rise)
  let delay = max(delay, vecmin(time + 1 - falling * (v($net) gt logic_mid)) - in_fall)
end
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"

* ----------------------------------------------------------------------------
* Levels and static power
* ----------------------------------------------------------------------------
* Averaged over the 100 ns before each input edge, with the drive settled.
* The swing is the worst of any output, as a share of its own supply.
let low_state = (time ge 1.8u) * (time le 1.9u)
let high_state = (time ge 5.8u) * (time le 5.9u)
let low_points = mean(low_state)
let high_points = mean(high_state)
let error = 0
foreach net s1 s56 s2 s34
  let error = max(error, abs(mean(v({$net}_b) * low_state) / low_points - high_voltage) / high_voltage)
  let error = max(error, abs(mean(v({$net}_b) * high_state) / high_points) / high_voltage)
end
foreach net s1 s56 s34
  let error = max(error, abs(mean(v($net) * high_state) / high_points - high_voltage) / high_voltage)
  let error = max(error, abs(mean(v($net) * low_state) / low_points) / high_voltage)
end
foreach net s2 rst d7 d6 d5 d4 d3 d2 d1 d0
  let error = max(error, abs(mean(v($net) * high_state) / high_points - supply) / supply)
  let error = max(error, abs(mean(v($net) * low_state) / low_points) / supply)
end
foreach net rst_b db7 db6 db5 db4 db3 db2 db1 db0
  let error = max(error, abs(mean(v($net) * low_state) / low_points - supply) / supply)
  let error = max(error, abs(mean(v($net) * high_state) / high_points) / supply)
end
let swing_pct = (1 - error) * 100
echo "swing_pct = $&swing_pct"

let static_low = abs(mean(i(vdd) * low_state) / low_points) * supply + abs(mean(i(vhv) * low_state) / low_points) * high_voltage
let static_high = abs(mean(i(vdd) * high_state) / high_points) * supply + abs(mean(i(vhv) * high_state) / high_points) * high_voltage
let static_pw = max(static_low, static_high) * 1e12
echo "static_pw = $&static_pw"
.endc
.end
