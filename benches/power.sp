* rangecdc supply power at 1 kS/s, Cs = 20 pF
.include design/cdc_core.spice
.include benches/cdc_bench.inc
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

vdd vdd 0 {vdd}
vhv vhv 0 {vhv}
xbench vhv vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_bench cs=20p

* KLU in place of the default sparse solver, and a largest step of 2 us
* between clock edges, took the run at tt from 301 to 192 s, with the
* total power 0.0025 % lower (rangecdc Design Notes, section 1.77)
.options klu

.control
save i(vdd) i(vhv)
tran 0.5u 3.0m 0 2u

* second conversion, 2.0 to 3.0 ms; the reference branch draws from vhv
meas tran idd_avg avg i(vdd) from=2.0m to=3.0m
meas tran ihv_avg avg i(vhv) from=2.0m to=3.0m
if ( idd_avg < 0 ) & ( ihv_avg < 0 )
  let vdd_uw = -idd_avg * @vdd[dc] * 1e6
  let vhv_uw = -ihv_avg * @vhv[dc] * 1e6
  let total = vdd_uw + vhv_uw
  echo "vdd_uw = $&vdd_uw"
  echo "vhv_uw = $&vhv_uw"
  echo "total_uw = $&total"
end
.endc
.end
