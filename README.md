# rangecdc

rangecdc is an 8-bit capacitance-to-digital converter for one electrowetting (EWOD) electrode on SKY130. It reads 1.5 to 20 pF at 1 kS/s. A switched-capacitor front end charges the electrode Cs and a 1 pF MIM reference capacitor Cr in parallel from a 51.2 nA reference current, and diode-connected devices turn the two displacement currents into gate voltages that are held for the rest of the conversion. A differential current-mode SAR ADC then resolves the held difference in eight bit cycles. Every device is biased in subthreshold, and the code follows equation (5) of the published design, code = 256 (Cs - Cr)/(Cs + Cr).

The DAC unit current is taken from copies of the two held currents, so one LSB is I_sum/512 with I_sum = I_Cs + I_Cr. The code then depends only on Cs/Cr, and the absolute reference current, the top-plate parasitics and any droop common to both held currents cancel.

## 1 Block diagram

The bench supplies the reference current, the 10 kHz clock and the electrode.

```
 vhv -- iref_source --> S1 --> top --+-- Cs (electrode) -- sense --> M1a diode --|S5|-- M1b, M1c, Ch --> is --> inversion_mirror --> +(I_Cs+Ib)/2 --+
                                     +-- Cr (MIM) ------------------> M2a diode --|S6|-- M2b, M2c, Ch -----------------------------> -(I_Cr+Ib)/2 --+
                                                      M1c + M2c - Ib = I_sum/2 --> dac_steer (PMOS 8:1, beta helper) --> dac_array --> -D * I_u -----+
                                                                                                                                          x --> comparator --> comp
 clk, rst_n --> sar_logic (SystemVerilog, d_cosim) --> drivers (level shifters, buffers) --> S1..S6, DAC bits   <-- comp
```

The blocks are listed below. Each is an xschem schematic in design/, which is its source, with rows of identical units as instance vectors.

| Block | Domain | Function |
|---|---|---|
| iref_source | 5 V, 1.8 V | wide-swing cascode PMOS mirror on g5v0d10v5 devices with the 1:1 reference output; one NMOS copy of the reference feeds a 1.8 V PMOS mirror on vdd for every bias copy of the 1.8 V side, with a start-up kick on its gate line; the ib_half sink |
| sc_interface | 5 V, 1.8 V | transmission-gate plate switches, Cr, cascoded diodes of 40 units, S5 and S6 with dummies, hold capacitors, half copies, bottom-plate clamps |
| inversion_mirror | 1.8 V | cascode PMOS mirror of 800 um2 a side that turns the Cs half copy into a current into x, and a matched pair (P1 into is, P2 into x) that carries about 7 nA of the standing bias's half past the mirror |
| dac_steer | 1.8 V | PMOS return of the reference copies with its held gate, beta-helper loop on the unit gate line, bit cascodes and steering pairs, the half-LSB split, clamps on x |
| dac_array | 1.8 V | 255 binary-weighted nfet_01v8 units, 32 reference units, one half-LSB unit and 72 ring dummies, drawn in common-centroid order by layout/dac_array.tcl |
| comparator | 1.8 V | current-starved two-inverter integrating comparator with a reset switch across the first inverter, and a starved latch with an output buffer |
| drivers | 1.8 V, 5 V | level shifters for the switch phases and buffers for the DAC bits and the comparator reset |

The datasheet is [rangecdc 8-bit Capacitance-to-Digital Converter](doc/datasheet.rst).

design/cdc_core.spice wires the blocks by hand, and logic/sar_logic.sv sequences the conversion. The drawn DAC array (71524 um2, doc/dac_array_layout.png) is clean in Magic DRC and in the sign-off's DRC and LVS, and every converter bench simulates its extracted netlist.

The converter model (rangecdc/model.py) computes the code from the converter's currents: the front end's split of the charge current, each held copy and mirror as a measured gain and offset, the injection and droop of the held currents, the DAC's bit weights and the comparator's threshold, with the comparator's and both hold nodes' noise as estimates. rangecdc/blocks.py takes every parameter from one ngspice run of the transistor blocks (benches/model_blocks.sp) at the corner and mismatch draw of the bench that uses it, and writes each with its source into the run folder. The linearity bench judges the DNL, INL and ENOB on it over 20 draws at slow and fast, and the agreement bench compares its codes with the whole converter's at every corner.

