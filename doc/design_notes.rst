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
rising edge of CLKD, 56 to 59 ns after CLK. The debug build showed the same chain from a different
start. The RC node of the CLKD delay ramps with a 61 ns time constant, ngspice's step grows to
10 ns on it, and the step that carries the Schmitt trigger past its switching point fails. Near
that point the trigger's positive feedback folds its DC transfer curve, so the solution at the
end of a long step lies on the other branch. Newton's method cycled between the two branches for
50 iterations, jumped 5 kV at CLKD and diverged to NaN, and every retry started from NaN as above.

The delay alone reproduces it. A deck of the delay (clock buffer, driver, RC, Schmitt trigger,
output inverter and 20 fF) clocked by the bench clock for 60 clocks stopped with 'timestep too
small' at a CLKD edge in 6 of 21 runs: at tt with a largest step of 5 ns (56.06 us), 10 ns
(22.06 us), 50 ns (31.56 us) and none (60.06 us), and at ss_cold with 5 ns (56.07 us) and 10 ns
(32.07 us). Runs with 1 and 2 ns finished at every corner. A plain inverter chain on the same RC
node finished all 12 runs at tt, ss_cold and ff_hot with largest steps of 5 ns, 50 ns and none,
because its transfer curve is single-valued and each step only moves along it.

Fix: the threshold detector of the CLKD delay is an inverter chain, its first stage long (0.5 um)
to limit the crowbar current of the slow ramp. The hysteresis that the Schmitt trigger gave
against supply bounce is now dynamic: a 20 fF MIM capacitor from the second stage, which is in
phase with the RC node, back onto that node kicks it about 45 mV past the threshold as soon as the
chain switches (read back at tt, 0.583 V to 0.630 V within 0.7 ns). A capacitor has no DC gain, so
the curve that Newton's method follows stays single-valued for the long steps on the ramp. In the
delay deck above, this detector finished all 21 runs (tt, ss_cold and ff_hot, largest steps of 1,
2, 5, 10, 20 and 50 ns and none), where the Schmitt trigger stopped in 6. The RC resistor grew
from 265 um to 350 um, so that the delay stays near its former value with the threshold now near
mid-supply.

The clkd bench runs the whole comparator block for 60 clocks and prints the delay and the time
points a clock (`signoff sim signoff/abord.toml clkd --corner C --at step_max=S`, schematic). It
finished at every corner with every largest step of 1, 2, 5, 10, 20 and 50 ns and 1 us. With the
default step the delay is 59.7 ns rising and 68.1 ns falling at tt, 72.6 and 80.9 ns at ss_cold,
and 51.6 and 54.2 ns at ff_hot, within the 30 to 150 ns that the sequencer needs.

The hazard is not gone everywhere. At the crossing ss_bcs_cold (ss, 1.08 V, -40 C, resistors and
capacitors bcs) the clkd bench stopped with 'timestep too small' as CLKD fell, and a start-up run
stopped 2.8 ns after a rising edge of CLK (doc/crossings.rst). That case is open.

The calibrate bench has its largest step back at the default (the 50 ns time step), and all six
runs finished: tt, ss_cold and ff_hot in both ranges (`signoff sim`, schematic), before and after
the reset switch below was widened.

Reset switch too weak at the cold corner
----------------------------------------
At ss_cold the input and error nodes sit at 0.44 to 0.55 V, where at 1.08 V and -40 C both halves
of a transmission gate are barely on. The reset switch of 0.6 um and 1.2 um had 217 kohm there
(operating point at 0.55 V, ss_cold), so the error node settled with a time constant of the order
of the 440 ns for which the reset is closed and each decision carried part of the last clock's
swing. At reset opening the error node sat 63 to 169 mV from the input node at the last code-0
clock of each search and -41 to -1 mV at the last code, in the 2 uA range (calibrate run at
ss_cold read back, schematic). In the 0.5 uA range the search of bit 6 latched code 10 where the
static balance lay above it, and the 63/64 step came out at -0.186 LSB.

Fix: the switch is 4 um and 8 um (19 kohm at the same point; 0.9 kohm at tt). With it the residue at
opening is proportional to the error current through the switch and falls by the same amount at
each code: at ss_cold 7 to 49 mV at the last code-0 clock and -2.8 to -0.2 mV at the last code in
the 2 uA range, 5.6 to 11.9 mV and -1.3 to -0.3 mV in the 0.5 uA range, 0.3 to 2.9 mV and -0.3 to
-0.1 mV at tt. In each search the comparator now flips at the first code past the point where the
residue changes sign, so the search follows the static balance. The 63/64 step at ss_cold in the
0.5 uA range went to +0.080 LSB. The pmos is twice the nmos, and about 1 fC of net gate
feedthrough lands on the error node at each opening, 0.005 LSB in the 0.5 uA range. With the mirror
back at 50 um fingers and the stiffer VBC, the CI run's calibrate runs read back the same way: at
ss_cold 7.0 to 48.8 mV at the last code-0 clock and -2.9 to -0.3 mV at the last code in the 2 uA
range, 5.4 to 12.4 mV and -1.4 to -0.4 mV in the 0.5 uA range; at tt and ff_hot 0.1 to 2.8 mV and
-0.4 to -0.1 mV.

Start-up in the 0.5 uA range at the cold corner
-----------------------------------------------
The start-up bench settled in 10.66 us at ss_cold in the 0.5 uA range. The mirror's input node
starts near VDD, and while RST_N is low only the 16-LSB input current (8 uA) pulls it down through
the gate capacitance of both halves, about 150 pF, so it fell at about 0.05 V/us. The error
node floated meanwhile, swung to 1 V at 10.5 us and kicked VBC out of its 1 % band.

Fix: the sequencer closes the dump join while its reset is held, so the bleed and the bit 4 cell's
current pull the input node down as well, and the reset switch follows CLKD as in every clock.
The start-up bench now drives the core as the sequencer does in reset (join closed, comparator
enabled, reset switch on CLKD): 7.6 us at ss_cold in the 0.5 uA range.

Systematic part of the 127/128 step
-----------------------------------
The 127/128 step of the die without mismatch is negative at every corner in both ranges (-0.013 to
-0.27 LSB in the calibrate runs). Two parts of it are found, and the rest is open.

- With the reset switch fixed, each search latches the first code past the point where the
  residue at opening changes sign (bit 7 at ss_cold in the 2 uA range: +0.37 mV at code 12,
  -0.16 mV at code 13, latched 13), so the comparator adds no bias of its own beyond the code grid.
- Each cell's current rises with its drain voltage between the input node at the 128-LSB
  comparison (0.44 V at ss_cold) and the load rail at code 127 (0.95 V), where it is calibrated
  and where it is used. The drain bench (`signoff sim signoff/abord.toml drain`, schematic) gives
  0.109 % for bit 7 but 0.09 to 0.29 % for the cells below it at ss_cold (0.29 % for bit 3,
  0.25 % for bit 4), so bit 7 gains 0.06 LSB less on the load rail than the 127 LSB below it.
  At tt every cell lies within 0.16 to 0.19 % (below 0.01 LSB), at ff_hot within 0.66 to 0.96 %
  (about 0.02 LSB).

The rest is now accounted for at ss_cold in the 2 uA range, where the calibrate run on the extracted
core with the 50 um mirror fingers and the stiffer VBC gave -0.267 LSB with codes 14, 14, 14 and
13. A DC deck of the cells alone at that corner with those codes (a scratch deck, not kept: the
bias, abord_lsb and abord_core's cell subcircuit, rails held by sources) splits it as follows.

- Quantization of this die: at code 13, bit 7 with its half-step on the subtraction rail exceeds
  the 127 LSB below it plus the reference unit by 0.015 LSB (both at 0.441 V), where the mean over
  dies is half a trim step. The trim step is 0.216 LSB there and the half-step 0.124 LSB, so this
  die lies 0.093 LSB below the mean. This is the spread that the half-step centres; it is not a
  bias.
- The half-step is 0.57 of a trim step at ss_cold, 0.54 at tt and 0.52 at ff_hot (same deck),
  which leaves -0.016, -0.008 and -0.005 LSB.
- Drain voltage, as above: -0.06 LSB (static 127/128 step in the deck: -0.167 LSB).
- The bias line VBN after a code change: the calibrate bench averages each code from 0.3 us to
  0.95 us after its edge, and VBN is still recovering then. A step deck with codes 64, 127, 128
  and 255 held 3 us each (scratch deck) shows VBN kicked by 128 uV within 5 ns of the 64 to 127
  change, recovering with a time constant of about 0.8 us, and the load current drifting by
  0.21 uA across the window. Averaged as the bench does, the 127/128 step is -0.507 LSB in that
  deck against -0.390 LSB at 3 us and -0.384 LSB with VBN held by a source: -0.12 LSB. In the
  0.5 uA range the same deck gives 0.014 LSB. VBN is fed from the reference diode alone, 10 uA of
  IREF into about 100 pF.

A trial made VBN from a cascoded copy of the reference at forty units through a 1 to 1 pmos
mirror (80 uA in the 2 uA range): in the step deck the VBN tail was gone within 0.3 us, and the
calibrate run at ss_cold in the 2 uA range gave -0.179 LSB. The copy's faster VBN turned the kick
of a full-scale step into a visible dip (21.6 ns at ss_cold in the 2 uA range), which 100 pF of
nmos gate on VBN brought back to 6.7 to 13.9 ns at the three corners in both ranges (step bench);
supply power 1.106 mW. But the calibrate run at ff_hot in the 0.5 uA range (copy without the
decoupling, which moves nothing at DC) put the mean LSB 8.96 % above IREF/20 against 4.3 %, because of how the
reference diode is built: its gate sits at its cascode's drain, and at ff_hot in the 0.5 uA range
VBN (0.403 V) lies only 60 mV above the cascode's source, so that cascode is in triode and the
reference unit's drain sits 47 mV below the array's units, whose cascodes are saturated (0.344 V
against 0.391 V, operating point). That is the source of the 4.3 % that the design already has, and
a copy built the same way doubles it. The trial was taken back out; the VBN tail and the reference
cascode at ff_hot stay open together, since one fix (a reference whose unit sits at the array's
drain voltage) serves both.

What sets the gap: VBC comes from a long diode whose Vgs rises faster with temperature than a
unit's, so VBC lies 0.134 V above VBN at ss_cold, 0.182 V at tt and 0.255 V at ff_hot, and the
array's unit drains sit at 0.185, 0.267 and 0.390 V (2 uA range, operating points on the extracted
core). A trial generator (scratch deck, not kept), a cascode-like device of 64 fingers over a
1 um device 8.96 um wide in triode, both on VBC, gives unit drains of 0.160, 0.207 and 0.280 V,
close to proportional to absolute temperature, and the reference's drain then lies 13 mV from the
array's at ff_hot in the 2 uA range against 48 mV. In the 0.5 uA range at ff_hot VBN is 0.233 V,
which leaves no room for a unit and a saturated cascode below it: 0.203 V against 0.264 V with the
trial generator, 0.219 V against 0.342 V without. No change was made; the reference cell needs a
form that does not take its gate from its cascode's drain.

