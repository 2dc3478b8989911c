* dac: static transfer of the DAC at one reference current
* ----------------------------------------------------------------------------
* dac.sp  DAC unit current, bit weights and output sensitivity
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias and reference
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     bias    dc 8n
rbias   vdd     bias    100g
vrefm   ref     refsink dc 0
isink   refsink 0       dc 23.6n
rsink   refsink 0       10g

* out held by a bench source, dump at vdd
vout    outsrc  0       0.8
vmeter  outsrc  outres  0
rout    outres  out     10k

* ----------------------------------------------------------------------------
* Bit drives, all bits to dump
* ----------------------------------------------------------------------------
vd7  d7  0 0
vd6  d6  0 0
vd5  d5  0 0
vd4  d4  0 0
vd3  d3  0 0
vd2  d2  0 0
vd1  d1  0 0
vd0  d0  0 0
vdb7 db7 0 {vdd}
vdb6 db6 0 {vdd}
vdb5 db5 0 {vdd}
vdb4 db4 0 {vdd}
vdb3 db3 0 {vdd}
vdb2 db2 0 {vdd}
vdb1 db1 0 {vdd}
vdb0 db0 0 {vdd}

xsteer  vdd 0 ref bias d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0
+       out vdd gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh vdd vdd vdd vdd 0 0 dac_steer
xarray  0 gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh dac_array

.control
set num_threads=1
op
let supply_now = v(vdd)
let unit_now = i(vrefm)/256
let leak_now = i(vmeter)
set supply = $&supply_now
set unit = $&unit_now
set leak = $&leak_now
let iu_ideal_pa = unit_now*1e12
let zero_code_pa = leak_now*1e12
echo "iu_ideal_pa = $&iu_ideal_pa"
echo "zero_code_pa = $&zero_code_pa"

* one bit at a time
foreach bit 7 6 5 4 3 2 1 0
  alter vd$bit dc = $supply
  alter vdb$bit dc = 0
  op
  let ratio = (i(vmeter) - $leak)/(2^$bit*$unit)
  echo "bit{$bit}_ratio = $&ratio"
  alter vd$bit dc = 0
  alter vdb$bit dc = $supply
end

* full scale against the out voltage
foreach bit 7 6 5 4 3 2 1 0
  alter vd$bit dc = $supply
  alter vdb$bit dc = 0
end
op
let fullscale = i(vmeter)
set fullscale_08 = $&fullscale
let iu_pa = fullscale/255*1e12
let fullscale_na = fullscale*1e9
let fullscale_error_lsb = abs(fullscale/$unit - 255)
echo "iu_pa = $&iu_pa"
echo "fullscale_na = $&fullscale_na"
echo "fullscale_error_lsb = $&fullscale_error_lsb"
alter vout dc = 0.5
op
let low = i(vmeter)
set fullscale_05 = $&low
alter vout dc = 1.1
op
let out_sensitivity_lsb = (i(vmeter) - $fullscale_05)/$unit
let out_resistance_gohm = 0.6/(i(vmeter) - $fullscale_05)/1e9
echo "out_sensitivity_lsb = $&out_sensitivity_lsb"
echo "out_resistance_gohm = $&out_resistance_gohm"
.endc
.end