## 2 Results

The figures below come from one whole `signoff run` of signoff/rangecdc.toml and signoff/dac_array.toml, as `make check` runs them, at commit 0c04d69, in ngspice 45. Every block is a transistor schematic with estimated wire loads except the DAC unit array, which is the netlist extracted from its drawn layout (parasitic capacitance only). The rows marked model come from the converter model, whose parameters are taken from a simulation of the transistor blocks at the same corner and mismatch draw in the same bench run. The corners are tt (1.8 V, 5.0 V, 27 C), slow (ss, 1.62 V, 4.5 V, 0 C, res and cap high) and fast (ff, 1.98 V, 5.5 V, 70 C, res and cap low). Rows marked project are the project's own. tools/readme_results.py wrote the table from that run's values.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Conversion error, worst of 1.5, 5 and 20 pF and a short-reset case at 5 pF, two conversions each (LSB) | 4 | 0.62 | 0.36 | 0.64 | convert |
| Codes at 1.5, 5 and 20 pF and after a 200 us reset at 5 pF, first and second conversion |  | 51 51, 171 171, 231 231, 171 171 | 37 37, 162 162, 229 229, 162 162 | 67 67, 179 179, 234 234, 179 179 | convert |
| Equation (5) with the corner's Cr at 1.5, 5 and 20 pF |  | 51.2, 170.7, 231.6 | 36.6, 162.0, 228.7 | 66.4, 179.2, 234.4 | convert |
| Conversion error either side of the carries into 64, 128, 160 and 192, both conversions, the second after an electrode step from 1.5 or 20 pF (LSB, project) | 0.78 | 0.62 | 0.36 | 0.64 | carries |
| Sampling edges with comp between 10 and 90 % of vdd (project) | 0 | 0 | 0 | 0 | convert |
| Trial-current error in the integrate windows against the settled DAC (LSB, project, unmet) | 0.25 | 0.46 | 0.46 | 0.91 | convert |
| Drift of the held difference, worst of 1.5 and 20 pF (LSB) | 2 | 0.027 | 0.032 | 0.270 | hold |
| Lowest sc_interface node from the first conversion on (V, project) | at least -0.2 | -0.141 | -0.115 | -0.172 | hold |
| Comparator resolve time at +0.5 and -0.5 LSB, from the start of the bit cycle (us) | 100 | 71.0 | 68.2 | 80.2 | comparator |
| Comparator block resolve time, worst of 20 mismatch draws (us, project) | 100 |  | 69.42 | 84.57 | comparator_block |
| Phase margin of the DAC reference loop (deg) | at least 45 | 54.8 | 56.9 | 53.5 | dacbias |
| Total power at Cs = 20 pF, both supplies and the reference branch (uW) | 2.0 | 1.61 | 1.44 | 1.78 | power |
| Power from vdd and from vhv at Cs = 20 pF (uW) |  | 0.98, 0.63 | 0.87, 0.57 | 1.08, 0.70 | power |
| Bias copies within 1 % after power-up (us, project) | 600 | 453 | 515 | 381 | startup |
| Code shift at 5 pF, vhv from 4.5 to 5.5 V (LSB, stretch) | 1 | 0 | 0 | 0 | supply |
| Bend from the reference copies, 32 abs(c - d), worst of 20 mismatch draws (LSB, project) | 0.6 |  | 0.48 | 0.29 | mirrors |
| Held split of the front end at 1.5 and 20 pF (LSB, project) | 1.5 | 0.30 | 0.27 | 0.58 | frontend |
| DAC full-scale error (LSB, project) | 1.0 | 0.05 | 0.39 | 0.15 | dac |
| Reference output compliance headroom below vhv (mV, project) | 350 | 190 | 180 | 210 | iref |
| DNL of the extracted DAC array's bit weights, worst of 20 mismatch draws (LSB) | 0.75 |  | 0.617 | 0.483 | dacweights |
| DNL, worst of 20 mismatch draws (LSB, model) | 0.75 |  | 0.41 | 0.35 | linearity |
| INL against the best-fit line, worst of 20 mismatch draws (LSB, model) | 1 |  | 0.35 | 0.27 | linearity |
| INL without mismatch (LSB, model, project) | 1 | 0.03 |  |  | linearity |
| ENOB with mismatch and the estimated noise, worst of 20 draws (bit, model, stretch) | at least 7.4 |  | 6.93 | 6.95 | linearity |
| Untrimmed error of the held code in the DC mirrors bench, front end in track, at 1.5, 5 and 20 pF, worst of 20 mismatch draws (LSB, project) | 10 |  | 7.62 | 7.16 | mirrors |
| Untrimmed conversion error with mismatch at 1.5, 5 and 20 pF, worst of 20 draws (LSB, model, no limit) |  |  | 8.2 | 7.6 | linearity |
| Noise at 1.5 pF, comparator and both hold nodes, without mismatch (LSB rms, model, estimate) |  | 0.54 |  |  | linearity |
| Model code against transistor code at 1.5, 5 and 20 pF (code) | 1 | 1 | 0 | 0 | agreement |
| Model code against transistor code at the carries cases (code, project) | 1 | 1 | 0 | 1 | carries |
| SAR logic bench, failed checks over every code (cases) | 0 | 0 |  |  | logic |
| Outputs unknown after reset in Icarus | 0 | 0 |  |  | logic |
| Worst setup slack of the routed SAR logic, slow and fast Liberty, 5 % derate (ns) | at least 0 | 29997 |  |  | flow |
| Worst hold slack of the routed SAR logic, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.106 |  |  | flow |
| Routing DRC violations of the SAR logic after detailed routing | 0 | 0 |  |  | flow |

