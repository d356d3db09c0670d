# ABORD

ABORD is an 8-bit binary-weighted current-steering DAC, built as a hard block on IHP SG13G2 with the kit's sg13_lv MOS only. It sinks its output current from a load of 500 ohm to VDD in parallel with 2 pF, from 1.08 to 1.32 V and -40 to 125 C, in two pin-selected ranges of 2 uA and 0.5 uA per LSB. Its four MSB sources calibrate themselves at start-up against a reference rebuilt from the bits below them: the reference and every settled lower bit are folded by a regulated-cascode PMOS summing mirror onto an error node, the MSB under test draws its current from that node, and a comparator takes the sign of the error that integrates on the node after each reset; its preamplifier stores its own offset while the reset ties the error node to the input node. A 5-bit trim source of 0.2 LSB steps adds current to the cell until the comparator flips.

## Block diagram

```
                      VDD ─┬──────────────────────────── 500 ohm ‖ 2 pF ── IOUT (load rail)
                           │                                                 ▲
IREF ─► abord_bias ─► VBN, VBC, VREFD        (range from the sequencer)      │
                           │                                                 │
   REF + bits 0..3 (abord_lsb) ─┐   MSB cells 4..7 with trim (abord_core)    │
   each cell: cascoded NMOS source ─ steering switch ─┬─ LOAD ───────────────┘
                                                      ├─ ADD ──► input node (addition rail)
                                                      └─ SUB ──► error node (subtraction rail)
   summing mirror (abord_core): regulated-cascode PMOS, input node ─► error node,
                                reset switch and dump-join switch from error node to input node
   comparator (abord_comp): preamplifier with offset storage and StrongARM latch,
                            error node against input node ─► CMP; CLK ─► CLKD delay
   sequencer (rtl/abord_seq.sv, clocked by CLKD): RANGE, RST_N, D[7:0], CMP ─► steering,
                                trim codes, range select, READY, CALFAIL
```

| block | file | contents |
|---|---|---|
| abord_bias | spice/abord_bias.spice | reference cell of 5 or 20 cascoded units with its drain on IREF, regulated by an amplifier that drives a 100 uA diode bank on VBN; VBC generation, and VREFD from a replica of the mirror's main device |
| abord_lsb | spice/abord_lsb.spice | REF and bits 0 to 3 (1, 2, 4, 8 units) with their switches and drivers |
| abord_core | spice/abord_core.spice | MSB cells of 13, 29, 61 and 125 units with trim arrays and half-steps, and the summing mirror (spice/abord_mirror.spice) |
| abord_comp | spice/abord_comp.spice | three-stage preamplifier with offset storage, StrongARM latch and SR latch, and the CLK to CLKD delay |
| abord_seq | rtl/abord_seq.sv, spice/abord_seq.spice | calibration sequencer, run in ngspice through d_cosim and Icarus |
| abord | spice/abord.spice | the top level that joins the blocks |
| layout | layout/abord_core.py | the drawn core (abord_core): common-centroid unit array, interleaved mirror halves, amplifiers and switches; layout/merge_fingers.py merges the extracted netlist's parallel fingers for simulation |
| model | model/abord_model.py, model/blocks.py, model/run.py | static-error model, the block decks that give it its parameters, and the command benches model, agree and temperature |
| sequencer flow | flow/ | the stock OpenROAD flow on abord_seq at its slow and fast corners, with the SDC and the script that prints slack, violations and unconstrained endpoints |

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IOUT | analog output | sinks code times LSB from 500 ohm to VDD in parallel with 2 pF |
| IREF | analog input | 10 uA sourced into the pin; the LSB is IREF/5 or IREF/20 |
| CLK | input | 1 MHz, 50 % duty; calibration and data clock; must run while RST_N is low |
| RST_N | input | asynchronous assertion, synchronised release, active low; must stay low for at least 10 us after VDD, IREF and CLK are valid, with CLK running and RANGE driven throughout, because the sequencer's registered range follows RANGE through its synchroniser during reset and selects the bias range (it is unknown until three rising edges of CLKD have passed); its release starts calibration, and it must be pulsed again after the temperature has moved by more than 20 K from that of the last calibration (ABORD datasheet, Temperature) |
| RANGE | input | high selects 2 uA per LSB, low selects 0.5 uA; every change restarts calibration |
| D[7:0] | input | code, sampled while READY is high; stable from each rising edge of CLK to 200 ns after it |
| READY | output | high once calibration has finished; IOUT follows D only then. READY falls within 4 clocks of a change of RANGE, so a host must wait for READY to fall and then to rise again |
| CALFAIL | output | high when a search ended at trim code 0 or 31 |

## Results

