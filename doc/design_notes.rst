Design notes
============

Failures met while the first circuit was brought up, each with its cause and its fix.

Trim array shorted to its own control line
------------------------------------------
The first run of the MSB cells gave a trim step of -0.46 LSB, so the cell lost current as its
code rose. The trim element's internal drain node was called ``t`` and its control port ``T``.
SPICE node names are not case-sensitive, so the element's cascode drained into the control
line. The node is now ``drain``.

Cascode bias held at zero
-------------------------
At ss_cold the bias settled with VBC at 0.28 V and the IREF pin at 4.8 V. The leg that feeds the
VBC diode had a cascode biased from VBC itself, so zero current in that leg was a stable state.
The leg is now a plain unit source on VBN.

Unit drain too low at the cold corner
-------------------------------------
With a 15 um long VBC diode and 0.5 um cascodes, a unit source sat at 0.14 V of drain in the
2 uA range at ss_cold, below its saturation voltage, and its current followed the rail. A 25 um
diode with 1 um cascodes gives 0.20 V at ss_cold and 0.38 V at ff_hot, and the unit current
then lies within 1.5 % of IREF/5 and 2.5 % of IREF/20 at every corner.

Trim element too strong
-----------------------
A trim element of 1.6 um by 37.5 um carried 0.22 to 0.30 LSB, not 0.2, because a long device
carries more than its W/L ratio says against the 7.5 um unit. The element is now 1.3 um wide.

DC sweeps that jump to false solutions
--------------------------------------
A DC sweep that moved one MSB at a time from the addition rail to the load rail converged at
one point of one mismatch sample with VBN at 1e13 V and every MSB at zero current. Newton's
method had left the bias loop's basin between sweep points. The shortfall and mirror benches
now step their states in a transient, where the circuit has to pass through real states.

Wide devices that do not converge
---------------------------------
A PMOS of 2500 um in one finger made the operating point fail even alone in a bench. Every
device wider than about 20 um is now split into fingers with ``ng``.

Reserved word in the sequencer
------------------------------
The dump-join output could not be called ``join``, because it is a reserved word of Verilog. The
port is ``dump_join``, and the SPICE node stays ``JOIN``.

One Icarus simulation a process
-------------------------------
A test host written in Verilog and run through a second d_cosim instance left the sequencer's
instance with no ports, because ngspice loads one Icarus runtime a process. The calibrate
bench's host is now an XSPICE state machine, and the sequencer keeps Icarus to itself.

Units at the edge of saturation in the 0.5 uA range
---------------------------------------------------
The full-scale step at ss_cold settled in 247 ns in the 0.5 uA range. The VBC diode then ran at a
quarter of its 2 uA-range current, deep in weak inversion, so VBC fell by 60 mV and the units sat
at 0.10 V of drain. Their drain-gate capacitance was large and their current followed every
movement of the common nodes. Four more units now feed the VBC diode in the 0.5 uA range, which
lifts the unit drain to 0.16 V at ss_cold and brings the step to 30 ns. Twelve more units lifted
it further but left the unit current 7.8 % high at ff_hot, because the reference diode's own
cascode then ran out of drain voltage.

Full-scale step at ss_cold in the 2 uA range
--------------------------------------------
The step settles in 26 ns against 20 ns. Each LOAD switch is an NMOS whose gate sits at VDD, so
at 1.08 V and -40 C it acts as a follower and leaves only 0.30 to 0.35 V for the cell below it.
The unit source and its cascode then share that drop, the unit sits near the edge of saturation,
and VBC and VBN take a kick of a few millivolts that recovers slowly. Switches twice as wide
changed nothing (25.9 ns). A 20 pF capacitor on VBC took the kick down but slowed its recovery
(53 ns), so it was taken out. The row stays open.

Timestep failure at a CLK edge
------------------------------
The calibrate run stopped with 'timestep too small' and no node named, in the 2 uA range at tt at
61.5 us, the start of a CLK edge. A debug build of ngspice 45 showed the chain. ngspice's PULSE
source finds its phase with floor((t - TD) / PER); at the accepted time 61.4999999999999991 us
that quotient rounds to 60.99999999999999, so the source took itself to be at the end of period 60,
set its next breakpoint 3e-21 s away (which ngspice drops) and lost both corners of the edge. The
next step was 2.4 ns long, across the whole CLK edge and the comparator's firing. Newton's
method diverged for its 100 iterations (5 to 40 V at the clock buffer, the latch and the tail) and
ended with NaN in the solution. ngspice starts every retry from that last iterate, and the
capacitors and the OSDI models (PSP103 and r3_cmc) read it, so every smaller step failed too, down
to 6.25e-20 s. The kit's OSDI PSP103 has no voltage limiting, so nothing stops such a divergence.

Fix: the benches' 1 MHz clock is a PWL of every edge (benches/clock_1mhz.inc, generated by
benches/make_clock.py and checked by tests/test_clock.py). A PWL that is not repeated takes its next
breakpoint from its own table, so each edge keeps its two corners. In the runs that followed (raw
files of ss_cold in the 0.5 uA range and tt in the 2 uA range read back), the start of every CLK
edge was a time point and its end was reached within 3.3 ps, because ngspice merges breakpoints that
lie closer than minbreak (10 ps).

