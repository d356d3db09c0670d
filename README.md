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

Every figure below comes from the schematic (hand-written netlists with junction areas and estimated wire loads, no layout yet), simulated in ngspice 45 with the kit's PSP models by `signoff sim signoff/abord.toml BENCH --corner CORNER` on this machine. The rows and their limits are the specification's; rows not yet met or not yet built are listed in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| DNL at 15/16, 31/32, 63/64, 127/128 after calibration | 0.5 LSB | see CI | 0.19 to 0.29 LSB | 0.13 to 0.18 LSB | calibrate |
| calibration time from reset release | 140 us | see CI | 54 to 68 us | 69 to 73 us | calibrate |
| trim codes | 1 to 30 | see CI | 9 to 14 | 12 to 16 | calibrate |
| mean LSB against IREF/5 or IREF/20 | 5 % | see CI | 0.3 to 0.4 % | 0.3 to 4.2 % | calibrate |
| mirror gain error, 20 samples, both ranges | 0.25 LSB | | -0.18 to +0.10 LSB | | mirror |
| untrimmed shortfall, 20 samples, both ranges | 0.2 to 6.0 LSB | | 1.66 to 3.70 LSB | | shortfall |
| full-scale step, 2 uA range | 20 ns | 6.7 ns | 26.1 ns (missed) | 6.7 ns | step |
| full-scale step, 0.5 uA range (stretch) | 40 ns | 10.3 ns | 29.6 ns | 6.7 ns | step |
| supply power at code 255, 2 uA range | 1.4 mW | 0.75 mW | | | power |
| start-up of the bias lines and the input node | 10 us | 7.8 to 9.4 us | 5.3 to 10.7 us (missed) | 6.9 us (2 uA) | startup |
| regulation loops' phase margin | 45 deg | 62.8 deg | 61.9 deg | 65.3 deg | loop |

The calibrate bench takes 15 to 18 minutes on one thread for one corner and range. The power figure leaves out the sequencer, which runs as Icarus logic through d_cosim and draws no supply current in the simulation.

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
