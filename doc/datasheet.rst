ABORD datasheet
===============

ABORD is an 8-bit binary-weighted current-steering DAC for IHP SG13G2, built from the kit's sg13_lv
MOS devices only. It sinks a current of code times one LSB from a load of 500 ohm to VDD in
parallel with 2 pF, from a single supply of 1.08 to 1.32 V and from -40 to 125 C. A pin selects
2 uA or 0.5 uA per LSB, one fifth or one twentieth of the 10 uA reference current fed into IREF.

The four MSB sources are drawn about 3 LSB short and trim themselves at start-up. Each is compared
with a reference rebuilt from the bits below it (a reference unit of 1 LSB plus bits 0 to 3 and
every MSB already trimmed), which a regulated-cascode PMOS summing mirror copies onto an error
node. The MSB under test draws its current from that node, and a StrongARM comparator takes the
sign of the error that integrates there after each reset. A 5-bit trim source of 0.2 LSB steps in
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
     - the sequencer samples CMP and steps the trim code, and the reset switch ties the error node
       to the input node
   * - falling edge of CLKD
     - the reset opens, and the net error current integrates on the error node until the next
       rising edge of CLK

A search starts at code 0 and steps the code by one each clock while the comparator reports the
cell short. The code is latched at the first flip. A search that flips at code 0 latches 0, and one
that reaches 31 without a flip latches 31; either sets CALFAIL. The half-step element (0.1 LSB)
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

The codes are found at the temperature of the calibration. Results of the static-error model for a
die calibrated at one end of the temperature range and run at the other are given under
Static-error model. RST_N must be pulsed again after a temperature change larger than the figure
given there.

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
       range (it is unknown until three rising edges of CLKD have passed)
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
     - operating point of 40 copies of abord_lsb (80 single units), one fixed seed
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
     - measured in each search, with the sigma of six fixed-seed mismatch runs, one draw a die for
       every comparison
     - static deck, and six mismatch decks of the searches of bits 4 and 7 (bits 5 and 6 taken
       between them)
   * - comparator offset
     - mean and sigma over six fixed-seed copies at the highest and lowest input node of the
       corner, one draw a die, referred to current through the swing
     - comparator deck, a threshold search of 8 halvings from 102.4 mV
   * - error node at the decision
     - the swing per LSB of error current at the rising edge of CLK, and the error at which the
       error node crosses the input node there, for each MSB
     - error-node deck: the core, the bias, the lower bits and the comparator clocked at 1 MHz with
       the reset driven by CLKD, three codes around each MSB's balance
   * - search
     - from code 0 one step a clock while the error current exceeds the threshold plus the offset
       over the swing, latched at the first flip, 31 if none; CALFAIL at 0 and 31
     - none (the sequencer's rule)

Terms not carried: the mismatch of the trim elements and of the half-step element (0.2 LSB
and 0.1 LSB elements of 49 um2 and 98 um2 of gate), the comparator's noise, and the settling of the
mirror after each wait, which the error-node deck includes for the die without mismatch only.
