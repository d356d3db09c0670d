Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and the kit's device data. A second reading of the plan followed. Every finding
below has its failing case, the fix now in the design, and the bench or run that covers it. No
limit of the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With every trim code at 0, the shortfall of bits 4 to 7 against their untrimmed lower
       bits is 3, 0, -3 and -6 LSB, so a bench built that way fails by construction.
     - serious
     - The shortfall of bit k is taken against 2^(k-4) times REF plus bits 0 to 3, which is what
       the trimmed lower MSBs add up to, with the half-step off.
     - shortfall bench, rows shortfall_low and shortfall_high (20 samples, ss_cold, both ranges)
   * - 2
     - At -40 C the mirror runs at a gm/I of 17 to 19 /V at 64 uA a half, so a mirror sized at
       room temperature misses the gain row in 10 to 20 % of fixed 20-sample runs.
     - serious
     - About 12,500 um2 of gate in each half, sized at the cold corner, and the waits rechecked
       for the larger gate load.
     - mirror bench, row mirror_gain (20 samples, ss_cold, both ranges)
   * - 3
     - A 4.5 um2 unit at 0.5 uA and ss_cold has a current sigma near 3.2 %, and bit 7's
       shortfall then spreads by 1.1 LSB, only 2.5 sigma from its limits.
     - serious
     - Every unit is 12 um2 (3.2 um by 3.75 um since the cells needed headroom at 125 C), and
       every shortfall over the 20 samples lies within 1.65 to 4.90 LSB.
     - shortfall bench over its 20 samples (CI run of 6892600)
   * - 4
     - Bit 4 in the 0.5 uA range at ff_hot puts each mirror half in weak inversion at 8 uA, and
       the input and error nodes near 1.15 to 1.25 V, where a gate-tied mirror and a PMOS-input
       comparator both fail.
     - serious
     - Regulation amplifiers hold both halves' main drains at one drop below VDD, and the
       comparator has a long-channel NMOS input pair for 0.40 to 1.26 V.
     - loop bench at the 16-LSB point and at the full dump, mirror bench printing the input node
       and the halves' mismatch at the 16-LSB point, comparator bench at both ends of its range,
       calibrate bench at ff_hot
   * - 5
     - The trim stepped 30 ns before the reset opened, so the integral carried part of the
       previous code's error and the comparator flipped 0.04 to 0.09 LSB early.
     - moderate
     - The sequencer runs on CLKD, so the trim steps as the reset closes and settles for half a
       period while the nodes are tied.
     - calibrate bench (codes and DNL at tt and ff_hot, both ranges)
   * - 6
     - A reset gate small enough for charge injection cannot carry the conversion dump of
       256 uA at ss_cold, and the addition rail then falls below the source stack.
     - moderate
     - A separate wide dump-join switch ties the error node to the input node while READY is
       high, and the reset switch is sized for injection alone.
     - step bench from code 0 at ss_cold, calibrate bench
   * - 7
     - Kickback of an input device of 2 um2 puts 5 to 7 fC on the error node at every decision,
       0.025 to 0.03 LSB towards an early stop.
     - moderate
     - A small input pair, with kickback held to 2 fC.
     - comparator bench (kickback charge, offset, decision time)
   * - 8
     - A range change on a die whose codes end at 30 took 140 to 141 clocks, because the
       synchroniser's clocks were not counted.
     - moderate
     - The synchroniser is counted, the first wait is 4 clocks and the later waits 2, 1 and 1.
     - row cal_time; the sequencer counts 135 clocks from a RANGE edge and 134 from reset
       release with every code at 30 (run of the sequencer through d_cosim)
   * - 9
     - The RANGE pin switched the bias directly, so IOUT slewed with READY still high.
     - moderate
     - The bias follows the sequencer's registered range, switched on the edge that drops READY.
     - the sequencer's d_cosim run with a range change during conversion (READY falls on the
       same edge as the registered range)
   * - 10
     - A residual of 0.2 LSB over 470 ns moves the 0.5 pF error node by 0.6 V, so the node
       cannot be held within 0.1 V of the input node.
     - moderate
     - The error node may swing to either rail far from a decision, because each side's current
       is monotonic in its voltage and every node recovers while the reset is closed.
     - calibrate bench waveforms of the error node in the first and last clocks of each search

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Released at once after the supply at ss_cold in the 0.5 uA range, the bit 4 search starts
       before VBN and the mirror gate have charged, so bit 4 latches code 0.
     - serious
     - RST_N must stay low for 10 us after VDD and IREF are valid, and the sequencer applies the
       bit 4 search steering during reset.
     - calibrate bench, which starts from a supply ramp and releases RST_N 10.3 us after it
   * - 12
     - Codes found at -40 C no longer hold DNL at 125 C, and no bench calibrates at one
       temperature and converts at another.
     - moderate
     - The static-error model applies codes found at one temperature at the other and sets the
       temperature change after which RST_N must be pulsed (100 K).
     - temperature bench (make temperature, outside CI), run on commit 5e578f6
   * - 13
     - A bias that selects six diode units in place of five makes the LSB 17 % low, and every
       row that is read in LSB still passes.
     - moderate
     - The calibrate bench measures the mean LSB from codes 0 and 255 and holds it to IREF/5 or
       IREF/20 within 5 %.
     - calibrate bench, the project's own row lsb_accuracy
   * - 14
     - At code 255 only REF is on the addition rail and each mirror half carries 1 uA or less,
       where the regulation loops have the least phase margin.
     - moderate
     - The loop bench includes code 255 with the dump-join switch closed, in both ranges.
     - loop bench
   * - 15
     - READY stays high for up to 4 clocks after RANGE changes, so a host can take the old READY
       for the new one.
     - moderate
     - The port table states that READY falls within 4 clocks of a RANGE change and that the
       host waits for the fall and then the rise.
     - the sequencer's d_cosim run (READY fell 3 clocks after the RANGE edge)

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and benches, with the calibrate bench run in both
ranges at all three corners and its waveforms read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The whole-DAC run stops with 'timestep too small' at CLK and CLKD edges (tt in the 2 uA
       range at 61.5 us, ss_cold at 41.5 to 43 us), and the stops move with every change.
     - serious
     - The benches' clock is a PWL of every edge, because the PULSE source lost its edge
       breakpoints. The CLKD delay detects its RC ramp with an inverter chain and a capacitive
       kick in place of a Schmitt trigger, whose folded transfer curve sent Newton's method to
       NaN. The bench's largest step is back at its default. Not closed: small changes of the
       circuit still bring stops back at the specification's corners, most at the comparator's
       decision, and they depend on the linear solver's rounding (design notes, runs that stop
       at the comparator's edges).
     - all six calibrate runs in CI; the clkd bench at the three corners with largest steps from
       1 ns to 50 ns (design notes, timestep failure at a CLKD edge)
   * - 17
     - A calibrate run takes 533 time points a clock, 435 of them in the 20 ns after the edges of
       CLK and CLKD, which does not scale to the extracted core and the faults.
     - moderate
     - The bench prints its time points a clock; removing the 5 ns step limit brought it from
       about 620 to 520 to 600. The target of 300 is not reached.
     - calibrate bench (points_a_clock), design notes, run time of the whole-DAC bench
   * - 18
     - Start-up took 10.66 us at ss_cold in the 0.5 uA range, and was not measured at ff_hot.
     - moderate
     - The sequencer closes the dump join while its reset is held, so the bleed helps pull the
       mirror's input node down from the supply.
     - startup bench, six points in CI
   * - 19
     - At ss_cold the reset switch left the error node 60 mV and more from the input node, so
       each decision carried part of the last clock's state.
     - serious
     - The reset switch is 4 um and 8 um (19 kohm at ss_cold in place of 217 kohm).
     - calibrate runs at ss_cold in both ranges, residue at opening read in the first and last
       clocks of each search (design notes, reset switch too weak at the cold corner)
   * - 20
     - The 127/128 step of the die without mismatch is negative at all six points, which eats the
       margin that mismatch needs.
     - moderate
     - Explained, not yet centred. At ss_cold in the 2 uA range (-0.267 LSB) the search follows
       the static balance; bit 7's current rises 0.05 % less with drain voltage than the bits
       below it (-0.06 LSB); the half-step is 0.57 of a trim step (-0.016 LSB); VBN recovers from
       each code change with a time constant of 0.8 us inside the bench's averaging window
       (-0.12 LSB); the rest is this die's quantization. A cascoded copy of the reference for VBN
       removed the VBN part but doubled the LSB error at ff_hot in the 0.5 uA range, whose source
       is the reference's own cascode in triode there; taken back out, both open.
     - calibrate runs (dnl_127_lsb) in the CI run of commit 0653197, drain bench, design notes
       (systematic part of the 127/128 step)
   * - 21
     - The loop bench loads the mirror with stand-in cells whose switches are not the drawn ones.
     - moderate
     - The loop bench loads the mirror with the real abord_lsb and abord_msb cells.
     - loop bench, row loop_stability
   * - 22
     - The full-scale step at ss_cold in the 2 uA range settles in 29 ns against 20 ns.
     - serious
     - Each cell's common node jumps by 30 to 35 mV at the step and kicks VBC through the
       cascodes' gate capacitance; with VBC held by a source the step settled in 6.8 ns. The VBC
       leg carries sixteen times its current (128 uA in the 2 uA range).
     - step bench at the three corners in both ranges, row settle_2u, in the CI run of commit
       0653197 (design notes, cascode gate line at a full-scale step)
   * - 23
     - The review's findings had no table of their own.
     - minor
     - This table.
     - this document

