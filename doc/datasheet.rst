.. ----------------------------------------------------------------------------
.. datasheet.rst  rangecdc capacitance-to-digital converter datasheet
.. ----------------------------------------------------------------------------

====================================================
rangecdc 8-bit Capacitance-to-Digital Converter
====================================================

rangecdc converts the capacitance of one electrowetting (EWOD) electrode,
1.5 to 20 pF, into an 8-bit code at 1 kS/s on SKY130. A switched-capacitor
front end charges the electrode Cs and a 1 pF MIM reference capacitor Cr
in parallel from a 51.2 nA reference current and holds the two displacement
currents on gate capacitance. A differential current-mode SAR ADC then
resolves their difference in eight bit cycles. Every device is biased in
subthreshold, and the code follows

    code = 256 (Cs - Cr) / (Cs + Cr)

(equation (5) of the published design, "A 0.8 uW 8-bit 1.5~20-pF-Input-Range
Capacitance-to-Digital Converter for Lab-on-Chip Digital Microfluidics
Systems"). The DAC's unit current is taken from copies of the two held
currents, so the code depends only on Cs/Cr.

Each figure below names the run that made it and whether it comes from the
transistor schematics, the extracted DAC array or the converter model.

1 Features
==========

- 1.5 to 20 pF electrode range, 8-bit code, 1 kS/s from a 10 kHz clock
- 1.61 uW at Cs = 20 pF (typical, both supplies and the reference branch),
  1.78 uW at the fast corner
- ratiometric transfer, no trim
- 5 V top-plate switches and reference source, 1.8 V current-mode SAR ADC
- DAC unit array drawn in common-centroid order with a dummy ring
- first conversion valid after a reset of two clock cycles and five
  warm-up cycles once the biases are up; after power-up, for supplies that
  rise within 10 us, rst_n held low about 0.5 ms longer (section 4)

2 Block Diagram
===============

The blocks and their supplies are shown below. The SAR logic is synthesisable
SystemVerilog; every other block is a transistor schematic.

.. code-block:: text

    vhv -- iref_source --> S1 --> top --+-- Cs -- sense --> M1a --|S5|-- M1b, M1c --> inversion_mirror --> x
                                        +-- Cr ----------> M2a --|S6|-- M2b, M2c ----------------------> x
                    M1c + M2c - Ib --> dac_steer (8:1 return, beta helper) --> dac_array --> x
                                                                   x --> comparator --> comp
    clk, rst_n --> sar_logic --> drivers --> S1..S6, DAC trial bits, comparator reset

3 Pins
======

The converter's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - vhv
     - supply
     - 5 V
     - reference source, top-plate switches and their level shifters
   * - vdd
     - supply
     - 1.8 V
     - bias copies of the 1.8 V side, front-end copies, DAC, comparator, drivers and logic
   * - vss
     - supply
     - 0 V
     - common ground
   * - iref_in
     - input
     - 5 V
     - 51.2 nA reference current, drawn out of the pin to vss
   * - top
     - analog
     - 5 V
     - electrode top plate, driven by the charge current
   * - sense
     - analog
     - 1.8 V
     - electrode bottom plate, into the sense diode
   * - clk
     - input
     - 1.8 V
     - 10 kHz conversion clock
   * - rst_n
     - input
     - 1.8 V
     - reset, asserted low
   * - code[7:0]
     - output
     - 1.8 V
     - last code, held until the next conversion ends
   * - valid
     - output
     - 1.8 V
     - high for one clock cycle when a new code is registered

4 Conversion Sequence
=====================

One conversion takes ten clock cycles. In the charge cycle S1 connects the
reference output to the top plate, which ramps for 100 us (to about 2.5 V at
1.5 pF), and S5 and S6 track the diode currents in its second half. In each
of the eight bit cycles the comparator is reset while clk is high and
integrates the net current at x while clk is low; comp is registered at the
next rising edge. The plate-reset cycle discharges both plates and raises
valid with the new code. After rst_n rises the logic runs five warm-up
cycles, in which the DAC reference loop settles on a warm-up current, so the
first conversion is valid. While S1 is open the charge current is steered to
vss, so the reference source never leaves saturation.

After power-up, the bias copies of the 1.8 V side need up to about 0.5 ms
to settle (section 6, startup bench), and rst_n must be held low for that
time plus the reset of two clock cycles. These times hold for supplies that
rise within 10 us, counted from the end of the rise. After a rise of 1 ms at
the slow corner, this reset leaves the first conversion outside the
specification's 4 LSB at 20 pF, so that conversion is not valid: it read 223
against 228.75 from equation (5), and the second conversion 229, while the
DAC bias line was still settling at the first charge cycle (a scratch run of
the whole converter from power-up with the extracted DAC array, outside the
benches and CI). The startup bench's supplies rise in 10 us, and it holds
the bias copies alone. No bench of the project simulates the whole converter
from power-up; every converter bench starts from an operating point.

The DAC holds the MSB trial (code 128) from the start of the charge cycle.
The reference copy's gate follows ref while bit 7 is on, so the DAC
reference settles on each conversion's own I_sum through the charge and
the first half of the bit-7 cycle, also in the first conversion after the
electrode changed in the plate reset. Near the carry into 128 the trial
current is not settled in the MSB window (section 6). The gate is held only
in the plate reset and in the warm-up cycles in which S1 is closed.

The plot below shows the second conversion of a 5 pF electrode at typical,
from the schematics with the extracted DAC array (sign-off run at commit
f017d15, drawn by tools/plots.py).

.. image:: conversion_waveform.png
   :width: 90 %

5 Operating Conditions
======================

The converter is specified over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - vhv (V)
     - 4.5
     - 5.0
     - 5.5
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Electrode Cs (pF)
     - 1.5
     -
     - 20
   * - Reference current (nA)
     -
     - 51.2
     -
   * - Clock (kHz)
     -
     - 10
     -

The sign-off corners pair slow transistors (ss) with 1.62 V, 4.5 V, 0 C and
high resistors and capacitors, and fast transistors (ff) with 1.98 V, 5.5 V,
70 C and low resistors and capacitors. The block benches were also run at the
crossings of these ranges (rangecdc Corner Crossings, section 2).

An electrode brings its own pads and wiring beside the bench's 0.5 pF on
each terminal. The held code was characterised with 2, 5 and 10 pF more on
top or on sense, at 1.5 and 20 pF, at tt, slow and fast (``make
parasitics``, the hold bench on the transistor schematics with the
extracted DAC array, run at 56e45de). The table below gives, for each
terminal, the largest extra capacitance for which the held code stays
within 1 LSB of equation (5) with the corner's Cr, and the worst error and
shift from the bench's pads there.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Terminal
     - Largest extra within 1 LSB (pF)
     - Worst error there (LSB)
     - Worst shift there (LSB)
   * - top
     - 10 (the largest tried)
     - -0.66 (fast, 20 pF)
     - -0.56 (fast, 20 pF)
   * - sense
     - 10 (the largest tried)
     - -0.80 (fast, 1.5 pF)
     - -1.47 (fast, 1.5 pF)

Sense is the sensitive terminal. Its shift grows quickly from 5 pF (-0.14
LSB) to 10 pF (-1.47 LSB) at fast and 1.5 pF, and 5 pF is the largest extra
on sense that moves the held code by less than 1 LSB at every corner. These
are held codes, which the DAC and the comparator do not enter. No row holds
them, and CI does not run the characterisation.

6 Performance
=============

The table below gives the figures of one whole sign-off run at commit
f017d15 in ngspice 45. Every block is simulated from its transistor
schematic with estimated wire loads, except the DAC unit array, which is the
netlist extracted from its drawn layout. Rows marked model come from the
converter model (section 11), with its parameters taken from the transistor
blocks at the same corner and mismatch draw. Rows marked project are the
project's own. After that run the benches changed their solver settings and
the iref bench its sweep spans, with no change to a circuit; the whole
sign-off run at commit 0c04d69 gave the same figures to the precision of
this table, except the hold drift at fast, 0.270 LSB, and the comparator
resolve time at fast, 80.2 us (rangecdc Design Notes, section 1.77).

.. list-table::
   :header-rows: 1
   :widths: 44 12 11 11 11 11

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Conversion error at 1.5, 5 and 20 pF, two conversions each (LSB)
     - 4
     - 0.62
     - 0.36
     - 0.64
     - schematic, extracted DAC
   * - Codes at 1.5, 5 and 20 pF
     -
     - 51, 171, 231
     - 37, 162, 229
     - 67, 179, 234
     - schematic, extracted DAC
   * - Equation (5) with the corner's Cr at 1.5, 5 and 20 pF
     -
     - 51.2, 170.7, 231.6
     - 36.6, 162.0, 228.7
     - 66.4, 179.2, 234.4
     - corner's Cr
   * - Conversion error either side of the carries into 64, 128, 160 and 192, both conversions, the second after an electrode step from 1.5 or 20 pF (LSB, project)
     - 0.78
     - 0.62
     - 0.36
     - 0.64
     - schematic, extracted DAC
   * - Drift of the held difference over one conversion (LSB)
     - 2
     - 0.027
     - 0.032
     - 0.269
     - schematic, extracted DAC
   * - Comparator resolve time at +0.5 and -0.5 LSB (us)
     - 100
     - 71.0
     - 68.2
     - 80.1
     - schematic, extracted DAC
   * - Total power at 1 kS/s and Cs = 20 pF (uW)
     - 2.0
     - 1.61
     - 1.44
     - 1.78
     - schematic, extracted DAC
   * - Power from vdd and from vhv at 1 kS/s and Cs = 20 pF (uW)
     -
     - 0.98, 0.63
     - 0.87, 0.57
     - 1.08, 0.70
     - schematic, extracted DAC
   * - Bias copies within 1 % after power-up (us, project)
     - 600
     - 453
     - 515
     - 381
     - schematic
   * - Untrimmed error of the held code in the DC mirrors bench, front end in track, at 1.5, 5 and 20 pF, worst of 20 mismatch draws (LSB, project)
     - 10
     -
     - 7.62
     - 7.16
     - schematic
   * - Code shift at 5 pF, vhv from 4.5 to 5.5 V (LSB, stretch)
     - 1
     - 0
     - 0
     - 0
     - schematic, extracted DAC
   * - Phase margin of the DAC reference loop (deg, project)
     - at least 45
     - 54.8
     - 56.9
     - 53.5
     - schematic
   * - DNL of the drawn array's bit weights, worst of 20 mismatch draws (LSB)
     - 0.75
     -
     - 0.617
     - 0.483
     - extracted DAC
   * - Trial-current error in the integrate windows (LSB, project, unmet)
     - 0.25
     - 0.46
     - 0.46
     - 0.91
     - schematic, extracted DAC
   * - DNL, worst of 20 mismatch draws (LSB)
     - 0.75
     -
     - 0.41
     - 0.35
     - model
   * - INL against the best-fit line, worst of 20 mismatch draws (LSB)
     - 1
     -
     - 0.35
     - 0.27
     - model
   * - INL without mismatch (LSB, project)
     - 1
     - 0.03
     -
     -
     - model
   * - ENOB with mismatch and the estimated noise, worst of 20 draws (bit, stretch, unmet)
     - at least 7.4
     -
     - 6.93
     - 6.95
     - model
   * - Model code against transistor code at 1.5, 5 and 20 pF (code)
     - 1
     - 1
     - 0
     - 0
     - model and schematic, extracted DAC
   * - Model code against transistor code at the carries cases (code, project)
     - 1
     - 1
     - 0
     - 1
     - model and schematic, extracted DAC

The trial-current row and the ENOB stretch row are not met. The trial
current's worst window is the MSB's at 5 and 20 pF, the same in both
conversions. The conversion error stays within 0.64 LSB at 1.5, 5 and
20 pF. Near the carry into 128, an electrode can read the code below the
nearer one, whether it is still or has just stepped up, because the trial
current in the MSB window is not settled (trial-current row, unmet). An
electrode of 127.8 from equation (5) held still reads 127 in both
conversions at tt and fast (0.80 LSB), and at fast 127.95 reads 127
(0.95 LSB); a step from 1.5 pF up to 127.8 reads 127 at tt and fast. At
fast, 64.4 held still reads 65 (0.6 LSB). These come from scratch runs of
the whole converter outside CI (the step case at commit f017d15), with a
reset of two clock cycles, 0.5 pF pads and the extracted DAC array. The
carries bench converts the electrode above each carry only after a step
down from 20 pF, so it holds none of them (rangecdc Design Notes, section
1.68). Two electrodes of the convert bench read the code next to the nearer
one: 20 pF at tt (231 against 231.6) and 1.5 pF at fast (67 against 66.4).
The specification's 4 LSB holds, with a margin of about 3.4 LSB at 1.5, 5
and 20 pF without mismatch. The ENOB misses its stretch limit because of the
estimated noise (section 10), not the linearity.

The transfer curve below gives the model's code at each corner against Cs,
with the whole converter's codes (schematics with the extracted DAC array,
first conversion of each agreement case) as circles and equation (5) with
Cr = 1 pF dotted. It was drawn by tools/plots.py from the block readings and
records of the sign-off run at commit f017d15.