Timestep failure at a CLKD edge
-------------------------------
With the CLK edges fixed, the tt runs stopped at 10.556 us (2 uA) and 78.559 us (0.5 uA), each at a
rising edge of CLKD, 56 to 59 ns after CLK. The debug build shows the same chain from a different
start: the RC node of the CLKD delay ramps with a 61 ns time constant, ngspice's step grows to
10 ns on it, and the step that carries the Schmitt trigger past its switching point fails. Near
that point the trigger's positive feedback makes the Jacobian close to singular, Newton's method
cycles between the two branches for 50 iterations, then jumps 5 kV at CLKD and diverges to NaN,
and every retry starts from NaN as above. In a deck of the comparator block alone, Newton's method
failed at CLKD edges at every largest step from 5 ns down to 0.5 ns (53 to 141 failures in
60 clocks, each recovered by a shorter step), and at none with 0.2 ns. A threshold pair and an
NAND latch in place of the Schmitt trigger failed the same way, on the slow ramp into the plain
detectors, and was dropped. The hazard is a property of any high-gain stage switched by a slow
analog ramp with the kit's models in ngspice, and it stays open (see signoff/pending).

With the PWL clock and the bench's largest step at 50 ns, four of the six calibrate runs finished
and both tt runs stopped (10.556 us in the 2 uA range, 78.559 us in the 0.5 uA range). With a
largest step of 5 ns, as trials at review had used, both tt runs and the 2 uA runs at ss_cold and
ff_hot finished, and the 0.5 uA runs stopped at CLKD edges (ss_cold 12.580 us, ff_hot 91.559 us).
With 2 ns the tt run in the 0.5 uA range stopped at 59.062 us. Which runs stop changes with the
step, so the 5 ns step is a stopgap and not a fix; the bench keeps it because it is the setting
with which both typical runs finish, and the runs that stop are listed in signoff/pending.

Run time of the whole-DAC bench
-------------------------------
With a time step of 1 ns the calibrate run took over 20 minutes for less than a third of its
time, because ngspice then limits its largest step to 1 ns. With 50 ns, about 500 time points are
still taken in each clock, mostly at the clock, CLKD and comparator edges, and each costs about
30 ms in the kit's PSP models. The bench therefore starts presenting codes as soon as READY rises
and stops two clocks after the last one, rather than waiting for the longest calibration. The
bench now prints its accepted time points a clock: 623 at tt in the 0.5 uA range and 618 at
ff_hot in the 2 uA range with the 5 ns largest step, 11 to 12 minutes a run with eight runs in
parallel on this machine (`signoff sim`, schematic). The target for the whole-DAC run is at most
300 a clock at the same accuracy; that work is open.

Mirror gain measured at the wrong drain voltage
-----------------------------------------------
The mirror bench first measured each MSB on the load rail with the other MSBs on the addition rail,
so the input node, and with it the cell's drain, sat 0.1 to 0.25 V away from where the cell is
compared. The cells' output resistance turned that into -0.05 LSB of apparent gain error at tt.
Each cell is now measured at the drain voltage it has in its comparison (-0.024 LSB at tt).

Summing mirror
--------------
- A single-stage current-mirror amplifier had a gain of 30 to 40 and 5 to 15 mV of systematic
  offset, which gave 0.86 % of half mismatch at ff_hot. A two-stage amplifier, its second stage at
  the loads' current density, replaced it.
- A cascode of L=0.5 um with its bulk at VDD needed 0.63 V of Vsg at 8 uA at ss_cold. The
  cascode is 2000 um by 1 um in a well tied to its source.
- The dump-join switch of 20 um and 40 um dropped 114 mV at 64 uA at ss_cold. Its NMOS is now
  160 um; its PMOS stays at 40 um because its well leaks about 5 nA for each 160 um into the error
  node at ff_hot.
- At code 255 in the 0.5 uA range at ff_hot each half carried 0.25 uA, the main devices needed
  less Vsg than the drain drop, and both amplifiers railed. A bleed of 16 units now flows into the
  input node while the dump-join switch is closed.
- With 1 pF of compensation the input loop had 33 degrees at ff_hot at the full dump in the 2 uA
  range. It has 1.9 pF, a one-unit tail and a four-unit sink.
- The kit gives a gm/I of about 27 /V at 64 uA and -40 C, not 18 /V, so 12,500 um2 a half left a
  gain sigma of 0.1 LSB and one sample at 0.269 LSB. Each half has 18,750 um2.
- VREFD is only 0.107 V below VDD at ff_hot, which puts the main devices in triode, where 1 mV of
  amplifier offset moves the gain by 0.19 LSB at the 128-LSB point. The input amplifier's pair is
  made unequal so that the main drains sit 50 to 90 mV further below VDD than VREFD.