Review of the drawn core
------------------------

The drawn core was reviewed from its netlists, benches and design notes, with the sign-off run
repeated on a clean clone, the step bench rerun with code 255 held for 7 us, and the whole-DAC
calibrate bench run over fixed-seed mismatch samples and its waveforms read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The sequencer's range register comes from three flops with no reset, so with CLK stopped
       during reset the bias sits in an unknown range for the whole reset, and the register is
       unknown until three edges of CLKD have passed.
     - moderate
     - The chain keeps no reset, so that the bias follows RANGE during reset and has settled in
       the right range at release. The port table states that CLK must run while RST_N is low,
       with RANGE driven.
     - logic bench, reset test with CLK running from power-up, row logic_reset in the CI run of commit 92ec3df
   * - 25
     - The reset output is CLKD gated by READY, a gate on the clock net, so the flow's timing
       leaves an output driven from the clock unconstrained.
     - moderate
     - The SDC holds the path by a largest and a smallest delay from CLKD (25 ns, 0 ns), measured
       from the edge that causes each change, and the flow script prints the count of
       unconstrained endpoints.
     - flow bench, rows flow_routed, flow_setup, flow_hold and the project's row
       flow_constrained in the CI run of commit 92ec3df
   * - 26
     - The step bench takes its final level 0.4 us after the step, while the bias lines still
       recover with a time constant of about 0.8 us; against the level at 7 us the full-scale
       step at ss_cold in the 2 uA range settles in 29.7 ns, over the 20 ns limit.
     - serious
     - Open. The budget now holds the bias lines to 0.25 LSB from 20 ns and 0.1 LSB from 1 us,
       and settling is to be judged against the held level.
     - step_hold deck (doc/step.png), step bench, rows settle_2u and step_tail (pending)
   * - 27
     - The comparator's offset was priced at 0.002 LSB a millivolt; the error node swings 51 to
       80 mV/LSB at the decision at ff_hot in the 0.5 uA range, and one die's offset moves each
       MSB's threshold alike, so bit 7's code spreads over the trim range and some searches end
       at code 0.
     - serious
     - The static-error model carries the term, measured at every corner: the comparator's
       offset over fixed-seed copies at the input node's voltages, divided by the error node's
       swing per LSB at the decision. The comparator now stores its offset (#28).
     - model bench (comparator_sigma_lsb_bit4, comparator_sigma_lsb_bit7, yield_pct), the
       whole-DAC mismatch runs (make spread)

Review of the calibration over mismatch
---------------------------------------

The drawn core was reviewed again from its netlists, benches and design notes, with CI rerun on a
clean clone, the step bench rerun with code 255 held for 7 us, and the whole-DAC calibrate bench
run over six fixed-seed mismatch samples at ff_hot in the 0.5 uA range with each decision read on
the error node.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The comparator's offset reaches the trim code: over 20 samples its offset ran from -19 to
       +35 mV, while one trim step moves the error node at the decision by 5 to 15 mV at ff_hot
       in the 0.5 uA range; one mismatch die latched bit 7 at code 0 (CALFAIL) and the 15/16 step
       spread with a sigma of about 0.28 LSB.
     - serious
     - A three-stage preamplifier ahead of the StrongARM stores its offset on its coupling
       capacitors while the reset ties the error node to the input node (design notes, comparator
       offset in the trim code).
     - comparator bench over 20 samples at each corner, row comparator_offset, and the
       comp_noise deck, row comparator_noise; calibrate bench, row swing_step; model bench, row
       model_yield, all in the CI runs of commits 522a51b and 45a8bdb; make spread at ss_cold in the
       2 uA range and at ff_hot in the 0.5 uA range on the circuit of 6f99b87, outside CI (README)
   * - 29
     - The step bench judges settling against the mean 400 to 480 ns after the step, while the
       output still moves; against the level at 7 us the step at ss_cold in the 2 uA range takes
       29.7 ns to 0.5 LSB, and the bench leaves out the pad wiring on IOUT.
     - serious
     - The step bench holds each level 5 us, judges settling against the final level, carries
       the pad wiring and prints the tail (project row step_tail). The bias cell now regulates its
       reference cell's drain at the IREF pin and holds VBN with a 100 uA diode bank and about
       50 pF (design notes, bias line's tail after a full-scale step); its loop has its own margin
       row, bias_loop_stability.
     - step bench, rows settle_2u and step_tail; loop bench, row bias_loop_stability; in the CI
       run of commit 45a8bdb (met at all six points)
   * - 30
     - The same tail sits in the calibrate bench's DNL windows (-0.12 LSB of the -0.267 LSB at
       127/128, ss_cold, 2 uA range), and each change of steering kicks the bias line, which the
       reference diode alone (10 uA into about 100 pF) pulls back.
     - serious
     - The calibrate bench reads each code in two windows one clock apart and prints their
       difference. The bias cell with its reference at the array's drain voltage and a
       low-impedance VBN removes the tail, and lsb_accuracy is held to 2 %. The half-step is sized
       to 0.38 to 0.45 of a trim step so that the part of each major step that every die shares
       lies within 0.1 LSB of zero (design notes, systematic part of the 127/128 step).
     - calibrate bench, rows settled_windows, lsb_accuracy and centred_127, in the CI run of
       commit 6892600 (met at all eight points)
   * - 31
     - The comparator bench has no row, so CI never ran it.
     - moderate
     - Row comparator_offset, 20 samples at each of the three corners, the input node at 0.44 V
       and 1.07 V.
     - the row in the CI runs of commits 522a51b and 45a8bdb
   * - 32
     - The mirror's gain error over 20 samples at ff_hot in the 2 uA range runs from -0.305 to
       +0.067 LSB, wider than at ss_cold, where the specification holds the row.
     - moderate
     - The model takes the mirror's gain and its sigma from six fixed-seed mismatch decks at the
       corner and range of each of its runs.
     - model bench at ss_cold and ff_hot in both ranges, in the CI run of commit 45a8bdb

Review of mismatch statistics
-----------------------------

The model, its block decks and spread runs, and the stored-offset comparator and its benches were
reviewed from their sources, with CI rerun on a clean clone of a175d01 and the calibrate bench run
over 8 fixed-seed samples at ss_cold in the 2 uA range on the core merged with m and with ng.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The extracted core's parallel fingers were merged into one instance with m equal to their
       count, and the kit draws width and length once an instance, so all 125 units of bit 7
       carried one width error: about 0.34 LSB on bit 7's untrimmed level, fully correlated,
       against about 0.03 LSB with a draw a finger; bit 7's trim code spread three times wider
       than with ng over 8 samples.
     - serious
     - Each group is one instance of the summed width with ng equal to the finger count and m=1,
       with summed junction areas (design notes, merged fingers shared one width draw).
     - fingers bench (make fingers, outside CI): nominal currents within 2.4e-6 % of the separate
       fingers, bit 7's sigma over 30 seeds equal to theirs; every whole-DAC run since, and make
       spread on this netlist (README, Results)
   * - 34
     - The model's mirror sigma comes from six seeds and its comparator sigma from four copies, so
       the model's own 127/128 sigma is uncertain by a factor of about 0.6 to 2.5.
     - moderate
     - The mirror's sigma comes from 20 seeds of the mirror alone, the comparator's from 20 copies,
       the unit's from 160 units and 80 sums of 15 over two seeds; the model bench prints each
       count. The mirror's earlier decks also carried the trim elements' mismatch, three to four
       times the mirror's own (design notes, model sigmas from twenty samples).
     - model bench at ss_cold and ff_hot in both ranges (CI run of commit 61f5416)
   * - 35
     - The centring aimed at the die's place in its trim step, which mismatch spreads evenly over
       a step, so it centres the die without mismatch and no other.
     - moderate
     - The calibrate bench prints the 127/128 step less the die's place in its trim step, read
       from the error node at the last two decisions of bit 7's search (project row centred_127,
       within 0.1 LSB); the half-step is sized so that this shared part is centred (design notes,
       centring on the part that every die shares).
     - calibrate bench, row centred_127, at the three corners in both ranges (CI run of commit
       45a8bdb: -0.051 to +0.006 LSB); make spread gives the mean 127/128 step over 8 samples
       (README, Results)

