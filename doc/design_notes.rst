.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

======================
rangecdc Design Notes
======================

1 Failures and Fixes
====================

Each note gives a failure met while designing, its cause and the fix taken.

1.1 Comparator bias mirror stopped ngspice
------------------------------------------

A 25 nA starving device drawn as one pfet_01v8 (W 5 um, nf 5, L 4 um) stopped
ngspice with "Vsat at current temperature is not positive", and W 4 um did the
same. Both widths fall in a kit bin whose parameters fail at that length. Every
bias mirror of the comparator is now built from repeated W 1 um, L 4 um unit
instances, which also keeps the ratios inside one bin.

1.2 Comparator trip point too low for the devices on x
-------------------------------------------------------

With nfet_01v8 input devices, x rested at 0.40 V (fast), 0.47 V (typical) and
0.53 V (slow) in reset, and W/L changes moved it by less than 30 mV. That left
the NMOS cascodes on x without headroom. The inputs are now nfet_g5v0d10v5
(W 0.42 um, L 1 um), which put x at 0.53, 0.65 and 0.75 V.

1.3 Short PMOS leak at the fast corner
--------------------------------------

A 0.15 um pfet_01v8 with Vgs = 0 passes 0.89 nA at ff and 70 C, which swamps a
42 pA half LSB through the comparator's reset switch. The reset PMOS and all
thin-oxide driver logic use L = 0.5 um (16 fA off current).

1.4 Level-shifter leakage from vhv
----------------------------------

nfet_g5v0d10v5 pull-downs at L = 0.5 um leaked about 0.2 nA each with 5.5 V on
the drain, 2.2 nA of static vhv current at the fast corner. They moved to
L = 1 um, which gives 0.24 nA for all four shifters.

1.5 Supply current rang under the trapezoidal rule
---------------------------------------------------

i(vdd) rang by about 170 nA between time steps long after every logic edge,
which hid the static current. Every simulation now uses Gear integration.

1.6 Long subcircuit headers lost their ports
--------------------------------------------

xschem writes a long top-cell header as a commented .subckt line with commented
continuation lines, and the netlist step restored only the first, so drivers
lost 25 of its 41 ports. The continuation lines are now restored as well.

1.7 d_cosim vectors are read MSB first
--------------------------------------

The first whole-converter logic run never left reset. d_cosim maps the first
node of an instance's vector to the most significant bit, so the clock was
read as the comparator. The bench lists every vector MSB first.

1.8 Logic registers saw no reset at time zero
---------------------------------------------

Under Verilator a register with an asynchronous reset is reset only on an
edge, and a reset that is low from time zero gives none, so phi2 started low.
The logic now forces its safe outputs from rst_n directly, and its registers
are reset by the first clock edges of the held reset.

1.9 Held split error from plain diodes
--------------------------------------

With a plain diode and cascoded copies, the copies sat 0.1 to 0.3 V below the
diode's drain voltage, and nfet_01v8 moves about 1.2 % per 100 mV whatever its
length, so the held split was up to 5 LSB high. Each diode drain is now
cascoded from the same gate as its copies, so diode and copies share their
drain voltage.

1.10 Bias copies kicked when S1 opened
--------------------------------------

When S1 opens, iref_out slews about 3 V to vhv, and the output cascode's Cgd
kicked the shared cascode gate node, which starved the input branch for about
50 us. The output cascode now has its own gate diode, so only the idle output
branch is disturbed.

1.11 Hold droop from the simulator's gmin
-----------------------------------------

The hold nodes drooped about 3 mV/ms even at 27 C. ngspice places gmin
(1e-12 S) across every junction, 0.45 pA per diffusion at 0.45 V, which is
more than the kit's junction leakage at 70 C. Every simulation now sets
gmin = 1e-15 S.

1.12 Differential injection of the track switches
-------------------------------------------------

With 1 us drive edges the S5 and S6 channel charge left mostly through the
diode side and dipped the slow Cr diode node (6 nA at 20 pF), and the dip was
sampled. With a hold-side dummy alone the held split was 2 to 3 LSB high. A
second half-size dummy on the diode side brought it to 0.5 to 0.9 LSB.

1.13 LVT inversion mirror off by 1 %
------------------------------------

The inversion mirror on pfet_01v8_lvt, chosen to keep its input node high, was
1 % off unity with x at 0.8 V because of drain-induced barrier lowering at
the output cascode. It is now a pfet_01v8 self-biased cascode mirror, within
0.01 % for x from 0.3 to 1.3 V.

1.14 DAC reference loop unstable
--------------------------------

With W 5 um, L 10 um units the reference loop had a phase margin of -18 deg at
typical. The kit's model gives each unit a gate-drain transcapacitance of
about -23 fF at 92 pA, which puts a right-half-plane zero near 17 kHz, below
unity gain. The units are now W 10 um, L 5 um (zero near 25 kHz), a 1.46 pF
MIM on the helper node holds unity gain near 7 kHz, and the follower runs at
233 nA.

1.15 First conversion wrong after reset
---------------------------------------

The first conversion after reset read 240 at every electrode while the second
was right. In reset the diodes carry no current, so the reference copies give
nothing and the DAC gate line sits at 0 V. The helper node then slews on the
3 nA reference copy into its 1.46 pF compensation capacitor and needs about
480 us. sc_interface now sinks a warm-up current of about 28 nA from ref while
track and plate reset are both on, which happens only in reset, and reset must
be held for at least 950 us after power-up. The first conversion then reads
the same code as the second.

1.16 Reset between ngspice runs broke the logic state
-----------------------------------------------------

Running three electrodes in one deck with alterparam and reset gave codes of
0 and 240 where single runs were right, because the d_cosim instance keeps its
state across an ngspice reset. Each electrode now runs in its own ngspice
process.

1.17 Bench reference current 8 % high
-------------------------------------

The 1 GOhm in parallel with the bench's 51.2 nA source drew about 4 nA at
4.15 V, so every copy ran 8 % high. The converter fixture uses 10 GOhm.

1.18 Comparator bench read the net current during reset
-------------------------------------------------------

The first comparator bench with the real devices on x read the net current at
the falling clock edge, where the comparator's reset was still closed and
carried about 150 pA into the held x node. The trim was then 1.9 LSB off and
the +0.5 LSB case decided wrong. The net current is now read late in the
integrate half of the cycle, when x sees only the comparator's input gate.

1.19 A comment read as a Verilator directive
--------------------------------------------

