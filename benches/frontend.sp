front end held currents at 1.5 pF and 20 pF
* ----------------------------------------------------------------------------
* frontend.sp  front end held currents at two electrodes
* ----------------------------------------------------------------------------
* Two complete front ends (a at 1.5 pF, b at 20 pF) share the switch drives
* and run two conversions. x and ref are held by sources in this bench only,
* so the currents into them can be read. A replica of Cr is ramped to give
* the corner's Cr for the ideal split.

.option num_threads=1

* Each junction carries gmin in parallel, and at the default 1e-12 S that is
* 0.45 pA per diffusion on a hold node, above the kit's own leakage at 70 C.
.option gmin=1e-15

.param cs_a = 1.5p
.param cs_b = 20p
.param edge = 1u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VHV      vhv      0        {vhv}
VDD      vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Switch drives
* ----------------------------------------------------------------------------
* The operating point is the logic's reset: plates reset, so s2 and s34 start
* high, and the hold switches closed, so s56 starts high as well. A hold node
* left floating at the operating point starves the inversion mirror, whose
* 1600 um2 of gate then takes about 250 us to come back.
VS1      s1_src   0  PULSE(0 {vhv} 0 {edge} {edge} 149u 1000u)
VS1B     s1b_src  0  PULSE({vhv} 0 0 {edge} {edge} 149u 1000u)
VS56     s56_src  0  PULSE({vhv} 0 100u {edge} {edge} 899u 1000u)
VS56B    s56b_src 0  PULSE(0 {vhv} 100u {edge} {edge} 899u 1000u)
VS34     s34_src  0  PULSE({vhv} 0 0 {edge} {edge} 899u 1000u)
VS34B    s34b_src 0  PULSE(0 {vhv} 0 {edge} {edge} 899u 1000u)
VS2      s2_src   0  PULSE({vhv} 0 0 {edge} {edge} 949u 1000u)
VS2B     s2b_src  0  PULSE(0 {vhv} 0 {edge} {edge} 949u 1000u)
RS1      s1_src   s1       10k
RS1B     s1b_src  s1_b     10k
RS56     s56_src  s56      10k
RS56B    s56b_src s56_b    10k
RS34     s34_src  s34      10k
RS34B    s34b_src s34_b    10k
RS2      s2_src   s2       10k
RS2B     s2b_src  s2_b     10k

* ----------------------------------------------------------------------------
* Front end a, Cs = 1.5 pF
* ----------------------------------------------------------------------------
IREFA    iref_in_a 0       51.2n
RREFA    iref_in_a 0       1g
CREFA    iref_in_a 0       1p
XIREFA   vhv vdd 0 iref_in_a iref_a ib_sense_a ib_ref_a ib_cas_a ref_a
+        ib_comp_a ib_dac_a ib_half_a iref_source
XSCA     vhv vdd 0 iref_a top_a sense_a ib_sense_a ib_ref_a ib_cas_a
+        s1 s1_b s2 s2_b s34 s34_b s56 s56_b is_a ir_a ref_a sc_interface
XINVA    vdd is_a xm_a ib_half_a inversion_mirror
CPTA     top_a    0        0.5p
RELA     top_a    el_a     1k
CELA     el_a     sense_a  {cs_a}
CPSA     sense_a  0        0.5p
VXMA     xm_a     0        0.8
VXRA     ir_a     0        0.8
VREFA    ref_a    0        {vdd-0.5}
XCOMPA   ib_comp_a ib_comp_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
XDACA    ib_dac_a ib_dac_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Front end b, Cs = 20 pF
* ----------------------------------------------------------------------------
IREFB    iref_in_b 0       51.2n
RREFB    iref_in_b 0       1g
CREFB    iref_in_b 0       1p
XIREFB   vhv vdd 0 iref_in_b iref_b ib_sense_b ib_ref_b ib_cas_b ref_b
+        ib_comp_b ib_dac_b ib_half_b iref_source
XSCB     vhv vdd 0 iref_b top_b sense_b ib_sense_b ib_ref_b ib_cas_b
+        s1 s1_b s2 s2_b s34 s34_b s56 s56_b is_b ir_b ref_b sc_interface
XINVB    vdd is_b xm_b ib_half_b inversion_mirror
CPTB     top_b    0        0.5p
RELB     top_b    el_b     1k
CELB     el_b     sense_b  {cs_b}
CPSB     sense_b  0        0.5p
VXMB     xm_b     0        0.8
VXRB     ir_b     0        0.8
VREFB    ref_b    0        {vdd-0.5}
XCOMPB   ib_comp_b ib_comp_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
XDACB    ib_dac_b ib_dac_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Cr replica
* ----------------------------------------------------------------------------
* Same drawn size as CR in sc_interface, ramped at 1 V/us.
VRAMP    ramp     0        PWL(0 0 2u 2)
XCRR     ramp     0        sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.control
save i(vxma) i(vxra) i(vrefa) i(vxmb) i(vxrb) i(vrefb) i(vramp)
+    v(top_a) v(top_b) v(sense_a) v(sense_b)
+    v(xsca.cr_bottom) v(xscb.cr_bottom)
+    v(xsca.sense_hold) v(xsca.cr_hold) v(xscb.sense_hold) v(xscb.cr_hold)
tran 0.5u 2000u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Samples are read from a uniform 0.5 us grid, so a run that stopped early
* leaves too few points and prints nothing.
linearize
let step = 0.5u
let complete = length(time) > 3999