.. image:: transfer_curve.png
   :width: 90 %

The SAR logic passes its self-checking testbench over every code with no
failure, and no output is unknown after reset in Icarus. Through the
sky130_fd_sc_hd OpenROAD flow it routes with no violation, and its worst
slack over the slow and fast Liberty corners with a 5 % derate is 29997 ns
(setup) and 0.106 ns (hold).

7 Power
=======

The power at Cs = 20 pF (sign-off run at commit f017d15, schematic with the
extracted DAC, power bench) is given by supply and corner in the table below.
The corners are those of section 5. The logic is not counted. The split
between the blocks of one supply has not been simulated. The 1.8 V side's
bias copies are taken from vdd through one NMOS copy of the reference, so vhv
carries the reference source, the charge current, the top-plate switches and
the level shifters that drive them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Supply
     - tt (uW)
     - slow (uW)
     - fast (uW)
   * - vhv: reference source, charge current, top-plate switches, level shifters
     - 0.63
     - 0.57
     - 0.70
   * - vdd: bias copies, held copies, inversion mirror, DAC, comparator, drivers
     - 0.98
     - 0.87
     - 1.08
   * - Total (limit 2.0)
     - 1.61
     - 1.44
     - 1.78

The typical total misses the design's aim of 1.5 uW by about 0.11 uW; the
specification's limit of 2 uW holds at every corner.