The first logic build stopped with BADVLTPRAGMA, because a comment in the
d_cosim wrapper began with the word Verilator and was read as a directive.
The comment was reworded.

1.20 vlnggen built no library from SystemVerilog sources
--------------------------------------------------------

vlnggen names its library after the first source ending in .v and, given only
.sv files, compiled the model but linked no library. The Makefile links the
wrapper in under a .v name.

1.21 String tests in ngspice control loops
------------------------------------------

A control loop that chose the electrode with `if $label eq 1p5` took every
branch, because eq compares the labels as numbers, and a raw file named
convert_$label.raw lost its label to the variable name. The case decks were
replaced by one deck per electrode with its parameters set by the case runner.

1.22 Reference copies bent the transfer beyond the INL limit
--------------------------------------------------------------

With one 25 um2 reference copy per side, 20 mismatch draws of the mirrors bench
at the slow corner gave a standard deviation of 3.4 % for the difference of the
two reference-copy gains (c - d) and a bend of up to 2.35 LSB. The diode, half
copy and reference copy of each side are now 40, 20 and 20 units of W 5 um,
L 5 um. Three sizes were tried, all with the mirrors bench and the frontend
bench at slow, typical and fast:

- 20, 10 and 10 units with a 4 nA standing bias: bend up to 0.96 LSB (slow) and
  0.78 LSB (fast), held split within 1.0 LSB.
- 40, 20 and 20 units with a 4 nA, then a 12 nA standing bias: bend up to
  0.56 LSB at slow, but the Cr branch at 20 pF no longer settled in the 100 us
  charge (held split up to 3.2 LSB in the first conversion at slow).
- 12, 6 and 6 units of W 10 um, L 10 um (the same area as 48, 24 and 24):
  held split 15 LSB in the first conversion at slow.

The kept size, 40, 20 and 20 units with a 24 nA standing bias, gives a bend of
at most 0.45 LSB (slow) and 0.40 LSB (fast) and a held split within 1.21 LSB.

1.23 Diode nodes started each charge from 0 V
---------------------------------------------

