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

All from the run of ``make crossings`` at commit 673905f, in ngspice 45. Where a cell holds two
figures, the first is the 2 uA range and the second the 0.5 uA range.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ff_low_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - loop_stability (45 deg)
     - 0 deg, 0 deg: missed
     - 61.9 deg, 67.2 deg
     - 0 deg, 0 deg: missed
   * - mirror_gain (0.25 LSB)
     - -0.024, -0.039 LSB
     - -0.002, -0.008 LSB
     - -0.032, -0.039 LSB
   * - shortfall_low and shortfall_high (0.2 to 6.0 LSB)
     - 2.74 to 2.99, 2.96 to 3.00 LSB
     - 2.74 to 2.99, 2.91 to 3.00 LSB
     - no value: the run stopped (see below)
   * - settle_2u (20 ns)
     - 6.7 ns
     - 78.1 ns: missed
     - 6.7 ns
   * - startup (10 us)
     - 7.3 us, 3.7 us
     - no value, 4.5 us
     - 7.2 us, 3.7 us
   * - CLKD delay (30 to 150 ns, clkd bench)
     - 61.6 ns rising, 68.3 ns falling
     - no value: the run stopped
     - not run, because the make target stopped at ss_bcs_cold

Failures
--------

- The regulation loops find no crossing of unity loop gain at both hot crossings, as at ff_hot:
  the drawn mirror's 15.6 um fingers need about 90 mV less Vsg than the first schematic's 50 um
  fingers (design notes, finger width of the mirror devices). Listed in signoff/pending.
- The 2 uA full-scale step misses at ss_bcs_cold as at ss_cold (row settle_2u, pending).
- The shortfall runs at ff_wcs_hot stopped with 'timestep too small' at 15.0005 us, the step of
  the bench's controls, which came from behavioural sources at the time. The bench now drives
  them with PWL sources; the crossing has not been run again.
- The start-up run at ss_bcs_cold in the 2 uA range stopped with 'timestep too small' at
  1.50278 us, 2.8 ns after a rising edge of CLK, and the clkd bench at ss_bcs_cold stopped at
  53.0544 us, 54 ns after a falling edge of CLK, as CLKD falls. The CLKD delay's inverter chain
  removed every such stop at the specification's corners (clkd bench over 21 runs, all six
  calibrate runs in CI), but not at this crossing, so a timestep hazard at the comparator's
  edges remains. Listed in signoff/pending.
