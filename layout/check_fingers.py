#!/usr/bin/env python3
"""The core with merged fingers against the extracted core, at the corner that signoff gives.

Run as the fingers bench (make fingers). Every cell is held at fixed bias lines taken from a run
of abord_bias without mismatch, so that only the core's own devices differ between the decks.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, HERE)
import blocks  # noqa: E402
from merge_fingers import meter  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "extracted", "abord_core.spice")
MERGED = os.path.join(ROOT, "build", "abord_core_merged.spice")
UNITS = {4: 13, 5: 29, 6: 61, 7: 125}
RAIL_VOLTS = 0.6
SEEDS = range(301, 331)
WORKERS = 2

# nominal currents of the merged core within this of the extracted core's
NOMINAL_PCT = 0.01
# 95 % bounds of the ratio of two sigmas of 30 samples each
SIGMA_RATIO = (0.69, 1.45)
# m copies share one width draw, which alone is more than twice the threshold part on bit 7
M_RATIO_MIN = 2.0


def with_m(source, target):
    """The merged core as fingers of one width with m equal to their count, as the earlier merge wrote it."""
    with open(source) as netlist:
        lines = netlist.read().splitlines()
    out = []
    for line in lines:
        words = line.split()
        if not line.startswith("Xm") or len(words) < 7:
            out.append(line)
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        count = int(values.get("ng", "1"))
        if count == 1 or "m" in values:
            out.append(line)
            continue
        values["w"] = f"{meter(values['w']) / count * 1e6:.6g}u"
        for name in ("as", "ad", "ps", "pd"):
            values[name] = f"{meter(values[name]) / count:.6g}"
        values["ng"] = "1"
        values["m"] = str(count)
        out.append(" ".join(words[:6] + [f"{name}={value}" for name, value in values.items()]))
    with open(target, "w") as netlist:
        netlist.write("\n".join(out) + "\n")
    return target


def bias_volts(corner):
    body = blocks.bias_lines(corner) + """
.control
op
let vbn_volts = v(vbn)
let vbc_volts = v(vbc)
let vrefd_volts = v(vrefd)
print vbn_volts vbc_volts vrefd_volts
.endc
"""
    values = blocks.run_deck(corner, "bias", body)
    return {name: blocks.need(values, f"{name}_volts") for name in ("vbn", "vbc", "vrefd")}


def core_body(corner, bias, steps):
    """The core with its rails held at RAIL_VOLTS, and an op for each (bit, trim element) in steps."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {volts:.6f}" for name, volts in bias.items()]
    lines += [f"v{rail} {rail} 0 {RAIL_VOLTS}" for rail in ("load", "in", "err")]
    lines += ["vlo lo 0 0"]
    lines += [f"vml{bit} ml{bit} 0 0" for bit in UNITS]
    lines += [f"vt{bit} t{bit} 0 0" for bit in UNITS]
    trims = " ".join(f"lo lo lo lo t{bit}" for bit in reversed(UNITS))
    lines.append("xcore vdd 0 vbn vbc vrefd load in err ml7 ml6 ml5 ml4 lo lo lo lo lo lo lo lo")
    lines.append(f"+ {trims} lo lo abord_core")

    # the cell under test alone on the load rail, the others on the addition rail
    lines.append(".control")
    for bit, element in steps:
        lines.append(f"alter vml{bit} dc={vdd}")
        lines.append(f"alter vt{bit} dc={vdd if element else 0}")
        lines.append("op")
        name = f"bit{bit}_element" if element else f"bit{bit}_code0"
        lines.append(f"let {name} = -i(vload)")
        lines.append(f"print {name}")
        lines.append(f"alter vml{bit} dc=0")
        lines.append(f"alter vt{bit} dc=0")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def nominal(corner, bias, label):
    steps = [(bit, element) for bit in UNITS for element in (False, True)]
    values = blocks.run_deck(corner, f"nominal_{label}", core_body(corner, bias, steps))
    found = {}
    for bit in UNITS:
        code0 = blocks.need(values, f"bit{bit}_code0")
        found[bit] = {"code0": code0, "element": blocks.need(values, f"bit{bit}_element") - code0}
    return found


def bit7(corner, bias, label, seed, header):
    values = blocks.run_deck(corner, f"bit7_{label}_seed{seed}", core_body(corner, bias, [(7, False)]), header=header)
    return blocks.need(values, "bit7_code0")


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run():
    bias_corner = blocks.Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                                float(os.environ["SIGNOFF_LSB_UA"]))
    folder = bias_corner.folder
    netlists = {"extracted": EXTRACTED, "merged": MERGED,
                "m": with_m(MERGED, os.path.join(folder, "abord_core_m.spice"))}
    corners = {label: blocks.Corner(bias_corner.header, path, folder, bias_corner.vdd, bias_corner.lsb_ua)
               for label, path in netlists.items()}
    with open(bias_corner.header) as header:
        if "seed=" not in header.read():
            raise blocks.BlockError("the corner's header sets no seed")
    bias = bias_volts(bias_corner)
    headers = {seed: bias_corner.mismatch_header(seed) for seed in SEEDS}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominals = dict(zip(corners, pool.map(lambda label: nominal(corners[label], bias, label), corners)))
        jobs = {label: [pool.submit(bit7, corners[label], bias, label, seed, headers[seed]) for seed in SEEDS] for label in corners}
        samples = {label: [job.result() for job in found] for label, found in jobs.items()}

    figures = {}
    failed = []
    reference = nominals["extracted"]
    for label in ("merged", "m"):
        for bit in UNITS:
            for part in ("code0", "element"):
                difference = 100 * (nominals[label][bit][part] / reference[bit][part] - 1)
                figures[f"bit{bit}_{part}_{label}_diff_pct"] = difference
                if label == "merged" and abs(difference) > NOMINAL_PCT:
                    failed.append(f"bit {bit} {part} of the merged core differs by {difference:.4g} %")
    for bit in UNITS:
        figures[f"bit{bit}_code0_extracted_ua"] = reference[bit]["code0"] * 1e6
        figures[f"bit{bit}_element_extracted_ua"] = reference[bit]["element"] * 1e6

    # the LSB here is bit 7's nominal current over its units
    unit = reference[7]["code0"] / UNITS[7]
    spreads = {label: sigma(values) for label, values in samples.items()}
    for label, spread in spreads.items():
        figures[f"bit7_sigma_{label}_lsb"] = spread / unit
        figures[f"bit7_sigma_{label}_pct"] = 100 * spread / (sum(samples[label]) / len(samples[label]))
    figures["bit7_samples"] = len(SEEDS)
    figures["bit7_sigma_ratio_merged"] = spreads["merged"] / spreads["extracted"]
    figures["bit7_sigma_ratio_m"] = spreads["m"] / spreads["extracted"]
    if not SIGMA_RATIO[0] <= figures["bit7_sigma_ratio_merged"] <= SIGMA_RATIO[1]:
        failed.append(f"bit 7 of the merged core spreads {figures['bit7_sigma_ratio_merged']:.3g} times "
                      "as wide as its separate fingers")
    if figures["bit7_sigma_ratio_m"] < M_RATIO_MIN:
        failed.append(f"bit 7 with m spreads only {figures['bit7_sigma_ratio_m']:.3g} times as wide")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"fingers: {reason}", file=sys.stderr)
    return 1 if failed else 0


def main():
    try:
        return run()
    except (blocks.BlockError, KeyError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