S3 and S4 clamped the bottom plates to vss in reset, so each diode node had
to charge its gate capacitance from 0 V with its own small current when the
charge cycle began. With the larger diodes the Cr branch at 20 pF had not
reached its current when the hold began. S3 and S4 now clamp each plate to a
follower one cascode-bias Vgs below ib_cas (about the diode's own level), and
the Cr side has its own follower so that the electrode's discharge through
Cs does not pull it down. The standing bias went from 4 to 24 nA, which
shortens the Cr branch's time constant at 20 pF.

1.24 Reference-copy gain 2 % high at the fast corner
-----------------------------------------------------

The mirrors bench showed the sense side's copies 2.1 to 3.0 % above their
nominal ratio at the fast corner with no mismatch, against 0.2 to 0.4 % on
the Cr side, which alone bent the transfer by 0.56 LSB. At 50 nA the diode's
two cascodes needed a large Vgs with their drain at the low diode voltage,
so the diode ran at a lower Vds than its copies. Each diode now has eight
cascodes and each copy four, which keeps the diode saturated. The systematic
bend fell to 0.08 LSB at fast.

1.25 DAC loop phase margin fell with the extracted array
--------------------------------------------------------

The first layout put 262 fF on bref against the 40 fF estimate, 36 fF of it to
the gate line, and the reference loop's phase margin fell to 45.2 degrees at
typical and 44.1 degrees at fast. The drain contacts now cover only the middle
1 um of each unit, the bit lines are on a 0.9 um pitch, the spines on 2.0 um,
and bref has its own short spine at the centre. bref fell to 104 fF and the
margin returned to 49.0, 51.4 and 47.8 degrees.

1.26 Magic renamed the cell when saving into a folder
-----------------------------------------------------

`save build/layout/dac_array.mag` named the cell after the whole path, which
then reached the GDS. The layout script changes into the folder before it
saves.

1.27 Blank layout picture
-------------------------

KLayout's save_image_with_options with the kit's layer properties wrote a
blank PNG. The picture script uses save_image.

1.28 Track start disturbed the DAC reference
--------------------------------------------

S5 and S6 joined the hold nodes to diode nodes just released from 0 V, the
reference copies collapsed and the unit gate line dipped by 13 mV. The logic
now closes S5 and S6 only at the falling clock edge of the charge cycle, and
the gate of the PMOS return's copy is held on 4 pF from the plate reset until
S1 opens.

1.29 The reference loop followed the tracked current
----------------------------------------------------

The tracked and held copy currents differ by 2 to 3 % through the injection
at the hold edge. The difference is common to both sides, but the DAC loop
followed the tracked value during the charge and had to recover after it.
This is why the reference is held through the charge cycle.

1.30 The first hold network injected on the held node
-----------------------------------------------------

A switch that touched ref_held during the track moved it by 1.1 to 1.4 mV.
The network was reordered so that only two compensated switch events, each
with half-size dummies, touch the held node.

1.31 Dump at vdd kicked the gate line at every trial change
-----------------------------------------------------------

Each bit tail stepped by 1.15 V between dump and x. dump now follows a
thick-oxide replica of the comparator input, about 60 mV below x's reset
level.

1.32 x's swing moved the bit-cascode bias
-----------------------------------------

The cascode bias node moved by 2.5 mV with 2 pF on it. It now has 6 pF, and
x is clamped from below by a replica-biased NMOS and from above at about
1.25 V.

1.33 Short reset left the gate line at 0 V
------------------------------------------

After a reset of two clock cycles the gate line still needed about 480 us on
the 28 nA warm-up. The warm-up branch is doubled to about 56 nA, and the
logic runs five warm-up cycles after rst_n rises, because the loop follows the
held currents only while S1 to S6 are all open.

1.34 ngspice keeps the last .param
----------------------------------

A case parameter written before the deck's own default was overridden by it.
The case runner writes the case parameters last.

1.35 numpy 2 has no trapz
-------------------------

The settling measurement used numpy.trapz, which numpy 2 removed. It uses
numpy.trapezoid.

1.36 Comparator latch crawled through reset
-------------------------------------------

With the second stage still driving in reset, comp moved between rails for up
to 43 us at 20 pF, because the second stage sits at its trip point. The
second stage is now opened in reset by switches on rst and rst_b.

1.37 Latch output mid-rail near threshold
-----------------------------------------

With 15 fF on the latch node, inputs within about 3 pA of threshold ramped
slowly through the sampling edge. A buffer keeps the load off the latch, and
10 fF on the first stage damps the latch's kick back into it. The window
shrank to about 0.3 pA.

1.38 Comparator latch leaked at the fast corner
-----------------------------------------------

An LVT PMOS and an L 0.15 um reset switch leaked enough at ff and 70 C that
comp sat at 0.36 to 0.7 V in reset. They are standard-threshold devices at
L 0.5 um.

1.39 Stacked plate-reset devices floated
----------------------------------------

S2 built from three L 20 um devices in series left the inner nodes floating,
at -22 V at power-up and -0.75 V after each S2 edge. S2 is now one NMOS of
L 14 um with its gate driven at vdd level and one PMOS of L 20 um. The kit
has no model for nfet_g5v0d10v5 or pfet_g5v0d10v5 at L 40 um ("could not
find a valid modelname").

1.40 Warm-up node kicked negative
---------------------------------

warm_mid, between the two series switches of the reference warm-up branch,
floats once both open at the start of the charge cycle, and their gates kick
it to -0.35 V (slow). Half-size dummies on s34_b and s56_b brought it to
-0.28 V at fast, still below the -0.2 V row. The plate reset itself stays
above -0.18 V. Fixed in section 1.44.

1.41 DAC loop phase margin 44 degrees at ff and 0 C
----------------------------------------------------

The crossing runs gave the reference loop 44.2 degrees of phase margin at ff,
1.98 V and 0 C, where the units' gm is highest and unity gain moved to
8.4 kHz, close to the right-half-plane zero of the units' gate-drain
capacitance. The compensation capacitor on the helper node went from 1.46 to
1.92 pF (W and L 31 um). The margin is now 54.5 degrees there, and the
convert bench at typical is unchanged (0.671 LSB).

1.42 DAC full-scale error 1.3 LSB at the fast corner
-----------------------------------------------------

The dac bench gives the full scale 1.29 LSB above 255 units at fast, because
the PMOS return's copy MPC runs about 0.7 V further from its source than its
eight diodes. Longer return devices (W 8 um, L 16 um, the same W/L) made it
15.6 LSB and were dropped. A cascode that holds MPC's drain at the diodes'
level is the next step. Fixed in section 1.43.

1.43 PMOS return's copy away from its diodes' drain voltage
-----------------------------------------------------------

A cascode on MPC was first thought impossible, because at the slow corner
the helper node (0.82 V) sits above ref (0.69 V). It is possible with a
cascode that only acts where it is needed: MPK, an LVT PMOS (W 4 um,
L 1 um), takes MPC's drain to helper, and its gate sits one LVT drop below a
return-diode replica (MKD1, MKD2, fed 4 nA by one follower unit MKS), so MPC's
drain is held near ref wherever helper is lower than ref (tt and fast). At
slow the cascode is a closed switch and MPC runs as before. The dac bench
gives 0.07 (tt), 0.28 (slow) and 0.18 LSB (fast) against 0.50, 0.27 and
1.29 before, and the DAC loop's phase margin did not move. A first
replica of standard-threshold devices did not fit under the slow corner's
1.62 V supply and pulled vbk to 0 V.

1.44 Warm-up branch as one switch
---------------------------------

Sizing the dummy of the s34 switch up (0.5, 1, 1.5 and 2 um) moved the
kick on warm_mid from -0.28 V to -0.15 V at tt only slowly, because the
dummy's edge arrives while the main switch still conducts and bleeds to the
sinks. The series pair is gone: one switch SW_warm joins ref to the warm-up
sinks, and its gate warm_en comes from a 5 V NOR of s34_b and s56_b inside
sc_interface, high only in the warm-up cycles. No node floats between
switches, and the lowest node in the hold bench is now -0.09 V (tt, slow)
and -0.18 V (fast, the plate reset itself); after section 1.47 the
sign-off run at 30aa7b3 gives -0.14, -0.12 and -0.17 V.

1.45 The reference output collapsed when S1 opened
--------------------------------------------------

Saving every node of a 5 pF conversion showed what moved ref by 1.9 mV in
the bit-7 window: when S1 opened, the charge current had nowhere to go, the
iref output rose to 3.8 V, its 64 mirror units left saturation, and their
gate charge kicked the mirror gate line shared by every bias output of
iref_source (ib_sub into ref, ib_dac, ib_cas, ib_sense). A switch S1_steer
on s1_b now steers the charge current to vss whenever S1 is open, so the
output branch never leaves saturation. It is weak (L 20 um): with W 1 um,
L 0.5 um the frontend bench's overlapping S1 edges discharged the top plate
through S1 and the steering switch, sense went negative, S5 conducted and
the held split read 294 LSB. Together with the L 4 um cascodes of section
1.46, dac_settle_lsb at tt went from 1.65 to 0.98 LSB. The charge current now flows all the time, which costs about
0.23 uW from vhv: the power bench gives 1.82 uW at tt against 1.59 uW.
Diagnostic copies of the deck, outside the design, with ideal buffers on
the copies' cascode gate and on the clamp and dump copies of ref, or 5 pF on
ib_cas, changed nothing, which is how those paths were ruled out.

1.46 x's swing charges the bit lines
------------------------------------

What is left of dac_settle_lsb comes from x's swing: with a bit steered to x
its tail follows x, and the bit line below the cascode moves by about 2 mV
when x rises by 0.45 V (a cascode gain of about 200). The charge that moves
the bit line's capacitance flows through the cascode and shows as a
trial-current error of up to 1 LSB averaged over the window; the DC part is
only 0.035 LSB. Longer cascodes (L 4 um, with MCR and MCB at the same length
so the bit lines keep their level) brought the 5 pF case from 1.65 to 0.25
LSB together with section 1.45, but the 1.5 and 20 pF cases, where x runs to
its clamps, stay at 0.73 and 0.98 LSB (sign-off run at 30aa7b3). An LVT
upper clamp (x held below 0.76 V) made the error negative in the MSB window.
A gate drive that makes the steering switches a second cascode, with x's
lower clamp raised to keep them in saturation, is the next step.
Ideal-source diagnostics of that drive (d lines at 0.8 and 0.95 V, in a
scratch deck) brought the 20 pF case to 0.33 LSB but made the 1.5 pF case
worse, because x falls to 0.36 V there and the switch leaves saturation.
With the attempts of sections 1.28 to 1.32, 1.45 and 1.49 the row stays
unmet and is listed as out of reach until the whole specification is built;
the switch-as-cascode drive has not been tried in the design.


1.47 iref_source's cascode gate diodes above threshold
------------------------------------------------------

MP_pcas and MP_pcas_out (W 0.42 um, L 20 um, the kit's narrowest and
longest) carried 2.8 nA and sat 41 mV above threshold at tt. A lower diode
current alone raised the cascode gates, took the mirror units' drain
voltage from 166 to 94 mV and cut the bias currents by a quarter. For the
bias outputs both changes together keep every device in subthreshold:
MP_pcas's sink is a fifth of the sink diode (W 0.42 um, L 8 um), and their
cascodes are L 1 um instead of 4 um, so their own drop shrinks by about as
much as the gate rose. MP_pcas is then 33 (tt), 41 (slow) and 24 mV (fast)
below threshold. The same change on the output branch (MP_pcas_out and
MC_out) passed the whole sign-off run but left the output units with less
drain voltage, and the output's step from the top plate's level to vss at
each S1 edge kicked the shared mirror gate again: dac_settle_lsb at 1.5 pF
went from 0.69 to 1.61 LSB (tt) and from 0.58 to 1.74 LSB (slow). The
output branch went back as it was, with MP_pcas_out 41 mV above
threshold; section 1.49 has the fix.

1.48 The last settling window missed at the slow corner
--------------------------------------------------------

The full sign-off run stopped at slow with "7 integrate windows before the
code": the last window of the second conversion closes at the same clock
edge that raises valid, and its end fell one time step after the edge. A
window now belongs to the conversion in which it opens, and a test shifts
the comparator reset after valid by 0.3 and 1 us.

1.49 The output cascode's gate diode in subthreshold
----------------------------------------------------

Why the first attempt of section 1.47 failed on the output branch: MC_out's
drain is the top plate while S1 is closed, and its ramp (about 2.5 V in 100
us at 1.5 pF) pushes charge through MC_out's drain-gate overlap into
pcas_out. Only the diode's sink pulls pcas_out back down, so a smaller sink
current leaves pcas_out high into the MSB window. Saving pcas_out in a
scratch copy of the 1.5 pF convert case at slow: 12 mV high in the MSB
window as it was, 50 mV with 0.7 of the sink current and MC_out twice as
wide, and the DAC reference 0.19 and 0.30 mV off there (trial-current error
-0.65 and -0.89 LSB). A 1 pF capacitor from pcas_out to vhv made it -1.07
LSB.

Fix: the diode is wide instead of starved. MP_pcas_out is W 3 um, L 10 um
at twice the sink diode's current (MN_sink_out W 2 um, 5.7 nA), 37 to 40 mV
below threshold at tt, slow, fast and the crossings ss 70 C and ff 0 C.
MC_out is L 2 um at the same width (a quarter of the area), 0.24 V or more
below threshold, so the units keep 164 mV (slow) to 216 mV (fast) of drain
voltage, more than the 134 to 213 mV they had. In the same scratch case
pcas_out is 20 mV high in the MSB window and the error is -0.60 LSB. The
sign-off benches, one corner each: dac_settle_lsb 0.68 and 0.97 LSB at 1.5
and 20 pF (tt), 0.62 at 1.5 pF and 0.67 worst (slow), iref compliance headroom
190 / 180 / 210 mV, frontend split 0.65 LSB (tt), power 1.83 uW (tt,
against 1.81).

1.50 The logic bench printed no figure for signoff
---------------------------------------------------

The first run of the logic bench under signoff measured neither row: the
testbenches printed "logic.failures = 0", and a command bench's lines are
read under the bench's own name, so signoff looked for "failures = 0". Both
testbenches now print bare names (failures, conversions, unknown_outputs).

1.51 A complete stimulus read as text after its end line
---------------------------------------------------------

tb_sar_logic rejected the stimulus that rangecdc.sar_stimulus wrote. At the
end of a file that ends in a newline, Icarus's $fscanf returns 0 and not -1,
and the reader took any value other than -1 for more text. Only a positive
item count after the end line is now a fault.

1.52 An unknown code in the stimulus was accepted
-------------------------------------------------

$fscanf reads "x" under %d as an unknown integer, and every comparison of it
is unknown and so not true. A code field of "x" passed the range and
agreement checks, and the count in the header could be "x" in the same way.
Every integer and bit field that is read is now tested with $isunknown.

1.53 Code and valid unknown while reset was asserted
----------------------------------------------------

With rst_n declared low at time zero, the reset test counted code and valid
unknown until the first rising clock edge (nine outputs in each sample).
Both registers reset on the falling edge of rst_n, and a variable that starts
low gives Icarus no such edge. The flip-flops that synthesis maps them to
reset on the level of rst_n, so the test now drives rst_n from unknown to low
at 1 ns, as a power-on reset does, and counts from then on.

1.54 The flow's slack failed its own sum
----------------------------------------

The first run of the flow bench stopped with "slack 29997.3184 against
29997.3203": the script checks each path's slack against the required and
arrival times printed above it, and the worst setup path of the SAR logic
ends near 80 us. OpenSTA keeps times in single precision, so there a printed
sum is good to only a few ps. The tolerance is now the report's rounding
plus 2.4e-7 of the two times, which is still far tighter than a factor of 2
or a swapped sign.

1.55 A slack report cut after a whole path still gave a figure
--------------------------------------------------------------

A test that cut the last path from the corner slack report expected a
failure and got a slack instead. The fast corner's setup paths then held
only the asynchronous group, whose slack (29999.54 ns) is larger than that
of the cut clk group (29999.00 ns). Every corner must now report the same
path groups for setup and for hold, or the bench fails.

1.56 Operating points of the model's blocks stepped through gmin
----------------------------------------------------------------

Every operating point of the first model deck, the front end driving the
DAC loop through ref, fell back to gmin stepping and took about 5 s, so a DC
sweep of 41 points ran for minutes. The DAC loop now runs from a bench copy
of the reference current with ref held at the return diode's level, and the
deck sets pivrel 1e-5 with 500 iterations. On the bare circuit the operating
point then converged directly in 163 iterations with the same currents to
1e-7. With the fixtures of 1.57 to 1.59 most analyses still step, and the
cause was not found. The deck runs ten analyses in about 40 s, so the
copies are read at three points instead of swept.

1.57 A 1e12 H inductor stopped the transient
--------------------------------------------

x was held at its trip level by an inductor of 1e12 H, open at every noise
frequency. The transient then stopped at 2.4 ps with "timestep too small".
x is now held through 1 MH and the hold nodes through 1 GH, each with a
series resistor that the deck switches between 1 TOhm (open), 1 Ohm (held)
and, for the hold nodes in the droop transient, 1 POhm.

1.58 Hold-node noise read NaN
-----------------------------

.noise of sense_hold and cr_hold while tracking gave NaN, because the kit
gives a fully-on nfet_g5v0d10v5 negative thermal noise and S5 and S6 are
such switches. The hold nodes' noise is now taken with S5 and S6 open and
each node held at its tracked level: the diode node's noise from .noise and
kT/C of the hold node, whose capacitance comes from its impedance at 1 MHz.
ngspice's integrated total read 4e-5 V2 for a sense-node spectrum whose
integral is 1.5e-9 V2, so the spectra are written out and integrated by
rangecdc.blocks.

1.59 x rested at 0.72 V in the model's blocks
----------------------------------------------

The first operating point took x's level from the comparator's reset
switch, which then carried the 15.8 nA net current of the 5 pF point, and x
sat at 0.721 V against a trip level of 0.654 V. The release step read
0.3 V. A second operating point now takes the net current out of x with a
bench source, and x rests at the trip level.

1.60 Copy steps with the hold nodes held
----------------------------------------

In the first complete run the copies read the same current at all three
points, because the hold nodes were already held at the base level through
1 Ohm. They are now held only after the steps. A control vector also
belongs to the plot of its analysis, so step values set before an
operating point were gone after it; they are kept as variables.

1.61 Mismatch draws lost the top codes
--------------------------------------

Half of the first 20 draws at tt failed with "the sweep reaches only code
247": the untrimmed gain error with mismatch (about 3 % sigma, mostly the
inversion mirror) puts the top codes beyond any electrode. The linearity is
now judged on the codes the sweep reaches, starting 40 LSB below code 0,
with the number unreached printed (up to 34 of 256 in those draws). The
sine for the ENOB fills the reached range; at full scale it had clipped to
3 to 4 bits.


1.62 The electrode step landed in the next track
------------------------------------------------

The first step case (20 pF to the electrode of code 133.0, tt) read 232
and 165, because the bench switch changed Cs at 1.79 ms, inside the second
conversion's track, and not in the plate reset. The fixture had taken the
first conversion's start as 0.5 ms after the clock edge that ends reset
instead of 0.4 ms. The switch now acts 10 us before the next conversion
starts, and the same case reads 232 and 127, the fault of section 1.63.

1.63 The reference carried the previous electrode's current
-----------------------------------------------------------

With Cs stepped in the plate reset from 20 pF to the electrode of code
133.0, the next conversion read 127 at tt (schematic run at b703424, step
case with a 200 us reset). The reference copy's gate ref_held was held from
the plate reset until S1 opened, so the MSB window started on the previous
conversion's I_sum. I_sum changes with the electrode, because the top
plate's pads take about 19 % of the charge current at 1.5 pF and 3 % at
20 pF. At 150 us the gate line stood at 205.0 mV against 200.6 mV settled,
and the MSB trial was 12.25 LSB high. The track-start kick that the hold had
been added for (section 1.28) is gone since the plate clamps hold the diode
nodes near their level (section 1.23): with ref_held on ref through the
charge, the gate line stays within 0.3 mV of its settled level from 45 us
to 150 us of a conversion with no step. A switch MRH (LVT PMOS in its own
well, with a half-size dummy) now joins ref_held to ref whenever bit 7 is
on, and the logic sets the MSB trial from the start of the charge cycle.
The hold remains in the plate reset and in the warm-up's WARM and SETTLE
cycles. The same step reads 232 and 133, with the MSB window 0.17 LSB off
(96a12c9, tt).

1.64 A smaller compensation capacitor left no phase margin
----------------------------------------------------------

To make the DAC loop three times faster, XCC was cut to 18 x 18 um (0.65
pF). The dacbias bench at tt gave 13.8 kHz of unity gain and 4.6 degrees of
phase margin, and 15.3 degrees with three times the follower current. The
gate line's pole does not limit the loop. The reference units' gate-drain
zero (section 1.14) and, by estimate, the pole at bref lie just above
15 kHz, and moving them needs a change in the drawn array or a new gain
stage. XCC stays 31 x 31 um.

1.65 A rejoin at the hold edge settled too slowly
-------------------------------------------------

ref_held joined to ref from the hold edge (a PMOS on db7, logic unchanged)
made the step case read 133, but its MSB window was still 2.38 LSB off at
tt. The 4 pF on ref_held took about 20 us to follow ref, and the loop's
31 us time constant left too much of the 4.4 mV step at 150 us. Without the
faster loop of section 1.64 the gate has to follow ref from the charge
cycle on, which section 1.63 does.

1.66 The first conversion after reset lost the warm-up's slew
-------------------------------------------------------------

With ref_held held only in the plate reset (MRB removed), every step case
converted right, but the first conversion after a 200 us reset read its
MSB trial 5.42 LSB low at slow (1.5 pF). In WARM and SETTLE (S1 closed) the
held gate had kept the warm-up current's level, which slews the helper about
three times faster than MPC's own current. The bit-7 switch of section 1.63
keeps that hold, because bit 7 is off in the warm-up, and the MSB window of
the same case is now -0.22 LSB off.

1.67 A smaller hold capacitor brought back the track-start kick
---------------------------------------------------------------

XCRH cut to 10 x 10 um, since the hold no longer spans the charge, brought
the upward step to code 127.8 at fast from 1.13 to 0.91 LSB in the MSB
window, but ref kicked by 4 mV again at the track start and the warm-up
case's MSB window went from -0.22 to -0.41 LSB (scratch netlists, fast and
slow). XCRH stays 45 x 45 um.

