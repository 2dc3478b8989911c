rangecdc block parameters of the converter model
* ----------------------------------------------------------------------------
* model_blocks.sp  block simulations behind the converter model
* ----------------------------------------------------------------------------
* Case deck for rangecdc.blocks, which adds the corner and the cells. The
* front end runs with bench displacement currents in place of the
* electrode's, x is held at the comparator's trip level through a bench
* inductor, and the DAC loop runs at code 0 from a bench copy of the
* reference current, with an ammeter on every bit line.

.option gmin=1e-15

* A pivot below 1e-3 of its column is refused by default, and then every
* operating point of these nanoampere copies fell back to gmin stepping,
* five seconds each. With pivrel 1e-5 and 500 iterations it converges
* directly, and the currents agree with the stepped solution to 1e-7.
.option pivrel=1e-5 itl1=500 itl2=500

* diode currents of the signal table at 5 pF
.param ics = 39.38n
.param icr = 7.88n
.param cs = 5p
* The comparator is released for its step on x and is back in reset well
* before the hold edge, as in the charge cycle. Its return to reset kicks x,
* and the ammeters settle within a few ppm about 35 us later. Left released,
* x drifts on the bench inductor until the comparator flips, at a time that
* moves with the corner, so a held reading could land in that ringing.
.param trelease = 2u
.param treset = 10u
.param thold = 60u
.csparam trelease = {trelease}
.csparam thold = {thold}
.csparam supply = {vdd}
.csparam hv = {vhv}

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
vhv     vhv      0  {vhv}
vdd     vdd      0  {vdd}
iref    iref_in  0  51.2n
rref    iref_in  0  10g
cref    iref_in  0  1p

* ----------------------------------------------------------------------------
* Phases of the bit cycles, with the track edge in the transient
* ----------------------------------------------------------------------------
vs1     s1       0  0
vs1b    s1_b     0  {vhv}
vs2     s2       0  0
vs2b    s2_b     0  {vhv}
vs34    s34      0  0
vs34b   s34_b    0  {vhv}
vs56    s56_src  0  dc {vhv} pulse({vhv} 0 {thold} 1u 1u 1 2)
vs56b   s56b_src 0  dc 0 pulse(0 {vhv} {thold} 1u 1u 1 2)
rs56    s56_src  s56    10k
rs56b   s56b_src s56_b  10k

* ----------------------------------------------------------------------------
* Front end with bench displacement currents
* ----------------------------------------------------------------------------
xiref   vhv vdd 0 iref_in iref_out ib_sense ib_ref ib_cas ref ib_comp ib_dac ib_half iref_source
viout   iref_out iref 0
xsc     vhv vdd 0 iref top sense ib_sense ib_ref ib_cas
+       s1 s1_b s2 s2_b s34 s34_b s56 s56_b is_sc ir_sc ref_sc sc_interface
cpadt   top      0      0.5p
rel     top      el     1k
cel     el       sense  {cs}
cpads   sense    0      0.5p
rtop    top      0      1g
icopy1  0        sense          dc {ics}
icopy2  0        xsc.cr_bottom  dc {icr}

* ammeters on the copies
vis     is_sc    is     0
vrefsc  ref_sc   ref    0
xinv    vdd is x_inv ib_half inversion_mirror
vxinv   x_inv    x      0
vxir    x        ir_sc  0

* ref is held at the return diode's level, so the front end and the DAC
* loop solve apart and each operating point converges without stepping.
vrefh   ref      0      {vdd - 0.8}

* ----------------------------------------------------------------------------
* DAC at code 0
* ----------------------------------------------------------------------------
irefdac ref_dac  0      23.7n
vdlow   dlow     0      0
vdhigh  dhigh    0      {vdd}
xsteer  vdd 0 ref_dac ib_dac
+       dlow dlow dlow dlow dlow dlow dlow dlow
+       dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+       x_dac dump gate b7s b6s b5s b4s b3s b2s b1s b0s brefs bhs half
+       s1_b s34 s34_b s56 s1 dac_steer
vhalf   half     ish    0
vish    ish      0      1.1
vxdac   x_dac    x      0
vb7     b7s      b7     0
vb6     b6s      b6     0
vb5     b5s      b5     0
vb4     b4s      b4     0
vb3     b3s      b3     0
vb2     b2s      b2     0
vb1     b1s      b1     0
vb0     b0s      b0     0
vbh     bhs      bh     0
vbref   brefs    bref   0
xarray  0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

