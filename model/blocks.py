"""Block simulations that give the static-error model its parameters at one corner and range."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from calibrate_figures import read_measures  # noqa: E402

MSBS = (4, 5, 6, 7)
LOWER = (0, 1, 2, 3)
PARKED_CODE = 15
LOAD_LIFT = 0.4
STATE_US = 3.0
FIRST_STATE_US = 8.0
WINDOWS_US = ((-1.1, -0.7), (-0.4, 0.0))
SETTLED_LSB = 0.02
UNIT_COPIES = 40


class BlockError(Exception):
    pass


class Corner:
    """Where the block decks run: the sign-off header and cells, the supply and the range."""

    def __init__(self, header, netlist, folder, vdd, lsb_ua, workers=1):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.lsb_ua = lsb_ua
        self.workers = workers
        os.makedirs(folder, exist_ok=True)
        write_spiceinit(folder)

    def at_temperature(self, temp, folder):
        """The same corner at another temperature, in a folder of its own."""
        with open(self.header) as source:
            text = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", source.read())
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as target:
            target.write(text)
        return Corner(header, self.netlist, folder, self.vdd, self.lsb_ua, self.workers)

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch libraries and a seed of its own."""
        with open(self.header) as source:
            lines = source.read().splitlines()
        out = []
        for line in lines:
            match = re.match(r"^(\.lib\s+\S+\s+)(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\s*$", line, re.I)
            if match and not match[2].endswith("_mismatch"):
                line = f"{match[1]}{match[2]}_mismatch"
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            out.append(line)
        path = os.path.join(self.folder, f"header_seed{seed}.spice")
        with open(path, "w") as target:
            target.write("\n".join(out) + "\n")
        return path


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, f"{model}.osdi")
        if not os.path.exists(path):
            raise BlockError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write("\n".join(lines) + "\n")


def run_deck(corner, name, body, header=None, steps=("50n",), klu=False):
    """Runs one deck in the corner's folder and returns its measures; any failure raises. A deck
    whose transient stops with 'timestep too small' is run again with the next largest step, because
    these stops fall at the comparator's edges and move with the step (design notes)."""
    for attempt, step in enumerate(steps):
        path = os.path.join(corner.folder, f"{name}.sp")
        with open(path, "w") as deck:
            deck.write(f"ABORD model block deck {name}\n")
            deck.write(f".include {header or corner.header}\n")
            # KLU in place of SPARSE for the operating points and the comparator's decks: a third less
            # time on the operating points, the same figures. The error-node deck's transient
            # operating point failed on KLU at tt, and ngspice's noise analysis runs on SPARSE only
            if klu:
                deck.write(".option klu\n")
            deck.write(f".include {corner.netlist}\n")
            deck.write(body.replace("{largest_step}", step))
            deck.write("\n.end\n")
        log = os.path.join(corner.folder, f"{name}.log" if attempt == 0 else f"{name}_{attempt}.log")
        # ngspice's notes on its standard error can land inside a printed number when both streams
        # share one file, so the figures are read from standard output alone
        notes = log[:-len(".log")] + ".err"
        with open(log, "w") as out, open(notes, "w") as err:
            done = subprocess.run(["ngspice", "-b", path], cwd=corner.folder, stdout=out, stderr=err)
        with open(log, errors="replace") as out, open(notes, errors="replace") as err:
            printed = out.read()
            text = printed + err.read()
        stopped = "timestep too small" in text.lower()
        if stopped and attempt + 1 < len(steps):
            print(f"{name}: timestep too small with a largest step of {step}, run again with {steps[attempt + 1]}",
                  file=sys.stderr)
            continue
        if done.returncode != 0:
            raise BlockError(f"ngspice stopped on {name} (exit {done.returncode}), see {log}")
        for fatal in ("Timestep too small", "simulation(s) aborted", "Error:"):
            if fatal.lower() in text.lower():
                raise BlockError(f"ngspice reported '{fatal}' on {name}, see {log}")
        return read_measures(printed)


def need(values, name):
    value = values.get(name.lower())
    if value is None:
        raise BlockError(f"no value for {name}")
    return value


def pwl(levels, starts_us, edge_ns=1.0):
    """A PWL source text that holds each level from its state's start to the next."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        start = starts_us[index] * 1e-6
        points.append(f"{start:.9g} {levels[index - 1]}")
        points.append(f"{start + edge_ns * 1e-9:.9g} {levels[index]}")
    return "pwl(" + " ".join(points) + ")"


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def bias_lines(corner):
    high = corner.vdd if corner.lsb_ua > 1 else 0
    return f"""