1.68 An upward step just above a carry reads low at fast
--------------------------------------------------------

From 1.5 pF to the electrode of 127.8 the converter reads 127 (0.8 LSB) at
tt, slow and fast (96a12c9), and still at tt and fast with the second
cascodes of section 1.69 (bf1837e, trial current 0.58 and 1.22 LSB off in
the worst window). At fast the loop at 53.5 degrees rings after the step
that ref makes in the charge cycle and overshoots by 0.6 mV at 150 us, so
the MSB trial is 1.13 LSB high (96a12c9). The faster loop of section 1.64
is the cure. The carries bench steps from 1.5 pF only to the lower side of
each carry and from 20 pF only to the upper side, so it does not hold this
case, and it stays open. A scratch run of run_cases on that one case at
f017d15 (tt and fast, corner headers of the sign-off run, outside CI) still
reads 127 at both, with the first conversion right (51 and 67). It stands
in signoff/pending as a case no bench holds yet.

1.69 Second bit cascodes
------------------------

A second cascode MCUk of MCk's size now stacks over each bit cascode, with
its gate on upper. The node between the two (midk) moves with x by about
x's swing over MCUk's gain, and the bit line below MCk by about 10 uV
against 2 to 3 mV before. upper sits a diode drop of MUB (LVT, L 4 um, ten
times MCB's current density) over a sink-diode unit, fed by a follower unit
on sink through a PMOS copy. An upper rail taken first from a return unit
on ref started at 0 V, because ref carries no current before the first
charge, and rose at 0.4 mV/us. The short-reset case's first conversion read
167 against 170.67 with the trial 7.1 LSB off (tt). sink is set by ib_dac
from power-up, so upper now stands from the operating point on. MUB at
W 1 um left MCUk about 2 Ut at x's lower clamp, and W 3 um left MC7 about
2.5 Ut. W 2 um lies between. x's lower clamp rose by about 20 mV through
MCLD at L 3 um (L 2 um gave 13 mV). A larger raise leaks at fast, where x's
reset level is only about 0.52 V. About 26 pA there would be 0.3 LSB of
static error at 1.5 pF.

1.70 The trial current was read below the new cascode
-----------------------------------------------------

The convert bench took each bit's trial current at MCk, which after section
1.69 no longer feeds x, and gave dac_settle_lsb 0.158 LSB at tt. The
current that reaches x flows through MCUk, and midk still moves by about
5 mV with x, so the 1.5 pF case's MSB window there is -0.65 LSB (tt),
-0.56 (slow) and -0.81 (fast). The bench now saves MCUk's drain current.
With the reference hold of section 1.63 as well, the convert bench gives
dac_settle_lsb 0.452 (tt), 0.450 (slow) and 0.899 LSB (fast) at bf1837e,
against 0.965, 0.668 and 1.687 before. The worst window is now the MSB's at
5 and 20 pF (+0.45 LSB at tt, +0.90 LSB at fast), the same in both
conversions, so it is not the electrode step, and its cause has not been
traced. At 1.5 pF the worst window is 0.17 (tt) and 0.25 LSB (fast). MCU7
still leaves saturation while x sits on its lower clamp. A clamp referred
to dump, which follows the comparator's trip point, or bit lines set lower
by MCB, would give MCUk more room. Neither has been tried.

1.71 The model's tracked readings moved with the DAC changes
------------------------------------------------------------

The linearity bench at 5ba993f gave the model injection steps of 341, 707
and 1394 ppm (M1B, M2B, ref, tt) against 253, 95 and 300 ppm at 7dacbe6,
with sc_interface unchanged. The model's block deck run at tt with the
dac_steer of 7dacbe6 and of 5ba993f (scratch runs, same corner header and
cells otherwise) reads the held currents 20 us after the hold edge within
0.01 % of each other, but the tracked readings 0.2 us before the edge
differ by up to 0.1 % (ref), and with the new dac_steer they sit off the
deck's own operating point. So the change is in the tracked reading and not
in the injection. A scratch run of the same deck that saved the ammeters
shows ref's current leaving its operating point at the comparator's release
(2 us) and still moving by about 0.1 % at 9.8 us, where the tracked value
is read. The release and the hold edge lie too close together in the deck.
With the dac_steer of 7dacbe6 the tracked reading of ref fell within 10 ppm
of its operating point, and that run's transient was not saved. A later
hold edge was expected to fix the reading. Moving the edge alone to 100 us
did not: with the comparator left released, x drifted on the bench inductor
until the comparator flipped (72 us at fast, 132 us at tt), and at fast the
flip still rang through M2B's ammeter at the edge. The deck now releases the
comparator from 2 to 10 us, long enough to read the step on x, and puts it
back in reset before the hold edge at 60 us, as in the converter's charge
cycle. Scratch copies of the deck that saved the ammeters read every tracked
current within about 1 ppm of its value before the release at tt, slow and
fast. The linearity bench at 2e8cf00 gives injection steps of 247, -76 and
283 ppm at tt (M1B, M2B, ref). M2B's figure moved most, because its drain
is x, which the deck now holds at its trip level through the held readings.

1.72 The held diode noise was integrated beyond the hold band
-------------------------------------------------------------

The model took the diode node's noise with S5 and S6 open and integrated it
from 1 Hz to 10 GHz. With the switch closed, the hold node's 3.5 pF loads
the diode node, so above about 60 kHz only about 0.55 of that noise reaches
the hold node. The deck now drives a unit AC current into each diode node,
once with the switches open and once closed, and the model integrates the
diode noise through the ratio of the two, then adds kT/C of the hold node.
At tt the Cs side's diode part fell from 41.5 to 27.9 uV rms, and both hold
nodes together from 0.56 to 0.46 LSB rms at 1.5 pF (linearity bench at
2e8cf00, model). kT/C is taken on the hold capacitance alone, which bounds
the switch's own noise from above.

1.73 Untrimmed error of tens of LSB with mismatch
-------------------------------------------------

The mirrors bench gave a worst untrimmed error of 41.3 LSB (slow) and
36.0 LSB (fast) over 20 draws. The inversion mirror was 8 um2 a side, with
5.4 % sigma of gain, and carried (I_Cs + Ib)/2, so its gain error also scaled
the standing bias. The mirror now carries I_Cs/2 and about 5 nA: two matched
PMOS sources, P1 into is and P2 into x, take about 7 nA of Ib/2 out of both
sides, fed from a new ib_half sink in iref_source. The error left from them
is eps (I_Cs/2 + Ib/2 - P) + (P2 - P1), which is least near P = 5 nA with the
measured sigmas, so P sits below Ib/2 and the mirror never runs dry. The
mirror's units are rows of W 5 um, L 8 um devices, 800 um2 a side (0.55 to
0.60 % sigma). Several sizes failed on the way (mirrors, dac, convert and
frontend benches, schematic, scratch or branch commits):

