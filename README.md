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
| abord_bias | spice/abord_bias.spice | reference cell of 5 or 20 cascoded units with its drain on IREF, regulated by an amplifier that drives a 100 uA diode bank on VBN; VBC from a short diode over an rppd resistor with about 20 pF on the line, and VREFD from a replica of the mirror's main device |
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
| RST_N | input | asynchronous assertion, synchronised release, active low; must stay low for at least 10 us after VDD, IREF and CLK are valid, with CLK running and RANGE driven throughout, because the sequencer's registered range follows RANGE through its synchroniser during reset and selects the bias range (it is unknown until three rising edges of CLKD have passed); its release starts calibration, and it must be pulsed again after the temperature has moved by more than 100 K from that of the last calibration (ABORD datasheet, Temperature) |
| RANGE | input | high selects 2 uA per LSB, low selects 0.5 uA; every change restarts calibration |
| D[7:0] | input | code, sampled while READY is high; stable from each rising edge of CLK to 200 ns after it |
| READY | output | high once calibration has finished; IOUT follows D only then. READY falls within 4 clocks of a change of RANGE, so a host must wait for READY to fall and then to rise again |
| CALFAIL | output | high when a search ended at trim code 0 or 31 |

## Results

The core (abord_core) is simulated from its extracted layout: capacitance-only extraction by Magic, with each group of parallel fingers merged into one instance of the summed width with ng equal to the finger count, so that every finger keeps its own width draw (layout/merge_fingers.py). The bias, the lower bits and the comparator are hand-written netlists with junction areas; the sequencer runs as Icarus logic through d_cosim. Every figure below was printed by `signoff run signoff/abord.toml` in the CI run of commit 6892600 (`.ci/run` on a clean clone, empty HOME, 2026-12-26), in ngspice 45 with the kit's PSP models. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ff_hot (ff, 1.32 V, 125 C, bcs) and ss_hot (ss, 1.08 V, 125 C, wcs), where the cascode gate line is highest and the path switches' ceiling lowest. signoff labels these rows 'on the schematic', because the other blocks still are; the loop bench alone builds the mirror from its schematic parts with estimated wire loads. The limits are the specification's. Rows that are not met, not measured or not built yet are listed with their reasons in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | ss_hot | bench |
|---|---|---|---|---|---|---|
| DNL at 15/16, 31/32, 63/64, 127/128 after calibration | 0.5 LSB | 0.019 (2 uA), 0.093 (0.5 uA) | 0.063, 0.063 | 0.004, 0.116 | 0.008, 0.115 | calibrate |
| 127/128 step less the die's place in its trim step (own row) | 0.1 LSB | +0.005, -0.010 | +0.014, +0.003 | -0.035, -0.049 | +0.021, +0.015 | calibrate |
| calibration time from reset release | 140 us | 73.3 us, 68.3 us | 73.3 us, 69.3 us | 73.3 us, 66.3 us | 73.3 us, 66.3 us | calibrate |
| trim codes, bits 4 to 7 | 1 to 30 | 15 15 15 15, 14 14 14 13 | 15 15 15 15, 14 14 14 14 | 15 15 15 15, 14 14 13 12 | 15 15 15 15, 14 14 13 12 | calibrate |
| mean LSB against IREF/5 or IREF/20 (own row) | 2 % | +0.45 %, +0.47 % | -0.17 %, +0.23 % | +0.92 %, +0.92 % | -0.09 %, -0.03 % | calibrate |
| later window less earlier at a held code (own row) | 0.02 LSB | 0.0053, 0.0009 | 0.0040, 0.0007 | 0.0032, 0.0034 | 0.0025, 0.0018 | calibrate |
| error node's change per trim step at the decision (own row) | at least 4.8 mV | 67.3 mV, 19.6 mV | 70.9 mV, 20.0 mV | 38.5 mV, 9.4 mV | 53.6 mV, 14.9 mV | calibrate |
| comparator threshold on the error node through the mirror's reset, 20 samples a corner, input node at 0.44 and 1.07 V (own row) | 1.2 mV | 0.147 mV | 0.207 mV | 0.176 mV | | comp |
| comparator noise with every stored sample, estimated from .noise (own row) | 400 uV | 223 uV | 183 uV | 286 uV | 279 uV | comp_noise |
| mirror gain error, 20 samples, both ranges | 0.25 LSB | | -0.100 to +0.064 LSB, -0.175 to +0.082 LSB | | | mirror |
| untrimmed shortfall, 20 samples, both ranges | 0.2 to 6.0 LSB | | 2.02 to 4.16 LSB, 1.65 to 4.90 LSB | | | shortfall |
| full-scale step to 0.5 LSB of the level held 5 us, 2 uA range, every trim code at 15, timed from the change of the sequencer's outputs after the rising edge of CLKD (which follows CLK by 30 to 150 ns) | 20 ns | 7.47 ns | 7.57 ns | 7.46 ns | 7.62 ns | step |
| full-scale step, 0.5 uA range (stretch), every trim code at 15 and timed as above; with the codes that calibration latches this range settles more slowly, and that figure is not quoted | 40 ns | 15.3 ns | 14.2 ns | 14.7 ns | 16.6 ns | step |
| tail from 1 us after the step (own row) | 0.1 LSB | 0.010, 0.004 LSB | 0.009, 0.004 LSB | 0.008, 0.006 LSB | 0.011, 0.005 LSB | step |
| supply power at code 255, 2 uA range | 1.4 mW | 1.069 mW | | | | power |
| start-up of the bias lines and the input node | 10 us | 2.1 us, 3.8 us | 2.5 us, 5.1 us | 1.8 us, 2.6 us | 2.5 us, 3.5 us | startup |
| regulation loops' phase margin | 45 deg | 62.5 deg, 63.1 deg | 65.5 deg, 64.3 deg | 63.5 deg, 67.0 deg | 66.9 deg, 68.6 deg | loop |
| bias cell's regulation loop, phase margin (own row) | 45 deg | 88.6 deg, 93.0 deg | 95.6 deg, 98.4 deg | 79.6 deg, 86.1 deg | 87.3 deg, 91.4 deg | loop |
| static-error model with decision noise, dies of 2000 with INL and DNL within 0.5 LSB, 1.08 V | 99 % | | 100 %, 99.6 % | 100 %, 99.95 % | | model |
| model against transistors, 127/128 step | 0.2 LSB | 0.018 LSB, 0.0062 LSB | | | | agree |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic |
| stock flow: routing violations, unconstrained endpoints | 0, 0 | 0, 0 | | | | flow |
| stock flow: worst setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 9.64 ns, 0.119 ns | | | | flow |