Power is judged at every corner, by the binding row at typical and a project row at slow and fast, and mismatch rows at slow and fast. The logic and flow rows are judged once, in the tt column; the flow times the cells at their own slow and fast Liberty corners. The comparator bench runs the real front end, DAC and drivers on x at 1.5 pF, sets the trial code to the held value and trims the net current to +0.5 and -0.5 LSB (about 40 pA). The drawn DAC array covers 71524 um2. The block benches were also run at the crossings of the specified ranges (rangecdc Corner Crossings).

## 3 Operation

One conversion takes ten cycles of the 10 kHz clock: one charge cycle, eight bit cycles and one plate-reset cycle. The charge time is 100 us, so the top plate of a 1.5 pF electrode ramps to about 2.5 V. S5 and S6 track only in the second half of the charge cycle, and the SAR adds half an LSB to x so that it rounds. While S1 is open, the charge current is steered to vss, so the reference output never leaves saturation and its shared mirror gate stays still through the decisions; this costs about 0.23 uW from vhv. A reset (rst_n low) of two clock cycles is enough once the biases are up. After power-up, the 1.8 V side's bias copies need up to about 0.5 ms to settle (startup bench), and rst_n must be held low through that time as well. These times hold for supplies that rise within 10 us, counted from the end of the rise. After a rise of 1 ms at the slow corner, this reset leaves the first conversion outside the specification's 4 LSB at 20 pF (223 against 228.75, in a scratch run of the whole converter from power-up, schematics with the extracted DAC array, outside the benches and CI), so that conversion is not valid. No bench of the project simulates the whole converter from power-up; the startup bench's supplies rise in 10 us, and it holds the bias copies alone. After rst_n rises the logic runs five warm-up cycles, in which sc_interface feeds the DAC reference loop a warm-up current, so the first conversion is valid within these limits.

## 4 Tools and use