- Units of W 20 um, L 20 um and a return of W 18 um, L 18 um. The kit's
  pfet_01v8 bins with W of 6 um or more give about ten times the drain
  sensitivity of W 4 to 5 um in weak inversion. The mirror's gain sat 0.40 %
  low at slow and the DAC full scale rose from 0.05 to 0.60 LSB.
- A return unit of W 13 um, L 26 um stopped every draw, because the kit's
  continuous pfet_01v8 models end at L 20.2 um.
- Rows of W 5 um, L 8 um units under the old cascodes kept only 70 mV of
  drain at slow, P1 left saturation and P2 - P1 rose from 0.69 to 1.58 %
  sigma. The cascodes are now LVT devices of the same size, which leave the
  units about 0.5 V. x must then stay below about 1.1 V at slow.
- The first ib_half sink (W 3.25 um) gave P = 14.6 nA, above Ib/2, because
  the sink_gate diode carries 2.5 nA and not 1.6 nA. The sink is W 1.5 um.
- The frontend bench started with S5 open and the hold nodes at 0.17 V,
  which starves the larger mirror. Its 1600 um2 of gate took about 250 us to
  recover and the first conversion read 88 LSB off. The logic never starts
  that way (S5 and S6 are closed in reset), so the bench now starts with s56
  high as well.
