# ABORD

ABORD is an 8-bit binary-weighted current-steering DAC, built as a hard block on IHP SG13G2 with the kit's sg13_lv MOS only. It sinks its output current from a load of 500 ohm to VDD in parallel with 2 pF, from 1.08 to 1.32 V and -40 to 125 C, in two pin-selected ranges of 2 uA and 0.5 uA per LSB. Its four MSB sources calibrate themselves at start-up against a reference rebuilt from the bits below them: the reference and every settled lower bit are folded by a regulated-cascode PMOS summing mirror onto an error node, the MSB under test draws its current from that node, and a StrongARM comparator takes the sign of the error that integrates on the node after each reset. A 5-bit trim source of 0.2 LSB steps adds current to the cell until the comparator flips.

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
   comparator (abord_comp): StrongARM, error node against input node ─► CMP; CLK ─► CLKD delay
   sequencer (rtl/abord_seq.sv, clocked by CLKD): RANGE, RST_N, D[7:0], CMP ─► steering,
                                trim codes, range select, READY, CALFAIL
```

| block | file | contents |
|---|---|---|
| abord_bias | spice/abord_bias.spice | cascoded NMOS reference diode of 5 or 20 units fed by IREF, VBC and VREFD generation |
| abord_lsb | spice/abord_lsb.spice | REF and bits 0 to 3 (1, 2, 4, 8 units) with their switches and drivers |
| abord_core | spice/abord_core.spice | MSB cells of 13, 29, 61 and 125 units with trim arrays and half-steps, and the summing mirror (spice/abord_mirror.spice) |
| abord_comp | spice/abord_comp.spice | StrongARM comparator with SR latch, and the CLK to CLKD delay |
| abord_seq | rtl/abord_seq.sv, spice/abord_seq.spice | calibration sequencer, run in ngspice through d_cosim and Icarus |
| abord | spice/abord.spice | the top level that joins the blocks |

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IOUT | analog output | sinks code times LSB from 500 ohm to VDD in parallel with 2 pF |
| IREF | analog input | 10 uA sourced into the pin; the LSB is IREF/5 or IREF/20 |
| CLK | input | 1 MHz, 50 % duty; calibration and data clock |
| RST_N | input | asynchronous assertion, synchronised release, active low; must stay low for at least 10 us after VDD and IREF are valid, and its release starts calibration |
| RANGE | input | high selects 2 uA per LSB, low selects 0.5 uA; every change restarts calibration |
| D[7:0] | input | code, sampled while READY is high; stable from each rising edge of CLK to 200 ns after it |
| READY | output | high once calibration has finished; IOUT follows D only then. READY falls within 4 clocks of a change of RANGE, so a host must wait for READY to fall and then to rise again |
| CALFAIL | output | high when a search ended at trim code 0 or 31 |

## Results

Every figure below comes from the schematic (hand-written netlists with junction areas and estimated wire loads, no layout yet), simulated in ngspice 45 with the kit's PSP models, and was printed by `signoff run signoff/abord.toml` on this machine (the run that `make test` makes). The limits are the specification's. Rows that are not met, not measured or not built yet are listed with their reasons in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| DNL at 15/16, 31/32, 63/64, 127/128 after calibration | 0.5 LSB | 0.085 LSB (2 uA), 0.121 LSB (0.5 uA) | 0.268 LSB (2 uA); 0.5 uA not measured | 0.131 LSB (2 uA); 0.5 uA not measured | calibrate |
| calibration time from reset release | 140 us | 72.3 us (2 uA), 62.3 us (0.5 uA) | 68.3 us (2 uA) | 73.3 us (2 uA) | calibrate |
| trim codes | 1 to 30 | 14 to 15 (2 uA), 11 to 13 (0.5 uA) | 13 to 14 (2 uA) | 13 to 16 (2 uA) | calibrate |
| mean LSB against IREF/5 or IREF/20 (own row) | 5 % | 0.58 % (2 uA), 0.94 % (0.5 uA) | 0.26 % (2 uA) | 0.57 % (2 uA) | calibrate |
| mirror gain error, 20 samples, both ranges | 0.25 LSB | | -0.111 to +0.136 LSB | | mirror |
| untrimmed shortfall, 20 samples, both ranges | 0.2 to 6.0 LSB | | 1.40 to 3.80 LSB | | shortfall |
| full-scale step, 2 uA range | 20 ns | 6.7 ns | 29.1 ns (missed) | 6.7 ns | step |
| full-scale step, 0.5 uA range (stretch) | 40 ns | 6.7 ns | 32.3 ns | 6.7 ns | step |
| supply power at code 255, 2 uA range | 1.4 mW | 0.751 mW | | | power |
| start-up of the bias lines and the input node | 10 us | 4.9 to 8.9 us | 5.3 to 10.7 us (missed) | 5.6 us (0.5 uA); 2 uA not measured | startup |
| regulation loops' phase margin | 45 deg | 62.8 deg | 61.9 deg | 65.2 deg | loop |

"Not measured" marks a whole-DAC run that stopped with ngspice's 'timestep too small' at an edge of CLKD (the calibrate runs in the 0.5 uA range at ss_cold and ff_hot, and the start-up run at ff_hot in the 2 uA range). Its cause is known and its fix is open: the step that carries the CLKD delay's Schmitt trigger past its switching point can send Newton's method to NaN, and ngspice then retries from NaN (doc/design_notes.rst). The failure at CLK edges, from ngspice's PULSE source losing its edge breakpoints, is fixed: the benches' clock is a PWL of every edge.

The calibrate figures above come from `signoff sim signoff/abord.toml calibrate --corner C --at lsb_ua=R` runs of this deck (schematic); the sign-off run that `make test` makes prints the same rows. At tt in both ranges and at ss_cold and ff_hot in the 2 uA range the run's waveforms were read back from its raw file clock by clock: the comparator decides 1 while the MSB under test is short and flips once, the trim code steps one a clock and stays at the flip, READY rises and CALFAIL stays low. When the reset opens, the error node sits 12 to 18 mV from the input node in the first clocks of each search at tt in the 2 uA range and 0.2 to 1.6 mV in the last ones, within 6 mV at tt in the 0.5 uA range and at ff_hot, but up to 137 mV at ss_cold in the 2 uA range, where the reset switch is weak; that repair is open.

One calibrate run (one corner and range) takes 11 to 14 minutes on one thread with eight runs in parallel, and takes 608 to 637 accepted time points a clock (the bench prints points_a_clock). The whole of `.ci/run` (`make test`) took 12 minutes on 8 cores from a clean clone with an empty HOME, and ended SIGNOFF OPEN with function_tt met at tt in both ranges. The power figure leaves out the sequencer, which runs as Icarus logic through d_cosim and draws no supply current in the simulation.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 with its XSPICE code models and Icarus bridge (ivlng.so), Icarus Verilog 13, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest, and make. `signoff` is the project's sign-off: it runs every bench at each corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## Use

On a fresh machine two commands do the set-up and the main job:

```
make calibrate     # the whole DAC at typical in both ranges: trim codes, calibration time, DNL at the major transitions
make test          # the product-code tests, then signoff run on each configuration in signoff/
```

`make test` is the test command that CI runs. `signoff sim signoff/abord.toml BENCH --corner tt` runs one bench at one corner.

## Documents

- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