Review of decision noise and the comparator's reset
---------------------------------------------------

The model, its block decks and spread runs, and the stored-offset comparator and its benches were
reviewed from their sources, with CI rerun on a clean clone of a175d01.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The error node's own noise is in no row: a .noise deck of bit 7's comparison at ff_hot in
       the 0.5 uA range gives 4.3 fC over the window against 44 fC a trim step, and devices are
       silent in transient, so neither the calibrate bench nor the model sees it.
     - moderate
     - A noise deck of each MSB's comparison prints the charge over the window from the reset's
       opening to the decision, from 10 Hz, in trim steps (an estimate from .noise); with the
       comparator's input noise through the error node's swing it is a noise on every decision of
       the model's search, drawn afresh each clock (design notes, decision noise).
     - model bench at ss_cold and ff_hot in both ranges, row model_yield with the noise (CI run of commit 61f5416)
   * - 37
     - The comparator bench tied the error node to the input node through a behavioural
       conductance with no charge, drove a settled step at the pins and stopped its search at
       0.05 mV, so its offsets and the model's comparator sigma sat at that floor; with the real
       reset the error node sits 0.6 mV above the input node at zero signal.
     - moderate
     - The bench and the model's comparator deck load the error node with the mirror's reset and
       dump-join cells and 2 pF in all, drive a current that ramps it as the DAC does, and read the
       threshold as the error node less the input node at the decision, to 0.0125 mV (design notes,
       comparator through the real reset).
     - comparator bench, row comparator_offset, 20 samples at each corner (CI run of commit 61f5416)
   * - 38
     - comp_noise counted the first stage's stored sample and the noise while holding, and left out
       the second and third stages' stored samples and the reset's.
     - minor
     - Each coupling capacitor's stored difference and the reset's two samples are counted
       (design notes, comparator noise with every stored sample).
     - comp_noise bench, row comparator_noise (CI run of commit 61f5416)
   * - 39
     - The comparator is not in the crossings.
     - minor
     - The comparator and its noise bench run at the three crossings with the rows' limits.
     - signoff sim of comp and comp_noise at ff_low_hot, ss_bcs_cold and ff_wcs_hot on the design of
       commit 6f99b87 (doc/crossings.rst)
   * - 40
     - CI took 41 to 45 minutes on 8 cores where 30 is the aim, and a whole-DAC run takes about 600
       accepted points a clock.
     - moderate
     - Not met. The default truncation tolerance stopped five of six whole-DAC runs; the model's
       operating-point and comparator decks and the core's mirror bench run on KLU, the model's
       mirror decks drive the mirror alone, and its comparator copies sit at one input node (design
       notes, whole-DAC run at the default truncation tolerance, again; model sigmas from twenty
       samples).
     - CI run of commit 6892600: 64 minutes on 8 cores; open in signoff/pending, ci_time
   * - 41
     - At ss, 1.08 V, 125 C, 2 uA, cascodes in triode: step 154 ns, 127/128 -0.53 LSB.
     - serious
     - Switches three times wider, 20 pF on VBC, 3.2 by 3.75 um unit, VBC from a short diode
       over rppd.
     - corner ss_hot (CI run of 6892600); stack bench