- A return ten times larger, first as ten parallel W 4 um, L 8 um devices a
  unit, raised ref by about 80 mV and three carry cases read one code low
  (0.80 LSB). As strings of three by three devices it kept ref's level, but
  the short-reset case at slow then read 240 for 162: the return's diodes
  carry almost nothing in reset and the warm-up sink could not pull nine
  times the gate area down within 200 us. Strings of unequal length in the
  diodes and the copy gave a return gain of +15.9 %. The return was left at
  its W 4 um, L 8 um units.

With the bias copies of section 1.74, whose ib_sense and ib_ref now match to
0.40 % sigma, the mirrors bench gives a worst draw of 8.79 LSB (slow) and
8.06 LSB (fast) at bb422f0 (schematic). The PMOS return, at 1.4 to 1.7 %
sigma, is now the largest part left. A further try made every return unit,
MPC and its replicas three strings of three W 4 um, L 8 um devices, with the
warm-up sink nine times stronger (44 units of W 20 um, L 0.35 um, so that
cas_base keeps its load). The short-reset case at slow then read 162, the
return fell to 0.68 % sigma and the worst draw to 8.41 LSB (slow) and
7.62 LSB (fast). At tt, though, the step from 20 pF to the electrode of
127.8 read 127 (carries 0.80 LSB) and dac_settle rose from 0.45 to
0.60 LSB. A ninefold gate area on ref at the same current slows ref about
ninefold, which is the likely cause, and the return diodes then run near
moderate inversion in the warm-up. The return was left at its single
units, and the aim of 6 LSB is not met. The whole sign-off run at f017d15,
after the bias branch of section 1.75, gives a worst draw of 7.62 LSB
(slow) and 7.16 LSB (fast), with the return at 1.57 and 1.36 % sigma and
the inversion mirror at 0.49 and 0.47 % sigma over the same 20 draws; the
cause of the drop from bb422f0 was not isolated.

