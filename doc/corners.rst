.. ----------------------------------------------------------------------------
.. corners.rst  block benches at the crossings of the specified ranges
.. ----------------------------------------------------------------------------

==========================
rangecdc Corner Crossings
==========================

1 Crossings Run
===============

The sign-off corners pair slow transistors with low supplies and 0 C, and fast
transistors with high supplies and 70 C. The shortest bench of each block was
also run, outside CI, at the crossings that the specified ranges allow. The
figures below are from the transistor schematics, with the DAC array
extracted where a bench holds it, and were made with the command

``tools/crossings.sh signoff/rangecdc.toml iref startup power frontend mirrors dac dacbias comparator_block drivers``

and ``tools/crossings.sh signoff/dac_array.toml dacweights``. The script runs
``signoff sim CONFIG BENCH --corner C --at ... --samples 0`` for the first four
crossings, and plain ngspice on the typical deck with the resistor and
capacitor corners swapped for the last two. No mismatch is drawn.

The crossings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Crossing
     - Setting
   * - slow, 70 C
     - ss, 1.62 V, 4.5 V, res and cap high, 70 C
   * - fast, 0 C
     - ff, 1.98 V, 5.5 V, res and cap low, 0 C
   * - slow, high supplies
     - ss, 1.98 V, 5.5 V, res and cap high, 0 C
   * - fast, low supplies
     - ff, 1.62 V, 4.5 V, res and cap low, 70 C
   * - passives high, low
     - tt, 1.8 V, 5.0 V, 27 C, res and cap both high or both low

2 Results
=========

Each block's judged figure is given at every crossing in the table below.
The dacweights bench holds the array alone with its bit lines at fixed
voltages, so the supply crossings do not apply to it, and the dac bench
takes no vhv.

.. list-table::
   :header-rows: 1
   :widths: 20 20 10 10 10 10 10 10

   * - Bench
     - Figure (limit)
     - slow, 70 C
     - fast, 0 C
     - slow, high supplies
     - fast, low supplies
     - passives high
     - passives low
   * - iref
     - compliance headroom, mV (350)
     - 200
     - 190
     - 200
     - 200
     - 190
     - 190
   * - startup
     - bias copies within 1 % after power-up, us (600)
     - 433
     - 460
     - 482
     - 410
     - 447
     - 447
   * - power
     - total at Cs = 20 pF, uW (2.0)
     - 1.44
     - 1.79
     - 1.79
     - 1.44
     - 1.62
     - 1.62
   * - frontend
     - split error, LSB (1.5)
     - 0.37
     - 0.30
     - 0.28
     - 0.60
     - 0.30
     - 0.31
   * - mirrors
     - bend, LSB (0.6)
     - 0.013
     - 0.001
     - 0.001
     - 0.056
     - 0.003
     - 0.003
   * - mirrors
     - untrimmed held-code error without mismatch, LSB (10)
     - 0.09
     - 0.16
     - 0.17
     - 0.17
     - 0.18
     - 0.18
   * - dac
     - full-scale error, LSB (1.0)
     - 0.12
     - 0.05
     - 0.06
     - 0.15
     - 0.05
     - 0.05
   * - dacbias
     - phase margin, deg (45)
     - 59.6
     - 49.7
     - 56.8
     - 53.5
     - 58.4
     - 50.6
   * - comparator_block
     - resolve time, us (100)
     - 68.8
     - 69.4
     - 69.8
     - 69.0
     - 69.4
     - 67.6
   * - comparator_block
     - reset injection, mV (5)
     - 0.34
     - 1.67
     - 0.98
     - 0.79
     - 0.75
     - 0.75
   * - drivers
     - worst delay, ns (100)
     - 5.84
     - 3.45
     - 4.48
     - 4.59
     - 4.59
     - 4.45
   * - drivers
     - static power, pW (10000)
     - 156
     - 113
     - 81
     - 521
     - 43
     - 43
   * - dacweights
     - DNL, LSB (0.75)
     - 0.0001
     - 0.0008
     - n/a
     - n/a
     - 0.0
     - 0.0

3 Failure Found
===============

The first pass gave the DAC reference loop 44.2 degrees of phase margin at
fast, 0 C, below the 45 degree row. The compensation capacitor on the helper
node was raised from 1.46 to 1.92 pF (rangecdc Design Notes, section 1.41).
Every other block held its row at every crossing.

The iref, startup, power, frontend, mirrors, dac and dacbias rows were run
again at commit f017d15, one bench to an invocation of the script, after the
inversion mirror with its half-bias pair, the 1.8 V side's bias copies taken
from vdd and their start-up kick (sections 1.73 to 1.75), and the table gives
those figures. The startup and power benches and the mirrors bench's
untrimmed error were run at the crossings for the first time; with no
mismatch drawn the untrimmed error shows only the systematic part. The
highest power, 1.79 uW, comes at the fast, 0 C and slow, high-supply
crossings, both with 1.98 V and 5.5 V. The frontend split fell from up to
1.28 LSB to at most 0.60 LSB, as in the sign-off corners (1.25 to 0.27 LSB
at slow); the standing biases of the front end now come from the new 1.8 V
copies, and that cause was not isolated by a run of its own. The loop margin at fast, 0 C is 49.7 degrees.
The comparator_block, drivers and dacweights rows are from the first pass;
their benches hold none of the changed blocks.
