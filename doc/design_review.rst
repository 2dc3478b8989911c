.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the architecture reviews
.. ----------------------------------------------------------------------------

==========================
rangecdc Design Review
==========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again later on a second reading. Each finding
below was shown with a failing case. The table lists the case, its severity,
the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The unit gate line (287 units, about 20 pF in weak inversion) is
       charged only by the 3 nA reference diode, so it needs milliseconds to
       reach bias and the first conversions read 255.
     - critical
     - A source follower (beta helper) inside the reference diode loop drives
       the line. The first conversion after reset must be valid.
     - dacbias bench (phase margin, with a bench current sink standing in
       for the sc_interface copies on ref); convert bench judges the first
       and second conversion at each Cs. The first conversion is right only
       with the warm-up current (rangecdc Design Notes, section 1.15) and a
       reset of at least 950 us.
   * - D2
     - The logic had no output for the plate reset (S2 to S4), so the top
       plate was never discharged and the third conversion saw no current.
     - critical
     - The logic drives phi34 from 900 us and phi2 from 950 us of every
       conversion, and both while reset is asserted.
     - Icarus sequence bench (phases checked cycle by cycle, phi34 before
       phi2); convert bench converts 1.5 pF twice back to back.
   * - D3
     - Junction leakage at 70 C droops a hold node of 0.1 pF by about
       0.44 mV in 800 us, about 2.5 LSB at 20 pF.
     - major
     - A MIM hold capacitor of at least 0.3 pF on each hold node, one shared
       diffusion for switch and dummy, and half of the drift row for droop.
     - hold bench at every corner at Cs = 1.5 and 20 pF.
   * - D4
     - The Cr branch at Cs = 20 pF settles through Cr with 2 nA, so it has
       no margin within the charge cycle once the hold capacitor is added.
     - major
     - A standing bias of 4 nA flows into each diode at all times, cancels
       at x, and is subtracted from the reference copies.
     - convert bench at 20 pF at every corner; hold bench.
   * - D5
     - The thick-oxide sampling switch has about 60 mV of overdrive at the
       slow corner with a 1.8 V gate.
     - minor
     - S5, S6 and their dummies are driven between 0 and vhv.
     - hold bench at the slow corner.
   * - D6
     - With the bench electrode the LSB (I_sum/512) is 83 to 98 pA, not
       100 pA, so a comparator tested at 50 pA passes a design that misses
       42 pA.
     - minor
     - The comparator is sized and tested at 0.5 LSB of the 1.5 pF case.
     - comparator bench at +0.5 and -0.5 LSB of the 1.5 pF case (about
       40 pA) at every corner, with the real front end, DAC and drivers on x.
   * - R1
     - The 1/16 reference copies M1c and M2c weight I_Cs and I_Cr separately
       in the LSB. With about 11 um² each, their mismatch bends the code by
       up to 32e LSB, about 1.4 LSB of INL at one sigma, while the linearity
       runs planned to draw only DAC weights.
     - major
     - M1c and M2c are half copies (the same size as M1b and M2b), and the
       summed current is divided by 8 in the PMOS return, where a mismatch
       is only a gain error. The linearity runs must draw the sc_interface
       and inversion_mirror mismatch in every draw.
     - linearity bench, 20 draws at slow and fast: every draw simulates the
       front end, inversion mirror, dac_steer, comparator and extracted DAC
       array with their own mismatch, and the model takes its copy gains
       from that run.
   * - R2
     - The comparator integrates only during the last 50 us of a bit cycle.
       A resolve time counted from the release of reset could pass at 80 us
       while the decision is registered after 50 us.
     - major
     - resolve_us is counted from the rising clock edge that starts the bit
       cycle, with the real 50 us reset applied, and no value is printed for
       a sign that is wrong at the next rising edge.
     - comparator bench at every corner: resolve_us counts from the rising
       clock edge, and a wrong decision at the next edge gives no value.
   * - R3
     - When S5 and S6 close, the held nodes share charge with diode nodes
       just released from 0 V, the reference copies collapse and the unit
       gate line dips by 13 mV. It is still 0.6 to 0.9 mV off in the MSB's
       integrate window, about 2 LSB of trial 128.
     - critical
     - S5 and S6 close at the falling clock edge of the charge cycle, the
       gate of the PMOS return's copy is held on 4 pF from the plate reset
       until S1 opens, and the bottom plates are clamped near their diode
       level in reset instead of at 0 V. A second cause was found later:
       when S1 opened, the reference output collapsed and kicked the mirror
       gate shared by every bias output of iref_source, ib_sub into ref
       among them. The charge current is now steered to vss while S1 is
       open, and the bit cascodes are L 4 um.
     - convert bench, dac_settle_lsb at every corner (row dac_settle):
       still unmet at 0.96, 0.67 and 1.69 LSB (tt, slow, fast, sign-off run at 5b04224) from x's
       swing through the bit cascodes, listed as pending, out of reach
       after its recorded attempts; dacbias bench with the real sc_interface copies on ref
       and x loaded by the inversion mirror and the comparator.
   * - R4
     - x swings from 0.17 to 1.75 V while integrating, the bit cascodes
       leave saturation and the gate line moves by up to 5.4 mV when reset
       returns x, so Cs = 1.70 pF reads 63 against 66.4.
     - critical
     - Clamps hold x between a replica-biased lower level and about 1.25 V,
       the bit-cascode bias is about 0.1 V lower, dump follows x's reset
       level, and the cascode bias node has 6 pF.
     - carries bench, Cs placed 0.3 LSB either side of the rounding points
       of codes 64, 128, 160 and 192 with the corner's Cr (row carries, at
       every corner).
   * - R5
     - The reference copies M1c and M2c (25 um2 each) give a standard
       deviation of about 3.6 % for c - d, and the transfer bends by
       32 (c - d) LSB.
     - major
     - The diodes, half copies and reference copies are 40, 20 and 20 units
       of 25 um2, which gives 0.8 % for c - d. The Cr branch at 20 pF still
       settles because the standing bias is 24 nA and the bottom plates are
       clamped near their diode level in reset. The diodes' cascodes are
       eight units, which removed a systematic 2 % copy gain error at the
       fast corner.
     - mirrors bench, 20 draws at slow and fast (row copy_bend, 0.45 and
       0.40 LSB worst); frontend bench for the Cr branch's settling at
       20 pF (row frontend_split).
   * - R6
     - comp is 0.51 and 0.44 V at the sampling edge of bit 1 and 0.65 V in
       reset, so the logic's input gate, not the comparator, decides.
     - major
     - A starved latch stage, opened in reset and buffered off its node,
       brings comp to a rail at every sampling edge and in reset.
     - convert bench, comp_undecided at every corner (row comp_levels);
       comparator bench (row comparator_resolve).
   * - R7
     - A truncating SAR, the comparator's rest bias, the front end's held
       error and the PMOS return's gain leave the codes 1 to 3 LSB low.
     - major
     - The array's half-LSB unit is split by two cascodes, and half of it
       enters the inversion mirror's input, so +0.5 LSB reaches x and the
       SAR rounds. The fast-corner copy gain error of R5 was removed at its
       cause.
     - convert and carries benches at every corner. The PMOS return's
       gain is judged by the dac bench (row dac_fullscale). It missed at
       fast (1.29 LSB) until MPC got an LVT cascode with a replica bias
       that holds its drain near its diodes' level.
   * - R8
     - The plate reset drives sense and cr_bottom to -0.55 V for about
       15 ns at 1.5 pF.
     - minor
     - S2 is a weak device (NMOS L 14 um with its gate at vdd level, PMOS
       L 20 um), and S3 and S4 clamp to followers that can source the
       discharge current.
     - hold bench, min_node_v from the first conversion on (row
       plate_reset_undershoot). The floating node between two series
       warm-up switches reached -0.28 V; the branch is now one switch
       enabled by a 5 V NOR, and the lowest node is the plate reset's
       own, above -0.18 V.
   * - R9
     - The first conversion is valid only after 950 us of reset.
     - minor
     - The warm-up current is about 56 nA and the logic runs five warm-up
       cycles after rst_n rises.
     - convert bench, a case with rst_n low for 200 us judged with the
       others.
   * - R10
     - Five block benches print figures that no row judges, so the
       sign-off never runs them.
     - minor
     - Each has its rows: iref_compliance, frontend_split,
       dac_fullscale, comparator_mismatch and comparator_injection,
       driver_delay, driver_swing and driver_static_power.
     - the whole sign-off run.
   * - R11
     - The leaf schematics were written by a Python program that a clone
       reruns, so the committed .sch files were not the sources.
     - minor
     - The writer is gone. Each .sch is the source, and rows of identical
       units are instance vectors with a mismatch draw for each unit.
     - netlists compared device by device before and after the change.
   * - R12
     - The first conversion after the electrode changes is wrong. With Cs
       stepped in the plate reset from 20 pF to the electrode of code
       133.0 the converter read 127 (then 133) at tt, slow and fast,
       because the reference copy's gate held the previous conversion's
       I_sum into the MSB window, and I_sum changes with the electrode
       through the top plate's pads.
     - critical
     - The gate follows ref whenever bit 7 is on, and the logic sets the
       MSB trial from the start of the charge cycle, so the hold is left
       only in the plate reset and the warm-up. The track-start
       disturbance it had guarded against is gone at its source. A three
       times faster loop was tried and left no phase margin (rangecdc
       Design Notes, sections 1.63 to 1.68).
     - carries bench, every case an electrode step (1.5 pF before each
       case below a carry, 20 pF before each case above), both
       conversions judged at every corner, row carries at 0.78 LSB. An
       upward step to just above a carry reads 0.8 LSB off and is not a
       case of the bench.
   * - R13
     - Some transitions decide up to 0.6 LSB off (c192hi read 191 at every
       corner, c160lo read 160 at tt and fast), and the carries row of
       4 LSB could not tell.
     - minor
     - A second cascode of each bit cascode's size keeps the bit lines
       still while x swings, with its gate from a diode stack fed from
       ib_dac, and x's lower clamp is about 20 mV higher. The trial
       current is now read at the upper cascodes, whose drains feed x.
     - carries bench (row carries at 0.78 LSB, just below the 0.8 LSB
       of a carry case that rounds the wrong way) and convert bench
       (row dac_settle, still pending).
   * - R14
     - The untrimmed error with mismatch reached 41.3 LSB (slow) and
       36.0 LSB (fast), worst of 20 draws of the mirrors bench. The
       inversion mirror (8 um2 a side, 5.4 % sigma) carried the standing
       bias as well as I_Cs/2.
     - major
     - P1 and P2, a matched pair fed from a new ib_half sink, take most of
       Ib/2 out of the mirror's input and put it back at x, and the mirror
       is 800 um2 a side. The bias copies that set Ib now match to 0.3 %
       (R15). A return ten times larger could not be warmed in a short
       reset and was left out (rangecdc Design Notes, section 1.73).
     - mirrors bench, row untrimmed_error at 10 LSB, worst of 20 draws at
       slow and fast: 7.62 and 7.16 LSB in the sign-off run at f017d15.
   * - R15
     - The power bench gave 2.02 uW at fast, above the headline of under
       2 uW, with the binding row judged at tt alone. vhv carried about
       104 nA of bias copies for the 1.8 V side.
     - major
     - The 1.8 V side's biases come from vdd through one NMOS copy of the
       reference and 1.8 V mirrors, with a start-up kick on their gate line.
       The follower's current was tried lower and kept, because the DAC
       loop lost phase margin (rangecdc Design Notes, sections 1.74 and
       1.75).
     - power bench at every corner (rows power at tt and power_corners at
       slow and fast: 1.61, 1.44 and 1.78 uW in the sign-off run at
       f017d15), startup bench (row bias_startup).
   * - R16
     - The noise estimate left out the held currents' sampled noise, which
       is comparable to the comparator's at 1.5 pF.
     - minor
     - The model draws both hold nodes' noise in each conversion: the diode
       node's noise from .noise through its measured transfer to the hold
       node, plus kT/C of the hold node's capacitance at the operating
       point, labelled as an estimate (rangecdc Design Notes, sections
       1.71 and 1.72).
     - linearity bench, ENOB row (stretch) and the noise terms at 1.5 pF
       it prints, and the datasheet's noise table.
   * - R17
     - The documents claimed more than runs show: a 1 ms supply rise at
       slow gave 223 for 228.75; a still 127.8 read 127; the whole
       converter's mismatch error exceeded the mirrors bench's.
     - minor
     - Claims narrowed.
     - scratch runs only.
