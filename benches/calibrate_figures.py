#!/usr/bin/env python3
"""Figures of the calibrate bench: DNL, LSB, calibration time and trim codes from the measures that
ngspice printed in its run.log, and the error node's swing per trim step from calibrate.raw."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import rawfile  # noqa: E402

CODES = (0, 15, 16, 31, 32, 63, 64, 127, 128, 255)
MAJOR = (15, 31, 63, 127)
MSBS = (4, 5, 6, 7)
NUMBER = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)

# decisions are read 1 ns before CLK crosses half the supply, and the comparator's answer 0.3 us
# after, when its latch has settled and before CLKD falls
BEFORE_EDGE = 1e-9
ANSWER_AFTER = 0.3e-6
# the swing is the mean over the flip and the step before it. one step further out the node can
# sit above 120 mV, where it compresses (bit 4 at tt in the 2 uA range: 39 mV against 71 and 81 mV)
SWING_STEPS = 2
SHOWN_DECISIONS = 4
# the trim step in LSB, taken as one figure for every corner and range; the operating-point decks
# measure 0.181 to 0.268 LSB over the six points, so the quantization removed below is off by at
# most 0.5 * 0.068 = 0.034 LSB
TRIM_STEP_LSB = 0.2
VECTORS = ("time", "v(vdd)", "v(clk)", "v(rst_n)", "v(ready)", "v(xdac.err)", "v(xdac.in)", "v(xdac.cmp)",
           *(f"v(xdac.trim{msb}_{bit})" for msb in MSBS for bit in range(5)))


class BadInput(Exception):
    pass


def read_measures(text):
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        # a failed measure prints 'failed' in place of its number
        values[name] = value if math.isfinite(value) else None
    return values


def need(values, name):
    value = values.get(name)
    if value is None:
        raise BadInput(f"no value for {name}")
    return value


def logic_level(volts, supply, name):
    if volts > 0.8 * supply:
        return 1
    if volts < 0.2 * supply:
        return 0
    raise BadInput(f"{name} sits at {volts:.3f} V, neither low nor high against {supply:.3f} V")


def window_drifts(values, lsb, codes=CODES):
    """Each code's move from its first window to its second, in LSB."""
    return {code: (need(values, f"iout_{code}") - need(values, f"iout_early_{code}")) / lsb for code in codes}


def figures(values, codes=CODES):
    """The bench's figures from its measures. With fewer codes, only the major steps whose two
    codes were presented are taken; the LSB always comes from codes 0 and 255."""
    current = {code: need(values, f"iout_{code}") for code in codes}
    lsb = (current[255] - current[0]) / 255
    if lsb <= 0:
        raise BadInput(f"full scale {current[255]:.4g} A is not above zero scale {current[0]:.4g} A")

    result = {}
    major = [code for code in MAJOR if code in current and code + 1 in current]
    for code in major:
        result[f"dnl_{code}_lsb"] = (current[code + 1] - current[code]) / lsb - 1
    result["dnl_major_lsb"] = max(abs(result[f"dnl_{code}_lsb"]) for code in major)
    result["window_drift_lsb"] = max(abs(drift) for drift in window_drifts(values, lsb, codes).values())

    nominal = need(values, "lsb_nominal_ua") * 1e-6
    if nominal <= 0:
        raise BadInput("the nominal LSB is not positive")
    result["lsb_measured_ua"] = lsb * 1e6
    result["lsb_error_pct"] = (lsb / nominal - 1) * 100

    released, ready = need(values, "t_release"), need(values, "t_ready")
    if ready <= released:
        raise BadInput("READY rose before RST_N was released")
    result["cal_time_us"] = (ready - released) * 1e6

    supply = need(values, "v_supply")
    if supply <= 0:
        raise BadInput("the supply is not positive")
    codes = []
    for msb in MSBS:
        code = sum(logic_level(need(values, f"v_trim{msb}_{bit}"), supply, f"trim{msb}_{bit}") << bit for bit in range(5))
        result[f"trim_code_{msb}"] = code
        codes.append(code)
    result["trim_code_min"] = min(codes)
    result["trim_code_max"] = max(codes)
    result["ready_high"] = logic_level(need(values, "v_ready"), supply, "READY")
    result["calfail_high"] = logic_level(need(values, "v_calfail"), supply, "CALFAIL")
    return result


def read_raw(path):
    try:
        vectors = rawfile.read(path)
    except (OSError, rawfile.RawError, ValueError, IndexError) as error:
        raise BadInput(f"{path} cannot be read: {error}")
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    for name in VECTORS:
        if not np.all(np.isfinite(vectors[name])):
            raise BadInput(f"{path}: {name} holds a value that is not a number")
    if len(vectors["time"]) < 2 or np.any(np.diff(vectors["time"]) < 0):
        raise BadInput(f"{path}: time does not run forward")
    return vectors


def first_time_above(vectors, name, level):
    above = np.nonzero(vectors[name] > level)[0]
    return vectors["time"][above[0]] if len(above) else None