8 Area
======

The DAC unit array is drawn, and signoff measures its layout. The other
blocks have no layout yet. Their figures below are estimates, the sum of each
block's gate areas, junction areas and MIM plates from its schematic
(rangecdc.area), with no spacing, wells, guard rings or routing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Area (um2)
     - Source
   * - dac_array
     - 71524
     - drawn layout
   * - dac_steer
     - 9363
     - estimate
   * - sc_interface
     - 5984
     - estimate
   * - iref_source
     - 5737
     - estimate
   * - comparator
     - 179
     - estimate
   * - inversion_mirror
     - 135
     - estimate
   * - drivers
     - 104
     - estimate

The drawn array is shown below (doc/dac_array_layout.png, drawn from the
layout that layout/dac_array.tcl builds).

.. image:: dac_array_layout.png
   :width: 60 %

9 Changes from the Published Design
===================================

The converter keeps the published design's 51.2 nA reference current, 1 pF
reference capacitor and 100 pA per LSB. Two changes were made, listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Parameter
     - Published
     - rangecdc
     - Reason
   * - Charge time
     - 200 us
     - 100 us
     - At 200 us the top plate of a 1.5 pF electrode would ramp by 4.1 V
       and reach the 4.5 V rail of the slow corner; at 100 us it reaches
       about 2.5 V.
   * - Low-voltage supply
     - 1 V
     - 1.8 V
     - The kit's core devices and its standard cells (sky130_fd_sc_hd,
       typical Liberty at 1.80 V) run at 1.8 V, so the analog side
       shares the logic's supply and the comparator drives the logic at its
       own levels.

