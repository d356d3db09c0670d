#!/usr/bin/env python3
import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rawfile  # noqa: E402

CONFIG = "signoff/abord.toml"
RUNS = {
    "calibration": {"bench": "calibrate", "corner": "tt", "at": ["lsb_ua=2"], "cores": 1},
    "step": {"bench": "step_hold", "corner": "ss_cold", "at": ["lsb_ua=0.5,2"], "cores": 2},
    "linearity": {"bench": "model", "corner": "ss_cold", "at": ["lsb_ua=2", "vdd=1.08"], "cores": 1},
}
STAGES = tuple(RUNS)
MSBS = (4, 5, 6, 7)
LOAD_OHM = 500
STEP_AT = 1.00005e-6
FINAL_WINDOW = (7.5e-6, 8e-6)
EARLY_WINDOW = (6.5e-6, 7e-6)
LIMIT_LSB = 0.5
DIES = 2000
NUMBER = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


class Missing(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        subprocess.run([sys.executable, "-m", "pip", "install", "matplotlib"], check=True, stdout=sys.stderr)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


# runs and their folders

def command(stage, out):
    run = RUNS[stage]
    words = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"]]
    for setting in run["at"]:
        words += ["--at", setting]
    return words + ["-j", str(run["cores"]), "--out", out]


def simulate(stage, out):
    print(f"running {' '.join(command(stage, out))}", file=sys.stderr, flush=True)
    done = subprocess.run(command(stage, out), cwd=ROOT, stdout=sys.stderr, stderr=sys.stderr)
    if done.returncode != 0:
        raise Missing(f"signoff sim for {stage} exited with {done.returncode}")


def run_folder(out, stage, lsb_ua):
    run = RUNS[stage]
    token = re.compile(rf"(^|_)lsb_ua_{re.escape(str(float(lsb_ua)))}(_|$)")
    pattern = os.path.join(out, "spec", run["bench"], f"{run['corner']}_*")
    found = [path for path in sorted(glob.glob(pattern))
             if token.search(os.path.basename(path)) and "_sample_" not in os.path.basename(path)]
    if len(found) != 1:
        raise Missing(f"expected one {run['bench']} run at {run['corner']}, {lsb_ua} uA under {out}, found {len(found)}")
    return found[0]


def need_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing")
    return path


def netlist_sources(out):
    """Which blocks the run took from their extracted layout and which from their schematics."""
    found = sorted(glob.glob(os.path.join(out, "netlists", "*.spice")))
    if not found:
        raise Missing(f"{out}/netlists holds no netlist, so the run's sources are unknown")
    layout, schematic = [], []
    for path in found:
        name = os.path.basename(path)[: -len(".spice")]
        if name.endswith(".schematic"):
            schematic.append(name[: -len(".schematic")])
        else:
            layout.append(name)
    parts = []
    if layout:
        parts.append(f"{listing(layout)} from {'its' if len(layout) == 1 else 'their'} extracted layout")
    if schematic:
        parts.append(f"{listing(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts)


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def measures(folder):
    values = {}
    with open(need_file(folder, "run.log")) as log:
        for line in log:
            match = NUMBER.match(line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2])
                except ValueError:
                    values[match[1].lower()] = math.nan
    return values


def need_measure(values, name, folder):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise Missing(f"{folder}/run.log has no value for {name}")
    return value


def caption(stage, png, out, reused, what, source):
    words = command(stage, out)
    named = " ".join(words[: words.index("-j")])
    origin = f"reused from {out}" if reused else f"run in {out}"
    return f"{png}: {what}, {source}; from `{named}` ({origin})"


# signal helpers

def vector(vectors, name, path):
    if name not in vectors:
        raise Missing(f"{path} has no vector {name}")
    return vectors[name]


def rising_edges(time, volts, threshold):
    above = volts > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = volts[index], volts[index + 1]
    return time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)


def trim_code(vectors, msb, supply, path):
    return sum((vector(vectors, f"v(xdac.trim{msb}_{bit})", path) > supply / 2).astype(int) << bit for bit in range(5))


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def logic_trace(axis, time, volts, supply, offset, **style):
    axis.plot(time, offset + 0.75 * (volts > supply / 2), drawstyle="steps-post", **style)


# calibration