Where a cell holds two figures, the first is the 2 uA range and the second the 0.5 uA range. All four planted faults of the abord configuration are caught, the mirror amplifier's Miller capacitor on VSS among them: the loop bench now puts 1 nS from every node to ground, so that its operating points converge at ss_cold in the 0.5 uA range with and without the fault (design notes, loop bench's operating points with the planted Miller fault). signoff/abord_core.toml (the core alone: the kit's KLayout DRC, Magic and netgen LVS, extraction and the mirror row on the extracted core) ends SIGNOFF PASS in the same run, and so does abord: every row of the specification and every project row is met at all four corners in both ranges. The items open in signoff/pending are the project's own (the calibration time from a RANGE edge on transistors, the timestep stops at the comparator's edges, CI's run time, and the trim elements' mismatch, which the model leaves out of its spread of trim codes); none of them is a row that signoff judges.

The bias cell regulates its reference cell's drain at the IREF pin, so the reference unit sits at the array's drain voltage at every corner, and holds VBN with a 100 uA diode bank driven by an amplifier; VREFD is taken from a replica of the mirror's main device (design notes, bias line's tail after a full-scale step). With it the full-scale step settles against the level held 5 us with a tail of at most 0.011 LSB, the calibrate bench's later window lies within 0.0053 LSB of the earlier one, and the mean LSB lies within 1 % of IREF/5 or IREF/20 at all eight points. The unit is 3.2 um by 3.75 um (12 um2), whose saturation voltage at 2 uA, ss, 125 C is 0.20 V; VBC falls about 40 mV from -40 to 125 C, as the cascodes' vgs less the units' vdss asks; the path switches carry about 10 uA per um of width, and about 20 pF of nmos gate holds VBC. Every unit and cascode then keeps at least 16 mV above the kit's saturation voltage on the input node and on the load rail, at every crossing of 1.08 and 1.32 V with -40 and 125 C in both ranges (benches/stack.sp, schematic, outside CI; design notes, cell stacks at the slow, hot corner of the low supply). The half-step element is 0.8 um by 15 um, 0.38 to 0.45 of a trim step, so that the part of each major step that every die shares, the step less the die's place in its trim step, lies within 0.1 LSB of zero (design notes, centring on the part that every die shares).

The model takes every sigma from at least 20 fixed-seed samples and prints each count: the unit's from 160 units and 80 sums of 15 over two seeds, the summing mirror's from 20 seeds of the mirror alone driven by an ideal input current, and the comparator's from 20 copies read on the error node through the mirror's reset. Every decision of its searches carries a noise of its own, the error node's charge over the comparison window and the comparator's input noise (estimates from .noise): 0.020 to 0.133 of a trim step, largest for bit 7 at ff_hot in the 0.5 uA range (design notes, decision noise). The yield is 100 % in the 2 uA range and 99.6 % (ss_cold) and 99.95 % (ff_hot) in the 0.5 uA range, where the reshaped unit's higher gm/Id spreads its current 2.89 % at ss_cold against 1.97 % with the earlier unit, and bit 7 exceeds its reference untrimmed on 8 of the 2000 dies, which then end its search at code 0 with CALFAIL (ABORD datasheet, static-error model).

Outside CI, `make spread` ran the whole DAC over 8 fixed-seed mismatch samples at ss_cold (1.08 V) in the 2 uA range and at ff_hot (1.32 V) in the 0.5 uA range, on the circuit of commit 6f99b87 with the core merged with ng, against the model at the same points (model runs of commit 61f5416, on the same circuit). Neither has been repeated since the path switches were widened and VBC decoupled (commit 9b56dc4) or since the unit was reshaped (commit 5e578f6), so the figures in this paragraph are that earlier circuit's. No sample set CALFAIL, every search stopped at the first code past zero on the error node except one, which stopped a code later after a decision 0.04 mV below zero, within the comparator's offset (ABORD datasheet, model against transistors), and the largest major step of any sample was 0.166 LSB (ss_cold) and 0.130 LSB (ff_hot). Eleven of the twelve distributions (the 15/16 and 127/128 steps and the four trim codes at both points) lie within what 8 samples allow of the model's. Bit 4's trim code at ss_cold spreads 1.62 times wider on transistors than in the model, where 1.51 is allowed: the model leaves out the trim elements' own mismatch, which the earlier mirror decks carried inside the mirror's sigma (signoff/pending, model_spread_trim_elements). The mean major steps over the 8 samples were +0.050, -0.017, -0.000 and -0.036 LSB at 15/16, 31/32, 63/64 and 127/128 at ss_cold in the 2 uA range, and -0.072, +0.002, -0.004 and -0.044 LSB at ff_hot in the 0.5 uA range, beside the shared parts of the die without mismatch's 127/128 step of -0.031 and -0.051 LSB in the CI run, and the model's mean 127/128 steps of -0.062 and -0.054 LSB.

signoff/abord_core.toml holds the core alone: the mirror gain on the extracted core with every finger as its own device is within the limit over 20 samples at ss_cold in both ranges. The drawn core is 374.0 um by 636.6 um (238,070 um2, layout/abord_core.png); the mirror's main devices are fingers of 50 um with well tie columns between them.

In this CI run every whole-DAC run finished at all four corners, but small changes of the circuit or of the time steps bring back 'timestep too small' stops at the comparator's decision and as CLKD switches (signoff/pending, comparator_edge_stops). A calibrate run takes 579 to 628 accepted time points a clock (the bench prints points_a_clock; the target of 300 is not reached). The power figure leaves out the sequencer, which runs as Icarus logic through d_cosim and draws no supply current in the simulation; the flow estimates its power at about 5 uW.

The whole of `.ci/run` (`make test`) took 64 minutes (3837 s) on 8 cores in the run of commit 6892600, alone on the machine: the checks of abord took 42.6 minutes (spec) and 13.3 minutes (faults), and those of abord_core about 8 minutes. That is within the 120 minutes that CI allows on 8 cores, far from the aim of 30 minutes, and on 2 cores it would not be expected to finish in 120 minutes (signoff/pending, ci_time). The spec phase is set by the whole-DAC runs: the eight calibrate runs, two at each of the four corners, ran side by side for 13 to 15 minutes, and the agree bench's two whole-DAC runs, which signoff starts only after the rows before them, began 22 minutes in and took 19 minutes; the 60 comparator samples ran beside them. The faults phase is set by the model bench, which the planted fault in the reference cell runs again at its four points, with four of its block decks at a time. A whole-DAC run costs 579 to 628 accepted points a clock, most of them at the comparator's edges and as CLKD switches (design notes, run time of the whole-DAC bench); the default truncation tolerance, which halves them, stopped five of the six calibrate runs (design notes, whole-DAC run at the default truncation tolerance, again).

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