* ----------------------------------------------------------------------------
* Comparator on x
* ----------------------------------------------------------------------------
* In reset at DC; the transient releases it from trelease to treset.
vrst    rst_src  0  dc {vdd} pulse({vdd} 0 {trelease} 100n 100n {treset - trelease} 1)
vrstb   rstb_src 0  dc 0 pulse(0 {vdd} {trelease} 100n 100n {treset - trelease} 1)
rrst    rst_src  rst    10k
rrstb   rstb_src rst_b  10k
vcin    x        x_cmp  0
xcmp    vdd 0 x_cmp rst rst_b ib_comp comp comparator
ccomp   comp     0      5f

* x is held at DC only. In the first operating point 1 TOhm leaves it to
* the comparator's reset switch, and later 1 Ohm holds it at that trip level
* through 1 MH, which leaves x's own impedance in the noise.
lx      x        xl     1e6
rx      xl       xdc    1e12
vtrip   xdc      0      0.65
ixn     0        x      dc 0 ac 1

* The kit's fully-on nfet_g5v0d10v5 has negative thermal noise, so the hold
* nodes' noise is taken with S5 and S6 open and each hold node held at its
* tracked level in the same way. 1 POhm opens the holds in the transient.
lhs     xsc.sense_hold  hsl     1e9
rhs     hsl      hs_dc          1e12
vhs     hs_dc    0              0.35
lhr     xsc.cr_hold     hrl     1e9
rhr     hrl      hr_dc          1e12
vhr     hr_dc    0              0.35
ihs     0        xsc.sense_hold dc 0 ac 0
ihr     0        xsc.cr_hold    dc 0 ac 0
isn     0        sense          dc 0 ac 0
icn     0        xsc.cr_bottom  dc 0 ac 0

* wire loads of cdc_core
cwx     x        0      15f
cwis    is       0      8f
cwref   ref      0      10f
cwgate  gate     0      20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let step = 2e-9

* ----------------------------------------------------------------------------
* Trip level, return-diode level and reference current
* ----------------------------------------------------------------------------
* The reset switch carries x's net current in the first point; with that
* current taken out by ixn, x rests at the first stage's trip level.
op
let value = -i(vcin)
alter ixn dc = $&value
op
let trip = v(x)
alter ixn dc = 0
let refv = v(ref_dac)
let refi = -i(vrefh)
let iout = i(viout)
let crv  = @c.xsc.xcr.c1[capacitance]
alter vtrip dc = $&trip
alter rx = 1
alter vrefh dc = $&refv
alter irefdac dc = $&refi
echo "trip_v $&trip" > case.txt
echo "cr_f $&crv" >> case.txt
echo "iout_a $&iout" >> case.txt

* ----------------------------------------------------------------------------
* Base point and one step of each diode current and of the DAC reference
* ----------------------------------------------------------------------------
* Vectors belong to the plot of their analysis, so the values that later
* analyses need are kept as variables.
let value = @icopy1[dc]
set ics0 = $&value
let value = @icopy1[dc] + step
set ics1 = $&value
let value = @icopy2[dc]
set icr0 = $&value
let value = @icopy2[dc] + step
set icr1 = $&value
let value = @irefdac[dc]
set idac0 = $&value
let value = 1.1*@irefdac[dc]
set idac1 = $&value
echo "ics_a $ics0" >> case.txt
echo "icr_a $icr0" >> case.txt
echo "ics_step_a $ics1" >> case.txt
echo "icr_step_a $icr1" >> case.txt
echo "idac_a $idac0" >> case.txt
echo "idac_step_a $idac1" >> case.txt
* point 0 is the base, 1 steps the Cs diode and the DAC reference, 2 the Cr
* diode; points are numbers because ngspice compares strings as numbers
foreach point 0 1 2
  if $point = 1
    alter icopy1 dc = $ics1
    alter irefdac dc = $idac1
  end
  if $point = 2
    alter icopy1 dc = $ics0
    alter irefdac dc = $idac0
    alter icopy2 dc = $icr1
  end
  op
  foreach name vis vxinv vxir vrefh vxdac vhalf vbref vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbh
    let value = i($name)
    echo "i_{$name}_$point $&value" >> case.txt
  end
  let value = v(xsc.sense_hold)
  echo "v_sense_hold_$point $&value" >> case.txt
  if $point = 0
    set hold_s = $&value
  end
  let value = v(xsc.cr_hold)
  echo "v_cr_hold_$point $&value" >> case.txt
  if $point = 0
    set hold_r = $&value
  end