vdd vdd 0 {corner.vdd}
iref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 1p
vrq rqs 0 {high}
rrq rqs rq 1k
xbias vdd 0 iref rq vbn vbc vrefd abord_bias
"""


# static deck: every cell's current at its comparison and at a lifted load rail
def static_states():
    """States of the static deck, each a dict of control levels (0 or 1) and the load lift."""
    states = []

    def state(name, load=(), sub=None, half=False, codes=None, lower_load=(), lift=0.0):
        codes = dict(codes or {})
        states.append({"name": name, "load": set(load), "sub": sub, "half": half,
                       "codes": {msb: codes.get(msb, PARKED_CODE) for msb in MSBS},
                       "lower_load": set(lower_load), "lift": lift, "hold_us": STATE_US})

    # the search of bit k, the error node held at the input node
    # the first state of each search is held longer, because the mirror then settles at a new
    # input current with its gates' time constant, 0.6 us at ff_hot in the 0.5 uA range
    for msb in MSBS:
        above = [upper for upper in MSBS if upper > msb]
        state(f"s{msb}_half", load=above, sub=msb, half=True, codes={msb: 0})
        states[-1]["hold_us"] = FIRST_STATE_US
        state(f"s{msb}_zero", load=above, sub=msb, codes={msb: 0})
        state(f"s{msb}_full", load=above, sub=msb, codes={msb: 31})

    # each cell alone on the load rail, at the input node and lifted by LOAD_LIFT
    for msb in MSBS:
        state(f"p{msb}", load=[msb])
        state(f"p{msb}_lift", load=[msb], lift=LOAD_LIFT)
    for bit in LOWER:
        state(f"q{bit}", lower_load=[bit])
        state(f"q{bit}_lift", lower_load=[bit], lift=LOAD_LIFT)
    return states


def static_body(corner, states):
    vdd = corner.vdd
    period = [0.0]
    for state in states:
        period.append(period[-1] + state["hold_us"])

    def levels(select):
        return [vdd if select(state) else 0 for state in states]

    lines = [bias_lines(corner)]
    lines.append("* REF and bits 0 to 3, their addition rail through a 0 V source")
    lines.append("xlsb vdd 0 vbn vbc load addl lsel3 lsel2 lsel1 lsel0 abord_lsb")
    lines.append("vaddl in addl 0")
    for bit in LOWER:
        lines.append(f"vlsel{bit} lsel{bit} 0 {pwl(levels(lambda s, b=bit: b in s['lower_load']), period)}")
    for msb in MSBS:
        index = msb - 4
        lines.append(f"vml{index} ml{index} 0 {pwl(levels(lambda s, m=msb: m in s['load']), period)}")
        lines.append(f"vms{index} ms{index} 0 {pwl(levels(lambda s, m=msb: s['sub'] == m), period)}")
        lines.append(f"vhf{index} hf{index} 0 {pwl(levels(lambda s, m=msb: s['sub'] == m and s['half']), period)}")
        for bit in range(5):
            lines.append(f"vt{msb}_{bit} t{msb}_{bit} 0 "
                         f"{pwl(levels(lambda s, m=msb, b=bit: bits(s['codes'][m])[b]), period)}")
    trims = " ".join(f"t{msb}_{bit}" for msb in (7, 6, 5, 4) for bit in (4, 3, 2, 1, 0))
    lines.append("* reset and dump join open")
    lines.append(f"xcore vdd 0 vbn vbc vrefd load in err ml3 ml2 ml1 ml0 ms3 ms2 ms1 ms0 hf3 hf2 hf1 hf0 {trims} 0 0 abord_core")
    lines.append("* load rail at the input node, lifted for the conductance states; error node held at the input node")
    lines.append(f"vlift lift 0 {pwl([s['lift'] for s in states], period)}")
    lines.append("eload loadr lift in 0 1")
    lines.append("vload loadr load 0")
    lines.append("eerr errr 0 in 0 1")
    lines.append("verr errr err 0")
    lines.append(".save i(verr) i(vaddl) i(vload) v(in) v(load)")
    lines.append(f".tran {{largest_step}} {period[-1]}u")
    for index, state in enumerate(states):
        end_us = period[index + 1]
        for window, (begin, end) in enumerate(WINDOWS_US):
            span = f"from={end_us + begin:.4f}u to={end_us + end:.4f}u"
            name = f"{state['name']}_w{window}"
            lines.append(f".meas tran {name}_err avg i(verr) {span}")
            lines.append(f".meas tran {name}_add avg i(vaddl) {span}")
            lines.append(f".meas tran {name}_load avg i(vload) {span}")
            lines.append(f".meas tran {name}_vin avg v(in) {span}")
            lines.append(f".meas tran {name}_vload avg v(load) {span}")
    return "\n".join(lines) + "\n"


def settled_levels(corner, name, states, header=None):
    """Runs a stepped deck and keeps each level from its later window, once the two windows agree.
    Only the figures that the model reads are held to it: the error node and the addition rail in
    the search states, the load rail in the others."""
    values = run_deck(corner, name, static_body(corner, states), header=header, steps=("50n", "20n"))
    settled, moved = {}, {}
    for state in states:
        for quantity in ("err", "add", "load", "vin", "vload"):
            early = need(values, f"{state['name']}_w0_{quantity}")
            late = need(values, f"{state['name']}_w1_{quantity}")
            settled[(state["name"], quantity)] = late
            used = ("err", "add") if state["name"].startswith("s") else ("load",)
            if quantity in used:
                moved[(state["name"], quantity)] = abs(late - early)
    unit = settled[(states[0]["name"], "add")] / 16
    if unit <= 0:
        raise BlockError("the reference and lower bits carry no current")
    drift_lsb = max(moved.values()) / unit
    if drift_lsb > SETTLED_LSB:
        worst = max(moved, key=moved.get)
        raise BlockError(f"{name}: {worst[1]} in state {worst[0]} still moved by {drift_lsb:.3f} LSB between its windows")
    return settled, unit, drift_lsb


def dc_circuit(corner, states):
    """The stepped deck's circuit with DC control sources, which a control block sets state by state."""
    circuit = static_body(corner, states).split(".save")[0]
    sources = re.findall(r"(?m)^(v\w+) \w+ 0 pwl\(", circuit)
    circuit = re.sub(r"(?m)^(v\w+ \w+ 0) pwl\([^)]*\)", r"\1 0", circuit)
    return circuit, sources