if complete
  let cr_pf = -i(vramp)[2]*1e6
  echo "cr_pf = $&cr_pf"
end

compose cs_list values 1.5 20
compose starts values 0 1000e-6
let worst_split = -1
let side_index = 0
foreach side a b
  let cs_pf = cs_list[side_index]
  let side_index = side_index + 1
  if complete
    let top_end   = v(top_{$side})[149u/step]
    let sense_end = v(sense_{$side})[99u/step]
    let crb_end   = v(xsc{$side}.cr_bottom)[99u/step]
    echo "top_end_v_$side = $&top_end"
    echo "sense_diode_v_$side = $&sense_end"
    echo "cr_diode_v_$side = $&crb_end"
  end

  let conversion_index = 0
  foreach conversion 1 2
    let start = starts[conversion_index]
    let conversion_index = conversion_index + 1
    if complete
      let early     = (start + 200u)/step
      let late      = (start + 899u)/step
      let ics_na    = i(vxm{$side})[early]*1e9
      let icr_na    = -i(vxr{$side})[early]*1e9
      let ref_na    = -i(vref{$side})[early]*1e9
      let ics_late  = i(vxm{$side})[late]*1e9
      let icr_late  = -i(vxr{$side})[late]*1e9
      let hold_s    = v(xsc{$side}.sense_hold)[early]
      let hold_r    = v(xsc{$side}.cr_hold)[early]
      let lsb       = ref_na/256
      let code      = (ics_na - icr_na)/lsb
      let ideal     = 256*(cs_pf - cr_pf)/(cs_pf + cr_pf)
      let split     = code - ideal
      let drift     = ((ics_late - icr_late) - (ics_na - icr_na))/lsb
      echo "ics_half_na_$side$conversion = $&ics_na"
      echo "icr_half_na_$side$conversion = $&icr_na"
      echo "ref_half_sum_na_$side$conversion = $&ref_na"
      echo "held_code_$side$conversion = $&code"
      echo "ideal_code_$side$conversion = $&ideal"
      echo "split_error_lsb_$side$conversion = $&split"
      if abs(split) > worst_split
        let worst_split = abs(split)
      end
      echo "drift_lsb_$side$conversion = $&drift"
      echo "sense_hold_v_$side$conversion = $&hold_s"
      echo "cr_hold_v_$side$conversion = $&hold_r"
    end
  end
end
if worst_split >= 0
  echo "split_error_lsb = $&worst_split"
end
.endc
.end
