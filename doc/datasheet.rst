ABORD datasheet
===============

ABORD is an 8-bit binary-weighted current-steering DAC for IHP SG13G2, built from the kit's sg13_lv
MOS devices only. It sinks a current of code times one LSB from a load of 500 ohm to VDD in
parallel with 2 pF, from a single supply of 1.08 to 1.32 V and from -40 to 125 C. A pin selects
2 uA or 0.5 uA per LSB, one fifth or one twentieth of the 10 uA reference current fed into IREF.

The four MSB sources are drawn about 3 LSB short and trim themselves at start-up. Each is compared
with a reference rebuilt from the bits below it (a reference unit of 1 LSB plus bits 0 to 3 and
every MSB already trimmed), which a regulated-cascode PMOS summing mirror copies onto an error
node. The MSB under test draws its current from that node, and a comparator takes the sign of the
error that integrates there after each reset: a three-stage preamplifier, whose offset is stored
on its coupling capacitors while the reset ties the error node to the input node, ahead of a
StrongARM latch. A 5-bit trim source of 0.2 LSB steps in
each MSB cell adds current until the comparator flips, and the code is latched. The four LSB
sources are untrimmed and sized for matching. The block diagram and the file of each block are in
the README.

Operation
---------

Calibration
~~~~~~~~~~~

Calibration starts when RST_N is released and again after every change of RANGE. The sequencer
searches bit 4, then bits 5, 6 and 7. During the search of bit k the cells are steered as follows.

.. list-table::
   :header-rows: 1

   * - cell
     - search of bit k
     - conversion
   * - REF
     - addition rail (input node)
     - addition rail (dump)
   * - bits 0 to 3 and the MSBs below k
     - addition rail
     - load rail when its D bit is 1, else addition rail
   * - MSB k with its trim and half-step
     - subtraction rail (error node)
     - load rail when D bit is 1, else addition rail; half-step off
   * - MSBs above k
     - load rail
     - load rail when its D bit is 1, else addition rail

Each clock of a search runs as follows.

.. list-table::
   :header-rows: 1

   * - event
     - action
   * - rising edge of CLK
     - the comparator fires on the error node against the input node; its SR latch holds the sign
   * - rising edge of CLKD (CLK delayed by 30 to 150 ns)
     - the sequencer samples CMP and steps the trim code, the reset switch ties the error node
       to the input node, and the comparator's preamplifier starts to store its offset
   * - falling edge of CLK
     - the offset storage opens, while the error node is still tied to the input node
   * - falling edge of CLKD
     - the reset opens, and the net error current integrates on the error node until the next
       rising edge of CLK

A search starts at code 0 and steps the code by one each clock while the comparator reports the
cell short. The code is latched at the first flip. A search that flips at code 0 latches 0, and one
that reaches 31 without a flip latches 31; either sets CALFAIL. The half-step element (0.38 to 0.45 of a trim step)
is on the subtraction rail during its own cell's search only, so that a trimmed cell ends within
half a trim step of its reference.

The sequencer waits 4 clocks after reset release or a range change before the first search, 2
clocks after bit 4 and 1 clock after bits 5 and 6, so that the mirror settles at its new current. A
search that ends at code c takes c + 1 clocks. With the synchroniser's 2 clocks after reset release
(3 after a RANGE edge), calibration takes 74 clocks with every code at 15 and 134 clocks with every
code at 30 from reset release, and 135 clocks with every code at 30 from a RANGE edge (logic
bench). The limit is 140 us at 1 MHz.

Conversion
~~~~~~~~~~

Once READY is high the sequencer registers D[7:0] on each rising edge of CLKD and steers each cell
to the load rail or to the dump. The dump-join switch ties the error node to the input node, so the
halves of the summing mirror share the dump. IOUT follows D only while READY is high.

Range change
~~~~~~~~~~~~

