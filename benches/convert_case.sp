* rangecdc whole-converter conversion of one electrode
* Case deck for rangecdc.run_cases, which adds the corner, the cells and the
* parameters cs and vhv_bench, and runs it in a folder of its own.
.include $ROOT/design/cdc_core.spice
.include $ROOT/benches/cdc_bench.inc
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

vdd vdd 0 {vdd}
vhv vhv 0 {vhv_bench}
xbench vhv vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_bench cs={cs}

.control
set filetype=ascii
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
save v(xbench.comp) v(xbench.xfix.clk)
tran 0.5u 3.02m

* Cr is read off the converter's own MIM capacitor at this corner
let crv = @c.xbench.xcore.xsc.xcr.c1[capacitance]
let csv = @c.xbench.xfix.cel[capacitance]
write case.raw v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(xbench.comp) v(xbench.xfix.clk)
echo "$&csv $&crv" > case.txt
.endc
.end