The project needs the sign-off command `signoff`, which is installed on the build machine and judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with XSPICE d_cosim, xschem, Verilator (through ngspice's vlnggen), Icarus Verilog, the SKY130 kit under $PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME with OpenROAD, Yosys (with its built-in read_slang) and KLayout, and Python 3 with numpy and pytest (requirements.txt). tools/plots.py, which draws the datasheet's plots from a sign-off run's folder, also needs matplotlib; CI does not run it.

The commands below do all the set-up on a fresh machine.

| Command | Action |
|---|---|
| `make demo` | builds the netlists and the logic, converts the three electrodes and a short-reset case at typical (10 to 20 minutes, depending on the host), and ends with a table of each case's Cs, the circuit's Cr, both codes, equation (5) and the error, followed by the bench's rows that missed their limits |
| `make logic-bench` | runs the SAR logic in Icarus against the model's comparator decisions for every code, and the reset test |
| `make flow` | runs the SAR logic through the sky130hd OpenROAD flow into build/flow and prints its slack and routing figures |
| `make check` | runs the tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `bash .ci/run` | installs what the checks use and runs `make check` (about 80 minutes on eight cores of the build machine, 4830 s at commit 0c04d69) |
| `make parasitics` | runs the hold bench at every corner with extra pad capacitance on top or sense and writes doc/parasitics.txt (about an hour, outside CI) |

`make demo` reads the table and the missed rows from the run's own files in build/signoff/rangecdc.sim.convert, because `signoff sim` exits 1 when a row misses as well as when the bench fails. A missed row (the trial-current row, for one) is printed and the demo still exits 0. The demo fails only when a conversion did not run: a case with no record, a code that is missing or unreadable, or a row that the bench gave no value.

## 5 Open items

signoff/pending holds every row that is not met and every part not built yet. One project row is unmet after the attempts recorded in the rangecdc Design Notes: the DAC's trial current, averaged over each integrate window, is 0.46, 0.46, 0.91 LSB (tt, slow, fast) off its settled value against 0.25 LSB, worst in the MSB window at 5 and 20 pF, out of reach after those attempts and kept pending until the whole specification is built. The conversion error at 1.5, 5 and 20 pF is at most 0.64 LSB. Near the carry into 128 it is larger. An electrode of 127.8 reads 127 at tt and fast (0.80 LSB) both when it is held still and after a step up from 1.5 pF, and at fast a still 127.95 reads 127 (0.95 LSB), because the trial current in the MSB window is not settled (scratch runs of the whole converter, schematics with the extracted DAC array, outside CI; the step case at f017d15). The carries bench converts the electrode above each carry only after a step down from 20 pF, so it holds neither case (rangecdc Design Notes, section 1.68); both stand in signoff/pending as cases not built yet.

The ENOB stretch row is printed and not met: the model's estimated noise at 1.5 pF (the comparator's input-referred current noise over each 50 us window, 0.26 LSB rms per decision, and the sampled noise of the Cs and Cr hold nodes, 0.28 and 0.38 LSB rms per conversion, each from .noise) totals 0.54 LSB rms, and the ENOB is 6.93 to 7.05 bits over the 40 draws against 7.4.

Two aims of the design are missed while their rows are met. The power at typical is 1.61 uW against an aim of 1.5 uW (limit 2.0 uW, met at every corner). The mirrors bench, which holds the front end in track at DC with bench currents in place of the diode currents, gives an untrimmed error of its held code with mismatch of at most 7.62 LSB (slow) and 7.16 LSB (fast) in its 20 draws, against the project's row of 10 LSB and an aim of 6 LSB; in that bench the largest part is the PMOS return's gain spread, 1.6 % (slow) and 1.4 % (fast) sigma, because a return of larger units could not be warmed in a two-cycle reset (rangecdc Design Notes, section 1.73). These are the mirrors bench's figures, not the converter's: they understate the converter's untrimmed error with mismatch. The whole converter, in hold, reads further from equation (5) in the same draws (at slow and 5 pF a sigma of 4.4 LSB and a worst draw of +10.0 LSB, against 3.09 and -6.20 in the mirrors bench, in a scratch run of the transistor schematics outside CI), and no row of the specification covers this error. The model's untrimmed conversion error reaches 8.25 LSB (slow) and 7.63 LSB (fast); it has not been compared with the whole converter with mismatch.

signoff/pending also records that the whole CI (section 4) runs well beyond its aim of about 30 minutes on eight cores, most of it in the linearity bench's mismatch draws and the whole-converter cases (rangecdc Design Notes, section 1.77).