Centring on the part that every die shares
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the regulated bias cell the bias line's tail left the calibrate bench's windows, and what
remained of each major step was read on the part that every die shares: the step less the die's
place in its trim step. The calibrate bench takes that place from the error node at the last two
decisions of each search (the balance lies a fraction f of a step past the last short code), and
the half-step leaves a die (0.5 - f) of a trim step from its reference in conversion, which mismatch
spreads evenly over dies. It prints the 127/128 step less that part as systematic_127_lsb (project
row centred_127, within 0.1 LSB) and each MSB's place as place_in_step_4 to _7. The bench counts the
drawn trim step of 0.2 LSB; the trim element's operating points (scratch deck, 1.3 um by 37.5 um
against a unit, drains at 0.6 V) give 0.181 to 0.268 LSB over the three corners and both ranges, so
the place read this way is off by at most 0.034 LSB.

With the half-step element at 1.3 um by 75 um every MSB's shared part was negative, from -0.004 to
-0.085 LSB over the six calibrate runs (signoff sim, extracted core, bias cell as landed), and
bit 7's from -0.026 LSB (tt, 2 uA range) to -0.085 LSB (ss_cold, 2 uA range), because every cell
gains less on the load rail than the bits below it (drain voltage, above) and the half-step was 0.52
to 0.60 of a trim step (same operating-point deck). The half-step element was then made 0.9 um wide
(0.8 um by 15 um since the unit became 3.2 um by 3.75 um), which made it 0.37 to 0.40 of a step (0.38 to 0.45 now, model block decks) and adds 0.03 to 0.055 LSB to every MSB in conversion. The die without
mismatch keeps its codes and its steps; its place in each trim step moves instead.

On the core merged with ng (below, merged fingers shared one width draw) the six calibrate runs (signoff sim, extracted core, this
design) give a shared part of the 127/128 step from -0.051 LSB (ff_hot, 0.5 uA range) to +0.006 LSB
(tt, 2 uA range), and of every MSB's major step from -0.051 to +0.036 LSB. The die without mismatch
has major steps of at most 0.046 to 0.104 LSB, trim codes of 10 to 18, a later window within
0.0014 to 0.011 LSB of the earlier one and a mean LSB within -0.38 to +0.89 % of IREF/5 or IREF/20.

The smaller half-step moved the die's place in each trim step. At tt in the 2 uA range bit 7 now
balances 0.95 of a step past its last short code, and the model, which puts that balance at least
0.05 of a step higher, ends bit 7 at code 15 where the transistors end at 14. The agree bench then
compares steps one trim step apart: 0.191 LSB against its limit of 0.2 in the CI run of 45a8bdb,
where it gave 0.0026 LSB on the earlier bias cell and half-step. The row is met, by 0.009 LSB; the model's bit 7
balance at tt is the term to find, and the agree bench's die without mismatch can land on either
side of a step edge with any small change of the circuit.

Finger width of the mirror devices
----------------------------------
The first layout drew the mirror's main devices as fingers of 15.6 um, so that every point of the
wide devices lies within 20 um of a well tie, where the schematic had fingers of 50 um. LVS compares
only total width and length, so it matched, but the extracted mirror put the input node 97 mV
higher at ss_cold in the 2 uA range (0.647 V against 0.550 V, mirror bench on the extracted core and
on the schematic). The kit's PSP gives a 2500 um by 7.5 um PMOS at 25.6 uA and -40 C 104 mV less
Vsg with 15.6 um fingers than with 50 um fingers (operating point of the two, ss_cold). The
schematic now has the drawn fingering for every device whose fingers the layout changed: the main
devices (16 fingers), the cascodes (128), the amplifiers' drive (8) and the bleed (4). The input
node then agrees between schematic and extraction (0.6466 V both), and the mirror's gain error at
ss_cold moved from -0.0003 to -0.0024 LSB. The lower Vsg leaves the addition rail about 0.1 V more
headroom at ss_cold.

At ff_hot the same shift breaks the summing mirror. At 0.8 uA a device the kit gives 0.155 V of Vsg
with 15.6 um fingers against 0.248 V with 50 um fingers (operating point, ff_hot), and the loop
bench then finds no crossing of unity loop gain at code 255 in both ranges and for the input loop
at the 16-LSB point in the 0.5 uA range. The calibrate run at ff_hot in the 0.5 uA range latched
code 0 and gave 4.02 LSB at the major transitions (CI run of commit 673905f). The main devices then
need less Vsg than their drain drop below VDD, as at code 255 before the bleed was added. At code
255 in the 2 uA range at ff_hot the input node sits at 1.1238 V and the two drains at 1.1241 V
and 1.1250 V, so each cascode has less than 1 mV across it, and the amplifiers' outputs sit railed
at 0.33 V and 0.16 V (operating point of the loop bench).

Fix: the main devices are fingers of 50 um again, in the schematic and in the layout. The kit gives
Vsg at 0.8 uA a device and ff_hot of 0.155 V, 0.191 V, 0.248 V and 0.274 V for fingers of 15.6,
31.25, 50 and 62.5 um, and at 54 uA and ss_cold 0.595 V, 0.637 V, 0.704 V and 0.730 V (operating
points of a 250 um by 7.5 um device alone). A shorter or longer device of the same area moves both
ends together, so the width of a finger is the one free choice, and 50 um is the width at which the
schematic met every row at ff_hot before the layout. The layout draws each device as a piece of two
fingers and a piece of three, with a column of well tie beside every piece, so that no point of a
finger lies more than 20 um from a tie; netgen adds parallel widths, so the pieces match the
schematic's one device. The mirror is four rows of five devices with the halves alternating, where
it was ten rows of two. After the change the loop bench gives 71.0 and 65.9 degrees at ff_hot
(0.5 and 2 uA ranges, schematic mirror), and the calibrate runs at ff_hot on the extracted core give
0.188 LSB with codes 12 to 15 (0.5 uA range) and 0.139 LSB with codes 13 to 16 (2 uA range)
(signoff sim, calibrate and loop benches, ff_hot). The cost is at ss_cold: the input node sits
about 0.1 V lower (0.435 V at code 0 in the 2 uA range, step bench), which the next note deals
with.

Cascode gate line at a full-scale step
--------------------------------------
With the mirror's 50 um fingers back, the full-scale step at ss_cold in the 2 uA range took 190 ns
on the extracted core (step bench, signoff sim), against 79.7 ns with 15.6 um fingers. The rise
(code 0 to 255) held a tail of 1.4 LSB that decayed over 400 ns, and the fall settled in 6.8 ns.
Read from the step bench's waveforms: at code 0 the cells dump into the input node at 0.435 V and
the dump switch leaves each cell's common node at 0.310 V; on the load side the switch's gate at
VDD holds it at 0.345 V. All 255 common nodes rise by 30 to 35 mV at once, the cascodes' gate
capacitance kicks VBC up by 5.4 mV within 0.5 ns, and the unit drains and VBN follow. The VBC diode
carried 8 uA, about 3 kohm at -40 C against the line's capacitance, and took the 400 ns to pull it
back. With VBC held by an ideal source the same run settled in 6.8 ns, so the line's impedance was
the whole cause.

Fix: the pmos mirror of the cascode bias is 1 to 16, so that the VBC diode carries 128 uA in the
2 uA range (64 uA in the 0.5 uA range), with sixteen times its width so that VBC keeps its level.
A trial with 8 times the current gave 22.9 ns and with 16 times 11.9 ns (ss_cold, 2 uA range). With
the change the step settles in 6.7 to 16.1 ns at tt, ss_cold and ff_hot in both ranges, and the
supply power at code 255 in the 2 uA range rises from 0.758 mW to 0.910 mW at tt (step and power
benches, signoff sim, extracted core). The bias cell's comment had said that twelve more units
keep 8 uA in the 0.5 uA range; the netlist has four, which keep half the current, and the comment
now says so.

