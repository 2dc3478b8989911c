* ----------------------------------------------------------------------------
* cdc_core.spice  analog core of the converter with its drivers
* ----------------------------------------------------------------------------
* The SAR logic stays outside, so a bench can run it through d_cosim or drive
* the phases itself.

.subckt cdc_core vhv vdd vss iref_in top sense
+ phi0 phi1 phi2 phi34 cmp_rst trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ comp

* bias
xiref vhv vdd vss iref_in iref ib_sense ib_ref ib_cas ref ib_comp ib_dac ib_half iref_source

* capacitance-to-current front end
xsc vhv vdd vss iref top sense ib_sense ib_ref ib_cas
+ s1 s1_b s2 s2_b s34 s34_b s56 s56_b is x ref sc_interface
xinv vdd is x ib_half inversion_mirror

* ratiometric DAC
xsteer vdd vss ref ib_dac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0
+ x dump gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh is s1_b s34 s34_b s56 s1 dac_steer
xarray vss gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

* comparator
xcmp vdd vss x rst rst_b ib_comp comp comparator

* switch and bit drivers
xdrv vhv vdd vss phi0 phi1 phi2 phi34 cmp_rst
+ trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ s1 s1_b s56 s56_b s2 s2_b s34 s34_b rst rst_b
+ d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 drivers

* wire loads between blocks, estimated for a 300 x 400 um floor plan
cw_x     x     vss 15f
cw_is    is    vss 8f
cw_ref   ref   vss 10f
cw_iref  iref  vss 20f
cw_top   top   vss 30f
cw_sense sense vss 30f
cw_gate  gate  vss 20f
cw_comp  comp  vss 5f

.ends cdc_core
