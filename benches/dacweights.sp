* dacweights: bit currents of the DAC unit array at its operating point
* ----------------------------------------------------------------------------
* dacweights.sp  bit weights of the DAC unit array alone
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gate line
* ----------------------------------------------------------------------------
* The reference units are diode-connected through rtie and carry I_sum/16 at
* Cs = 20 pF, as the reference loop of dac_steer sets them in the converter.
.param iref_units = 2.95n
.param vbit = 0.325

iref    0       bref    dc {iref_units}
rtie    bref    gate    1meg

* ----------------------------------------------------------------------------
* Bit lines at the level of the bit cascode sources
* ----------------------------------------------------------------------------
vb7     b7      0       {vbit}
vb6     b6      0       {vbit}
vb5     b5      0       {vbit}
vb4     b4      0       {vbit}
vb3     b3      0       {vbit}
vb2     b2      0       {vbit}
vb1     b1      0       {vbit}
vb0     b0      0       {vbit}
vbh     bh      0       {vbit}

xdut    0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

.control
set num_threads=1
op
let gate_mv = v(gate)*1e3
let ib7 = -i(vb7)*1e12
let ib6 = -i(vb6)*1e12
let ib5 = -i(vb5)*1e12
let ib4 = -i(vb4)*1e12
let ib3 = -i(vb3)*1e12
let ib2 = -i(vb2)*1e12
let ib1 = -i(vb1)*1e12
let ib0 = -i(vb0)*1e12
let ibh = -i(vbh)*1e12
echo "gate_mv = $&gate_mv"
echo "i_b7_pa = $&ib7"
echo "i_b6_pa = $&ib6"
echo "i_b5_pa = $&ib5"
echo "i_b4_pa = $&ib4"
echo "i_b3_pa = $&ib3"
echo "i_b2_pa = $&ib2"
echo "i_b1_pa = $&ib1"
echo "i_b0_pa = $&ib0"
echo "i_bh_pa = $&ibh"
.endc
.end