The core (abord_core) is simulated from its extracted layout: capacitance-only extraction by Magic, with its parallel fingers merged into one instance each (layout/merge_fingers.py). The bias, the lower bits and the comparator are hand-written netlists with junction areas; the sequencer runs as Icarus logic through d_cosim. Every figure below was printed by `signoff run signoff/abord.toml` in the CI run of commit 522a51b (`.ci/run` on a clean clone, empty HOME, 2026-12-24), in ngspice 45 with the kit's PSP models. signoff labels these rows 'on the schematic', because the other blocks still are; the loop bench alone builds the mirror from its schematic parts with estimated wire loads. The limits are the specification's. Rows that are not met, not measured or not built yet are listed with their reasons in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| DNL at 15/16, 31/32, 63/64, 127/128 after calibration | 0.5 LSB | 0.087 (2 uA), 0.122 (0.5 uA) | 0.193, 0.100 | 0.134, 0.179 | calibrate |
| calibration time from reset release | 140 us | 72.3 us, 62.3 us | 68.3 us, 56.3 us | 73.3 us, 69.3 us | calibrate |
| trim codes | 1 to 30 | 14 to 15, 11 to 13 | 13 to 14, 10 to 11 | 13 to 16, 12 to 15 | calibrate |
| mean LSB against IREF/5 or IREF/20 (own row) | 5 % | 0.58 %, 0.95 % | 0.20 %, 0.63 % | 0.58 %, 4.30 % | calibrate |
| later window less earlier at a held code (own row, pending) | 0.02 LSB | 0.036, 0.021 (missed) | 0.101, 0.029 (missed) | 0.023 (missed), 0.0075 | calibrate |
| error node's change per trim step at the decision (own row) | at least 4.8 mV | 69.5 mV, 18.3 mV | 70.5 mV, 22.8 mV | 39.1 mV, 8.8 mV | calibrate |
| comparator offset, 20 samples a corner, input node at 0.44 and 1.07 V (own row) | 1.2 mV | 0.052 mV | 0.052 mV | 0.142 mV | comp |
| comparator noise, estimated from .noise (own row) | 400 uV | 194 uV | 158 uV | 251 uV | comp_noise |
| mirror gain error, 20 samples, both ranges | 0.25 LSB | | -0.117 to +0.101 LSB | | mirror |
| untrimmed shortfall, 20 samples, both ranges | 0.2 to 6.0 LSB | | 0.97 to 4.39 LSB | | shortfall |
| full-scale step to 0.5 LSB of the level held 5 us, 2 uA range | 20 ns | 7.4 ns | 29.5 ns (missed) | 7.3 ns | step |
| full-scale step, 0.5 uA range (stretch) | 40 ns | 15.2 ns | 16.8 ns | 14.7 ns | step |
| tail from 1 us after the step (own row) | 0.1 LSB | 0.077, 0.071 LSB | 0.191 (missed), 0.060 LSB | 0.077, 0.064 LSB | step |
| supply power at code 255, 2 uA range | 1.4 mW | 0.911 mW | | | power |
| start-up of the bias lines and the input node | 10 us | 5.5 us, 3.3 us | 4.5 us, 3.9 us | 7.2 us, 3.6 us | startup |
| regulation loops' phase margin | 45 deg | 63.8 deg, 69.0 deg | 62.6 deg, 69.4 deg | 65.9 deg, 71.0 deg | loop |
| static-error model, dies of 2000 with INL and DNL within 0.5 LSB, 1.08 V | 99 % | | 100 %, 100 % | 99.9 %, 100 % | model |
| model against transistors, 127/128 step | 0.2 LSB | 0.0008 LSB, 0.0008 LSB | | | agree |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| stock flow: routing violations, unconstrained endpoints | 0, 0 | 0, 0 | | | flow |
| stock flow: worst setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 9.64 ns, 0.119 ns | | | flow |