Layout of the core
------------------
layout/abord_core.py places the kit's PCells one at a time and draws the wires of abord_core: the
228 MSB units, 124 trim elements and 4 half-steps in one common-centroid array with dummies on
every edge, the two mirror halves in four rows of five devices, alternating, with each cascode
split between opposite corners, and the amplifiers, switches and drivers beside them. The block is
374.0 um by 636.6 um (238,070 um2) since the unit became 3.2 um by 3.75 um; it was 392.7 um by
553.4 um with 1.6 um by 7.5 um units, and 392.7 um by 525.5 um before that with 15.6 um mirror fingers. The kit's KLayout deck finds no DRC error, Magic and netgen match it
to the schematic, and the capacitance-only extraction gives 17.7 pF of wiring in all (`signoff run
signoff/abord_core.toml`, `make extracted`). The centroids of the MSB cells lie within 0.6 um of the array's centre
in x and within 1.4 unit rows in y (bit 4, because one unit of each odd count cannot be paired); the
single T0 trim elements lie 33 to 49 um off in x.

Magic counts the gate area as wiring capacitance as well: in a small test it added about 0.10 fF
per um2 of gate to the gate net, on top of the model's own gate charge. The extracted input node
therefore carries 4.5 pF (4.2 pF with the 15.6 um fingers), mostly the mirror's 37,500 um2 of gate, which makes every run on
the extracted core pessimistic on the mirror's speed.

Magic writes every finger as its own transistor, 1,886 in all with the mirror's 15.6 um fingers and
1,666 with its 50 um fingers. With that netlist a calibrate run at tt in the 2 uA range had not
finished after 37 minutes and was stopped. The whole-DAC configuration therefore simulates the
extracted netlist with each group of parallel fingers merged into one instance
(layout/merge_fingers.py, 315 instances, every wiring capacitor kept), and signoff matches that
netlist to the schematic before it is used. With the groups merged by m (next section), a calibrate
run took 8 to 11 minutes with three in parallel, and gave the same codes as the schematic at tt in
the 2 uA range (127/128 step -0.0839 LSB on the extracted core, -0.0845 LSB on the schematic).

When the unit became 3.2 um by 3.75 um, the unit pitch (the tile's width plus 1.4 um, 7.21 um) and the
trim pitch of 15/4 of it fell off the 5 nm grid, and rounding each edge of a contact or via on its own
gave 98 short contact bars, 67 small metal2 areas and 34 vias of the wrong size in the trim rows (KLayout
DRC of the first drawing). The unit pitch is now rounded up to a multiple of 0.04 um (7.24 um), and the
core is DRC clean.

The mirror bench first stopped with 'timestep too small' on the extracted core, at a step of its
MSB controls: they came from behavioural sources whose output jumps as a PWL selector crosses a
threshold, and extraction puts a few fF between those pins. The controls are now PWL sources with
1 ns edges.

Merged fingers shared one width draw
------------------------------------
layout/merge_fingers.py first merged each group into one instance of one finger's width with m
equal to the finger count. The kit's mismatch library scales the threshold and mobility draws of an
instance by 1/sqrt(m w l), so for those draws a merged group kept the statistics of its fingers.
The width and length draws (sigma 4 nm and 2 nm) are absolute and are taken once an instance, so
all 125 units of bit 7 carried one width error. At 0.275 % of a unit's current per 4 nm (ss_cold,
2 uA range) that is about 0.34 LSB on bit 7, fully correlated, where separate fingers give about
0.03 LSB.

Each group is now one instance of the summed width with ng equal to the summed finger count and no
m, and with the summed junction areas and perimeters of each of its two diffusion nets. When as is
given, the kit passes as, ad, ps and pd unchanged to PSP, which divides w and the junction geometry
by ng for one finger and multiplies that finger's currents and charges by ng (PSP 103.6
Verilog-A code in the kit, instance parameters), so the sums are the totals of the device. The
threshold and mobility draws still scale with the gate area of the whole group. The width draw is
taken on the summed width and becomes negligible. The length draw (sigma 2 nm on 7.5 um) stays
shared by the group, as on the schematic, which has one instance a cell, and it is about 0.03 LSB
on bit 7.

The fingers bench (`make fingers`, that is `signoff sim signoff/abord.toml fingers --corner
ss_cold --at lsb_ua=2 --at vdd=1.08`) compares the extracted core with its merged netlists at
ss_cold, 1.08 V, -40 C in the 2 uA range. Its decks hold the bias lines at the levels of a run of
abord_bias without mismatch and the load, input and error rails at 0.6 V, so that only the core's
devices differ between them. As operating points, the currents of the core merged with ng agree
with those of the separate fingers within 2.4e-6 % for each MSB cell at trim code 0 and for its
T0 trim element (bit 7: 250.671 uA and 0.433 uA). Over 30 fixed-seed mismatch runs of each netlist
(seeds 301 to 330, each seed a run of its own), bit 7's current at trim code 0 spreads as follows,
with the LSB taken as bit 7's nominal current over its 125 units:

.. list-table::
   :header-rows: 1

   * - netlist of the extracted core
     - sigma
     - sigma in LSB
     - against separate fingers
   * - separate fingers
     - 0.0964 %
     - 0.121
     - 1
   * - merged with ng
     - 0.0964 %
     - 0.121
     - 1.00
   * - merged with m
     - 0.319 %
     - 0.398
     - 3.30

The bench fails when a nominal current of the core merged with ng differs by more than 0.01 %, when
its sigma lies outside 0.69 to 1.45 times that of the separate fingers (the 95 % bounds for two
sigmas of 30 samples each), or when the version with m spreads less than twice as wide.

The mirror and shortfall rows were run on both netlists with `signoff sim signoff/abord.toml
mirror --corner ss_cold` and the same for shortfall (20 fixed-seed samples in each range, extracted
core, the other blocks from their schematics). Each range is given as the lowest to the highest
sample.

.. list-table::
   :header-rows: 1

   * - figure
     - merged with m
     - merged with ng
   * - mirror gain error, 0.5 uA range
     - -0.117 to +0.078 LSB
     - -0.102 to +0.051 LSB
   * - mirror gain error, 2 uA range
     - -0.099 to +0.101 LSB
     - -0.100 to +0.101 LSB
   * - untrimmed shortfall, 0.5 uA range
     - 0.97 to 4.39 LSB
     - 1.35 to 3.96 LSB
   * - untrimmed shortfall, 2 uA range
     - 0.98 to 3.46 LSB
     - 1.34 to 3.24 LSB
   * - sigma of bit 7's shortfall, 0.5 and 2 uA ranges
     - 0.849, 0.665 LSB
     - 0.703, 0.512 LSB

Both rows stay within their limits (0.25 LSB, and 0.2 to 6.0 LSB).

The kit scales PSP's outer fringe capacitance with 1/ng (cfrw), so a group merged with ng carries
the gate fringe of one finger only. In a trial at ss_cold, -40 C and 0.6 V of drain, the drain of
two separate 1.6 um by 7.5 um fingers showed 2.09 fF with near-zero junction areas against 1.77 fF for one instance
with ng=2, while the junction part was 3.81 fF both ways with the summed areas. From the kit's
values (0.2 fF per um of width for the nmos and 0.1 fF for the pmos, on each side), the core merged
with ng lacks about 2.2 pF of gate-to-diffusion fringe between distinct nets against its separate
fingers, 1.2 pF of it on the input node and 0.23 pF on the error node. The schematic, which uses ng
as well, has the same property. Operating points do not depend on it. On this netlist the six
calibrate runs gave the same trim codes as on the core merged with m, and the largest major step and
the shared part of the 127/128 step within 0.001 LSB of it, and the full-scale step at ss_cold in the 2 uA range settled in 13.6 ns against
14.4 ns with a tail of 0.022 LSB both ways (signoff sim calibrate and step, bias cell of this
design). The loop bench builds the mirror from its schematic parts and does not use this netlist.

Comparator over the input node's range at the corners
-----------------------------------------------------
The comparator bench was run at the lowest and highest input-node voltages that the mirror bench
prints at ss_cold and ff_hot (extracted core, both ranges, no mismatch): 0.544 V to 0.689 V at
ss_cold and 0.949 V to 1.161 V at ff_hot (`signoff sim signoff/abord.toml comp --corner C --at
cm_low=... --at cm_high=...`, schematic of the comparator). No decision was wrong in either run.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, 0.544 V
     - ss_cold, 0.689 V
     - ff_hot, 0.949 V
     - ff_hot, 1.161 V
   * - decision time at 1 mV
     - 5.5 ns
     - 4.8 ns
     - 1.75 ns
     - 1.78 ns
   * - offset
     - 0.38 mV
     - 0.28 mV
     - 0.67 mV
     - 0.41 mV
   * - kickback charge
     - 0.23 fC
     - 0.24 fC
     - 0.14 fC
     - 0.05 fC

The CLKD delay in the same runs was 72.9 ns rising and 81.0 ns falling at ss_cold, and 51.7 ns
and 54.3 ns at ff_hot.