RANGE passes a two-flop synchroniser. Any change of the synchronised level drops READY, switches
the bias on the same clock edge and restarts calibration. READY falls within 4 clocks of a change
of the pin, so a host must wait for READY to fall and then to rise again. A pulse on RANGE that
holds no rising edge of CLKD is not seen; one that holds an edge moves the registered range for one
clock and restarts calibration twice.

READY and CALFAIL
~~~~~~~~~~~~~~~~~

READY rises on the clock edge that latches bit 7's code. CALFAIL rises when any search ends at
code 0 or 31 and stays high until the next reset or range change; the codes are used as latched.

Temperature
~~~~~~~~~~~

The codes are found at the temperature of the calibration, and the trim step changes with
temperature, so RST_N must be pulsed again after the temperature has moved by more than 100 K from
that of the last calibration (Static-error model, Temperature).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for the analog part and the logic
   * - IOUT
     - analog output
     - sinks code times LSB from 500 ohm to VDD in parallel with 2 pF
   * - IREF
     - analog input
     - 10 uA sourced into the pin; the LSB is IREF/5 (RANGE high) or IREF/20 (RANGE low)
   * - CLK
     - input
     - 1 MHz, 50 % duty; calibration and data clock; must run while RST_N is low
   * - RST_N
     - input
     - asynchronous assertion, synchronised release, active low; must stay low for at least 10 us
       after VDD, IREF and CLK are valid, with CLK running and RANGE driven, because the
       registered range follows RANGE through its synchroniser during reset and selects the bias
       range (it is unknown until three rising edges of CLKD have passed); must be pulsed again
       after the temperature has moved by more than 100 K from that of the last calibration
   * - RANGE
     - input
     - high selects 2 uA per LSB, low selects 0.5 uA; every change restarts calibration
   * - D[7:0]
     - input
     - code, sampled while READY is high; stable from each rising edge of CLK to 200 ns after it
   * - READY
     - output
     - high once calibration has finished
   * - CALFAIL
     - output
     - high when a search ended at trim code 0 or 31

Electrical characteristics
--------------------------

