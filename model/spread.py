#!/usr/bin/env python3
"""Whole-DAC mismatch runs against the model's distributions at the same point: the 15/16 and 127/128
steps and the trim codes, and every decision of each search read on the error node."""

import glob
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import calibrate_figures  # noqa: E402
import rawfile  # noqa: E402

MSBS = (4, 5, 6, 7)
# a sample sigma over 8 runs exceeds the true one by this factor with a chance of 2.5 %
# (chi-square with 7 degrees of freedom, 16.01 / 7, square root)
WIDER = math.sqrt(16.01 / 7)


def code_at(vectors, bit, time, supply):
    return sum(int(rawfile.value_at(vectors, f"v(xdac.trim{bit}_{b})", time) > supply / 2) << b for b in range(5))


def decisions(vectors):
    """Every decision from reset release to READY: the time of the CLK edge, the error node less
    the input node at that edge, the comparator's answer and each MSB's code at the edge."""
    time = vectors["time"]
    supply = float(vectors["v(vdd)"][-1])
    half = supply / 2
    clk = vectors["v(clk)"]
    rising = np.nonzero((clk[:-1] < half) & (clk[1:] >= half))[0]
    released = time[np.argmax(vectors["v(rst_n)"] > half)]
    ready = time[np.argmax(vectors["v(ready)"] > half)] if np.any(vectors["v(ready)"] > half) else time[-1]
    rows = []
    for index in rising:
        edge = time[index]
        if edge <= released or edge >= ready:
            continue
        rows.append({
            "t_us": edge * 1e6,
            "dv_mv": (rawfile.value_at(vectors, "v(xdac.err)", edge) - rawfile.value_at(vectors, "v(xdac.in)", edge)) * 1e3,
            "cmp": int(rawfile.value_at(vectors, "v(xdac.cmp)", edge + 0.3e-6) > half),
            "codes": [code_at(vectors, bit, edge, supply) for bit in MSBS],
        })
    return rows


def flips(rows, codes):
    """For each MSB, the error node at the decision that ended its search and at the one before."""
    result = {}
    for position, bit in enumerate(MSBS):
        final = codes[position]
        at_final = [row for row in rows if row["codes"][position] == final and
                    all(row["codes"][above] == 0 for above in range(position + 1, 4))]
        before = [row for row in rows if row["codes"][position] == final - 1 and
                  all(row["codes"][above] == 0 for above in range(position + 1, 4))]
        result[bit] = {"flip_mv": at_final[0]["dv_mv"] if at_final else math.nan,
                       "last_short_mv": before[-1]["dv_mv"] if before else math.nan}
    return result


def transistor_runs(folder):
    runs = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "calibrate", "*"))):
        log = os.path.join(run, "run.log")
        raw = os.path.join(run, "calibrate.raw")
        name = os.path.basename(run)
        try:
            with open(log, errors="replace") as source:
                figures = calibrate_figures.figures(calibrate_figures.read_measures(source.read()))
        except (OSError, calibrate_figures.BadInput) as error:
            runs.append({"name": name, "error": str(error)})
            continue
        codes = [int(figures[f"trim_code_{bit}"]) for bit in MSBS]
        entry = {"name": name, "figures": figures, "codes": codes}
        if os.path.exists(raw):
            entry["flips"] = flips(decisions(rawfile.read(raw)), codes)
        runs.append(entry)
    return runs


def model_study(folder):
    found = glob.glob(os.path.join(folder, "spec", "model", "*", "model.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one model.json under {folder}, found {len(found)}")
    with open(found[0]) as source:
        return json.load(source)


def compare(label, calibrate_folder, model_folder):
    runs = transistor_runs(calibrate_folder)
    study = model_study(model_folder)
    print(f"\n{label}")
    samples = [run for run in runs if "sample" in run["name"] and "figures" in run]
    for run in runs:
        if "error" in run:
            print(f"  {run['name']}: no figures ({run['error']})")
            continue
        figures = run["figures"]
        flip_text = ""
        if "flips" in run:
            flip_text = "  flip at " + ", ".join(f"{run['flips'][bit]['flip_mv']:+.1f}" for bit in MSBS) + " mV"
            flip_text += " (last short " + ", ".join(f"{run['flips'][bit]['last_short_mv']:+.1f}" for bit in MSBS) + ")"
        print(f"  {run['name']}: codes {run['codes']}, 15/16 {figures['dnl_15_lsb']:+.3f}, "
              f"127/128 {figures['dnl_127_lsb']:+.3f} LSB, CALFAIL {figures['calfail_high']}{flip_text}")
    verdicts = []
    for key, name in (("dnl_15_lsb", "dnl15"), ("dnl_127_lsb", "dnl127")):
        measured = np.array([run["figures"][key] for run in samples])
        modelled = np.array(study["distributions"][name])
        verdicts.append(line(name, measured, modelled))
    for position, bit in enumerate(MSBS):
        measured = np.array([run["codes"][position] for run in samples], dtype=float)
        modelled = np.array(study["distributions"]["codes"][position], dtype=float)
        verdicts.append(line(f"code of bit {bit}", measured, modelled))
    return verdicts


def line(name, measured, modelled):
    if len(measured) < 2:
        print(f"  {name}: fewer than two transistor samples")
        return False
    sigma_t, sigma_m = np.std(measured, ddof=1), np.std(modelled)
    wider = sigma_t > WIDER * sigma_m
    print(f"  {name}: transistors mean {np.mean(measured):+.3f} sigma {sigma_t:.3f} over {len(measured)}; "
          f"model mean {np.mean(modelled):+.3f} sigma {sigma_m:.3f}"
          + ("; the transistors spread wider than 8 samples allow" if wider else ""))
    return not wider


def main(argv):
    if len(argv) != 2:
        print("usage: spread.py FOLDER (holding calibrate_* and model_* runs)", file=sys.stderr)
        return 2
    folder = argv[1]
    held = []
    for point in ("ss_cold_2u", "ff_hot_05u"):
        held += compare(point, os.path.join(folder, f"calibrate_{point}"), os.path.join(folder, f"model_{point}"))
    print(f"\n{sum(held)} of {len(held)} distributions within what 8 samples allow")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