def set_state(corner, state, sources):
    """The control lines that put the DC sources at one state's levels."""
    vdd = corner.vdd
    levels = {f"vlsel{bit}": vdd if bit in state["lower_load"] else 0 for bit in LOWER}
    for msb in MSBS:
        index = msb - 4
        levels[f"vml{index}"] = vdd if msb in state["load"] else 0
        levels[f"vms{index}"] = vdd if state["sub"] == msb else 0
        levels[f"vhf{index}"] = vdd if state["sub"] == msb and state["half"] else 0
        for bit in range(5):
            levels[f"vt{msb}_{bit}"] = vdd * bits(state["codes"][msb])[bit]
    levels["vlift"] = state["lift"]
    return [f"alter {name} dc = {levels[name]}" for name in sources]


def static_figures(corner):
    """Currents of every cell, trim steps, half-steps, mirror gains and conductances, in units."""
    settled, unit, drift_lsb = settled_levels(corner, "static", static_states())

    def amps(name, quantity):
        return settled[(name, quantity)]

    result = {"unit_a": unit, "settle_drift_lsb": drift_lsb, "cells": {}, "msb": {}}
    for bit in LOWER:
        current = amps(f"q{bit}", "load")
        volts = amps(f"q{bit}", "vload")
        dv = amps(f"q{bit}_lift", "vload") - volts
        result["cells"][bit] = {"units": current / unit, "volts": volts,
                                "slope_per_v": (amps(f"q{bit}_lift", "load") / current - 1) / dv}
    # REF from the addition rail in the search of bit 4, where only REF and bits 0 to 3 are on it
    volts4 = amps("s4_zero", "vin")
    lower = sum(result["cells"][bit]["units"] * at_volts(result["cells"][bit], volts4) for bit in LOWER)
    result["ref_units"] = amps("s4_zero", "add") / unit - lower
    for msb in MSBS:
        error_zero = -amps(f"s{msb}_zero", "err") / unit
        step = (error_zero + amps(f"s{msb}_full", "err") / unit) / 31
        volts = amps(f"p{msb}", "vload")
        dv = amps(f"p{msb}_lift", "vload") - volts
        current15 = amps(f"p{msb}", "load") / unit
        result["msb"][msb] = {
            "zero_units": current15 - PARKED_CODE * step, "step_units": step,
            "half_units": error_zero + amps(f"s{msb}_half", "err") / unit,
            "volts": volts, "slope_per_v": (amps(f"p{msb}_lift", "load") / unit / current15 - 1) / dv,
            "in_node_v": amps(f"s{msb}_zero", "vin"), "error_half_units": -amps(f"s{msb}_half", "err") / unit,
        }
    gains = gains_from(settled, unit, result)
    for msb in MSBS:
        result["msb"][msb]["gain_error"] = gains[msb]
    return result