Loop bench with the real cells
------------------------------
With the real abord_lsb and abord_msb cells and the comparator on the error and input nodes, the
loop bench's operating point at the full dump went to NaN at ss_cold in the 0.5 uA range when the
comparator was disabled, as the sequencer has it in conversion. Disabled and unclocked, the
comparator's tail node lies between two devices that are both off, and at -40 C its leakage is far
below the 1 pA/V of rshunt. The bench keeps the comparator enabled at every point; its load on the
loops is the same either way (the figures agree to four digits at tt in the 2 uA range). The real
cells moved every phase margin by less than 0.5 degrees against the stand-in cells.
The loop bench still builds the mirror from its schematic parts, because Tian's probes sit between
each amplifier and its cascode gate inside the mirror, so its row is judged with the estimated wire
loads and not with the extracted core's capacitance (4.2 pF on the input node against the 650 fF
estimated, most of it the gate area that Magic also counts).

Loop bench with the stored-offset comparator
--------------------------------------------
With the preamplifier in the comparator the loop bench, which holds the comparator enabled with its
clock low, lost its operating point at tt in the 2 uA range and at ss_cold in the 0.5 uA range
(gmin stepping, source stepping and the transient operating point all failed; CI run of 1f3f2fe),
because with the storage open each stage's inputs hold only the charge on their coupling
capacitors. With 1 Gohm from each stage's input to its output those two points were found and the
point at ss_cold in the 2 uA range was lost. The bench now holds the clock high, the state of the
reset half of each clock, in which CLKD is high, the latch is reset and every stage of the
preamplifier is tied to its own output. All six points then give 62.6 to 71.0 degrees, and the
planted fault mirror_comp_to_ground, whose run at ss_cold in the 0.5 uA range had lost its
operating point before, gives -73.4 to -36.6 degrees at all six (signoff sim loop, outside CI). In
this state the preamplifier puts its 0.3 pF input capacitor on the error node, against about 4 pF
of the node itself.

Runs that stop at the comparator's edges
----------------------------------------
The inverter-chain CLKD delay did not end the 'timestep too small' stops. At the committed design
every run of CI finishes at the specification's three corners, but small changes bring the stops
back there. Seen in this work (start-up bench unless named, each a deterministic stop):

- The bias strap from IREF to VBN (an rsil resistor of 2 um by 2 um) 20 um wide: stop at ss_cold
  in the 2 uA range at 21.5031 us. As an ideal 7 ohm resistor: stop at 32.5693 us. As a source of
  0 V: that run finishes, and the run at tt in the 2 uA range stops at 7.06407 us. None of these
  was kept.
- At the crossing ss_bcs_cold the committed design stops at 18.5466 us; with the 20 um strap at
  23.5466 us.
- In the faulted loop bench (mirror_comp_to_ground) the operating point at ss_cold in the 0.5 uA
  range fails outright with the committed strap; with the 20 um strap, an ideal resistor or a
  source of 0 V it is found.