Figures from the sign-off run of commit 6892600 (`.ci/run` on a clean clone; README, Results).
The core abord_core is
simulated from its extracted layout (capacitance only, each group of parallel fingers merged into
one instance with ng equal to its finger count); the bias, the lower
bits and the comparator from their schematics; the sequencer as Icarus logic. Where a cell holds two
figures, the first is the 2 uA range and the second the 0.5 uA range. Corners: tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs), ff_hot (ff, 1.32 V, 125 C, bcs) and ss_hot (ss, 1.08 V, 125 C,
wcs). The comparator's offset row names its own three corners.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - bench
   * - DNL at 15/16, 31/32, 63/64 and 127/128 after calibration
     - 0.5 LSB
     - 0.019, 0.093 LSB
     - 0.063, 0.063 LSB
     - 0.004, 0.116 LSB
     - 0.008, 0.115 LSB
     - calibrate
   * - 127/128 step of the die without mismatch
     -
     - -0.019, -0.030 LSB
     - -0.063, +0.063 LSB
     - +0.000, +0.035 LSB
     - +0.008, +0.036 LSB
     - calibrate
   * - the same less the die's place in its trim step (project row)
     - 0.1 LSB
     - +0.005, -0.010 LSB
     - +0.014, +0.003 LSB
     - -0.035, -0.049 LSB
     - +0.021, +0.015 LSB
     - calibrate
   * - calibration time from reset release
     - 140 us
     - 73.3, 68.3 us
     - 73.3, 69.3 us
     - 73.3, 66.3 us
     - 73.3, 66.3 us
     - calibrate
   * - trim codes, bits 4 to 7
     - 1 to 30
     - 15 15 15 15, 14 14 14 13
     - 15 15 15 15, 14 14 14 14
     - 15 15 15 15, 14 14 13 12
     - 15 15 15 15, 14 14 13 12
     - calibrate
   * - mean LSB against IREF/5 or IREF/20 (project row)
     - 2 %
     - +0.45, +0.47 %
     - -0.17, +0.23 %
     - +0.92, +0.92 %
     - -0.09, -0.03 %
     - calibrate
   * - later window less earlier at a held code (project row)
     - 0.02 LSB
     - 0.0053, 0.0009 LSB
     - 0.0040, 0.0007 LSB
     - 0.0032, 0.0034 LSB
     - 0.0025, 0.0018 LSB
     - calibrate
   * - error node's change per trim step at the decisions (project row)
     - at least 4.8 mV
     - 67.3, 19.6 mV
     - 70.9, 20.0 mV
     - 38.5, 9.4 mV
     - 53.6, 14.9 mV
     - calibrate
   * - comparator threshold on the error node through the mirror's reset, 20 samples, input node
       at 0.44 and 1.07 V (project row)
     - 1.2 mV
     - 0.147 mV
     - 0.207 mV
     - 0.176 mV
     -
     - comp
   * - comparator noise with every stored sample, estimated from .noise (project row)
     - 400 uV
     - 223 uV
     - 183 uV
     - 286 uV
     - 279 uV
     - comp_noise
   * - summing-mirror gain error at the 128-LSB comparison, 20 samples, both ranges
     - 0.25 LSB
     -
     - -0.100 to +0.064, -0.175 to +0.082 LSB
     -
     -
     - mirror
   * - untrimmed MSB shortfall, 20 samples, both ranges
     - 0.2 to 6.0 LSB
     -
     - 2.02 to 4.16, 1.65 to 4.90 LSB
     -
     -
     - shortfall
   * - full-scale step to 0.5 LSB of the level held 5 us, pad wiring on IOUT, every trim code at 15,
       timed from the change of the sequencer's outputs after the rising edge of CLKD, which
       follows CLK by 30 to 150 ns; with the codes that calibration latches the 0.5 uA range
       settles more slowly (below), and that figure is not a row
     - 20 ns (2 uA), 40 ns (0.5 uA, stretch)
     - 7.47, 15.3 ns
     - 7.57, 14.2 ns
     - 7.46, 14.7 ns
     - 7.62, 16.6 ns
     - step
   * - tail: largest deviation from the final level from 1 us after the step (project row)
     - 0.1 LSB
     - 0.010, 0.004 LSB
     - 0.009, 0.004 LSB
     - 0.008, 0.006 LSB
     - 0.011, 0.005 LSB
     - step
   * - supply power at code 255, 2 uA range
     - 1.4 mW
     - 1.069 mW, and about 0.005 mW of logic estimated by the flow
     -
     -
     -
     - power
   * - start-up of the bias lines and the input node
     - 10 us
     - 2.1, 3.8 us
     - 2.5, 5.1 us
     - 1.8, 2.6 us
     - 2.5, 3.5 us
     - startup
   * - phase margin of the mirror's regulation loops
     - 45 deg
     - 62.5, 63.1 deg
     - 65.5, 64.3 deg
     - 63.5, 67.0 deg
     - 66.9, 68.6 deg
     - loop
   * - phase margin of the bias cell's regulation loop (project row)
     - 45 deg
     - 88.6, 93.0 deg
     - 95.6, 98.4 deg
     - 79.6, 86.1 deg
     - 87.3, 91.4 deg
     - loop
   * - model yield at 1.08 V, 2000 dies, decision noise included
     - 99 %
     -
     - 100, 99.6 %
     - 100, 99.95 %
     -
     - model
   * - model against transistors, 127/128 step
     - 0.2 LSB
     - 0.018, 0.0062 LSB
     -
     -
     -
     - agree