Where a cell holds two figures, the first is the 2 uA range and the second the 0.5 uA range. The four planted faults of the specification are caught, and signoff/abord_core.toml (the core alone: the kit's KLayout DRC, Magic and netgen LVS, extraction and the mirror row on the extracted core) ends SIGNOFF PASS in the same run. abord ends SIGNOFF OPEN: every row that the transistors hold is met at all three corners in both ranges except three that the bias lines' slow tail after a full-scale step misses at ss_cold in the 2 uA range and elsewhere: settled_windows, settle_2u (29.5 ns against 20 ns, now judged against the level held 5 us with the pad wiring on IOUT) and step_tail (0.191 LSB against 0.1). A trial bias cell that meets the last two is recorded in the design notes (bias line's tail after a full-scale step) and is not in this design. The mean LSB at ff_hot in the 0.5 uA range sits 4.3 % above IREF/20 because the reference diode's cascode is in triode there (design notes, systematic part of the 127/128 step). The 127/128 step of the die without mismatch is still negative at most points and not centred.

The comparator now stores its offset in a three-stage preamplifier while the reset ties the error node to the input node (design notes, comparator offset in the trim code). With it the model meets its yield row at all four points, where the StrongARM alone gave 96.5 % and 81.6 % in the 0.5 uA range. Outside CI, the whole DAC at ff_hot (1.32 V) in the 0.5 uA range over 8 fixed-seed mismatch samples (the ff_hot point of `make spread`, on the circuit of commit 1f3f2fe) calibrated every sample with no CALFAIL, every search flipping at the first code past zero on the error node, and a largest major step of 0.232 LSB, where the same point on the circuit of commit 92ec3df had three of eight samples end a search at code 0 or 31; bit 7's code still spreads 2.07 times wider than the model (signoff/pending, model_spread_ff_hot_bit7). The point at ss_cold in the 2 uA range has not been rerun on this comparator.

signoff/abord_core.toml holds the core alone: the mirror gain on the extracted core with every finger as its own device is within the limit over 20 samples at ss_cold in both ranges. The drawn core is 392.7 um by 553.4 um (217,336 um2, layout/abord_core.png); the mirror's main devices are fingers of 50 um with well tie columns between them.

In this CI run every whole-DAC run finished at the specification's three corners, but small changes of the circuit or of the time steps bring back 'timestep too small' stops at the comparator's decision and as CLKD switches (signoff/pending, comparator_edge_stops; doc/crossings.rst for the crossings). A calibrate run takes 583 to 626 accepted time points a clock (the bench prints points_a_clock; the target of 300 is not reached). The power figure leaves out the sequencer, which runs as Icarus logic through d_cosim and draws no supply current in the simulation; the flow estimates its power at about 5 uW.

The whole of `.ci/run` (`make test`) took 45.4 minutes on 8 cores in the run of commit 522a51b, with 293 minutes of CPU time; the checks of abord took 30.4 minutes (spec) and 8.3 minutes (faults). The run of the same circuit before the step bench's change (tree of 5c62a6b) took 46.4 minutes. On 2 cores that CPU time alone comes to some 150 minutes, an estimate that was not run, so CI's cost must still come down to meet both the 40-minute target on 8 cores and 120 minutes on 2. Of the run time of the abord checks' simulations, summed over runs that share the 8 cores, the six calibrate runs take about 69 minutes, the 60 comparator samples 43, the agree bench's two whole-DAC runs 32 and the model bench's four points 31 (run folders' time stamps in the run of 5c62a6b's tree). Since that run the comparator bench searches a narrower span to the same 0.05 mV step at a 20 ns largest step, the model's comparator decks start at 20 ns, and the agree bench's whole-DAC runs present only codes 0, 127, 128 and 255 (design notes, run time of the comparator and model benches). These changes have not been through CI. Run one bench at a time with `signoff sim` on a shared machine, they took a third to two fifths off the CPU time of a comparator sample (two samples at each corner), a fifth to a quarter off a model comparator deck and 8 % of the accepted points off an agree whole-DAC run (tt, 2 uA range). Scaled onto the times of the CI run, that is an estimate of some 25 minutes of CPU time less, about 42 minutes on 8 cores and 135 on 2, so neither target is met by these changes alone.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 with its XSPICE code models and Icarus bridge (ivlng.so), Icarus Verilog 13, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest, numpy and the klayout module, Magic and netgen (for signoff's LVS and extraction), OpenROAD-flow-scripts under $FLOW_HOME with Yosys and OpenROAD (for the sequencer's flow), and make. The datasheet's plots need matplotlib, which doc/plots.py installs. `signoff` is the project's sign-off: it runs every bench at each corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## Use

On a fresh machine two commands do the set-up and the main job:

```
make calibrate     # the whole DAC at typical: trim codes, calibration time, DNL at the major transitions
make test          # the product-code tests, then signoff run on each configuration in signoff/
make layout        # draws the core into build/abord_core.gds and layout/abord_core.png
make extracted     # extracts the core and merges its parallel fingers for the whole-DAC benches
make fingers       # not in CI: the merged core against its separate fingers, nominal and over mismatch
make spread        # not in CI: whole-DAC mismatch runs against the model's spread at the same points
make temperature   # not in CI: codes found at one end of the temperature range applied at the other
make plots         # not in CI: the datasheet's curves in doc/, each from a run it names
```

`make test` is the test command that CI runs. `signoff sim signoff/abord.toml BENCH --corner tt` runs one bench at one corner.

## Documents

- [ABORD datasheet](doc/datasheet.rst): the reference manual (operation, pins, electrical characteristics, timing, the static-error model, layout and open rows).
- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
- layout/abord_core.png: the drawn core, written by the layout script.
- doc/crossings.rst: the corners outside the specification (`make crossings`), with their failures.
