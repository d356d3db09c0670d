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
| abord_bias | spice/abord_bias.spice | cascoded NMOS reference diode of 5 or 20 units fed by IREF, VBC and VREFD generation |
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

The core (abord_core) is simulated from its extracted layout: capacitance-only extraction by Magic, with its parallel fingers merged into one instance each (layout/merge_fingers.py). The bias, the lower bits and the comparator are hand-written netlists with junction areas; the sequencer runs as Icarus logic through d_cosim. Every figure below was printed by `signoff run signoff/abord.toml` in the CI run of commit 92ec3df (`.ci/run` on a clean clone, empty HOME; the analog circuit is that of commit afbfe43, with the sequencer's modelled output delay at the flow's 1.98 ns), in ngspice 45 with the kit's PSP models. signoff labels these rows 'on the schematic', because the other blocks still are; the loop bench alone builds the mirror from its schematic parts with estimated wire loads. The limits are the specification's. Rows that are not met, not measured or not built yet are listed with their reasons in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| DNL at 15/16, 31/32, 63/64, 127/128 after calibration | 0.5 LSB | 0.094 (2 uA), 0.124 (0.5 uA) | 0.267 (2 uA), 0.110 (0.5 uA) | 0.137 (2 uA), 0.181 (0.5 uA) | calibrate |
| calibration time from reset release | 140 us | 72.3 us, 62.3 us | 68.3 us, 56.3 us | 73.3 us, 69.3 us | calibrate |
| trim codes | 1 to 30 | 14 to 15, 11 to 13 | 13 to 14, 10 to 11 | 13 to 16, 12 to 15 | calibrate |
| mean LSB against IREF/5 or IREF/20 (own row) | 5 % | 0.60 %, 0.96 % | 0.24 %, 0.64 % | 0.59 %, 4.30 % | calibrate |
| mirror gain error, 20 samples, both ranges | 0.25 LSB | | -0.117 to +0.101 LSB | | mirror |
| untrimmed shortfall, 20 samples, both ranges | 0.2 to 6.0 LSB | | 0.97 to 4.39 LSB | | shortfall |
| full-scale step, 2 uA range | 20 ns | 6.7 ns | 11.9 ns | 6.7 ns | step |
| full-scale step, 0.5 uA range (stretch) | 40 ns | 15.1 ns | 16.1 ns | 14.6 ns | step |
| supply power at code 255, 2 uA range | 1.4 mW | 0.910 mW | | | power |
| start-up of the bias lines and the input node | 10 us | 5.5 us, 3.3 us | 4.5 us, 3.9 us | 7.2 us, 3.6 us | startup |
| regulation loops' phase margin | 45 deg | 63.8 deg, 69.0 deg | 62.6 deg, 69.4 deg | 65.9 deg, 71.0 deg | loop |
| static-error model, dies of 2000 with INL and DNL within 0.5 LSB, 1.08 V | 99 % | | 100 %, 96.5 % (missed) | 99.45 %, 81.6 % (missed) | model |
| model against transistors, 127/128 step | 0.2 LSB | 0.006 LSB, 0.007 LSB | | | agree |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| stock flow: routing violations, unconstrained endpoints | 0, 0 | 0, 0 | | | flow |
| stock flow: worst setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 9.64 ns, 0.119 ns | | | flow |

Where a cell holds two figures, the first is the 2 uA range and the second the 0.5 uA range. Every row that the transistors hold is met at all three corners in both ranges as the benches measure them, but the step bench takes its final level 0.4 us after the step, and against the level held for 7 us the step at ss_cold in the 2 uA range settles in 29.7 ns (signoff/pending, settle_final_level). The static-error model misses its row in the 0.5 uA range, where the comparator's offset, 11 to 15 mV of sigma against an error-node swing of 51 to 99 mV/LSB at the decision, moves each die's trim codes; the datasheet gives the model's terms, its agreement with the transistors and its spread against whole-DAC mismatch runs. The 127/128 step of the die without mismatch is still negative at most points; its parts are known but it is not centred (design notes, systematic part of the 127/128 step). The mean LSB at ff_hot in the 0.5 uA range sits 4.3 % above IREF/20 because the reference diode's cascode is in triode there (same section).

signoff/abord_core.toml holds the core alone: the kit's KLayout DRC finds no error, Magic and netgen match the layout to the schematic, and the mirror gain on the extracted core with every finger as its own device is within the limit over 20 samples at ss_cold in both ranges (-0.128 to +0.098 LSB; the table's figure is from the merged netlist). The drawn core is 392.7 um by 553.4 um (217,336 um2, layout/abord_core.png); the mirror's main devices are fingers of 50 um with well tie columns between them.

In the CI run of 92ec3df every whole-DAC run finished at the specification's three corners, but small changes of the circuit or of the time steps bring back 'timestep too small' stops at the comparator's edges and as CLKD switches (signoff/pending, comparator_edge_stops; doc/crossings.rst for the crossings). A calibrate run takes 565 to 622 accepted time points a clock (the bench prints points_a_clock; the target of 300 is not reached) and about 19 minutes on one thread with four runs in parallel (tt, 2 uA range, 1126 s), most of it in the evaluation of the devices. The power figure leaves out the sequencer, which runs as Icarus logic through d_cosim and draws no supply current in the simulation; the flow estimates its power at about 5 uW.

The whole of `.ci/run` (`make test`) took 73.3 minutes on 8 cores in the run of commit 92ec3df (423 minutes of CPU time; on 2 cores it would take well over 120 minutes, an estimate that was not run, so CI's cost must come down). That run ended SIGNOFF FAIL for abord on the faults check alone: the planted model fault lsb_reference_two_units could not be counted because model_yield already fails in the 0.5 uA range; it is now listed in signoff/pending. make stopped there, so abord_core.toml was not run in that run; it is unchanged since it ended SIGNOFF PASS in the CI run of commit 0653197.

Two later CI runs did not end green. The run of commit bc60a63 (the calibrate deck at ngspice's default truncation tolerance, the start-up bench at 20 us) took 67.3 minutes with other simulations sharing the machine and ended SIGNOFF FAIL, because the calibrate run at ff_hot in the 2 uA range stopped with 'timestep too small' as CLKD fell in conversion. The run of commit 8791deb (the two-window calibrate bench) was stopped by hand after both ff_hot calibrate runs had stopped in the same way. The calibrate deck is back at the truncation tolerance that ngspice sets for it (design notes, run time of the whole-DAC bench), and CI has not been rerun since; the 40-minute target for CI on 8 cores is not met.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 with its XSPICE code models and Icarus bridge (ivlng.so), Icarus Verilog 13, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest, numpy and the klayout module, Magic and netgen (for signoff's LVS and extraction), OpenROAD-flow-scripts under $FLOW_HOME with Yosys and OpenROAD (for the sequencer's flow), and make. The datasheet's plots need matplotlib, which doc/plots.py installs. `signoff` is the project's sign-off: it runs every bench at each corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## Use

On a fresh machine two commands do the set-up and the main job:

```
make calibrate     # the whole DAC at typical: trim codes, calibration time, DNL at the major transitions
make test          # the product-code tests, then signoff run on each configuration in signoff/
make layout        # draws the core into build/abord_core.gds and layout/abord_core.png
make extracted     # extracts the core and merges its parallel fingers for the whole-DAC benches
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
