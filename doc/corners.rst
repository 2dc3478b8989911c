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

``tools/crossings.sh signoff/rangecdc.toml iref frontend mirrors dac dacbias comparator_block drivers``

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
   * - frontend
     - split error, LSB (1.5)
     - 0.66
     - 0.66
     - 1.28
     - 0.85
     - 0.60
     - 0.62
   * - mirrors
     - bend, LSB (0.6)
     - 0.013
     - 0.002
     - 0.003
     - 0.057
     - 0.004
     - 0.004
   * - dac
     - full-scale error, LSB (1.0)
     - 0.09
     - 0.07
     - 0.04
     - 0.16
     - 0.06
     - 0.06
   * - dacbias
     - phase margin, deg (45)
     - 59.8
     - 49.9
     - 56.9
     - 53.6
     - 58.5
     - 50.7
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

The iref, frontend, mirrors, dac and dacbias rows were run again after the
changes of sections 1.43 to 1.47 and 1.49 (the cascode on the PMOS return's
copy, the single warm-up switch, the steered charge current, the L 4 um bit
cascodes and both cascode gate diodes of iref_source), on the schematics of
the commit that brought section 1.49, and the table gives those figures.
Against the run at commit 30aa7b3 only the iref headroom (up by 10 to 40 mV)
and one frontend figure (1.29 to 1.28 LSB) changed. The loop margin at fast, 0 C is
now 49.9 degrees, lower than the 54.5 degrees after the first fix, mostly
from the longer bit and reference cascodes. The comparator_block, drivers
and dacweights rows are from the first pass; their benches hold none of the
changed blocks.
