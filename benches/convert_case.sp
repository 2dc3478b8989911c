* rangecdc whole-converter conversion of one electrode
* Case deck for rangecdc.run_cases, which adds the corner, the cells and the
* parameters cs and vhv_bench, and runs it in a folder of its own. A case may
* also set trst, the end of reset, the number of conversions, an electrode
* cs0 converted first, the pads of the electrode's terminals, and tmax, the
* largest time step.
.include $ROOT/design/cdc_core.spice
.include $ROOT/benches/cdc_bench.inc
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

vdd vdd 0 {vdd}
vhv vhv 0 {vhv_bench}
xbench vhv vdd 0 code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_bench cs={cs} trst={trst}
+ cs0={cs0} cpad_top={cpad_top} cpad_sense={cpad_sense}

* The record ends 20 us after the last code, whatever the reset.
.param trst=450u
.param conversions=2
.param cs0=0 cpad_top=0.5p cpad_sense=0.5p
.csparam stepdown={cs0 > cs ? 1 : 0}
.csparam stepped={cs0 > 0 ? 1 : 0}
.csparam tstop={ceil((trst + 0.1u)/100u)*100u + 0.42m + conversions*1m}

* Between clock edges the step grows to tmax; the solver's truncation error
* control sets the steps through every edge. A case whose figures average
* the recorded bit currents over the integrate windows sets 0.5 us.
.param tmax=2u
.csparam tmaxstep={tmax}

* KLU in place of the default sparse solver took about a quarter off the
* power deck's run, and the convert bench read the same codes with it
* (rangecdc Design Notes, section 1.77).
.options klu

.control
set filetype=binary
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
save v(xbench.trial7) v(xbench.trial6) v(xbench.trial5) v(xbench.trial4)
save v(xbench.trial3) v(xbench.trial2) v(xbench.trial1) v(xbench.trial0)
save v(xbench.cmp_rst) v(xbench.comp) v(xbench.xfix.clk)

* Bit currents are taken at the upper cascodes, whose drains feed the
* steering switches, so the charge that moves the node between the two
* cascodes counts in the trial current.
save @m.xbench.xcore.xsteer.xmcu7.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu6.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu5.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu4.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu3.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu2.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu1.msky130_fd_pr__nfet_01v8[id]
save @m.xbench.xcore.xsteer.xmcu0.msky130_fd_pr__nfet_01v8[id]
tran 0.5u $&tstop 0 $&tmaxstep

* Cr is read off the converter's own MIM capacitor at this corner
let crv = @c.xbench.xcore.xsc.xcr.c1[capacitance]
* the electrode of the first conversion and the one after the step, both
* exactly cel's value when the case has no step
let csv = @c.xbench.xfix.cel[capacitance]
let partv = stepped*@c.xbench.xfix.cpart[capacitance]
let firstv = csv + stepdown*partv
let afterv = csv + (1 - stepdown)*partv
write case.raw
echo "$&firstv $&afterv $&crv" > case.txt
.endc
.end
