#!/usr/bin/env python3
"""Figures of the calibrate bench, from the measures that ngspice printed in its run.log."""

import math
import os
import re
import sys

CODES = (0, 15, 16, 31, 32, 63, 64, 127, 128, 255)
MAJOR = (15, 31, 63, 127)
MSBS = (4, 5, 6, 7)
NUMBER = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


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


def figures(values):
    current = {code: need(values, f"iout_{code}") for code in CODES}
    lsb = (current[255] - current[0]) / 255
    if lsb <= 0:
        raise BadInput(f"full scale {current[255]:.4g} A is not above zero scale {current[0]:.4g} A")

    result = {}
    for code in MAJOR:
        result[f"dnl_{code}_lsb"] = (current[code + 1] - current[code]) / lsb - 1
    result["dnl_major_lsb"] = max(abs(result[f"dnl_{code}_lsb"]) for code in MAJOR)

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


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as log:
            result = figures(read_measures(log.read()))
    except (OSError, BadInput) as error:
        print(f"calibrate_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