def gains_from(settled, unit, static, msbs=MSBS):
    """Gain error of the summing mirror in each search: what the output half gives the error node
    against what the input node carries, each cell taken at the input node's voltage."""
    gains = {}
    for msb in msbs:
        volts = settled[(f"s{msb}_zero", "vin")]
        reference = settled[(f"s{msb}_zero", "add")] / unit
        for below in MSBS:
            if below < msb:
                cell = static["msb"][below]
                reference += settled[(f"p{below}", "load")] / unit * at_volts(cell, volts)
        cell = static["msb"][msb]
        drawn = (settled[(f"p{msb}", "load")] / unit - PARKED_CODE * cell["step_units"]) * at_volts(cell, volts)
        error = -settled[(f"s{msb}_zero", "err")] / unit
        gains[msb] = (error + drawn) / reference - 1
    return gains


# the mirror alone: every MSB cell parked on the load rail, an ideal input current
MIRROR_POINTS = {4: 16, 7: 128}


def mirror_body(corner, unit_a):
    vdd = corner.vdd
    trims = " ".join("off" for _ in range(20))
    lines = [bias_lines(corner), f"von on 0 {vdd}", "voff off 0 0",
             "* the reference and lower bits as an ideal sink on the input node",
             f"iin in 0 {MIRROR_POINTS[4] * unit_a:.6g}",
             "* every MSB on the load rail, held at the input node; reset and dump join open",
             f"xcore vdd 0 vbn vbc vrefd load in err on on on on off off off off off off off off {trims} off off abord_core",
             "eload loadr 0 in 0 1", "vload loadr load 0",
             "eerr errr 0 in 0 1", "verr errr err 0",
             ".control"]
    for msb, units in MIRROR_POINTS.items():
        lines.append(f"alter iin dc = {units * unit_a:.6g}")
        lines.append("op")
        lines.append(f"let gain{msb} = -i(verr) / {units * unit_a:.6g} - 1")
        lines.append(f"let in_node{msb} = v(in)")
        lines.append(f"print gain{msb} in_node{msb}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def mirror_gains(corner, static, seed):
    """The mirror's gain errors at the 16-LSB and 128-LSB comparisons in one fixed-seed mismatch
    deck, and between them by the input current's logarithm. The mirror alone is driven: an ideal
    input current of 16 and 128 units, the output held at the input node, every MSB cell parked
    on the load rail, so that the cells' own mismatch, which the unit sigma carries, stays out."""
    values = run_deck(corner, f"mirror_seed{seed}", mirror_body(corner, static["unit_a"]), header=corner.mismatch_header(seed),
                      klu=True)
    ends = {msb: need(values, f"gain{msb}") for msb in MIRROR_POINTS}
    gains = {}
    for msb in MSBS:
        share = (msb - 4) / 3
        gains[msb] = (1 - share) * ends[4] + share * ends[7]
    return gains


def at_volts(cell, volts):
    """A cell's current moved from the drain voltage it was measured at to another."""
    return 1 + cell["slope_per_v"] * (volts - cell["volts"])


# unit mismatch: copies of abord_lsb on rails held near the input node
def unit_body(corner, rail_volts):
    vdd = corner.vdd
    lines = [bias_lines(corner), f"vrail rail 0 {rail_volts:.4f}", f"von on 0 {vdd}", "voff off 0 0"]
    for copy in range(UNIT_COPIES):
        # copy a: bit 0 alone on load; copy b: every bit on load, REF alone on add
        lines.append(f"xa{copy} vdd 0 vbn vbc la{copy} aa{copy} off off off on abord_lsb")
        lines.append(f"vla{copy} rail la{copy} 0")
        lines.append(f"vaa{copy} rail aa{copy} 0")
        lines.append(f"xb{copy} vdd 0 vbn vbc lb{copy} ab{copy} on on on on abord_lsb")
        lines.append(f"vlb{copy} rail lb{copy} 0")
        lines.append(f"vab{copy} rail ab{copy} 0")
    lines.append(".control")
    lines.append("op")
    for copy in range(UNIT_COPIES):
        lines.append(f"let bit0_{copy} = i(vla{copy})")
        lines.append(f"let ref_{copy} = i(vab{copy})")
        lines.append(f"let sum_{copy} = i(vlb{copy})")
        lines.append(f"print bit0_{copy} ref_{copy} sum_{copy}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def unit_draws(corner, rail_volts, seed):
    """Single units and 15-unit sums from a fixed-seed mismatch run of many copies of abord_lsb."""
    header = corner.mismatch_header(seed)
    values = run_deck(corner, f"units_seed{seed}", unit_body(corner, rail_volts), header=header, klu=True)
    singles, sums = [], []
    for copy in range(UNIT_COPIES):
        singles.append(need(values, f"bit0_{copy}"))
        singles.append(need(values, f"ref_{copy}"))
        sums.append(need(values, f"sum_{copy}"))
    return singles, sums


def unit_figures(corner, rail_volts, seeds):
    """Relative sigma of one unit over the copies of every seed, and the same from the 15-unit sums.
    Each seed's draws are taken about that seed's own mean, so that the spread of the bias line,
    which every copy of one seed shares, stays out of the unit's own sigma."""
    singles, sums = [], []
    for seed in seeds:
        one, many = unit_draws(corner, rail_volts, seed)
        singles.append(one)
        sums.append(many)
    return {"sigma_rel": pooled_sigma(singles), "sigma_rel_from_sums": pooled_sigma(sums) * math.sqrt(15),
            "draws": sum(len(one) for one in singles), "sums": sum(len(many) for many in sums), "seeds": len(seeds)}


def pooled_sigma(groups):
    """Relative sigma pooled over groups, each about its own mean."""
    squares, freedom = 0.0, 0
    for values in groups:
        mean = sum(values) / len(values)
        if mean <= 0:
            raise BlockError("a mismatch run gave no current")
        squares += sum((value / mean - 1) ** 2 for value in values)
        freedom += len(values) - 1
    if freedom < 1:
        raise BlockError("a sigma needs two draws or more")
    return math.sqrt(squares / freedom)


# comparator offset: copies of abord_comp, each with its own threshold search
# The comparator stores its offset while CLK and its own CLKD are high, with the error node tied to
# the input node by the mirror's reset switch, as the sequencer drives it in calibration. The error
# node carries the reset and dump-join cells and 2 pF in all, and a test current flows into it
# throughout, as the DAC's error current does. The threshold is the error node less the input node
# at the decision, read just before the last firing.
SEARCH_START_MV = 0.8
HALVINGS = 7
NANOAMPS_A_MV = 4.5


def comp_body(corner, common_modes, copies):
    vdd = corner.vdd
    steps = ["0 0"]
    step = SEARCH_START_MV * 1e-3
    # the first firing is left out, because the storage before it starts from the operating point
    for firing in range(HALVINGS):
        start = 2.7 + firing
        steps.append(f"{start}u 0 {start + 0.001}u {step:.6g} {start + 0.1}u {step:.6g} {start + 0.101}u 0")
        step /= 2
    read_us = 2.499 + HALVINGS
    end_us = read_us + 0.1
    # at ngspice's default truncation tolerance and a 20 ns step the steps over the firings
    # misplaced the decisions (a mismatch copy read -1.61 mV at one input node and +1.62 mV at the
    # other, where the comparator bench reads within 0.06 mV); the deck runs as that bench does
    lines = [".option trtol=1", f"vdd vdd 0 {vdd}", ".include " + os.path.join(ROOT, "benches", "clock_1mhz.inc"),
             ".include " + os.path.join(ROOT, "spice", "abord_mirror.spice"),
             "xclk clksrc 0 abord_clock_1mhz", "rclk clksrc clk 1k", "cclk clk 0 50f",
             f"ven en 0 {vdd}",
             "vstep step 0 pwl(" + " ".join(steps) + ")"]
    for group, common in enumerate(common_modes):
        lines.append(f"vcm{group} cm{group} 0 {common:.4f}")
        for copy in range(copies):
            name = f"{group}_{copy}"
            lines += [
                f"rinn{name} cm{group} inn{name} 1k",
                f"cinn{name} inn{name} 0 100p",
                f"xreset{name} vdd 0 rst{name} err{name} inn{name} abord_mirror_reset",
                f"xjoin{name} vdd 0 0 0 0 err{name} inn{name} abord_mirror_join",
                f"cerr{name} err{name} 0 1.7p",
                # the reset follows the copy's own CLKD, about 2 ns behind it
                f"rrst{name} clkd{name} rst{name} 1k",
                f"crst{name} rst{name} 0 2p",
                f"bsig{name} 0 err{name} i = {NANOAMPS_A_MV * 1e-6:g} * -v(acc{name})",
                f"bsearch{name} 0 acc{name} i = 10u * v(step) * (v(cmp{name}) > {vdd / 2} ? 1 : -1)",
                f"cacc{name} acc{name} 0 1p",
                f"racc{name} acc{name} 0 1t",
                f"x{name} vdd 0 err{name} inn{name} clk en cmp{name} clkd{name} abord_comp",
                f"cclkd{name} clkd{name} 0 20f",
            ]
    lines.append(f".tran {{largest_step}} {end_us:.2f}u")
    for group in range(len(common_modes)):
        for copy in range(copies):
            name = f"{group}_{copy}"
            # the threshold: the error node less the input node once the search has converged,
            # at the last decision
            lines.append(f".meas tran offset{name} find par('v(err{name}) - v(inn{name})') at={read_us:.3f}u")
            lines.append(f".meas tran search{name} find v(acc{name}) at={read_us:.3f}u")
    return "\n".join(lines) + "\n"


def comp_copy(corner, common_modes, seed=None, copy=0):
    """Offsets of one copy of the comparator at each common mode, in mV, from a deck of its own,
    so that a stop at a comparator's edge costs one small deck; each copy has its own seed."""
    header = corner.mismatch_header(seed + copy) if seed else None
    name = f"comp_seed{seed + copy}" if seed else "comp_nominal"
    values = run_deck(corner, name, comp_body(corner, common_modes, 1), header=header,
                      steps=("20n", "5n", "3n", "7n", "2n", "10n"), klu=True)
    offsets = [need(values, f"offset{group}_0") * 1e3 for group in range(len(common_modes))]
    searched = [need(values, f"search{group}_0") * 1e3 for group in range(len(common_modes))]
    limit = 2 * SEARCH_START_MV * 0.98
    if any(abs(value) > limit for value in searched):
        raise BlockError(f"a comparator's threshold search ended at the end of its range ({limit:.2f} mV)")
    return offsets


def comp_summary(common_modes, copies):
    """Mean and sigma of the offset over the copies at each common mode."""
    result = []
    for group, common in enumerate(common_modes):
        offsets = [copy[group] for copy in copies]
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((o - mean) ** 2 for o in offsets) / (len(offsets) - 1)) if len(offsets) > 1 else 0.0
        result.append({"common_mode_v": common, "mean_mv": mean, "sigma_mv": sigma, "offsets_mv": offsets})
    return result


# error node at the decision: the core, the bias, the lower bits and the comparator, clocked
SETTLE_CLOCKS = 2
# the deck starts from an operating point with the reset open and the error node 79 mV above the
# input node, and the input node then drifts for several microseconds (4 mV a microsecond after
# 7 us at ff_hot in the 0.5 uA range); bit 4's search comes first and gets as many clocks before
# its decisions as the sequencer's wait and a search to code 8 give it
FIRST_SETTLE_CLOCKS = 12
SWING_CODES = (-1, 0, 1)


def swing_codes(static):
    """For each MSB, the code nearest its static balance with the lower MSBs parked."""
    centre = {}
    for msb in MSBS:
        cell = static["msb"][msb]
        balance = cell["error_half_units"] / cell["step_units"]
        centre[msb] = int(min(max(round(balance), 2 - min(SWING_CODES)), 31 - max(SWING_CODES) - 1))
    return centre


def swing_body(corner, centre):
    vdd = corner.vdd
    # code changes 0.1 us after each rising edge of CLK, while CLKD holds the reset closed
    times, plan, decide = [0.0], [None], {}
    start = 0.6
    for msb in MSBS:
        settle = FIRST_SETTLE_CLOCKS if msb == MSBS[0] else SETTLE_CLOCKS
        for clock in range(settle + len(SWING_CODES)):
            offset = SWING_CODES[clock - settle] if clock >= settle else SWING_CODES[0] - 1
            times.append(start + clock)
            plan.append((msb, centre[msb] + offset))
            if clock >= settle:
                decide[(msb, clock - settle)] = start + clock + 0.9
        start += settle + len(SWING_CODES)
    end_us = start + 0.5

    def levels(select):
        values = [vdd if select(entry) else 0 for entry in plan[1:]]
        points = [f"0 {values[0]}"]
        for time, before, after in zip(times[2:], values[:-1], values[1:]):
            points.append(f"{time:.4f}u {before} {time + 0.001:.4f}u {after}")
        return "pwl(" + " ".join(points) + ")"

    # The comparator is enabled and clocked as in calibration, so that the error node carries its
    # input as it does then: its offset storage closes with CLKD and opens as CLK falls. The error
    # node is read at each rising edge of CLK, before a firing could move it. The comparator's own
    # threshold is the offset deck's.
    lines = [bias_lines(corner), ".include " + os.path.join(ROOT, "benches", "clock_1mhz.inc"),
             "xclk clksrc 0 abord_clock_1mhz", "rclk clksrc clk 1k", f"ven en 0 {vdd}",
             "* REF and bits 0 to 3 on the addition rail",
             "xlsb vdd 0 vbn vbc load in 0 0 0 0 abord_lsb"]
    for msb in MSBS:
        index = msb - 4
        lines.append(f"vml{index} ml{index} 0 {levels(lambda e, m=msb: m > e[0])}")
        lines.append(f"vms{index} ms{index} 0 {levels(lambda e, m=msb: m == e[0])}")
        lines.append(f"vhf{index} hf{index} 0 {levels(lambda e, m=msb: m == e[0])}")
        for bit in range(5):
            lines.append(f"vt{msb}_{bit} t{msb}_{bit} 0 "
                         f"{levels(lambda e, m=msb, b=bit: bits(e[1] if e[0] == m else PARKED_CODE)[b])}")
    trims = " ".join(f"t{msb}_{bit}" for msb in (7, 6, 5, 4) for bit in (4, 3, 2, 1, 0))
    lines += [
        "* the reset follows CLKD, as the sequencer drives it while calibrating; dump join open",
        f"xcore vdd 0 vbn vbc vrefd load in err ml3 ml2 ml1 ml0 ms3 ms2 ms1 ms0 hf3 hf2 hf1 hf0 {trims} clkd 0 abord_core",
        "xcomp vdd 0 err in clk en cmp clkd abord_comp",
        "cclkd clkd 0 20f",
        f"vloadr loadr 0 {vdd - 0.05}",
        "vload loadr load 0",
        ".save v(err) v(in) v(clk) v(clkd)",
        f".tran {{largest_step}} {end_us:.3f}u",
    ]
    for (msb, position), time in decide.items():
        name = f"b{msb}_c{position}"
        lines.append(f".meas tran {name}_dv find par('v(err) - v(in)') at={time:.4f}u")
    # the comparison's window, from the reset opening as CLKD falls to the next rising edge of CLK
    lines.append(f".meas tran clkd_fall_delay trig v(clk) val={vdd / 2} fall=5 targ v(clkd) val={vdd / 2} fall=5")
    return "\n".join(lines) + "\n"


def swing_figures(corner, static):
    """Error node swing per LSB at the decision, and the static error at which it crosses zero."""
    centre = swing_codes(static)
    values = run_deck(corner, "swing", swing_body(corner, centre), steps=("50n", "20n", "10n", "7n", "5n"))
    delay = need(values, "clkd_fall_delay")
    if not 0 < delay < 0.25e-6:
        raise BlockError(f"CLKD falls {delay * 1e9:.1f} ns after CLK, outside the low half's first quarter")
    result = {"window_s": 0.5e-6 - delay}
    for msb in MSBS:
        cell = static["msb"][msb]
        codes = [centre[msb] + offset for offset in SWING_CODES]
        volts = [need(values, f"b{msb}_c{position}_dv") * 1e3 for position in range(len(SWING_CODES))]
        count = len(codes)
        mean_code, mean_volts = sum(codes) / count, sum(volts) / count
        slope = sum((c - mean_code) * (v - mean_volts) for c, v in zip(codes, volts))
        slope /= sum((c - mean_code) ** 2 for c in codes)
        if slope >= 0:
            raise BlockError(f"bit {msb}: the error node does not fall as the trim code rises ({volts} mV)")
        crossing = mean_code - mean_volts / slope
        result[msb] = {
            "mv_per_unit": -slope / cell["step_units"],
            "threshold_units": cell["error_half_units"] - crossing * cell["step_units"],
            "codes": codes, "dv_mv": volts,
        }
    return result


# noise of one decision: the error node's charge over its window and the comparator's own
# ngspice's devices are silent in transient, so both are estimates from .noise
NOISE_FROM_HZ = 10
NOISE_TO_HZ = 10e9
POINTS_A_DECADE = 2000


def noise_states():
    """Each MSB's comparison with every trim code at the middle of its range."""
    states = []
    for msb in MSBS:
        above = {upper for upper in MSBS if upper > msb}
        states.append({"name": f"n{msb}", "load": above, "sub": msb, "half": True,
                       "codes": {other: PARKED_CODE for other in MSBS}, "lower_load": set(), "lift": 0.0,
                       "hold_us": STATE_US})
    return states


def noise_body(corner, states):
    circuit, sources = dc_circuit(corner, states)
    lines = [circuit, "* the current into the error node, held at the input node, as a voltage",
             "hsense sense 0 verr 1", "* the analysis' nominal input, which nothing reads", "inoise sense 0 0 ac 1", ".control"]
    for index, state in enumerate(states):
        lines += set_state(corner, state, sources)
        lines.append(f"noise v(sense) inoise dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}")
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"wrdata noise_{state['name']}.txt onoise_spectrum")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
        table = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (OSError, ValueError, IndexError) as error:
        raise BlockError(f"the noise spectrum {path} is missing or garbled: {error}")
    if len(table) < 10 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError(f"the noise spectrum {path} is too short or not in rising frequency")
    return table[:, 0], table[:, 1]


