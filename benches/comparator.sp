comparator resolve time and reset injection
* ----------------------------------------------------------------------------
* comparator.sp  comparator resolve time at half an LSB
* ----------------------------------------------------------------------------
* Two comparators see the same reset. The summing node of each is loaded by
* stand-ins of the real x devices (a PMOS cascode sourcing 13 nA, an NMOS
* cascode sinking 13 nA, and a 6 um by 6 um MIM capacitor for the DAC and
* wiring), about 110 fF in all. A bench current source into x sets the net
* current and also cancels the stand-ins' own residual, which is read at the
* operating point. The cycle before the measured one carries 13 nA of the
* opposite sign, so x starts from a rail and the output must flip.

.param standing = 13n
.param prior    = 13n
.param half_lsb = 42p
.param edge     = 1u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD      vdd     0  {vdd}
VHV      vhv     0  {vhv}
VDDP     vddp    0  {vdd}
VDDN     vddn    0  {vdd}

* ----------------------------------------------------------------------------
* Reset from the drivers
* ----------------------------------------------------------------------------
* The clock starts high, so the operating point is taken in reset.
VRST     rst_source  0  PULSE({vdd} 0 50u 10n 10n 50u 100u)
RRST     rst_source  cmp_rst  1k
XDRV vhv vdd 0 0 0 0 0 cmp_rst 0 0 0 0 0 0 0 0
+    s1 s1_b s56 s56_b s2 s2_b s34 s34_b rst rst_b
+    d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 drivers

* ----------------------------------------------------------------------------
* Stand-in bias
* ----------------------------------------------------------------------------
IPREF    pdiode  0       {standing}
INREF    vdd     ndiode  {standing}
XMPD     pdiode  pdiode  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND     ndiode  ndiode  0    0    sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
VPCAS    vdd     pcas_source  1.2
RPCAS    pcas_source  pcas    100k
VNCAS    ncas_source  0       0.65
RNCAS    ncas_source  ncas    100k

* ----------------------------------------------------------------------------
* Positive step
* ----------------------------------------------------------------------------
IBIASP   vdd  biasp  20n
RBIASP   vdd  biasp  10G
XMPOP    pcp     pdiode  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCP    psrcp   pcas    pcp  vdd  sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
VMPP     psrcp   xp      0
VMNP     xp      nsnkp   0
XMNCP    nsnkp   ncas    ncp  0    sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOP    ncp     ndiode  0    0    sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XCXP     xp      0  sky130_fd_pr__cap_mim_m3_1 W=6 L=6
ISIGP    0       xp  PWL(0 {-prior} 100u {-prior} {100u+edge} {half_lsb})
ICALP    0       xp  0
XCMPP    vddp 0 xp rst rst_b biasp outp comparator

* ----------------------------------------------------------------------------
* Negative step
* ----------------------------------------------------------------------------
IBIASN   vdd  biasn  20n
RBIASN   vdd  biasn  10G
XMPON    pcn     pdiode  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCN    psrcn   pcas    pcn  vdd  sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
VMPN     psrcn   xn      0
VMNN     xn      nsnkn   0
XMNCN    nsnkn   ncas    ncn  0    sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNON    ncn     ndiode  0    0    sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XCXN     xn      0  sky130_fd_pr__cap_mim_m3_1 W=6 L=6
ISIGN    0       xn  PWL(0 {prior} 100u {prior} {100u+edge} {-half_lsb})
ICALN    0       xn  0
XCMPN    vddn 0 xn rst rst_b biasn outn comparator

.control
option num_threads=1
save v(xp) v(xn) v(outp) v(outn) i(vmpp) i(vmnp) i(vmpn) i(vmnn) v(vdd)

* stand-in residual
op
let residual_p = i(vmpp) - i(vmnp)
let residual_n = i(vmpn) - i(vmnn)
alter icalp dc = -residual_p
alter icaln dc = -residual_n

tran 20n 200u 0 0.2u

* resolve time of each sign
* Vector sums instead of meas, because meas prints every intermediate value
* as a figure. The output must sit on the correct side at the sampling edge.
let supply = v(vdd)[0]
let last = length(time) - 1
let measured = time ge 100u
let wrong_p = measured * (v(outp) lt supply / 2)
let wrong_n = measured * (v(outn) gt supply / 2)
let late_p = vecmax(wrong_p * time)
let late_n = vecmax(wrong_n * time)
let resolve_p = (late_p - 100u) * 1e6
let resolve_n = (late_n - 100u) * 1e6
if v(outp)[last] > 0.9 * supply
  if late_p < 100u
    let resolve_p = 0
  end
  echo "resolve_us = $&resolve_p"
else
  echo "positive step not resolved"
end
if v(outn)[last] < 0.1 * supply
  if late_n < 100u
    let resolve_n = 0
  end
  echo "resolve_us = $&resolve_n"
else
  echo "negative step not resolved"
end

* reset injection, with the ramps of the two signs cancelled
linearize v(xp) v(xn)
let before = 149.5u / 20n
let after = 151u / 20n
let injection = abs((v(xp)[after] - v(xp)[before]) + (v(xn)[after] - v(xn)[before])) / 2 * 1e3
echo "injection_mv = $&injection"
.endc
.end