Most stops fall 3.1 ns after a rising edge of CLK, where the StrongARM comparator regenerates
(x.5031 us), or a few ns after an edge of CLKD. ngspice names the bias node iref in most of them,
which is where Newton's method last failed to converge and not necessarily the cause. Copies of
the stopping decks (not kept) show that the stops depend on the linear solver: on the tt deck,
itl4=100 and gmin=1e-15 stop at the same instant, SPARSE's pivrel at 1e-2 and 0.1 moves the stop to
18.5031 us, and pivrel=0.5, KLU, vntol=1e-7 or chgtol=1e-16 let it finish. KLU lets four of five
stopping decks finish (the 20 um strap at ss_cold, ss_bcs_cold, the clkd bench at ss_bcs_cold and
the faulted loop bench's operating point), but the ideal-resistor deck still stops with KLU, at
39.5031 us. A copy of the 20 um strap deck that saved every node from 21.45 us (which changes the run's
steps) stopped instead at 38.0702 us, 70 ns after a rising edge of CLK, where CLKD rises: in its
last eight points the delay's capacitor node moved by 0.127 V in one step, the first detector stage
had switched and the kick had fired, and every internal noise node of the PSP devices sat at 0.
So the cause is a step at which Newton's method cannot converge at any step size, most
often at the comparator's decision or in the CLKD detector's kick, and whether it happens depends on rounding in the linear solve.
It is not fixed. A fix has to remove the event that Newton cannot cross (the comparator's
regeneration from an input near zero, which the start-up bench holds at every clock, is the first
candidate), and then show that every deck above finishes with SPARSE. KLU is not a fix on its own,
and it breaks .noise, which the comparator bench uses.

A stop as CLKD fell in conversion
---------------------------------
With the whole-DAC deck at the default truncation tolerance, the calibrate run at ff_hot in the
2 uA range (CI run of bc60a63) stopped with 'timestep too small' at 90.0482 us, 48 ns after a
falling edge of CLK, as CLKD fell. The kick capacitor from the detector's second stage back to the
RC node closes a positive loop through two inverters with no delay in it, which looked like the
cause. A trial put a 20 kohm rppd resistor in series with the kick capacitor (a pole of about
0.4 ns, the 45 mV of hysteresis unchanged). With it the crossing's clkd run at ss_bcs_cold, which
stops at 53.0544 us without it, finished (CLKD delay 51.1 ns against 50.7 ns), and so did the
calibrate run at ff_hot in the 2 uA range, but the run at ff_hot in the 0.5 uA range, which
finishes without it, stopped at 27.5452 us, 45 ns after a rising edge of CLK as CLKD rose, with
Newton's method failing at the comparator's clock buffer. The resistor is therefore not kept, and
the stop stays in comparator_edge_stops: it moves with each change and is not understood.

Levels read before they had settled
-----------------------------------
The calibrate bench averaged each presented code 0.24 to 0.89 us after it changed, while the bias
lines were still recovering from the change. Each code is now held for two clocks and read in two
windows at the same phase of the clock, one clock apart; DNL and the mean LSB come from the later
window, and window_drift_lsb prints the largest difference (row settled_windows, at most 0.02 LSB).
At tt it is 0.0365 LSB in the 2 uA range and 0.0208 LSB in the 0.5 uA range, at code 255, so the
row is open until the bias line is made stiffer. The 127/128 step moved from -0.095 to -0.087 LSB
(2 uA range) and from -0.025 to -0.018 LSB (0.5 uA range). The hold adds 10 us to each run.

The same bench prints the error node's change per trim step at the decisions around each flip
(swing_step_mv_4 to _7), from the raw file, taken 1 ns before the rising edge of CLK. It is the mean
of the last two falls, before the flip and at it, because one step further out the node can sit
above 120 mV, where it compresses. At tt it is 70 to 81 mV in the 2 uA range and 18 to 21 mV in the
0.5 uA range; at ff_hot in the 2 uA range 39 to 61 mV (in the trial run with the kick resistor).

Comparator offset in the trim code
----------------------------------
Found at review: the StrongARM comparator's input pair (0.2 um2 of gate a side) gave offsets from
-19 to +35 mV over 20 fixed-seed samples, while one trim step moves the error node at the decision
by only 5 to 15 mV in the 0.5 uA range at ff_hot, so each die's offset moved its trim codes. Two of
eight whole-DAC mismatch samples at ff_hot in the 0.5 uA range ended bit 7 at code 0 and one at 31,
and the model's yield there was 81.6 %.

Choice: offset storage in a preamplifier ahead of the latch. The reset ties the error node to the
input node from the rise of CLKD to its fall, so both inputs are equal there every clock, a true
zero. Three resistor-loaded stages (2 um by 1 um pairs, 570 kohm loads, about 2 uA a stage at tt)
are AC-coupled through MIM capacitors (0.3 pF at the input, 0.1 pF between stages); while CLK and
CLKD are both high each stage's inputs are tied to its own outputs, and the capacitors keep what
the stages differ by. Storage opens as CLK falls, 54 to 84 ns before CLKD falls and the reset
opens, so the switches' charge lands while the error node is still tied to the input node. The
StrongARM then compares the third stage's outputs, with a 1 um2 pair whose offset the preamplifier
divides by its gain. The other ways were weighed: a pair that alone held 1.2 mV would need some
hundreds of um2 of gate, and its kickback onto the error node grows with it; less capacitance on
the error node cannot come from the cascode and dump-join devices that set it. The input sees only
the 0.3 pF coupling capacitor in series with the first stage's gate, so the input node's level
reaches no transistor's bias; the bench holds the comparator at 0.44 V and 1.07 V at every corner,
the ends of the input node's range over calibration at all three corners.

Results (comparator bench, 20 fixed-seed samples, schematic of the comparator; the noise estimates
and gains came from two noise copies that then sat in every sample's deck). The noise copies sat
idle through each transient and doubled its cost, so they now have a deck of their own
(comp_noise.sp, row comparator_noise, at most 400 uV so that three sigma stay within the offset
limit): 158, 194 and 251 uV at ss_cold, tt and ff_hot, gain 476, 325 and 154. A sample of the
comparator bench then took about 35 s of CPU time against about 77 s, with the same offsets.

- ss_cold: offsets of at most 0.052 mV, decision 3.1 to 4.7 ns at 1 mV, kickback at most
  0.001 fC, noise estimate 127 to 169 uV, 4.0 to 4.7 uA a copy, CLKD 73 to 76 ns rising and 81 to
  84 ns falling. In the bench as first built, with the noise copies in the same deck, one of the 20
  runs (sample 9) stopped with 'timestep too small' at 13.5028 us, at the StrongARM's decision
  (comparator_edge_stops); with the noise copies in a deck of their own (comp_noise.sp) all 20
  finished with the same offsets.
- tt: offsets of at most 0.052 mV, decision 2.1 to 2.8 ns, kickback at most 0.008 fC, noise
  estimate 186 to 202 uV, preamplifier gain 280 to 438 at 1 MHz, 7.9 to 8.7 uA a copy (1.0 to
  1.2 uA disabled), CLKD 60 to 62 ns rising and 68 to 70 ns falling; all 20 runs finished.
- ff_hot: offsets of at most 0.142 mV, decision 1.5 to 1.9 ns, kickback at most 0.04 fC, noise
  estimate 247 to 256 uV, 16.6 to 17.8 uA a copy, CLKD 52 to 53 ns rising and 54 to 56 ns falling;
  all 20 runs finished.

The offsets lie at the search's resolution (0.05 mV). The noise, about 0.25 mV, is some 35 times
below the smallest swing per trim step. In the whole DAC (calibrate bench, tt and ff_hot, 0.5 uA
range, no mismatch, with this preamplifier and the CLKD detector before the change below) bit 7's
search flipped with the error node 12.07 mV and 0.07 mV below the input node, and every other
search flipped within one trim step of zero.

Over mismatch, the whole DAC at ff_hot (1.32 V) in the 0.5 uA range, 8 fixed-seed samples with
this preamplifier and the filtered CLKD detector (signoff sim calibrate --samples 8, the first point
of make spread, extracted core, outside CI): every sample finished and calibrated with no CALFAIL;
every search flipped with the error node 0.1 to 16.2 mV below the input node, and one code before
the flip it sat 0.2 to 14.5 mV above it, so no decision fell on the wrong side of zero. The 15/16
step spread with a sigma of 0.060 LSB (0.28 LSB at review) and the largest major step was 0.232 LSB.
Bit 7's code still spreads wider than the model allows (signoff/pending, model_spread_ff_hot_bit7).

The model's comparator deck was rebuilt in the same way (the error node tied to the input node by
the copy's own CLKD, the test difference in series with INP from 0.1 us after CLK falls). Run first
at ngspice's default truncation tolerance with a 20 ns step, one copy read -1.61 mV at one input
node and +1.62 mV at the other; at trtol=1 and 5 ns, as the bench runs, its four copies read within
0.06 mV (model bench, ff_hot, 0.5 uA range, 1.08 V). The model's yield there went from 81.6 % to
100 %, with no die at code 0 or 31.

Stops in the CLKD detector's kick loop
--------------------------------------
With the preamplifier in place the comparator bench stopped at ss_cold in 2 of 20 samples (17 and
20), each about 68 ns after a rising edge of CLK, as CLKD rose. Copies of the two stopping runs
without the detector's kick capacitor both finished. The capacitive kick closes a loop of gain
above one through two inverters, and every stop recorded in it moved with each change of its size
or of a resistor in series. The kick is removed. Its purpose, holding the detector against supply
bounce as it switches, now comes from a filter of about 3 ns (20 kohm rppd, 0.15 pF MIM) between
the second and third stages: bounce can only make the second stage chatter for about a nanosecond
while the ramp is within a few mV of the first threshold, the filter holds that below the third
stage's threshold, and the filtered edge is some 25 times steeper than the ramp. With the filter,
the same 20 samples at ss_cold stopped once in the bench of 18 us (sample 1, 17.5031 us) and once in
the bench shortened to 14 us (sample 9, 13.5028 us), both 3 ns after a rising edge of CLK at the
StrongARM's decision, and none at CLKD.

Bias line's tail after a full-scale step
----------------------------------------
The step bench took its final level 0.4 us after the step, while the bias lines were still
recovering. It now holds each level for 5 us (over five time constants of the 0.8 us tail), takes
the final level as the mean of the last 0.5 us of the hold with the mean 1 us earlier printed beside
it, carries the top level's 200 fF of pad wiring on IOUT, and prints the tail, the largest deviation
from the final level from 1 us after the step to the end of the hold (project row step_tail, at most
0.1 LSB). With the earlier bias cell, a cascoded reference diode feeding VBN, the 2 uA range at ss_cold settles in 29.5 ns, against
20 ns, with a tail of 0.191 LSB; the other points settle in 7.3 to 16.8 ns with tails of 0.060 to
0.077 LSB (signoff sim step, extracted core, outside CI). A largest step of 0.5 ns in place of 2 ns
moved the settling by 0.16 ns and the tail by 0.0003 LSB.

Cause, from the review: every cell's common node jumps between the dump and the load rail at a
full-scale step and kicks VBN through the sources' gate capacitance, and VBN was held by the
reference diode alone, 10 uA into about 100 pF.

Fix: the bias cell no longer makes VBN from a diode. The reference cell (5 or 20 units with their
cascodes, drawn as the array's) takes its gate from VBN and puts its drain on the IREF pin, so its
unit sits at the array's drain voltage at every corner and in both ranges. An amplifier (abord_bias_amp)
holds the pin at 0.59 to 0.76 V by driving ten times its own current into a bank of diode-connected
units of 100 uA on VBN, which holds the line at 1/gm of 100 uA; about 50 pF of nmos gate on VBN is
sized with the bank to the kick. The pin integrates the difference between IREF and the reference
cell on 12 pF of MIM with a 5 kohm zero, which keeps the loop's crossing at 0.28 to 0.41 MHz, below
the line's pole. The loop bench breaks this loop at the amplifier's input with a Tian probe (the bias
is built there from abord_bias_lines and abord_bias_amp, which make up abord_bias) and prints its
margin at the 16-LSB point, the full dump and code 255: 63.2 to 93.4 degrees at the three corners in
both ranges, project row bias_loop_stability (signoff sim loop, schematic cells). VREFD now sits 0.42
of a replica main device's Vsg below VDD (a 50 um by 7.5 um pmos diode at 8 or 2 uA, a ratio of two
rhigh resistors), in place of 2 uA through 75 kohm.

Results with this cell (signoff sim, extracted core, outside CI): the full-scale step at ss_cold in
the 2 uA range settles in 14.4 ns with a tail of 0.022 LSB; the calibrate bench's later window moves
from the earlier by 0.0016 to 0.011 LSB at the six points, the mean LSB lies within 0.64 % of
IREF/5 or IREF/20 (4.30 % at ff_hot in the 0.5 uA range before); supply power at code 255 is
1.052 mW at tt against 0.911 mW; start-up takes 2.6 to 5.5 us at tt and ss_cold. At the crossing
ff_wcs_hot in the 0.5 uA range both mirror loops now close with 68.9 degrees or more (doc/crossings.rst).

Run time of the whole-DAC bench
-------------------------------
With a time step of 1 ns the calibrate run took over 20 minutes for less than a third of its
time, because ngspice then limits its largest step to 1 ns. The bench therefore starts presenting
codes as soon as READY rises and stops two clocks after the last one, rather than waiting for the
longest calibration. It prints its accepted time points a clock.

- With the 5 ns largest step that the Schmitt trigger needed: 608 to 637 a clock, 11 to 14 minutes
  a run with eight runs in parallel.
- With the step at its default once the CLKD delay was fixed: 521 to 542 a clock, 7.5 to 9.5
  minutes a run with six in parallel.
- With the wider reset switch: 541 to 580 a clock.
- On the extracted core with merged fingers: 567 and 598 a clock (ss_cold in the 0.5 uA range and
  tt in the 2 uA range).
- With the mirror back at 50 um fingers and the stiffer VBC: 565 to 605 a clock over the six runs
  of the CI run of commit 0653197.

Where the points fall was read from the raw file of the tt run in the 0.5 uA range over ten
search clocks: about 130 in the first 5 ns after the rising edge of CLK (the comparator firing and
its latch), 110 at the rising edge of CLKD (the delay's detector, the sequencer's outputs, the
trim step and the reset closing), 100 in the first 2 ns after the falling edge of CLK (the
comparator's reset, in steps of 5 to 20 ps), 100 at the falling edge of CLKD (the reset opening)
and 80 in the rest of the clock. A deck of the comparator block alone, enabled and clocked the same way (not kept),
took 285 a clock, and the clkd bench with the comparator idle 211. Clock edges of 1 ns in place
of 200 ps left that deck at 290, because the points follow
the fast internal nodes and not the pins. The target of 300 a clock at the same accuracy is not
reached; it needs fewer analog events a clock, for example the comparator's reset moved onto the
rising edge of CLKD, which is a change of the comparator's clocking that has not been made.

ngspice cuts the transient's truncation tolerance trtol from 7 to 1 in any deck with XSPICE devices
(its log says 'Reducing trtol to 1 for xspice A devices'), so the calibrate deck runs at trtol=1.
A trial set it back to 7 (set xtrtol=7). On the tt deck in the 2 uA range, rerun alone with four
runs in parallel, that took the run from 622 to 347 points a clock and from 1126 to 810 s, and the
trim codes, READY's time (within 0.1 ns) and every held output current agreed to six digits. The
matrix load, that is the evaluation of the devices, takes 86 % of the time, at about 3.6 ms an
iteration, and KLU in place of SPARSE saved another 5 %. But at trtol=7 every ff_hot run stopped
with 'timestep too small' 48 ns after a falling edge of CLK, as CLKD fell in conversion: at
90.0482 us in the 2 uA range in the CI run of bc60a63, and at 97.0482 us (0.5 uA range) and
98.0482 us (2 uA range) in the CI run of 8791deb with the two-window bench, where at trtol=1 all six
runs of the CI run of 92ec3df finished. The deck is back at trtol=1, and the stop is listed under
comparator_edge_stops.

The start-up bench ran 40 us for a settling time of at most 7.2 us. It now runs 20 us, takes the
final level from 16 to 20 us and prints the largest difference of the four lines from their level
from 12 to 16 us (drift_pct): 0.009 % at ff_hot and 0.0004 % at tt in the 2 uA range, with the
same settling times as the 40 us run (7.154 and 5.473 us) and 154 s a run in place of about 8
minutes (signoff sim, schematic blocks).

Run time of the comparator and model benches
--------------------------------------------
The comparator bench searched 8 halvings from 6.4 mV (+-12.75 mV) over 14 us at a largest step of
5 ns. It now searches 6 halvings from 1.6 mV (+-3.15 mV, 2.6 times the offset limit) to the same
0.05 mV last step over 12 us at 20 ns. An offset beyond that span ends the search near its end and
still fails the row. Two samples at each corner (signoff sim comp --samples 2, one run at a time)
took 177 to 181 s of CPU time before and 100 to 121 s after, with 7,533 to 8,979 accepted points a
run in place of 10,227 to 11,907. The offsets moved by at most 0.00012 mV, the decision times by
0.005 ns and the CLKD delays by 0.04 ns. The supply current moved by up to 0.25 % and the disabled
current by up to 1.5 %, because the coarser step samples their windows more sparsely. The kickback
stayed below 0.008 fC.

The model's comparator decks start at 20 ns in place of 5 ns. One copy at ss_cold in the 2 uA range
(seed 31, 1.08 V, both decks run side by side) took 46.6 s in place of 62.7 s, and the nominal copy
at tt in the 2 uA range (agree bench) 32.8 s in place of 40.6 s. Their offsets moved by at most
0.00005 mV.

The agree bench's whole-DAC run presents only codes 0, 127, 128 and 255, each for two clocks as in
the calibrate bench, stops one clock after the last window and writes no raw file, so it ends
12 clocks earlier. At tt in the 2 uA range it took 27.4 minutes in place of 28.7 with the machine
about twice as loaded, and about 60,600 accepted points in place of 65,600. The trim codes were the
same, and the 127/128 step moved from -0.0867 to -0.0901 LSB (dnl127_delta_lsb 0.0026 in place of
0.0008 LSB), because code 127 now follows code 0 and not code 64, so the bias lines' tail after
the larger step is still in its window.

The model bench at ss_cold in the 2 uA range (1.08 V) took 17.4 minutes of CPU time, 10 of them in
its error-node deck. That deck has no XSPICE device, so ngspice keeps trtol at 7, and it stopped with
'timestep too small' (trouble with node iref) 50 to 70 ns after a rising edge of CLK, as CLKD rose:
at 2.55 us with a largest step of 50 ns, 12.07 us with 20 ns and 3.07 us with 10 ns. It finished
at 7 ns in 354 s, after 254 s of stopped runs. With trtol=1 it finished at 50 ns in 506 s, with the
error node within 0.06 mV of the 7 ns run at every decision. At tt in the 2 uA range, where the
deck finishes at 50 ns on the first try, trtol=1 took 18,568 accepted points in place of 10,112
and 493 s in place of 363 s. The deck therefore stays at ngspice's default, and the stops belong
with comparator_edge_stops.

CI run that failed after 108 minutes
------------------------------------
The CI run of commit f33e9ec (the core merged with ng, the earlier bias cell) ended SIGNOFF FAIL
on the spec check after 6477 s, with all four planted faults caught. The part of its log on record
is its end, which does not name the failing row, so the cause is not read. Its faults took 1724 s,
where the CI run of 522a51b took 498 s for the same four faults and the CI run of 45a8bdb 1252 s
(with the bias loop added to the loop bench), so that host was slower or shared; which, is not
known. A whole-DAC calibrate run took 1126 s (19 minutes) at trtol=1 in the trial of the calibrate
deck's truncation tolerance (tt, 2 uA range, four runs in parallel), and 27 to 36 minutes in the CI
run of 45a8bdb, which leaves little of the calibrate bench's 40-minute time-out and none on a
slower host; a time-out fails the row. The calibrate and agree benches now time out after 75 minutes and
the model bench after 45, which still catches a run that has stopped advancing. The cost of a
whole-DAC run itself, about 600 accepted points a clock, is not cut yet (run time of the
whole-DAC bench, above).

Whole-DAC run at the default truncation tolerance, again
--------------------------------------------------------
The trial of trtol=7 (set xtrtol=7) was repeated on this design, where the CLKD detector no longer
has its kick and the bias cell is regulated, because the stops that sent the deck back to trtol=1
had all been recorded with the kick. Five of the six calibrate runs stopped with 'timestep too
small' (signoff sim calibrate, extracted core): at 8.5482 and 8.5599 us (tt and ss_cold, 0.5 uA
range), 21.5545 us (ss_cold, 2 uA range), 27.5438 us (ff_hot, 0.5 uA range) and 31.5491 us (tt,
2 uA range), each 44 to 60 ns after a rising edge of CLK, as CLKD rises and the sequencer's outputs
switch. Where they ran, they took 341 to 363 accepted points a clock. The deck stays at trtol=1.

Model sigmas from twenty samples
--------------------------------
The model took its mirror sigma from six fixed-seed decks and its comparator sigma from four
copies. Each sigma now comes from 20 draws or more, and the model bench prints its count.

- Mirror: 20 seeds, each a deck of two operating points with the mirror alone driven: an ideal
  input current of 16 and 128 units, the output held at the input node, every MSB cell parked on
  the load rail. The earlier decks took each seed's gain from the six states of the static deck,
  with the cells' trim steps taken from the die without mismatch, so every seed's gain also
  carried the mismatch of the 15 trim elements that the state at code 15 less 15 nominal steps
  stands for. Over the same six seeds at ss_cold in the 2 uA range (1.08 V) that gave sigmas of
  0.207 % and 0.062 % at the 16-LSB and 128-LSB comparisons, where the mirror alone gives 0.048 %
  and 0.020 % (0.026 LSB at the 128-LSB comparison in place of 0.08). A trim element's own
  mismatch moves the code that a search stops at, not the level that it balances, so the model
  takes the mirror's alone. The systematic gain error stays the static deck's, which makes the
  model's error current at code 0 equal the one measured with its own cell figures; the mirror
  alone without mismatch reads 0.13 % and 0.06 % lower at the two comparisons, the difference
  lying in the cells' currents carried from the load rail's drain voltage to the input node's.
  Two operating points with KLU in place of SPARSE take 11 to 15 s a seed, against 35 s for the
  stepped deck. The operating-point decks and the comparator's decks run on KLU. The static and
  error-node decks went back to SPARSE: in a CI run of this change (commit d4e60e7, stopped after
  it) the agree bench's error-node deck at tt in the 2 uA range failed its transient operating
  point ('Transient op failed, timestep too small') at every largest step from 50 to 5 ns on KLU,
  where on SPARSE it has finished in every CI run. The noise decks stay on SPARSE, because
  ngspice's noise analysis refuses KLU.
- Unit: two seeds of 40 copies each, 160 single units and 80 sums of 15, each seed's draws taken
  about that seed's own mean, so that the bias line that all its copies share stays out.
- Comparator: 20 copies, each with a seed of its own, at the middle of the input node's range. A
  copy at both ends of the range took about 90 s under the model bench's load; over the first four
  copies at both ends (model bench at the four yield points, stopped after them) the sigmas at the
  two ends were 0.013 to 0.041 mV and differed by less than four samples resolve. The offset of the
  comparator without mismatch at each end remains every die's systematic part.
- make spread on this model (the transistor runs of the circuit of commit 6f99b87 reused, the
  model runs repeated) holds 11 of the 12 distributions within what 8 samples allow. At ss_cold in
  the 2 uA range bit 4's code spreads with a sigma of 0.463 on transistors (two of eight samples at
  code 15, six at 14) against 0.285 in the model, whose dies end at code 15 in 4.2 % of cases. With
  the earlier mirror sigma, which carried the trim elements' mismatch, the model held it. The
  difference of the two mirror sigmas puts about 0.032 units on bit 4's 15 trim steps, 0.15 of a
  code at its balance, which would take the model to about 0.32 codes; the rest is not found. The
  trim elements' mismatch is listed in signoff/pending as a term that the model still leaves out.
  The transistor samples are the same runs as before (README, Results); the model's mean 127/128
  step is -0.062 LSB at ss_cold (2 uA range) and -0.054 LSB at ff_hot (0.5 uA range, 1.32 V)
  against -0.036 and -0.044 LSB on transistors.
- The model bench at ff_hot in the 0.5 uA range at 1.32 V (make spread) failed with 'no value for
  gain4': in one of its 20 mirror decks ngspice's note 'Starting dynamic gmin stepping', written to
  standard error, had landed inside the printed number, because both streams went to one file.
  The block decks and the agree bench's whole-DAC run now keep standard error in a file of its own
  and read their figures from standard output alone; both are searched for ngspice's failures.

Comparator through the real reset
---------------------------------
Found at review: the comparator bench tied its error node to its input node through a behavioural
conductance with no charge, drove the test difference as a settled step in series with INP, and
read the threshold at the pins, with a search that stopped at 0.05 mV; the offsets that it printed
(0.047 to 0.052 mV at tt and ss_cold) and the model's comparator sigma (0.00 mV over four copies)
sat at that floor.

The bench and the model's comparator deck now load the error node as the core does: the mirror's
reset and dump-join switch cells (the join open) and 1.7 pF, about 2 pF in all, the smallest
effective capacitance that the model's error-node decks give (unit current times the window over
the swing per unit, 1.9 to 4.1 pF). The reset follows the copy's own CLKD through 1 kohm and 2 pF.
A test current flows into the node throughout, 4.5 nA a mV of search, through the reset while CLKD
is high and as a ramp once it opens, as the DAC's error current does. The threshold is the error
node less the input node at the decision. The search spans +-1.6 mV in 7 halvings to 0.0125 mV.