The step bench holds each level for 5 us and judges settling against the mean of the last 0.5 us of
the hold. It sets every trim code to 15 and switches the cells' steering lines with the 100 ps edges
of the sequencer's outputs, so its times run from the change of those outputs, about 2 ns after the
rising edge of CLKD, which follows CLK by 30 to 150 ns. With the codes that calibration latches the
0.5 uA range settles more slowly than with every code at 15 (18.8 ns with codes 14, 14, 14, 13
against 15.3 ns at tt, the step deck with those codes on the extracted core, signoff sim outside CI
on commit 5e578f6), and that figure is not a row; in the 2 uA range calibration latches 15 for
every MSB at the four corners. The bias cell regulates its reference cell's drain at the IREF pin
and holds VBN with a 100 uA diode bank, and about 20 pF holds VBC, so the bias lines recover from a
full-scale step within tens of ns (design notes, bias line's tail after a full-scale step; cell
stacks at the slow, hot corner of the low supply). The plot below is the step_hold deck's at ss_cold,
run once outside CI by doc/plots.py on commit 6892600 (extracted core), every trim code at 15: the
output enters 0.5 LSB of its final level 6.2 ns (2 uA range) and 15.1 ns (0.5 uA range) after the
rising step, and the CI run's step bench gives tails of 0.009 and 0.004 LSB from 1 us after the
step at that corner.

.. image:: step.png
   :width: 80 %

The whole DAC calibrating at tt in the 2 uA range, with the error node against the input node at
each decision, the comparator, the reset, CLKD and the trim codes (calibrate bench at tt on the
extracted core, `signoff sim signoff/abord.toml calibrate --corner tt` run once outside CI on commit
5e578f6 and drawn from that run by doc/plots.py with --reuse; trim codes 15, 15, 15, 15):

.. image:: calibration.png
   :width: 90 %

Static-error model
------------------

The static-error model (model/abord_model.py) computes each cell's current, the search of each MSB
as the sequencer runs it, and the transfer curve over all 256 codes after calibration. Its
parameters come from block simulations of the drawn core, the bias, the lower bits and the
comparator at the corner and range of the run (model/blocks.py, run by the command bench `model`).
DNL and INL are endpoint-fitted and quoted after calibration; the MSB errors before calibration are
the shortfalls.

