Crossings
=========

The specification's corners are tt, ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
ff_hot (ff, 1.32 V, 125 C, bcs). Three crossings outside them are run once by ``make crossings``,
which runs signoff/crossings/abord_crossings.toml and then the clkd bench at each crossing. CI does
not run them. The rows are the specification's rows of each block's shortest bench with their
limits, on the nominal die, with the core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.08 V
     - 125 C
     - typical
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 125 C
     - wcs

Figures
-------

From the run of ``make crossings`` on the design of commit afbfe43 (mirror fingers of 50 um, VBC
diode at sixteen times its current), in ngspice 45, except the two loop rows, which come from the
loop bench alone at each crossing on the design of commit 6f99b87 (the regulated bias cell, VREFD
from a replica of the mirror's main device; ``signoff sim signoff/crossings/abord_crossings.toml
loop --corner C``), and the two comparator rows, which come from the comparator and noise benches
at each crossing on the same design, with the error node loaded through the mirror's reset
(``signoff sim signoff/crossings/abord_crossings.toml
comp comp_noise``, schematic of abord_comp; every firing landed on its side, decision times 2.5 to
3.3 ns at 1 mV, CLKD 52 to 76 ns behind CLK), and the start-up row at ss_bcs_cold and the CLKD delays,
which come from the start-up bench at that crossing and the clkd bench at all three on the same
design (``signoff sim signoff/crossings/abord_crossings.toml startup --corner ss_bcs_cold`` and
``clkd --corner C``; 221 to 235 accepted points a clock). The other rows have not been rerun on that
design. Where a cell holds two figures, the first is
the 2 uA range and the second the 0.5 uA range. The earlier run, at commit 673905f with the 15.6 um
mirror fingers, is summarised below the failures.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ff_low_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - loop_stability (45 deg), rerun on the design of commit 6f99b87
     - 65.9 deg, 68.9 deg
     - 60.7 deg, 61.9 deg
     - 66.4 deg, 68.9 deg
   * - bias_loop_stability (45 deg, project row), same runs
     - 68.6 deg, 80.1 deg
     - 74.3 deg, 85.0 deg
     - 72.9 deg, 83.7 deg
   * - mirror_gain (0.25 LSB)
     - -0.038, -0.079 LSB
     - +0.000, -0.017 LSB
     - -0.064, -0.078 LSB
   * - shortfall_low and shortfall_high (0.2 to 6.0 LSB)
     - 2.54 to 2.99, 2.95 to 3.00 LSB
     - 2.54 to 2.97, 2.91 to 3.00 LSB
     - 2.96 to 3.00, 2.96 to 3.00 LSB
   * - settle_2u (20 ns)
     - 8.9 ns
     - 11.8 ns
     - 6.7 ns
   * - startup (10 us); at ss_bcs_cold rerun on the design of commit 6f99b87
     - 7.2 us, 3.6 us
     - 2.4 us, 4.5 us
     - 7.2 us, 3.6 us
   * - CLKD delay (30 to 150 ns, clkd bench), rerun on the design of commit 6f99b87
     - 63.1 ns rising, 69.1 ns falling
     - 52.2 ns rising, 57.2 ns falling
     - 75.8 ns rising, 79.4 ns falling
   * - comparator_offset (1.2 mV), threshold on the error node through the mirror's reset, nominal
       die; the figures are at 0.44 V and then 1.07 V of input node, the bench holding no range
     - -0.031, -0.065 mV
     - -0.043, -0.096 mV
     - -0.002, -0.117 mV
   * - comparator_noise (400 uV), every stored sample counted
     - 281 uV
     - 201 uV
     - 259 uV

Failures
--------

- Closed on the design of commit 6f99b87: at ff_wcs_hot in the 0.5 uA range both regulation loops
  found no crossing of unity loop gain at code 255 on the design of commit afbfe43, where the mirror carries one unit and the bleed of 16 units (8.5 uA). The resistors'
  wcs corner makes VREFD's drop (2 uA through the rhigh resistor) larger while the ff devices
  need the least Vsg, so the main devices need less Vsg than their drain drop, as at ff_hot before
  the mirror went back to 50 um fingers. At ff_hot (resistors bcs) the same point has 72.0 and
  75.1 degrees. A trial with a bleed of 32 units (loop bench at this crossing, schematic mirror,
  not kept) gave 82.9 and 83.7 degrees at code 255, and left the input loop at the 16-LSB point,
  where no bleed flows, with a unity-gain frequency of only 29 kHz. The fix is a drain reference
  that tracks the main devices' Vsg: VREFD now sits 0.42 of a replica main device's Vsg below VDD
  (design notes, bias line's tail after a full-scale step), and the same point has 70.5 and 77.5
  degrees at code 255 (68.9 degrees at the full dump).
- Closed on the design of commit 6f99b87, whose CLKD detector has no capacitive kick: the start-up
  run at ss_bcs_cold finishes in both ranges and the clkd bench at all three crossings. Before it,
  the start-up run at ss_bcs_cold in the 2 uA range stopped with 'timestep too small' at
  18.5466 us, 46.6 ns after an edge of CLK, as CLKD switches (the earlier run stopped at
  1.50278 us). With the IREF strap ten times wider (a trial, not kept) it stopped at 23.5466 us,
  at the same phase of the clock. The clkd bench at ss_bcs_cold stopped at 53.0544 us as CLKD
  falls, as before. Read from a copy of that deck (not kept): without the capacitive kick of the
  CLKD detector the run finishes, and with the kick at 2.5, 3.0 or 4.2 um a side it finishes too,
  while at its drawn 3.6 um it stops. The kick closes a fast regenerative loop around the
  detector's first two stages, and where Newton's method fails inside that loop moves with every
  change, so no size is a fix; the kick was then removed (design notes, stops in the CLKD
  detector's kick loop).

The run at commit 673905f (15.6 um mirror fingers, VBC diode at 8 uA) missed loop_stability at both
hot crossings (0 degrees in both ranges), settle_2u at ss_bcs_cold (78.1 ns), and gave no shortfall
figures at ff_wcs_hot, where the bench's controls were behavioural sources; its mirror_gain
figures were -0.002 to -0.039 LSB and its start-up figures 3.7 to 7.3 us where the runs finished.