1.74 Bias copies of the 1.8 V side drawn from 5 V
-------------------------------------------------

The power bench gave 2.02 uW at fast, and vhv carried about 104 nA of bias
copies for the 1.8 V side. These copies now come from vdd: a branch of four
5 V PMOS units of the reference's own size feeds an NMOS diode (W 4 um,
L 16 um units with a self-cascode), one NMOS copy of it drives a 1.8 V PMOS
diode, and 30-unit pfet_01v8 copies (W 4 um, L 10 um, 0.3 % sigma each)
give ib_sense, ib_ref and ib_sub under narrow cascodes. ib_comp, ib_dac and
ib_cas use the same units without cascodes. The iref bench's scratch draws
at slow give ib_sense - ib_ref 0.40 % sigma against 1.79 % before. The
power bench at 3c6fe9f gives 1.55, 1.39 and 1.71 uW (tt, slow, fast)
against 1.85, 1.65 and 2.02 uW. Failures on the way (iref, convert and
dacbias benches, schematic):

- An NMOS copy of the existing sink diode (W 1 um, L 4 um) carried 1.48
  times the diode's current, through drain-induced barrier lowering with its
  drain 0.33 V above the diode's, and its level had 10.7 % sigma. The
  branch of its own has 2.9 %.
- The first 5 V units of that branch (W 4 um, L 16 um) read Ib 17 % apart
  from slow to fast. Units of the reference's own size read 25.9 to 26.4 nA.
- A long narrow 1.8 V cascode-gate diode (W 0.42 um, L 20 um) sat too close
  to the cascodes, because narrow pfet_01v8 devices have a lower threshold,
  and left the units 5 to 60 mV of drain at slow. The cascodes are now the
  narrow devices and the gate diode a wide unit, which leaves 0.16 V.
- With the 1.8 V diode at 3.5 nA, ref's first fall from vdd took ib_sub out
  of triode and dipped lv_gate by 3.2 mV, which recovered over about
  200 us, so the short-reset case's dac_settle read 0.536 LSB. The diode
  runs at 14 nA (0.458 LSB).
- The follower's sink in dac_steer (XMFS, 60 units, about 240 nA) cut to 45
  units lowered the DAC loop's phase margin from 54.9 to 52.3 degrees and
  slowed its settling, so it was left at 60.

1.75 The 1.8 V bias line took over a millisecond to start
---------------------------------------------------------

A scratch start-up run of iref_source from zero supplies, at bb422f0,
showed every 1.8 V copy within 1 % only 1.21 ms (tt) and 1.37 ms
(slow) after power-up, against 24 us for the old copies on iref_in. First
lv_ref charges the NMOS gates on 3.5 nA, then lv_gate slews about 0.8 V on
the 14 nA diode current. Running the whole 1.8 V side's diode at 28 nA only
brought it to 0.68 ms. The reference branch now runs at 14 nA (16 units),
and a start-up kick pulls lv_gate down while a one-unit copy of the line is
off: an inverter on su, which that copy holds at vdd in operation and a
quarter-unit NMOS on lv_ref pulls low before the copies conduct. The
startup bench gives 453, 515 and 381 us (tt, slow, fast) at e180578. The
branch costs about 10 nA more from vhv.

1.76 The whole CI took twice as long
------------------------------------