.. list-table::
   :header-rows: 1

   * - term
     - how the model takes it
     - block simulation
   * - unit current and its spread
     - each cell of n units carries its measured current with a relative sigma of sigma(I)/I over
       the square root of n
     - operating points of 40 copies of abord_lsb at each of two fixed seeds (160 single units, 80
       sums of 15), each seed about its own mean
   * - REF, bits 0 to 3, MSBs at code 0
     - measured currents, each at its own drain voltage
     - static deck, each cell alone on a rail held at the input node
   * - trim step and half-step
     - measured, the same for every code
     - static deck, codes 0 and 31 and the half-step on and off in each search
   * - output conductance
     - I(V) = I0 (1 + slope (V - V0)) for each cell, applied at the input node during its search
       and at the load rail's voltage in conversion
     - static deck, each cell with its rail held at the input node and 0.4 V above it
   * - summing mirror's gain error
     - measured in each search, with the sigma of 20 fixed-seed mismatch runs of the mirror alone,
       one draw a die for every comparison
     - static deck, and 20 mismatch decks of two operating points each: an ideal input current of
       16 and 128 units, the output held at the input node, every MSB on the load rail (bits 5 and
       6 taken between them)
   * - comparator offset
     - the threshold of the comparator without mismatch at the highest and lowest input node of the
       corner, and the sigma over 20 fixed-seed copies at the middle of that range, one draw a die,
       referred to current through the swing
     - comparator deck: the error node loaded with the mirror's reset and dump-join cells and 2 pF,
       the reset driven by the copy's own CLKD, a test current ramping the node, the threshold read
       as the error node less the input node at the decision, 7 halvings to 0.0125 mV
   * - error node at the decision
     - the swing per LSB of error current at the rising edge of CLK, and the error at which the
       error node crosses the input node there, for each MSB
     - error-node deck: the core, the bias, the lower bits and the comparator enabled and clocked
       at 1 MHz with the reset driven by CLKD, three codes around each MSB's balance
   * - decision noise
     - a fresh normal draw on every decision of a search: the error node's charge over the window
       from the reset's opening to the decision, and the comparator's input noise through the swing,
       in quadrature (estimates from .noise)
     - noise deck: .noise of the current into the error node held at the input node in each MSB's
       comparison, from 10 Hz, weighted by the window; the comparator's noise deck
   * - search
     - from code 0 one step a clock while the error current exceeds the threshold plus the offset
       over the swing, with the decision's noise, latched at the first flip, 31 if none; CALFAIL at
       0 and 31
     - none (the sequencer's rule)

Terms not carried: the mismatch of the trim elements and of the half-step element (0.2 LSB
and 0.08 LSB elements of 9 um2 and 12 um2 of gate), which moves the code that a search stops at more
than the level that it balances, and the settling of the mirror after each wait, which the
error-node deck includes for the die without mismatch only.

Results
~~~~~~~

2000 dies with a fixed seed at 1.08 V, from the sign-off run of commit 6892600 (block decks on the extracted
core and on the schematics of the other blocks). A die counts as good when its worst absolute DNL and worst absolute INL
are both at most 0.5 LSB and no search ended at code 0 or 31.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, 2 uA
     - ss_cold, 0.5 uA
     - ff_hot, 2 uA
     - ff_hot, 0.5 uA
   * - yield (at least 99 %), decision noise included
     - 100 %
     - 99.6 %
     - 100 %
     - 99.95 %
   * - dies ending a search at code 0 or 31 (CALFAIL)
     - 0 %
     - 0.4 %
     - 0 %
     - 0.05 %
   * - worst absolute DNL, median and 99th percentile
     - 0.108, 0.205 LSB
     - 0.134, 0.302 LSB
     - 0.098, 0.241 LSB
     - 0.128, 0.289 LSB
   * - worst absolute INL, median and 99th percentile
     - 0.143, 0.220 LSB
     - 0.143, 0.256 LSB
     - 0.141, 0.210 LSB
     - 0.126, 0.215 LSB
   * - sigma of the 127/128 step
     - 0.079 LSB
     - 0.113 LSB
     - 0.083 LSB
     - 0.097 LSB
   * - 127/128 step of the die without mismatch
     - -0.089 LSB
     - +0.054 LSB
     - -0.023 LSB
     - +0.019 LSB
   * - unit sigma(I)/I (160 units)
     - 1.89 %
     - 2.89 %
     - 1.19 %
     - 1.78 %
   * - mirror gain sigma at bits 4 and 7 (20 runs)
     - 0.073 %, 0.039 %
     - 0.095 %, 0.060 %
     - 0.048 %, 0.045 %
     - 0.060 %, 0.056 %
   * - comparator threshold at bits 4 and 7, and its sigma (20 copies)
     - -0.132, -0.043 mV; 0.024 mV
     - -0.114, -0.101 mV; 0.023 mV
     - -0.061, -0.055 mV; 0.052 mV
     - -0.057, -0.061 mV; 0.049 mV
   * - decision noise at bits 4 and 7, in trim steps (estimate from .noise)
     - 0.020, 0.063
     - 0.035, 0.114
     - 0.021, 0.077
     - 0.045, 0.133
   * - error-node swing at the decision, bits 4 to 7
     - 480, 421, 373, 280 mV/LSB
     - 100, 109, 110, 94 mV/LSB
     - 320, 370, 317, 269 mV/LSB
     - 50, 68, 86, 78 mV/LSB

The yield at ss_cold in the 0.5 uA range has fallen from 100 % with the 1.6 um by 7.5 um unit to
99.6 %: the 3.2 um by 3.75 um unit, which gives the cell stacks their headroom at 125 C, has a higher
gm/Id, so its current spreads 2.89 % against 1.97 % there, and on 8 of the 2000 dies bit 7 exceeds
its reference untrimmed, so that its search ends at code 0 and sets CALFAIL.

With the StrongARM comparator alone (sign-off run of commit 92ec3df) the 0.5 uA range missed the
row, at 96.5 % (ss_cold) and 81.6 % (ff_hot): the comparator's offset had a sigma of 11 to 15 mV,
0.12 to 0.29 LSB at each decision, and since one die's offset moves every MSB's threshold alike,
bit 7's code spread across the whole trim range. The stored-offset comparator takes that term to
0.001 LSB or less. The curve below (linearity.png) is from the model bench at ss_cold, 1.08 V, in
the 2 uA range, run once outside CI by doc/plots.py on commit 6892600 (yield 100 %),
and drawn from that run.

.. image:: linearity.png
   :width: 80 %

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The agree bench compares the model's 127/128 step for the die without mismatch with a whole-DAC
transistor run that it makes itself, at tt (sign-off run of 6892600): 0.018 LSB in the 2 uA range
(model -0.037 LSB, transistors -0.019 LSB) and 0.0062 LSB in the 0.5 uA range (model -0.036 LSB,
transistors -0.030 LSB), against a limit of 0.2 LSB, with the same trim codes on both sides.

The model's spread is held against whole-DAC mismatch runs of 8 fixed-seed samples. The model runs
at the same corner and supply as the transistors: ss_cold at 1.08 V in the 2 uA range and ff_hot at
1.32 V in the 0.5 uA range. A transistor sigma above 1.51 times the model's has a chance of less
than 2.5 % with 8 samples. The transistor runs are from `make spread`, run once outside CI on the
circuit of commit 6f99b87 (the regulated bias cell, the stored-offset comparator, the half-step at
0.9 um) with the core merged with ng, so that each finger keeps its own width draw; the model runs
are those of commit 61f5416, with every sigma from at least 20 samples and the decision noise, on
the same circuit. Neither has been repeated since the path switches were widened and VBC decoupled
(commit 9b56dc4) or since the unit was reshaped (commit 5e578f6), so this section describes that
earlier circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, 2 uA: transistors
     - model
     - ff_hot, 0.5 uA: transistors
     - model
   * - 15/16 step, mean and sigma
     - +0.050, 0.051 LSB
     - +0.033, 0.053 LSB
     - -0.072, 0.044 LSB
     - -0.061, 0.054 LSB
   * - 31/32 and 63/64 steps, mean
     - -0.017, -0.000 LSB
     -
     - +0.002, -0.004 LSB
     -
   * - 127/128 step, mean and sigma
     - -0.036, 0.065 LSB
     - -0.062, 0.073 LSB
     - -0.044, 0.072 LSB
     - -0.054, 0.086 LSB
   * - bit 4 code, mean and sigma
     - 14.3, 0.46
     - 14.0, 0.28
     - 15.3, 0.46
     - 15.1, 0.39
   * - bit 5 code
     - 14.0, 0.76
     - 14.0, 0.55
     - 15.1, 0.64
     - 15.0, 0.68
   * - bit 6 code
     - 14.1, 0.99
     - 14.0, 1.02
     - 14.8, 1.28
     - 14.5, 1.28
   * - bit 7 code
     - 14.3, 2.4
     - 13.7, 1.9
     - 14.1, 2.8
     - 13.2, 2.4
   * - searches ending at code 0 or 31
     - 0 of 8
     - 0 %
     - 0 of 8
     - 0 %
   * - largest major step of any sample
     - 0.166 LSB
     -
     - 0.130 LSB
     -

Eleven of the twelve distributions lie within what 8 samples allow. Bit 4's code at ss_cold spreads
1.62 times wider on transistors (two of eight samples at code 15) than in the model, which leaves
out the trim elements' own mismatch (signoff/pending, model_spread_trim_elements); with the earlier
mirror sigma, which carried that mismatch, all twelve were held. In the earlier runs, on the core
merged with m (each group one width draw; design notes, merged fingers shared one width draw), bit
7's code at ff_hot spread 2.07 times wider than the model (circuit of 1f3f2fe) and the 127/128 step
at ss_cold 1.59 times (circuit of 92ec3df, StrongARM comparator). The die without mismatch in these
runs ends at codes 14, 14, 14, 14 (ss_cold) and 15, 15, 14, 13 (ff_hot), with 127/128 steps of
+0.046 and +0.005 LSB, where the model gives -0.022 and +0.002 LSB with the same codes.

On transistors the error node at each search's last decision shows the comparator's offset. With
the StrongARM alone (circuit of 92ec3df) the samples at ff_hot in the 0.5 uA range flipped between
24 mV below the input node and 16 mV above it, and three of eight ended a search at code 0 or 31.
In these runs every search at ff_hot flips with the error node 0.05 to 18.0 mV below the input
node, and at ss_cold 1.2 to 96.5 mV below; one code before the flip the node sat 0.6 to 16.0 mV
above it at ff_hot and 3.1 to 103.9 mV above it at ss_cold, except in one search (ff_hot, sample 6,
bit 6), where it sat 0.04 mV below without a flip, within the comparator's threshold at ff_hot
(-0.176 to +0.090 mV over 20 samples on the error node). So each search stops at the first code past zero, or one code later
where the node lies within the comparator's offset of zero; no sample sets CALFAIL (decisions read
from the raw files by model/spread.py).