def decisions(vectors):
    """Every rising edge of CLK from the release of RST_N to READY: its time, the error node less the
    input node just before it, the comparator's answer and each MSB's trim code."""
    time = vectors["time"]
    supply = float(vectors["v(vdd)"][-1])
    half = supply / 2
    clk = vectors["v(clk)"]
    released = first_time_above(vectors, "v(rst_n)", half)
    if released is None:
        raise BadInput("RST_N never rises in the raw file")
    ready = first_time_above(vectors, "v(ready)", half)
    end = ready if ready is not None else time[-1]

    crossing = np.nonzero((clk[:-1] < half) & (clk[1:] >= half))[0]
    edges = time[crossing] + (half - clk[crossing]) / (clk[crossing + 1] - clk[crossing]) * (time[crossing + 1] - time[crossing])
    edges = edges[(edges > released) & (edges < end) & (edges + ANSWER_AFTER <= time[-1])]

    def at(name, moment):
        return float(np.interp(moment, time, vectors[name]))

    rows = []
    for edge in edges:
        before = edge - BEFORE_EDGE
        rows.append({
            "time": edge,
            "volts": at("v(xdac.err)", before) - at("v(xdac.in)", before),
            "answer": int(at("v(xdac.cmp)", edge + ANSWER_AFTER) > half),
            "codes": {msb: sum(int(at(f"v(xdac.trim{msb}_{bit})", before) > half) << bit for bit in range(5)) for msb in MSBS},
        })
    return rows


def search(rows, msb):
    """The decisions of one MSB's search up to its flip: the trim code steps by one at each clock
    while the comparator answers high, and holds where it first answers low."""
    codes = [row["codes"][msb] for row in rows]
    changes = [index for index in range(len(rows) - 1) if codes[index + 1] != codes[index]]
    if not changes:
        raise BadInput(f"the trim code of bit {msb} never changes between reset release and READY")
    first, last = changes[0], changes[-1]
    if changes != list(range(first, last + 1)) or any(codes[index + 1] != codes[index] + 1 for index in changes):
        raise BadInput(f"the trim code of bit {msb} does not step up by one a clock "
                       f"({' '.join(str(code) for code in codes[first:last + 2])})")
    flip = last + 1
    period = np.median(np.diff([row["time"] for row in rows]))
    spacing = np.diff([rows[index]["time"] for index in range(first, flip + 1)])
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise BadInput(f"the search of bit {msb} skips a clock")
    high = [index for index in range(first, flip) if not rows[index]["answer"]]
    if high:
        raise BadInput(f"bit {msb} stepped its trim code at {rows[high[0]]['time'] * 1e6:.2f} us with the comparator low")
    if rows[flip]["answer"]:
        raise BadInput(f"bit {msb} ended its search at code {codes[flip]} with the comparator still high")
    return rows[first:flip + 1]


def swing(steps, msb):
    """The error node's fall per trim step at the decisions next to the flip, in volts."""
    used = [row["volts"] for row in steps[-(SWING_STEPS + 1):]]
    falls = -np.diff(used)
    if np.any(falls <= 0):
        raise BadInput(f"the error node of bit {msb} does not fall at every step next to the flip "
                       f"({' '.join(f'{volts * 1e3:.2f}' for volts in used)} mV)")
    return float(np.mean(falls))


def place_in_step(steps):
    """Where the balance lies between the last code before the flip (0) and the flip (1), from the error
    node at those two decisions."""
    before, at_flip = steps[-2]["volts"], steps[-1]["volts"]
    return before / (before - at_flip)


def swing_figures(vectors):
    rows = decisions(vectors)
    result, found = {}, {}
    for msb in MSBS:
        found[msb] = search(rows, msb)
        result[f"swing_step_mv_{msb}"] = swing(found[msb], msb) * 1e3
        result[f"place_in_step_{msb}"] = place_in_step(found[msb])
    result["swing_step_min_mv"] = min(result[f"swing_step_mv_{msb}"] for msb in MSBS)
    return result, found


def systematic_127(result):
    """The 127/128 step less bit 7's place in its trim step. The half-step leaves a die whose balance
    lies a fraction f past its last short code (0.5 - f) of a step from the reference in conversion,
    and mismatch spreads f evenly over dies, so what remains is what every die shares."""
    quantization = (0.5 - result["place_in_step_7"]) * TRIM_STEP_LSB
    return result["dnl_127_lsb"] - quantization


def describe(values, result, found, out):
    drifts = window_drifts(values, result["lsb_measured_ua"] * 1e-6)
    print("second window less first, LSB: " + ", ".join(f"{code} {drift:+.4f}" for code, drift in drifts.items()), file=out)
    for msb, steps in found.items():
        shown = steps[-SHOWN_DECISIONS:]
        print(f"bit {msb} decisions, error node less input node before the CLK edge: " +
              ", ".join(f"code {row['codes'][msb]} {row['volts'] * 1e3:.2f} mV" for row in shown) +
              f" (comparator low at {shown[-1]['time'] * 1e6:.2f} us, swing over the last {min(SWING_STEPS, len(steps) - 1)} steps)",
              file=out)


def main(argv):
    log_path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    raw_path = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(log_path), "calibrate.raw")
    try:
        with open(log_path, errors="replace") as log:
            values = read_measures(log.read())
        result = figures(values)
        swings, found = swing_figures(read_raw(raw_path))
    except (OSError, BadInput) as error:
        print(f"calibrate_figures: {error}", file=sys.stderr)
        return 1
    result |= swings
    result["systematic_127_lsb"] = systematic_127(result)
    describe(values, result, found, sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