def window_charge(freqs, density, window_s):
    """RMS charge of a current noise of this one-sided density (A/rtHz) integrated over a window:
    the integral of S(f) (sin(pi f T) / (pi f))^2, with S taken log-log between its points."""
    if window_s <= 0 or np.any(density < 0):
        raise BlockError("a noise window or density is not positive")
    decades = math.log10(freqs[-1] / freqs[0])
    grid = np.logspace(math.log10(freqs[0]), math.log10(freqs[-1]), int(decades * POINTS_A_DECADE) + 1)
    power = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(density, 1e-40) ** 2)))
    shape = (np.sin(np.pi * grid * window_s) / (np.pi * grid)) ** 2
    area = np.sum((power[1:] * shape[1:] + power[:-1] * shape[:-1]) / 2 * np.diff(grid))
    return math.sqrt(area)


def noise_spectra(corner):
    """The error node's current noise in each MSB's comparison, as frequency and density."""
    states = noise_states()
    run_deck(corner, "noise", noise_body(corner, states))
    return {msb: read_spectrum(os.path.join(corner.folder, f"noise_{state['name']}.txt"))
            for state, msb in zip(states, MSBS)}


def error_node_noise(spectra, static, window_s):
    """Each MSB's decision noise from the error node, as charge over the window and in units."""
    result = {}
    for msb in MSBS:
        charge = window_charge(*spectra[msb], window_s)
        units = charge / (window_s * static["unit_a"])
        result[msb] = {"charge_c": charge, "units": units, "steps": units / static["msb"][msb]["step_units"]}
    return result


def comparator_noise(corner, common_mode):
    """The comparator's input-referred noise in mV, from the comparator's own noise deck at this
    input node."""
    with open(os.path.join(ROOT, "benches", "comp_noise.sp")) as source:
        title, body = source.read().split("\n", 1)
    if ".param cm_high=" not in body or body.rstrip().endswith(".end") is False:
        raise BlockError("the comparator's noise deck no longer has the lines that the model replaces")
    body = re.sub(r"\.param cm_high=\S+", f".param cm_high={common_mode:.4f}", body)
    body = body.rstrip()[:-len(".end")].replace("$ROOT", ROOT)
    values = run_deck(corner, "comp_noise", body)
    return need(values, "noise_est_dotnoise_uv") * 1e-3