Temperature
~~~~~~~~~~~

The temperature bench (`make temperature`, run once outside CI on commit 5e578f6, static-error model
with block decks at both temperatures, extracted core) calibrates the die without mismatch at tt at
-40 C and runs it at 125 C, and the reverse.

.. list-table::
   :header-rows: 1

   * - figure
     - 2 uA range
     - 0.5 uA range
   * - codes found at -40 C and at 125 C
     - 15, 15, 15, 15 and 15, 15, 15, 15
     - 14, 14, 14, 14 and 14, 14, 13, 12
   * - worst major step at 125 C with the codes of -40 C
     - 0.017 LSB
     - 0.263 LSB
   * - worst major step at -40 C with the codes of 125 C
     - 0.067 LSB
     - 0.163 LSB
   * - worst shift of a major step
     - 0 LSB/K
     - 0.0013 LSB/K

The error budget of the 127/128 step leaves 0.13 LSB of the 0.5 LSB limit, which the shift uses up
after 102 K in the 0.5 uA range, while the 2 uA range keeps its codes over the whole range. RST_N
must therefore be pulsed again after the temperature has moved by more than 100 K from that of the
last calibration. The trim element, a little under a fifth of the unit's W/L at twice its length, keeps its ratio
to the unit at 0.202 and 0.204 LSB at -40 and 125 C in the 2 uA range (0.220 and 0.225 LSB at
0.5 uA; operating points against a unit at tt, scratch deck).