The whole CI at f017d15 took about 61 minutes (spec 3381 s) against about
31 before this round of changes. The iref bench alone took 9 minutes of
one core a corner: in the hsa mode that the sign-off runs set, every point
of its two DC sweeps fell back to dynamic gmin stepping (1003 times at tt),
while the same deck outside that mode, and the bench at 92ab88d in it,
needed none. A .nodeset on the reference gate iref_in removes the fallback
when it lies within about 50 mV of the solution: 0.85 V below vhv gives
28 s at tt and 38 s at fast with the figures unchanged beyond the fourth
digit, while slow, 0.09 V off, still takes about 5 minutes. A line through
the slow and fast drops, 17 mV off at tt, brought tt back to 10 minutes, so
the bench keeps the plain guess. Why each sweep point starts cold in that
mode was not found. The rest of the added time comes from the power bench
now run at slow and fast as well, the startup bench, and whole-converter
transients about 30 % slower than at 92ab88d (power at tt: 195 s against
150 s of one core, scratch signoff sim of each commit); the cause of that
slowdown was not isolated.

The whole CI at 023c96e took about 78 minutes (spec 4400 s), so the .nodeset
did not shorten it. At f4edfd5, whose changes from 023c96e are documents and
the pending list alone, the whole CI on a clean clone ran on a host where
the power bench at tt takes 301 s of one core (signoff sim, the machine
otherwise idle) against 195 s before, and the iref bench at tt 53 s against
28 s. It exited 2 after about 104 minutes (spec 5754 s): convert at slow and
fast, carries at every corner and iref at slow were stopped by their
30-minute time-outs and gave no value; every other row met its limit, and
convert at tt gave the figures of the run at f017d15 (0.62 LSB, trial
current 0.464 LSB, pending). Under the CI's load a whole-converter case took
about 20 minutes, so the carries bench's eight cases in three workers need
about an hour, and iref at slow spent its time in gmin stepping at each
sweep point (603 times before it was stopped). The carries bench only starts
about 64 minutes into the spec check. Estimated from the work left undone
when it stopped, the CPU work of the whole CI is about 135 minutes of eight
cores on that host, beyond CI's 120 minutes, so no order of the benches
alone makes it fit: the work itself has to shrink. KLU in place of ngspice's
sparse solver took the power deck at tt from 226 to 195 s with figures
within 0.002 % (scratch runs outside signoff), too little on its own. Not
fixed.

1.77 The bench work was cut for the slower host
-----------------------------------------------

Section 1.76 left the whole CI beyond CI's 120 minutes on the slower host,
with whole-converter benches and iref at slow stopped by their time-outs.
Three kinds of run took most of the time: the whole-converter transients,
the iref bench's DC sweeps and the linearity bench's draws.

Whole-converter transients. In a 5 pF conversion about two thirds of the
time points lie within a few microseconds of a clock edge, where the
drivers switch in nanoseconds (2933 of 5102 steps below 10 ns, scratch run
at tt), so a longer step between edges saves less than the linear solver
does. Scratch runs of the power deck at tt, five at once on this host, took
311 s as committed (30371 Newton iterations), 241 s with KLU, 251 s with a
largest step of 2 us, 240 s with 5 us and 179 s with KLU and 5 us; the total
power was 1.61357 uW within 0.005 % in each. The converter case deck now
runs KLU with a largest step of 2 us, and the power deck the same (192 s at
tt in signoff sim against 301 s with the earlier deck, 1.6135 uW). The
convert bench keeps a 0.5 us step, because its trial-current figure
averages the recorded bit currents over each integrate window: at tt, with
KLU, a 5 us step gave 0.489 LSB and a 2 us step 0.470 LSB against 0.464 LSB
in the run at f017d15, with the same codes and errors (signoff sim of the
convert bench in scratch copies). The hold and comparator decks run KLU
alone. With the committed decks, signoff sim at tt
gave the figures of the run at f017d15 for carries (0.62 LSB, code delta 1,
416 s for its eight cases) and agreement (code delta 1, 120 s).

iref. In the hsa mode of the sign-off runs every point of a DC sweep starts
from a cold operating point: the first sweep took 53578 Newton iterations
(129 s, with itl2 = 500 and no starting guess) against 1395 (2.6 s) for the
same deck outside that mode, scratch runs at slow. The gate guess of section
1.76 suits tt and fast; at slow every point still fell back to gmin stepping
(485 s). An exact guess for slow took its first sweep to 38 s, but a guess
per corner would be a table of the three corners in the bench, and itl2 =
500 without a guess took slow to 226 s and tt and fast beyond 4 minutes.
The two sweeps now cover only what their figures read, 2.5 V to 50 mV above
vhv and 0.5 V below vdd to 10 mV above it, with the point at 0 V in a sweep
of its own: signoff sim took 203 s at slow and 23 s at tt, with the same
figures (180 and 145 mV at slow, 190 and 155 mV at tt, the low-end error at
tt 0.17563 % against 0.175574 %).

Linearity. Each draw runs fifteen cold operating points (two ops, three
stepped ops, and those of three noise, six AC and one transient analysis).
At slow Newton fails within its 500 iterations at each and gmin stepping
follows, so a draw takes 169 s at slow (signoff sim, no mismatch). Scratch
runs of its first five operating points at slow took 53 s as committed,
35 s with noopiter (but 30 s against 19 s at tt), 38 s with itl1 = 100, and
19 s with the exact gate guess, which lost its gain with a mismatch draw
(49 s against 48 s). None was kept; the bench's 41 runs remain the largest
single share of the CI after the whole-converter benches. Folding the draw's
analyses onto fewer operating points is not done.

Time-outs. Under the whole run's load a converter case takes several times
its time alone, so the command benches of the whole converter now have 60
minutes each (hold and power 40, linearity 20) in place of 20 to 30. The
time-outs guard against a hung run, and no figure depends on them.

The whole CI at 0c04d69, on a clean clone with an empty HOME on this host,
exited 0 after 4830 s (spec 4485 s, faults 292 s): every row met its limit
but the pending trial-current row, with the figures of the run at f017d15
except two in the last digit (hold drift at fast 0.270 against 0.269 LSB,
comparator resolve time at fast 80.2 against 80.1 us). The run folders'
times show where the 75 minutes of the spec check went: the specification's
converter benches and dacbias ran from the start to minute 25, the
linearity bench's 40 draws held all eight cores for about 18 minutes after
them, and the carries bench, whose runs are queued after those of the
specification's rows and the blocks' rows, ran from minute 51 to minute 75
with most of the machine. The CI is thus about 80 minutes on eight cores,
against the aim of about 30, and its work would not fit CI's 120 minutes on
two cores.
Putting the project's longest rows first shortens only the tail, by an
estimated 7 minutes, so it was not done; the work itself has to shrink
further, most of all in the linearity draws and the whole-converter cases.