def calibration(out, png, reused):
    folder = run_folder(out, "calibration", 2)
    path = need_file(folder, "calibrate.raw")
    with open(need_file(folder, "run.log")) as log:
        if "timestep too small" in log.read().lower():
            raise Missing(f"{folder}: the run stopped with 'timestep too small'")
    vectors = rawfile.read(path)
    time = vector(vectors, "time", path)
    supply = float(np.median(vector(vectors, "v(vdd)", path)))
    signal = {name: vector(vectors, f"v({name})", path)
              for name in ("rst_n", "ready", "clk", "xdac.err", "xdac.in", "xdac.cmp", "xdac.reset", "xdac.clkd")}
    codes = {msb: trim_code(vectors, msb, supply, path) for msb in MSBS}

    released = rising_edges(time, signal["rst_n"], supply / 2)
    if len(released) == 0:
        raise Missing(f"{path}: RST_N is never released")
    released = released[0]
    ready = rising_edges(time, signal["ready"], supply / 2)
    ready = ready[ready > released]
    if len(ready) == 0:
        raise Missing(f"{path}: READY never rises, so calibration did not finish")
    ready = ready[0]

    error_mv = (signal["xdac.err"] - signal["xdac.in"]) * 1e3
    edges = rising_edges(time, signal["clk"], supply / 2)
    edges = edges[(edges > released) & (edges < ready)]
    decisions = np.interp(edges, time, error_mv)

    # zoom on the last clocks of bit 7, where its code stops rising
    span = (time > released) & (time < ready)
    changes = np.nonzero(np.diff(codes[7][span]))[0]
    if len(changes) == 0:
        raise Missing(f"{path}: the trim code of bit 7 never changes")
    last_step = time[span][changes[-1] + 1]
    flip = edges[edges > last_step]
    if len(flip) == 0:
        raise Missing(f"{path}: no CLK edge follows the last step of bit 7")
    zoom = (flip[0] - 2.7e-6, flip[0] + 0.95e-6)

    plt = pyplot()
    figure = plt.figure(figsize=(8.6, 5.4), dpi=100)
    grid = figure.add_gridspec(6, 2, width_ratios=(2.1, 1), hspace=0.9, wspace=0.3,
                               left=0.08, right=0.98, top=0.93, bottom=0.09)
    axis_error = figure.add_subplot(grid[0:2, 0])
    axis_logic = figure.add_subplot(grid[2:4, 0], sharex=axis_error)
    axis_codes = figure.add_subplot(grid[4:6, 0], sharex=axis_error)
    zoom_error = figure.add_subplot(grid[0:3, 1])
    zoom_logic = figure.add_subplot(grid[3:6, 1], sharex=zoom_error)

    shown = (time >= released - 1e-6) & (time <= ready + 3e-6)
    since = (time[shown] - released) * 1e6
    axis_error.plot(since, error_mv[shown], color="tab:blue", lw=0.6, label="error less input node")
    axis_error.plot((edges - released) * 1e6, decisions, ".", color="black", ms=2.5, label="at CLK rising edge")
    axis_error.set_yscale("symlog", linthresh=10, linscale=0.5)
    reach = 1.5 * float(np.max(np.abs(error_mv[shown])))
    ticks = [tick for tick in (-1000, -100, -10, 0, 10, 100, 1000) if abs(tick) < reach]
    axis_error.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axis_error.set_ylim(-reach, reach)
    axis_error.set_ylabel("error less input (mV)")
    axis_error.set_title(f"calibration at {RUNS['calibration']['corner']}, 2 uA range: "
                         f"{(ready - released) * 1e6:.1f} us from reset release to READY")
    axis_error.legend(loc="lower left", ncol=2, framealpha=0.9)

    traces = (("xdac.clkd", "CLKD", "tab:gray"), ("xdac.reset", "reset", "tab:green"),
              ("xdac.cmp", "CMP", "tab:red"), ("ready", "READY", "black"))
    for level, (name, _, color) in enumerate(traces):
        logic_trace(axis_logic, since, signal[name][shown], supply, level, color=color, lw=0.5)
    axis_logic.set_yticks([level + 0.37 for level in range(len(traces))], [label for _, label, _ in traces])

    for msb, color in zip(MSBS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        axis_codes.plot(since, codes[msb][shown], drawstyle="steps-post", color=color, label=f"bit {msb}")
    axis_codes.set_ylabel("trim code")
    axis_codes.set_ylim(-1, 32)
    axis_codes.set_yticks([0, 8, 16, 24, 31])
    axis_codes.set_xlabel("time from reset release (us)")
    axis_codes.legend(loc="upper left", ncol=4)
    for axis in (axis_error, axis_logic, axis_codes):
        axis.axvline((ready - released) * 1e6, color="black", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    axis_codes.set_xlim(since[0], since[-1])

    near = (time >= zoom[0]) & (time <= zoom[1])
    local = (time[near] - released) * 1e6
    zoom_error.plot(local, error_mv[near], color="tab:blue")
    picked = (edges >= zoom[0]) & (edges <= zoom[1])
    zoom_error.plot((edges[picked] - released) * 1e6, decisions[picked], "o", color="black", ms=3)
    for edge, value in zip(edges[picked], decisions[picked]):
        code = int(codes[7][np.searchsorted(time, edge) - 1])
        zoom_error.annotate(f"code {code}", ((edge - released) * 1e6, value), textcoords="offset points",
                            xytext=(3, 6 if value < 0 else -10), fontsize=6)
    reach = max(20.0, 1.4 * float(np.max(np.abs(decisions[picked]))) if picked.any() else 20.0)
    zoom_error.set_ylim(-reach, reach)
    zoom_error.axhline(0, color="black", lw=0.5)
    zoom_error.set_ylabel("error less input (mV)")
    zoom_error.set_title("end of the search of bit 7")
    zoom_error.grid(alpha=0.3)

    traces = (("clk", "CLK", "tab:purple"), ("xdac.clkd", "CLKD", "tab:gray"),
              ("xdac.reset", "reset", "tab:green"), ("xdac.cmp", "CMP", "tab:red"))
    for level, (name, _, color) in enumerate(traces):
        logic_trace(zoom_logic, local, signal[name][near], supply, level, color=color)
    zoom_logic.set_yticks([level + 0.37 for level in range(len(traces))], [label for _, label, _ in traces])
    zoom_logic.set_xlabel("time from reset release (us)")
    zoom_logic.set_xlim(local[0], local[-1])
    zoom_logic.grid(alpha=0.3)

    figure.savefig(png)
    plt.close(figure)
    final = ", ".join(str(int(codes[msb][np.searchsorted(time, ready)])) for msb in MSBS)
    what = (f"whole-DAC calibration at {RUNS['calibration']['corner']} in the 2 uA range "
            f"(trim codes {final} for bits 4 to 7)")
    source = f"simulated at transistor level with {netlist_sources(out)} and the sequencer in Icarus"
    return caption("calibration", png, out, reused, what, source)


# full-scale step held

def step(out, png, reused):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    ranges = []
    for lsb_ua, color in ((2, "tab:blue"), (0.5, "tab:orange")):
        folder = run_folder(out, "step", lsb_ua)
        path = need_file(folder, "step_hold.raw")
        printed = measures(folder)
        settle_ns = need_measure(printed, "settle_to_final_ns", folder)
        drift_lsb = need_measure(printed, "final_window_drift_lsb", folder)

        vectors = rawfile.read(path)
        time = vector(vectors, "time", path)
        if time[-1] < FINAL_WINDOW[1] * (1 - 1e-6):
            raise Missing(f"{path} ends at {time[-1] * 1e6:.2f} us, before the end of the hold")
        output = vector(vectors, "v(iout)", path)
        lsb_volts = float(vector(vectors, "v(lsbn)", path)[0]) * 1e-6 * LOAD_OHM
        final = window_mean(time, output, *FINAL_WINDOW)
        error_lsb = (final - output) / lsb_volts

        after = time > STEP_AT
        since_ns = (time[after] - STEP_AT) * 1e9
        axis.plot(since_ns, error_lsb[after], color=color,
                  label=f"{lsb_ua:g} uA range: within 0.5 LSB from {settle_ns:.1f} ns, "
                        f"last two windows differ by {drift_lsb:+.1e} LSB")
        axis.plot([settle_ns], [np.interp(STEP_AT + settle_ns * 1e-9, time, error_lsb)], "o", color=color, ms=4)
        ranges.append(f"{lsb_ua:g} uA")

    axis.axhspan(-LIMIT_LSB, LIMIT_LSB, color="tab:green", alpha=0.12, label="0.5 LSB band")
    axis.axhline(0, color="black", lw=0.5)
    for start, stop in (EARLY_WINDOW, FINAL_WINDOW):
        axis.axvspan((start - STEP_AT) * 1e9, (stop - STEP_AT) * 1e9, color="gray", alpha=0.2)
    axis.text((FINAL_WINDOW[0] - STEP_AT) * 1e9, 0.85, "check and final windows", ha="right", fontsize=7)
    axis.set_xscale("log")
    axis.set_xlim(1, (FINAL_WINDOW[1] - STEP_AT) * 1e9)
    axis.set_ylim(-1, 1)
    axis.set_xlabel("time from the step (ns)")
    axis.set_ylabel("load current less final level (LSB, clipped at 1 LSB)")
    corner = RUNS["step"]["corner"]
    axis.set_title(f"full-scale step, code 0 to 255 held 7 us, into 500 ohm and 2 pF at {corner}")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    source = f"simulated at transistor level with {netlist_sources(out)}"
    what = f"full-scale step held 7 us at {corner} in the {' and '.join(ranges)} ranges"
    return caption("step", png, out, reused, what, source)


# static-error model

def load_model(path):
    try:
        with open(path) as source:
            data = json.load(source)
        nominal, spread = data["nominal"], data["distributions"]
        inl, dnl = np.asarray(nominal["inl"], float), np.asarray(nominal["dnl"], float)
        worst_dnl = np.asarray(spread["worst_dnl"], float)
        worst_inl = np.asarray(spread["worst_inl"], float)
        calfail = np.asarray(spread["calfail"], bool)
        codes = [int(code) for code in nominal["codes"]]
        yield_pct = float(data["yield_pct"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Missing(f"{path}: {error}")
    if inl.shape != (256,) or dnl.shape != (255,) or len(codes) != len(MSBS):
        raise Missing(f"{path}: the nominal die has {inl.size} INL and {dnl.size} DNL values and {len(codes)} codes")
    if not worst_dnl.size == worst_inl.size == calfail.size == DIES:
        raise Missing(f"{path}: the distributions do not hold {DIES} dies each")
    return inl, dnl, codes, worst_dnl, worst_inl, calfail, yield_pct


def linearity(out, png, reused):
    folder = run_folder(out, "linearity", 2)
    inl, dnl, codes, worst_dnl, worst_inl, calfail, yield_pct = load_model(need_file(folder, "model.json"))

    plt = pyplot()
    figure = plt.figure(figsize=(8, 5), dpi=100)
    grid = figure.add_gridspec(2, 2, width_ratios=(1.4, 1), hspace=0.4, wspace=0.25,
                               left=0.1, right=0.98, top=0.87, bottom=0.1)
    axis_dnl = figure.add_subplot(grid[0, 0])
    axis_inl = figure.add_subplot(grid[1, 0], sharex=axis_dnl)
    axis_spread = figure.add_subplot(grid[:, 1])

    axis_dnl.plot(np.arange(255) + 0.5, dnl, drawstyle="steps-mid", color="tab:blue")
    axis_dnl.set_ylabel("DNL (LSB)")
    axis_dnl.set_title(f"die without mismatch, trim codes {', '.join(map(str, codes))}")
    axis_inl.plot(np.arange(256), inl, color="tab:orange")
    axis_inl.set_ylabel("INL (LSB)")
    axis_inl.set_xlabel("code")
    axis_inl.set_xlim(0, 255)
    for axis in (axis_dnl, axis_inl):
        axis.axhline(0, color="black", lw=0.5)
        axis.grid(alpha=0.3)

    top = max(0.6, float(max(worst_dnl.max(), worst_inl.max())) * 1.05)
    bins = np.linspace(0, top, 41)
    axis_spread.hist(worst_dnl, bins=bins, histtype="step", color="tab:blue", label="worst |DNL|")
    axis_spread.hist(worst_inl, bins=bins, histtype="step", color="tab:orange", label="worst |INL|")
    axis_spread.axvline(LIMIT_LSB, color="black", ls="--", label="0.5 LSB limit")
    axis_spread.set_xlabel("LSB")
    axis_spread.set_ylabel("dies")
    axis_spread.set_title(f"{DIES} dies: yield {yield_pct:.1f} %, {int(calfail.sum())} with CALFAIL")
    axis_spread.legend(loc="upper right")
    axis_spread.grid(alpha=0.3)
    corner = RUNS["linearity"]["corner"]
    figure.suptitle(f"static-error model at {corner}, 1.08 V, 2 uA range", fontsize=10)
    figure.savefig(png)
    plt.close(figure)
    source = f"from the static-error model, fed by block simulations with {netlist_sources(out)}"
    what = f"DNL, INL and yield over {DIES} dies at {corner}, 1.08 V, in the 2 uA range"
    return caption("linearity", png, out, reused, what, source)


DRAW = {"calibration": calibration, "step": step, "linearity": linearity}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draws the datasheet curves from signoff runs")
    parser.add_argument("stages", nargs="+", choices=STAGES + ("all",))
    parser.add_argument("--reuse", metavar="FOLDER", help="draw from the run folders under FOLDER (calibrate, step_hold, "
                                                          "model) and run nothing")
    parser.add_argument("--figures", default="doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    stages = STAGES if "all" in options.stages else tuple(dict.fromkeys(options.stages))

    failed = 0
    for stage in stages:
        base = options.reuse or os.path.join("build", "plots")
        out = os.path.join(base, RUNS[stage]["bench"])
        png = os.path.join(options.figures, f"{stage}.png")
        try:
            if not options.reuse:
                simulate(stage, out)
            os.makedirs(os.path.join(ROOT, options.figures), exist_ok=True)
            with_root = os.path.join(ROOT, out)
            text = DRAW[stage](with_root, os.path.join(ROOT, png), bool(options.reuse))
            print(text.replace(with_root, out).replace(os.path.join(ROOT, png), png), flush=True)
        except (Missing, rawfile.RawError, subprocess.CalledProcessError) as error:
            print(f"{stage}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