Sequencer
---------

The sequencer (rtl/abord_seq.sv) runs on the rising edge of CLKD. Its self-checking testbench in
Icarus (benches/logic/seq_bench.sv) drives it from a calibration model of the DAC, in which each MSB
has a given shortfall in trim steps and the comparator answers on the rising edge of CLK from the
cell and code that the sequencer has on the subtraction rail. It checks the latched codes, CALFAIL
at codes 0 and 31, the steering of every cell in each state, the D register, the reset and the
dump join, and the clocks from reset release and from a RANGE edge to READY, with CLKD 30, 80 and
150 ns behind CLK. The reset test (benches/logic/seq_reset.sv) holds RST_N low from power-up with CLK
running and finds every output known at 10 us.

The stock OpenROAD flow takes the sequencer to a routed block at the platform's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners, with CLKD at 1 MHz and derates of 5 % (flow/run.sh). The SDC
gives D and CMP the input windows of the port table and of the comparator's decision, bounds the
asynchronous RST_N and RANGE by 10 ns, and holds each output, the reset gate included, to 25 ns
from the CLKD edge that causes it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells after routing (without fillers)
     - 269: 40 flip-flops, 148 logic cells, 68 repair buffers, 13 clock buffers
   * - area after placement
     - 4,111 um2 (34 % of the core area)
   * - worst setup slack
     - 9.64 ns (the 10 ns bound on RST_N)
   * - worst hold slack
     - 0.119 ns (fast corner, RANGE synchroniser)
   * - routing violations, unconstrained endpoints
     - 0, 0
   * - clock-to-output from CLKD
     - at most 1.98 ns (slow corner), at least 0.19 ns (fast corner), into 10 fF
   * - logic power at 1 MHz
     - 4.6 uW, the flow's estimate with its default activity (every input but the clock
       toggling 0.1 times a clock), so on the high side