- The first such deck began its search at the first firing. Its storage before that firing starts
  from the operating point, with the error node 37 mV below the input node and still settling
  through the reset at the storage's opening, so the first decision went the wrong way, and the
  search, which can undo at most one wrong step, ended 0.006 mV from its end at +0.604 mV (model
  deck, ss_cold, 2 uA range, comparator without mismatch). The search now starts one clock later,
  and the same copy reads -0.132 mV at 0.55 V and -0.045 mV at 0.44 V.
- The reset's own charge, as it opens about 70 ns after the storage, lifts the error node by about
  0.5 mV, and the search current that balances it is stored too, so the threshold read on the
  error node stays near zero: -0.157 to +0.071 mV over three samples at ss_cold and ff_hot and
  -0.107 to -0.007 mV over two at tt (signoff sim comp, schematic), against 1.2 mV allowed. The
  decision time at 1 mV of overdrive is 1.7 to 6.0 ns and every firing lands on its side.

Decision noise
--------------
Found at review: the error node's own noise is in no row, and ngspice's devices are silent in
transient, so neither the calibrate bench nor the model saw it.

The model bench runs a noise deck of each MSB's comparison: the stepped deck's circuit with the
MSB on the subtraction rail, its half-step on, every trim code at 15 and the error node held at the
input node, and .noise of the current through the holding source from 10 Hz to 10 GHz. That current
is integrated over the window from the reset's opening to the decision (0.5 us less the CLKD fall
delay that the error-node deck measures, 418 ns at ss_cold and 443 ns at ff_hot), that is the
density weighted by (sin(pi f T) / (pi f))^2, flicker included. The comparator's own input noise,
from its noise deck at the middle of the input node's range, goes through the error node's swing per
unit. Both are estimates from .noise, and the model draws their sum in quadrature afresh for every
decision of a search. At the four yield points (model bench, signoff sim, 1.08 V) the error node
gives 1.4 to 11.0 fC, 0.017 to 0.134 of a trim step, largest for bit 7 at ff_hot in the 0.5 uA range
(5.8 fC, where the review's deck gave 4.3 fC against 44 fC a step); the comparator adds 0.002 to
0.028 of a step. With the noise the yield stays at 100 % at all four points. Against the same dies
without it, the 99th percentile of the worst DNL rises from 0.231 to 0.249 LSB at ff_hot in the 0.5 uA
range and by at most 0.017 LSB elsewhere, and the sigma of the 127/128 step from 0.081 to 0.087 LSB
there. No confirming decision is added.

KLU is not used for the noise decks: ngspice's noise analysis stops with 'Noise simulation is not
(yet) supported with option KLU'.

Comparator noise with every stored sample
-----------------------------------------
The noise bench counted the first stage's stored sample and the preamplifier's noise while it holds.
It now adds the second and third stages' stored samples and the reset's. A coupling capacitor
holds its gate less the stage before it, not its gate alone: the second stage's gate carries 958
uV rms while storing at tt, the difference across its capacitor 350 uV, 56 uV referred to the input
by the gain of 6.2 up to that gate. The reset's two samples on the error node, at the storage's
opening and at its own some 70 ns later, are taken as independent, which bounds their difference
(81 to 106 uV). The estimate is 183, 223 and 286 uV at ss_cold, tt and ff_hot (signoff sim
comp_noise, schematic), against 158 to 251 uV with the first stage alone, and 400 uV allowed.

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

Static-error model's block decks
--------------------------------
- The static deck first held every state for 3 us. At ff_hot in the 0.5 uA range at 1.08 V the
  error current of the first state of bit 5's search still moved by 0.174 LSB between its two
  windows, because the mirror then settles at a new input current through its gates' capacitance
  with a time constant of about 0.6 us. The first state of each search is now held for 8 us, and
  the mirror's mismatch decks order their states so that the search of bit 7 follows bit 7 alone on
  the load rail, where the input node carries the same current.
- The comparator's offset deck first had 16 copies at each of two common modes with a largest
  step of 1 ns, and had not finished after 9 minutes of CPU time. With 6 copies in one deck and a
  largest step of 50 ns it stopped with 'timestep too small' at tt after the first CLK edge, and at
  ss_cold with 20 ns (8.07 us, as CLKD falls) and 10 ns (5.503 us, 3 ns after a CLK edge, as the
  copies regenerate from inputs near their thresholds). Each copy now has a deck of its own with
  its own seed, at both ends of the corner's input-node range, with a search of 8 halvings from
  102.4 mV (0.8 mV last step), about 22 s each. A block deck that stops with 'timestep too small'
  runs again with a smaller largest step (the comparator's from 20 ns down to 3 ns) and fails if
  none finishes. The stop itself is the one recorded under runs that stop at the comparator's edges.
- The offsets' mean over six copies is uncertain by 4 mV (sigma 10 mV over the square root of six),
  and one set of copies gave +12.5 mV where another gave +0.8 mV, which moved every model die's
  bit 7 by several codes. The systematic part is now the offset of the comparator without
  mismatch, and the copies give the sigma about their own mean. Two sets of six copies at ff_hot
  in the 0.5 uA range also gave sigmas of 16 to 17 mV and 7 to 12 mV, and with the smaller the
  whole-DAC mismatch runs spread wider in codes than the model; the deck now has 16 copies.
- The error-node deck first gave bit 4 at ff_hot in the 0.5 uA range at 1.08 V a decision
  threshold 2.7 LSB below its static balance: its error node sat 45 to 52 mV above the input node
  at the decision for three codes around the balance. The whole DAC at the same point latched
  bit 4 at code 15 with its error node at +5.3 mV at code 14 and -4.1 mV at code 15, and gave a DNL
  of 0.096 LSB at the major transitions (signoff sim calibrate, ff_hot, 0.5 uA range, 1.08 V). The
  deck starts from an operating point with the reset open and the error node 79 mV above the input
  node, and the input node then drifted by 4 mV a microsecond 7 us later. With six clocks before
  bit 4's decisions the threshold was +0.20 LSB and one decision was out of line (-43 mV at code 15,
  -15 mV at code 16); with twelve it is +0.065 LSB, and the error node reads +4.7, -4.5 and
  -14.9 mV at codes 14, 15 and 16, where the whole DAC read +5.3 and -4.1 mV at codes 14 and 15.
  The comparator is held off throughout the deck, because the error node is read at the rising
  edge of CLK, before a firing could move it; that took the deck from 252 s to 163 s.
- With the stored-offset comparator a comparator held off keeps its storage closed, which ties its
  0.3 pF input capacitor through the first stage to a low-impedance node and adds it to the error
  node (about 4 pF from the swing of 50 mV/LSB over 420 ns at ff_hot in the 0.5 uA range). The deck
  now runs the comparator enabled and clocked, as in calibration. At ss_cold that deck stopped with
  'timestep too small' with largest steps of 50, 20 and 10 ns in both ranges, each 54 to 73 ns after
  an edge of CLK, where CLKD switches and the core's reset and the comparator's storage with it,
  and finished at 7 ns (model bench, ss_cold, 1.08 V, outside CI); at ff_hot it finished at 50 ns.

Cell stacks at the slow, hot corner of the low supply
----------------------------------------------------
The specification's corners paired slow transistors with -40 C and fast ones with 125 C, and the
crossings never put slow transistors at 125 C and 1.08 V, where VBC is highest (0.713 V against
0.617 V at -40 C) and the path switches' ceiling, VDD less their vgs, is lowest. At ss, 1.08 V,
125 C in the 2 uA range the full-scale step took 148 ns on the schematic core (153.7 ns on the
extracted core, as reported) with a tail of 0.157 LSB, and a whole-DAC run on the extracted core
ended bit 7 at code 7 with a 127/128 step of -0.53 LSB. At code 0 every cell dumps into the input
node at 0.493 V, and bit 7's 8 um switches left its common node at 0.357 V over a unit drain of
0.300 V: the cascode had 56 mV across it against the 0.20 V that the kit's PSP gives as its
saturation voltage (vdss), and the unit sat at its own (0.30 V at 125 C). Under the load rail the
switch's ceiling held the common node at 0.402 V. With the cascodes in triode every unit drain
followed its common node through a step and kicked VBN (0.6 mV); in calibration each cell balanced
its reference at a drain voltage other than the one it has on the load rail. The stack bench that
found this (an operating point of the bias, the lower bits and the core at code 0 and code 255,
reading each cascode's drain-source voltage less its vdss) gives the same shortfall at tt and ff at
1.08 V and 125 C, and none at 1.32 V or at -40 C.

What was tried (signoff sim step on the extracted core and calibrate, ss, 1.08 V, 125 C, 2 uA range,
outside CI):

- Path switches three times wider (3, 6, 12 and 24 um for bits 4 to 7, 0.9 and 1.5 um in the lower
  bits and the reference unit, 1 um in the trim and half-step steering, about 10 uA per um): the
  common node sits at 0.41 to 0.43 V at code 0 and 0.46 to 0.49 V under the load, and the step
  settles in 13.0 ns (12.4 ns on the schematic). Whole-DAC runs on the schematic core give codes
  15 15 15 14 and 13 13 13 12 and a DNL of 0.088 and 0.119 LSB at the major transitions.
- A cascode gate line with less temperature coefficient, a VBC diode 2.2 times as wide over about
  1 kohm of rhigh: VBC 0.675 V at ss_cold and 0.648 V here, which takes 30 to 70 mV off the
  cascodes' shortfall, but leaves the units 13 mV below their vdss at 125 C, and the step took
  19.7 ns with a VBN kick of 0.29 mV. With 20 pF on VBC beside it, 14.3 ns.
- The wider switches with about 20 pF of nmos gate on VBC and the diode as it was: VBC's kick falls
  from 4.6 to 2.0 mV and VBN's from 0.215 to 0.175 mV, and the step settles in 9.9 ns with a tail
  of 0.037 LSB.

The third was kept first. It left the cascodes short of their vdss on the input node at 1.08 V and
125 C: at code 0 they stayed 0.06 to 0.11 V short at ss, up to 0.07 V at tt and 0.05 V at ff, and
under the load rail at code 255 up to 0.06 V at ss (benches/stack.sp, signoff sim --schematic). The
input node sits at 0.49 V at ss there, and the unit's vdss (0.30 V at 125 C) and the cascode's
(0.18 V) took 0.48 V of it before the switch dropped anything. Two more things were wrong. The long
VBC diode rose 0.1 V from -40 to 125 C while the cascodes' vgs fell, so the units sat at their own
vdss at ss_cold and 0.03 to 0.08 V above it at 1.08 V and 125 C, where the cascodes needed that margin. And a
wider cascode (twice as wide, 0.5 um long) took only 27 mV off its vdss, which PSP holds near 0.16 V
at 125 C in moderate inversion.

Fix, on top of the third:

- The unit is 3.2 um by 3.75 um, the same 12 um2, with its cascode 3.2 um by 1 um. Its vdss at
  2 uA, ss, 125 C is 0.20 V (0.30 V before). Every device that copies VBN is reshaped the same way:
  the reference cell, the diode bank, the VBC and VREFD legs, the bleed and the regulation
  amplifiers' tails and sinks.
- The trim element is 1.2 um by 7.5 um, a little under a fifth of the unit's W/L at twice its length: 0.20 to
  0.21 LSB over ss, tt and ff at -40 and 125 C in the 2 uA range and 0.22 to 0.23 LSB in the
  0.5 uA range (operating points against a unit, scratch deck). An element five units long
  (2.6 um by 18.75 um) carried 0.20 to 0.28 LSB, its threshold drifting from the short unit's. The
  half-step element is 0.8 um by 15 um, 0.37 to 0.40 of a trim step in the 2 uA range (same deck); the
  model's block decks in the CI run of 6892600 give 0.38 to 0.41 in the 2 uA range and up to 0.45 in the
  0.5 uA range.
- VBC comes from a short diode (51.2 um by 2 um, 32 fingers) in moderate inversion under about
  0.11 V of rppd, whose temperature coefficient is small. The line now falls about 40 mV from -40 to
  125 C, as the cascodes' vgs less the units' vdss asks.
- Bit 3's switches are 2.4 um wide (1.5 um before) and the bleed's on switches twice as wide, so
  that neither drops more than the MSB cells' switches.

With this the stack bench, run at every crossing of ss, tt and ff with 1.08 and 1.32 V and -40 and
125 C in both ranges (typical passives, a scratch configuration, outside CI), leaves every unit at
least 29 mV above its vdss and every cascode at least 23 mV at code 0, and 32 and 77 mV at code 255.
At ss_hot with its wcs passives the least is 36 mV on a unit and 16 mV on a cascode (the trim
element's), both at code 0. A full-scale step at ss, 1.08 V, 125 C in the 2 uA range (schematic,
scratch copy of the step deck) kicks VBN by 0.03 mV and VBC by 1.3 mV and settles in 7.0 ns with a
tail of 0.005 LSB. The cost is matching: the higher gm/Id spreads the cells' currents more. Over the
shortfall bench's 20 samples at ss_cold on the schematic, bit 7's current spreads 1.4 times as much
as before at 0.5 uA and 1.7 times at 2 uA, and the largest shortfall is 5.04 LSB against 3.89 LSB
before (limit 6.0 LSB). The core's layout is taller and narrower, 374.0 um by 636.6 um.

In the CI run of commit 6892600 every row holds at tt, ss_cold, ff_hot and ss_hot in both ranges.
Calibration latches 15 for every MSB in the 2 uA range at all four corners and 12 to 14 in the
0.5 uA range; the major steps are at most 0.116 LSB and the part that every die shares lies within
-0.049 to +0.021 LSB. The full-scale step settles in 7.46 to 7.62 ns in the 2 uA range with tails of
at most 0.011 LSB, and in 14.2 to 16.6 ns in the 0.5 uA range, against 11.0 to 12.2 ns before: the
wider units and cascodes load each common node more, which the small currents of that range feel.
The shortfall over 20 samples at ss_cold on the extracted core lies within 1.65 to 4.90 LSB (2.00
to 4.10 before). The model's yield is 100 % in the 2 uA range and 99.6 % (ss_cold) and 99.95 %
(ff_hot) in the 0.5 uA range, against 100 % before: the unit's current spreads 2.89 % at ss_cold
in that range (1.97 % before), and on 8 of the 2000 dies bit 7 exceeds its reference untrimmed and
ends its search at code 0 with CALFAIL. Each row keeps its limit; the margin that the reshaped unit
gave up is in the spread of the 0.5 uA range.

Loop bench's operating points with the planted Miller fault
-----------------------------------------------------------
The CI run of commit 9b56dc4 met every row (spec 28 of 28) and failed the faults check: with the
mirror amplifier's Miller capacitor planted on VSS, the loop bench printed phase margins of -37 to
-61 degrees at seven of its eight points, but at ss_cold in the 0.5 uA range eight of its twenty
operating points failed and voided the run, so no item went from pass to fail. The circuit's dc
problem is the same with and without the fault; the points failed in turn, each one that followed
a failure converging. In the clean run at ss_hot three and four of the twenty points needed source
stepping. Tried on the loop bench (signoff sim, outside CI, clean and faulted):

- `option noopiter`: the faulted bench converged at all eight points (-37 to -61 degrees), the clean
  one failed five points at ss_cold in the 0.5 uA range;
- `option itl1=1000`, and with `itl6=1000`: the clean bench converged there, the faulted one did not;
  true gmin stepping of 20 or 50 steps failed both; KLU failed the faulted bench at 14 points;
- each analysis on the circuit parsed afresh (alterparam and reset): the clean bench converged at six
  points with no stepping and still needed source stepping at ss_hot, the faulted one failed its
  first point at ss_cold in the 0.5 uA range.

None of these made both converge at every point. With the unit reshaped (commit 5e578f6; cell
stacks at the slow, hot corner of the low supply, above) the clean bench failed the same way at
ss_cold in the 0.5 uA range (CI run of 5e578f6: operating points of the search state, gmin and
source stepping and the transient fallback in turn, so loop_stability and bias_loop_stability gave
no value there). The loop bench now puts 1 nS from every node to ground (`.option rshunt=1e9`) in
place of the configuration's 1 pS. Both the clean and the faulted bench then converge at all eight
points (signoff sim on the schematic, outside CI): the clean margins move by 0.05 degrees at tt in
the 2 uA range, and the faulted bench gives -37 to -60 degrees. The fault is no longer on the
pending list.

Sequencer bench and flow
------------------------
- The logic bench first compared the clocks from reset release to READY with the totals of the
  plan, 77 with every code at 15 and 137 with every code at 30, and found 74 and 134 (135 from a
  RANGE edge). Every wait and every search length matched. The plan's totals allow up to 4 clocks
  for the pin's edge and the synchroniser; the sequencer takes 2 edges after reset release and 3
  after a RANGE edge. The bench now holds the count to the plan's total as a worst case, and to the
  sequencer's own count exactly.
- Icarus 13's $isunknown returned 1 for a concatenation with a variable bit select whose bits were
  all known, so the bench's comparator answered x and every code latched 0. The bench tests for an
  unknown with a reduction xor instead. `before` and `expect` are keywords of SystemVerilog and
  cannot name variables.
- The flow reads the clock period out of the SDC with a pattern, and `-period $period` came through
  as 0, so synthesis ran with no target. The SDC sets the period from a literal.
- RST_N and RANGE with only a largest delay were reported as inputs without an input delay, and the
  synchroniser's first flop as an unconstrained endpoint. Each now has a zero input delay to start
  its path, a largest delay of 10 ns and no hold check, with the reason in the SDC.
- The reset output is CLKD gated by READY, so the clock reaches it as data. An output delay
  checked its falling edge against the next rising edge of CLKD and failed by about 475 ns. The
  path is held by a largest and a smallest delay from the clock, measured from the edge that causes
  each change.