10 Mismatch and Noise
=====================

The specification judges the conversion error without mismatch, and there
is no trim. The table below gives the held code of the DC mirrors bench in
track with mismatch: the front end is held in track at DC with bench currents
in place of the diode currents, and the held code, the net current into x in
DAC units, is taken against equation (5) of the same draw's diode currents,
over the bench's 20 draws at each corner (transistor schematics, sign-off run
at commit f017d15). It understates the converter's untrimmed error with
mismatch. The whole converter, in hold, reads further from equation (5) in
the same draws: at slow and 5 pF, with the front end held and x pinned at
the comparator's trip level, a scratch run of the transistor schematics
outside CI gave a sigma of 4.4 LSB and a worst draw of +10.0 LSB, in a draw
where the mirrors bench gives -1.77 LSB. The mismatch that acts only in the
held converter is not traced, and no row of the specification covers this
error.

The project's row bounds the mirrors bench's worst draw at 10 LSB; the
design aimed at 6 LSB and misses that aim. In that bench the largest part is
the PMOS return to the reference units, whose gain spreads with 1.6 % (slow)
and 1.4 % (fast) sigma over the draws; the inversion mirror's gain spreads
with 0.5 % sigma.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - 1.5 pF (LSB)
     - 5 pF (LSB)
     - 20 pF (LSB)
   * - slow, worst draw
     - -3.60
     - -6.20
     - -7.62
   * - slow, range
     - -3.60 to +3.27
     - -6.20 to +5.26
     - -7.62 to +6.74
   * - slow, sigma
     - 1.84
     - 3.09
     - 3.83
   * - fast, worst draw
     - +3.47
     - -5.67
     - -7.16
   * - fast, range
     - -2.75 to +3.47
     - -5.67 to +5.01
     - -7.16 to +5.93
   * - fast, sigma
     - 1.65
     - 2.83
     - 3.53

