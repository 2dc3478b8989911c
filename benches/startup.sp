bias start-up from power-up
* ----------------------------------------------------------------------------
* startup.sp  bias copies settling after power-up
* ----------------------------------------------------------------------------
* Both supplies and the reference current ramp up together in 10 us from
* zero, with every bias copy into the load it sees in the converter. The
* figure is the time from the end of the ramp until the last copy stays
* within 1 % of its value at 4 ms.

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bench current
* ----------------------------------------------------------------------------
VHV      vhv      0        pwl(0 0 10u {vhv})
VDD      vdd      0        pwl(0 0 10u {vdd})
IREF     iref_in  0        pwl(0 0 10u 51.2n)
RREF     iref_in  0        1g
CREF     iref_in  0        1p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT vhv vdd 0 iref_in iref_out ib_sense ib_ref ib_cas ib_sub ib_comp ib_dac
+    ib_half iref_source

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
VOUT     iref_out 0        pwl(0 0 10u 2.5)

* sense and Cr diodes, 40 units each as M1a and M2a
VSENSE   ib_sense sense_d  0
XMSENSE  sense_d  sense_d  0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 m=40
+        ad=1.45 as=1.45 pd=10.58 ps=10.58
VREFD    ib_ref   ref_d    0
XMREF    ref_d    ref_d    0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 m=40
+        ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias stack of sc_interface
VCAS     ib_cas   cas_d    0
XMCAS1   cas_d    cas_d    cas_m 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAS2   cas_m    cas_m    0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1
+        ad=5.8 as=5.8 pd=40.58 ps=40.58

* ref node, held by the dac_steer PMOS diode
VSUB     ib_sub   0        pwl(0 0 10u {vdd-0.5})

* NMOS diodes of the comparator and dac_steer
VCOMP    ib_comp  comp_d   0
XMCOMP   comp_d   comp_d   0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
VDAC     ib_dac   dac_d    0
XMDAC    dac_d    dac_d    0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-bias diode of the inversion mirror
VHALF    0        ib_half  pwl(0 0 10u {0.6-vdd})

.control
save i(vsense) i(vrefd) i(vcas) i(vsub) i(vcomp) i(vdac) i(vhalf)
tran 2u 4m uic

* ----------------------------------------------------------------------------
* Last time outside 1 % of the final value, every copy
* ----------------------------------------------------------------------------
let t      = time
let count  = length(t)
let last   = 0
foreach name vsense vrefd vcas vsub vcomp vdac vhalf
  let copy  = abs(i($name))
  let final = copy[count - 1]
  if final < 1e-9
    echo "error: $name carries no current at 4 ms"
    quit 1
  end
  let index = 0
  while index < count
    if abs(copy[index] - final) > 0.01*final
      if t[index] > last
        let last = t[index]
      end
    end
    let index = index + 1
  end
end
let settle_us = (last - 10e-6)*1e6
if last > 3e-3
  echo "error: a copy is still moving after 3 ms"
  quit 1
end
echo "settle_us = $&settle_us"
.endc
.end