The clock-to-output delay at the slow corner (1.98 ns) is the
sequencer's output delay in the whole-DAC decks (spice/abord_seq.spice).

Layout
------

The core (abord_core: the four MSB cells with their trim arrays and half-steps, the summing mirror,
its amplifiers and switches) is drawn by layout/abord_core.py as one common-centroid unit array with
dummies on every edge, 374.0 um by 636.6 um (238,070 um2). The bias, the lower bits and the comparator
are simulated from their schematics, and the sequencer is the flow's routed block above. The kit's KLayout DRC finds no error in the core, Magic and
netgen match it to its schematic, and the DAC's benches simulate its capacitance-only extraction
with parallel fingers merged (signoff/abord_core.toml).

.. image:: ../layout/abord_core.png
   :width: 60 %

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - CLK
     - 1 MHz, 50 % duty
     - port table
   * - CLKD delay behind CLK
     - 30 to 150 ns at every corner; 51.6 to 76.0 ns rising and 54.2 to 84.0 ns falling over 20
       fixed-seed samples at ss_cold and at ff_hot; 77.1 ns rising and 82.9 ns falling at ss_hot
       without mismatch
     - comparator bench (signoff sim, --samples 20, outside CI) and clkd bench at ss_hot
       (signoff sim, outside CI), schematic of abord_comp
   * - D[7:0] valid
     - from each rising edge of CLK to 200 ns after it; registered on the next rising edge of CLKD
     - port table, flow SDC
   * - RST_N low after VDD, IREF and CLK are valid
     - at least 10 us, CLK running
     - port table, reset test
   * - reset release or RANGE edge to READY
     - 2 or 3 clocks of synchroniser, 4 + 2 + 1 + 1 clocks of waits, c + 1 clocks a search;
       at most 137 clocks (134 and 135 with every code at 30)
     - logic bench
   * - READY low after a RANGE change
     - within 4 clocks (3 clocks in the logic bench)
     - logic bench
   * - sequencer's outputs after the rising edge of CLKD
     - within 25 ns (1.98 ns at the slow corner in the flow)
     - flow bench

Calibration time at each corner is in the electrical characteristics.

Open rows
---------

These rows and items are not met or not built, and stand in the pending list of the sign-off.

.. list-table::
   :header-rows: 1

   * - row or item
     - state
   * - the model's spread of bit 4's trim code at ss_cold in the 2 uA range
     - 1.62 times narrower than 8 transistor samples show, where 1.51 is allowed (make spread on the
       circuit of commit 6f99b87, not repeated since the unit was reshaped); the model leaves out
       the trim elements' own mismatch
   * - calibration time from a RANGE edge on transistors
     - not built; the logic bench counts 135 clocks with every code at 30
   * - CI's run time
     - 64 minutes on 8 cores (CI run of commit 6892600) against an aim of 30; a whole-DAC run
       takes about 600 accepted points a clock
   * - 'timestep too small' at the comparator's edges
     - every run of the sign-off finishes, but small changes bring stops back at the StrongARM's
       decision and as CLKD switches; the model's comparator and error-node decks run again with
       another largest step