end
alter icopy2 dc = $icr0
alter vhs dc = $hold_s
alter rhs = 1
alter vhr dc = $hold_r
alter rhr = 1

* ----------------------------------------------------------------------------
* Current noise into x, comparator integrating
* ----------------------------------------------------------------------------
alter vrst dc = 0
alter vrstb dc = $&supply
noise v(x) ixn dec 10 0.1 10meg
setplot previous
wrdata noise_x.txt inoise_spectrum onoise_spectrum
alter vrst dc = $&supply
alter vrstb dc = 0

* ----------------------------------------------------------------------------
* Diode-node noise and hold-node impedance, S5 and S6 open
* ----------------------------------------------------------------------------
* After a noise analysis the current plot holds its totals and the previous
* one its spectrum. ngspice's own totals are not used: the kit's thick
* switches make them meaningless, so the spectra are integrated afterwards.
alter vs56 dc = 0
alter vs56b dc = $&hv
noise v(sense) ixn dec 10 1 10g
setplot previous
wrdata noise_sense.txt onoise_spectrum
noise v(xsc.cr_bottom) ixn dec 10 1 10g
setplot previous
wrdata noise_cr_bottom.txt onoise_spectrum
alter @ixn[acmag] = 0
alter @ihs[acmag] = 1
ac lin 1 1meg 1meg
let value = mag(v(xsc.sense_hold))
echo "z_sense_hold_ohm $&value" >> case.txt
alter @ihs[acmag] = 0
alter @ihr[acmag] = 1
ac lin 1 1meg 1meg
let value = mag(v(xsc.cr_hold))
echo "z_cr_hold_ohm $&value" >> case.txt
alter @ihr[acmag] = 0

* ----------------------------------------------------------------------------
* Transfer from each diode node to its hold node
* ----------------------------------------------------------------------------
* A current into the diode node gives the node's impedance with the switch
* open, and the hold node's voltage with it closed. Their ratio is what
* reaches the hold node of any noise that the diode node sees, including
* the switch's RC and the hold node's load on the diode.
alter @isn[acmag] = 1
ac dec 10 1 10g
let diode = mag(v(sense))
set open_sense = $curplot
alter @isn[acmag] = 0
alter @icn[acmag] = 1
ac dec 10 1 10g
let diode = mag(v(xsc.cr_bottom))
set open_cr = $curplot
alter vs56 dc = $&hv
alter vs56b dc = 0
alter rhs = 1e15
alter rhr = 1e15
ac dec 10 1 10g
let transfer = mag(v(xsc.cr_hold)) / {$open_cr}.diode
wrdata transfer_cr_hold.txt transfer
alter @icn[acmag] = 0
alter @isn[acmag] = 1
ac dec 10 1 10g
let transfer = mag(v(xsc.sense_hold)) / {$open_sense}.diode
wrdata transfer_sense_hold.txt transfer
alter @isn[acmag] = 0

* ----------------------------------------------------------------------------
* Comparator release and the hold edge
* ----------------------------------------------------------------------------
let stop = thold + 830u
tran 0.1u $&stop 0 5u
let before  = trelease - 0.1u
let after   = trelease + 2u
let tracked = thold - 0.2u
let early   = thold + 20u
let late    = thold + 820u
meas tran x_before find v(x) at=$&before
meas tran x_after find v(x) at=$&after
let step_x = x_after - x_before
echo "x_release_step_v $&step_x" >> case.txt
* A failed measure keeps its old value, so each result is removed first and
* a failed one stops the echo that needs it.
foreach name vis vxir vrefh
  unlet held_tracked held_early held_late
  meas tran held_tracked find i($name) at=$&tracked
  meas tran held_early find i($name) at=$&early
  meas tran held_late find i($name) at=$&late
  echo "i_{$name}_tracked $&held_tracked" >> case.txt
  echo "i_{$name}_early $&held_early" >> case.txt
  echo "i_{$name}_late $&held_late" >> case.txt
end
let span = late - early
echo "droop_span_s $&span" >> case.txt
.endc
.end
