reference source output compliance and bias copies
* ----------------------------------------------------------------------------
* iref.sp  reference source compliance and bias copies
* ----------------------------------------------------------------------------
* The output is swept from 0 V to vhv. The bias copies sink into kit NMOS
* diodes or held nodes at the voltages they see in the converter.

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bench current
* ----------------------------------------------------------------------------
VHV      vhv      0        {vhv}
VDD      vdd      0        {vdd}
IREF     iref_in  0        51.2n
RREF     iref_in  0        1g
CREF     iref_in  0        1p

* starting guess for the reference gate, 0.85 V below vhv (the drop is 0.85,
* 0.94 and 0.72 V at tt, slow and fast). It is a guess only and changes no
* figure beyond the fourth digit. In the sign-off runs' hsa mode ngspice
* solves every sweep point from a cold start, and a guess within a few mV of
* the solution spares each point gmin stepping: tt and fast take well under
* a minute, while slow, 0.09 V off, still steps at every point (rangecdc
* Design Notes, sections 1.76 and 1.77)
.nodeset v(iref_in)={vhv-0.85}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT vhv vdd 0 iref_in iref_out ib_sense ib_ref ib_cas ib_sub ib_comp ib_dac
+    ib_half iref_source

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
VOUT     iref_out 0        2.5

* sense and Cr diodes, M1a and M2a of two units each
VSENSE   ib_sense sense_d  0
XMSENSE1 sense_d  sense_d  0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSENSE2 sense_d  sense_d  0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
VREFD    ib_ref   ref_d    0
XMREF1   ref_d    ref_d    0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
XMREF2   ref_d    ref_d    0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+        ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias stack of sc_interface
VCAS     ib_cas   cas_d    0
XMCAS1   cas_d    cas_d    cas_m 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAS2   cas_m    cas_m    0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1
+        ad=5.8 as=5.8 pd=40.58 ps=40.58

* ref node held by the dac_steer PMOS diode
VSUB     ib_sub   0        {vdd-0.5}

* NMOS diodes of the comparator and dac_steer
VCOMP    ib_comp  comp_d   0
XMCOMP1  comp_d   comp_d   0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
VDAC     ib_dac   dac_d    0
XMDAC1   dac_d    dac_d    0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-bias diode of the inversion mirror
VHALF    0        ib_half  {0.6-vdd}

.control
save v(vhv) v(iref_out) v(iref_in) v(xdut.pcas) v(xdut.out_mid) i(vout) i(vhv) i(vdd)
+    i(vsense) i(vrefd) i(vcas) i(vsub) i(vcomp) i(vdac) i(vhalf)
+    v(ib_sense) v(ib_ref) v(ib_cas) v(ib_comp) v(ib_dac) v(ib_sub) v(vdd)

* operating point with the output at 2.5 V
op
let iout     = i(vout)
let supply   = -i(vhv)
let supply_lv = -i(vdd)
let mid_drop = v(vhv) - v(xdut.out_mid)
let iout_na      = iout*1e9
let ib_sense_na  = i(vsense)*1e9
let ib_ref_na    = i(vrefd)*1e9
let ib_sub_na    = i(vsub)*1e9
let ib_cas_na    = i(vcas)*1e9
let ib_comp_na   = i(vcomp)*1e9
let ib_dac_na    = i(vdac)*1e9
let ib_half_na   = i(vhalf)*1e9
let supply_na    = supply*1e9
let supply_lv_na = supply_lv*1e9
let unit_vds_mv  = mid_drop*1000
let gate_v       = v(iref_in)
let pcas_v       = v(xdut.pcas)
echo "iout_na = $&iout_na"
echo "ib_sense_na = $&ib_sense_na"
echo "ib_ref_na = $&ib_ref_na"
echo "ib_sub_na = $&ib_sub_na"
echo "ib_cas_na = $&ib_cas_na"
echo "ib_comp_na = $&ib_comp_na"
echo "ib_dac_na = $&ib_dac_na"
echo "ib_half_na = $&ib_half_na"
echo "vhv_current_na = $&supply_na"
echo "vdd_current_na = $&supply_lv_na"
echo "unit_vds_mv = $&unit_vds_mv"
echo "gate_v = $&gate_v"
echo "pcas_v = $&pcas_v"

* output at 0 V, for the low end of the sweep. A vector belongs to the plot
* of its analysis, so what a later sweep needs is kept as a variable.
dc vout 0 0.01 0.01
let value = i(vout)[0]
set low_current = $&value

* output swept from 2.5 V to 50 mV above vhv. In the sign-off runs' hsa mode
* ngspice solves every sweep point from a cold start, so the sweep covers
* only the span that the compliance figure reads (rangecdc Design Notes,
* section 1.77).
let sweep_top = v(vhv)[0] + 0.05
dc vout 2.5 $&sweep_top 0.01
let iswp  = i(vout)
let vswp  = v(iref_out)
let top   = v(vhv)[0]
let nom   = iswp[0]
let count = length(vswp)

* highest output voltage from 2.5 V upwards still within 0.5 %
let compliance = -1
let index = 0
let inside = 1
while index < count
  if vswp[index] > top
    let inside = 0
  end
  if abs(iswp[index] - nom) > 0.005*nom
    let inside = 0
  end
  if inside > 0
    let compliance = vswp[index]
  end
  let index = index + 1
end
let low_error_pct = 100*($low_current - nom)/nom
let headroom_mv   = 1000*(top - compliance)
echo "compliance_v = $&compliance"
echo "compliance_headroom_mv = $&headroom_mv"
echo "low_end_error_pct = $&low_error_pct"

* ib_sub swept upwards from 0.5 V below vdd, ref's level; the 1.8 V copies
* must stay within 0.5 % up to the copy headroom below vdd
let sub_from = v(vdd)[0] - 0.5
let sub_to   = v(vdd)[0] + 0.01
dc vsub $&sub_from $&sub_to 0.005
let rail   = v(vdd)[0]
let isub   = i(vsub)
let vsubs  = v(ib_sub)
let nom    = isub[0]
let count  = length(vsubs)
let copy_top = -1
let index  = 0
let inside = 1
while index < count
  if vsubs[index] > rail
    let inside = 0
  end
  if abs(isub[index] - nom) > 0.005*nom
    let inside = 0
  end
  if inside > 0
    let copy_top = vsubs[index]
  end
  let index = index + 1
end
let copy_headroom_mv = 1000*(rail - copy_top)
echo "copy_headroom_mv = $&copy_headroom_mv"
.endc
.end