In the linearity bench's 20 draws at each corner of the same run, the
converter model's worst untrimmed error of the converted code is 8.25 LSB
(slow) and 7.63 LSB (fast), both at 20 pF, and in the worst draws up to 7 of
the 256 codes lie beyond any electrode. The model has not been compared with
the whole converter with mismatch.

The noise figures below are estimates, because ngspice has no periodic
noise analysis and its devices are silent in transient. Each comes from
.noise at the operating point of the model's block run at typical, without
mismatch (linearity bench, sign-off run at commit f017d15). The diode noise
of each hold node is taken through the measured transfer from the diode to
the hold node, over the hold node's band, and the kT/C of the hold capacitor
is added.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Source
     - Estimate
     - At 1.5 pF (LSB rms)
   * - Current noise into x with the comparator integrating, averaged over
       the 50 us window, in each decision
     - 21.6 pA rms
     - 0.26
   * - Sampled noise of the Cs hold node (sense diode noise through the
       hold transfer, and kT/C of 3.5 pF), in each conversion
     - 45 uV rms, 0.12 % of the held current
     - 0.28
   * - Sampled noise of the Cr hold node (Cr diode noise through the hold
       transfer, and kT/C of 3.2 pF), in each conversion
     - 49 uV rms, 0.13 % of the held current
     - 0.38
   * - All three, in quadrature
     -
     - 0.54

The held currents carry the 24 nA standing bias as well as the displacement
currents, so their sampled noise is large against the LSB. With these
estimates the ENOB is 6.93 to 7.05 bits over the 40 draws, against the
stretch limit of 7.4 bits.

The DNL and INL of the draw with the largest INL (slow corner, sample 10)
are plotted below (model, sign-off run at commit f017d15, tools/plots.py).
The INL is taken against the best-fit straight line of the code transitions
against (Cs - Cr)/(Cs + Cr).

.. image:: linearity_worst_draw.png
   :width: 90 %

11 Converter Model
==================

The model (rangecdc.model) computes the code from the converter's currents.
The charge current splits between Cs, Cr and the top plate's 0.57 pF of pad
and wiring, each held copy, the inversion mirror and the PMOS return are a
straight line of gain and offset, every held current carries its injection
step and droop from the hold edge, the DAC is its eight measured bit weights
and half-LSB current in units, and the comparator keeps a trial when the net
current at x reaches its threshold. The threshold is the current that
cancels x's step at the comparator's release by the end of the 50 us
window, 4.6 pA at typical.

Every parameter comes from one ngspice run of the transistor blocks
(benches/model_blocks.sp) at the corner and mismatch draw of the bench that
uses the model: operating points at the 5 pF currents with one step of each
diode current, the noise analyses of section 10, and a transient of the
comparator's release and of 820 us of hold. The table below lists the
typical values without mismatch from the linearity bench of the sign-off
run at commit f017d15; every run writes its own list with the source of
each value into parameters.txt in its run folder. Each injection step is
read 20 us after the hold edge against a settled reading before it
(rangecdc Design Notes, section 1.71).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Parameter
     - Value
     - Source
   * - Gains of M1B, M2B, M1C and M2C against half of the diode current (%)
     - +0.08, +0.04, +0.08, +0.07
     - sc_interface
   * - Gain of the inversion mirror (%)
     - +0.01
     - inversion_mirror
   * - Gain of the PMOS return to the 32 reference units (%)
     - -0.05
     - dac_steer, dac_array
   * - Injection step of M1B, M2B and ref (ppm)
     - 271, -63, 317
     - sc_interface
   * - Droop of M1B, M2B and ref (ppm/ms)
     - -79, -86, -164
     - sc_interface
   * - Capacitance of x at 10 kHz (fF)
     - 164
     - all devices on x

