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
| iref_source | 5 V | wide-swing cascode PMOS mirror on g5v0d10v5 devices, 1:1 reference output and bias copies |
| sc_interface | 5 V, 1.8 V | transmission-gate plate switches, Cr, cascoded diodes, S5 and S6 with dummies, hold capacitors, half copies |
| inversion_mirror | 1.8 V | self-biased cascode PMOS mirror that turns the Cs half copy into a current into x |
| dac_steer | 1.8 V | PMOS return of the reference copies, beta-helper loop on the unit gate line, bit cascodes and steering pairs |
| dac_array | 1.8 V | 255 binary-weighted nfet_01v8 units, 32 reference units, one spare and 72 ring dummies |
| comparator | 1.8 V | current-starved two-inverter integrating comparator with a reset switch across the first inverter |
| drivers | 1.8 V, 5 V | level shifters for the switch phases and buffers for the DAC bits and the comparator reset |

design/cdc_core.spice wires the blocks by hand, and logic/sar_logic.sv sequences the conversion.

## 2 Results

The figures below come from the transistor schematics with estimated wire loads, simulated in ngspice 45 by the whole `signoff run signoff/rangecdc.toml` that `make check` runs (its table is build/signoff/rangecdc/spec/table.md). No block is drawn yet, so no figure comes from an extracted layout, and the rows that the specification judges on the model are not built yet. The corners are tt (1.8 V, 5.0 V, 27 C), slow (ss, 1.62 V, 4.5 V, 0 C) and fast (ff, 1.98 V, 5.5 V, 70 C).

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Conversion error, worst of 1.5, 5 and 20 pF, two conversions each (LSB) | 4 | 2.21 | 3.00 | 1.37 | convert |
| Codes at 1.5, 5 and 20 pF, first and second conversion | | 49 49, 169 169, 231 231 | 35 35, 159 159, 229 228 | 65 65, 178 178, 233 233 | convert |
| Equation (5) with the corner's Cr at 1.5, 5 and 20 pF | | 51.2, 170.7, 231.6 | 36.6, 162.0, 228.8 | 66.4, 179.2, 234.4 | convert |
| Drift of the held difference, worst of 1.5 and 20 pF (LSB) | 2 | 0.10 | 0.10 | 0.75 | hold |
| Comparator resolve time at +0.5 LSB, from the start of the bit cycle (us) | 100 | 60.2 | 56.3 | 62.1 | comparator |
| Phase margin of the DAC reference loop (deg) | at least 45 | 51.1 | 53.3 | 49.8 | dacbias |
| Total power at Cs = 20 pF, both supplies and the reference branch (uW) | 2.0 | 1.21 | | | power |
| Code shift at 5 pF, vhv from 4.5 to 5.5 V (LSB, stretch) | 1 | 0 | 0 | 0 | supply |

Power is judged at typical alone. The comparator bench runs the real front end, DAC and drivers on x at 1.5 pF, sets the trial code to the held value and trims the net current to +0.5 and -0.5 LSB (about 40 pA). Without mismatch the comparator output rests low in reset, so the -0.5 LSB step settles within 3 us and only the +0.5 LSB step shows a real resolve time. The codes sit up to 3 LSB below equation (5), within the conversion-error row. signoff/pending lists every row that is not met or not built.

## 3 Operation

One conversion takes ten cycles of the 10 kHz clock: one charge cycle, eight bit cycles and one plate-reset cycle. The charge time is 100 us, so the top plate of a 1.5 pF electrode ramps to about 2.5 V. Reset (rst_n low) must be held for at least 950 us after power-up. While the logic is in reset, sc_interface feeds the DAC reference loop a warm-up current, so the unit gate line is biased before the first conversion and the first conversion is valid.

## 4 Tools and use

The project needs the sign-off command `signoff`, which is installed on the build machine and judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with XSPICE d_cosim, xschem, Verilator (through ngspice's vlnggen), Icarus Verilog, the SKY130 kit under $PDK_ROOT, and Python 3 with numpy and pytest (requirements.txt).

The commands below do all the set-up on a fresh machine.

| Command | Action |
|---|---|
| `make demo` | builds the netlists and the logic, converts the three electrodes at typical and prints their codes |
| `make check` | runs the tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `bash .ci/run` | installs what the checks use and runs `make check` |

## 5 Open items

signoff/pending holds every row that is not met and every part not built yet: the converter model and its linearity and agreement benches, the logic's self-checking bench, reset test and OpenROAD flow, the drawn DAC array with its configuration of kind analog, and the four planted faults.
