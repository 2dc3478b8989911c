* ----------------------------------------------------------------------------
* cdc_bench.inc  converter fixture: logic, electrode and bench sources
* ----------------------------------------------------------------------------
* The deck supplies vdd and vhv and the model sar_logic_model (d_cosim), and
* sets the electrode with the parameter cs and the end of reset with trst.
* The first conversion starts 0.4 ms after the first rising clock edge after
* rst_n rises (at 0.9 ms with the default reset), each conversion 1 ms after
* the one before.
*
* A case with cs0 above zero converts cs0 first. The bench switch sstep then
* adds or removes the difference at tstep, by default 10 us before the first
* conversion ends, when S2 has held the top plate near vss for 40 us and S4
* the sense plate at its clamp. cpad_top and cpad_sense are the pads and
* wiring of the two terminals.

.subckt cdc_fixture vdd vss iref_in top sense comp
+ phi0 phi1 phi2 phi34 cmp_rst trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
+ cs=5p trst=450u cs0=0 tstep={ceil((trst + 0.1u)/100u)*100u + 1.39m}
+ cpad_top=0.5p cpad_sense=0.5p

* reference current with its source's own impedance
iref   iref_in vss 51.2n
rref   iref_in vss 10g
cref   iref_in vss 1p

* electrode: Cs with its series resistance and the pads of both terminals
cpad_t top   vss {cpad_top}
rel    top   el  1k
cel    el    sense {cs0 > 0 ? min(cs, cs0) : cs}
cpad_s sense vss {cpad_sense}

* electrode step, outside the converter
sstep  el    part  step vss estep
cpart  part  sense {cs0 > 0 ? abs(cs - cs0) + 1a : 1a}
vstep  step  vss   pwl(0 {cs0 > cs ? 1 : 0} {tstep} {cs0 > cs ? 1 : 0} {tstep + 1u} {cs0 > cs ? 0 : 1})
.model estep sw vt=0.5 vh=0.1 ron=1 roff=1e15

* 10 kHz clock and power-on reset, 100 ns edges through 1 kOhm
vclk   clk_src vss pulse(0 {vdd} 0 100n 100n 49.9u 100u)
rclk   clk_src clk 1k
cclk   clk vss 20f
vrst   rst_src vss pwl(0 0 {trst} 0 {trst+0.1u} {vdd})
rrst   rst_src rst_n 1k
crst   rst_n vss 20f

* logic
abin  [comp rst_n clk] [comp_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
* d_cosim packs its vectors MSB first
alogic [comp_d rst_n_d clk_d]
+ [valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+  cmp_rst_d phi34_d phi2_d phi1_d phi0_d] sar_logic_model
about [phi0_d phi1_d phi2_d phi34_d cmp_rst_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [phi0_o phi1_o phi2_o phi34_o cmp_rst_o t7_o t6_o t5_o t4_o t3_o t2_o t1_o t0_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

* output drive of the logic cells
rphi0  phi0_o  phi0  2k
rphi1  phi1_o  phi1  2k
rphi2  phi2_o  phi2  2k
rphi34 phi34_o phi34 2k
rcrst  cmp_rst_o cmp_rst 2k
rt7    t7_o trial7 2k
rt6    t6_o trial6 2k
rt5    t5_o trial5 2k
rt4    t4_o trial4 2k
rt3    t3_o trial3 2k
rt2    t2_o trial2 2k
rt1    t1_o trial1 2k
rt0    t0_o trial0 2k

* code read-out for the measurement script
acode [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_out

.ends cdc_fixture

* ----------------------------------------------------------------------------
* Converter on the fixture
* ----------------------------------------------------------------------------
.subckt cdc_bench vhv vdd vss code7 code6 code5 code4 code3 code2 code1 code0 valid
+ cs=5p trst=450u cs0=0 cpad_top=0.5p cpad_sense=0.5p
xfix vdd vss iref_in top sense comp
+ phi0 phi1 phi2 phi34 cmp_rst trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid cdc_fixture cs={cs} trst={trst}
+ cs0={cs0} cpad_top={cpad_top} cpad_sense={cpad_sense}
xcore vhv vdd vss iref_in top sense
+ phi0 phi1 phi2 phi34 cmp_rst trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ comp cdc_core
.ends cdc_bench
