#!/usr/bin/env python3
"""The model and agree benches: block decks at the corner that signoff gives, then the model."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import abord_model as model  # noqa: E402
import blocks  # noqa: E402
import calibrate_figures  # noqa: E402

DIES = 2000
DIE_SEED = 20261
# every sigma that the model uses comes from 20 fixed-seed draws or more
UNIT_SEEDS = (11, 12)
MIRROR_SEEDS = tuple(range(21, 41))
COMP_SEED = 41
COMP_COPIES = 20
WORKERS = 4
# the codes that the agree bench's whole-DAC run presents: the 127/128 step and the LSB's ends
AGREE_CODES = (0, 127, 128, 255)


def corner_from_environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        lsb_ua = float(os.environ["SIGNOFF_LSB_UA"])
    except (KeyError, ValueError) as error:
        raise blocks.BlockError(f"the sign-off environment lacks {error}")
    return blocks.Corner(header, netlist, folder, vdd, lsb_ua)


def decision_noise(error_noise, comp_noise_mv, swing):
    """Sigma of one decision in units of error current: the error node's charge over the window
    and the comparator's input noise through the error node's swing, independent of each other."""
    return {bit: math.hypot(error_noise[bit]["units"], comp_noise_mv / swing[bit]["mv_per_unit"]) for bit in blocks.MSBS}


def to_blocks(corner, static, swing, units=None, offsets=None, mirror=None, noise=None):
    """The model's parameters from the block figures; without mismatch runs, the die without mismatch."""
    cells = [model.Cell(static["cells"][bit]["units"], static["cells"][bit]["volts"], static["cells"][bit]["slope_per_v"])
             for bit in blocks.LOWER]
    msbs = [static["msb"][bit] for bit in blocks.MSBS]
    # REF is measured with bits 0 to 3 at the input node of the 16-LSB comparison, and drains like bit 0
    ref = model.Cell(static["ref_units"], msbs[0]["in_node_v"], cells[0].slope_per_v)
    if offsets is None:
        offsets = {bit: {"mean_mv": 0.0, "sigma_mv": 0.0} for bit in blocks.MSBS}
    return model.Blocks(
        vdd=corner.vdd,
        unit_amps=static["unit_a"],
        unit_sigma=units["sigma_rel"] if units else 0.0,
        ref=ref,
        lower=cells,
        msb=[model.Cell(m["zero_units"], m["volts"], m["slope_per_v"]) for m in msbs],
        step_units=[m["step_units"] for m in msbs],
        half_units=[m["half_units"] for m in msbs],
        in_node_v=[m["in_node_v"] for m in msbs],
        gain_error=[m["gain_error"] for m in msbs],
        gain_sigma=[mirror[bit]["sigma"] if mirror else 0.0 for bit in blocks.MSBS],
        offset_mean_mv=[offsets[bit]["mean_mv"] for bit in blocks.MSBS],
        offset_sigma_mv=[offsets[bit]["sigma_mv"] for bit in blocks.MSBS],
        swing_mv_per_unit=[swing[bit]["mv_per_unit"] for bit in blocks.MSBS],
        threshold_units=[swing[bit]["threshold_units"] for bit in blocks.MSBS],
        decision_noise_units=[noise[bit] if noise else 0.0 for bit in blocks.MSBS],
    ).check()


def comparator_ends(static):
    """The highest and lowest input node of the four comparisons."""
    volts = [static["msb"][bit]["in_node_v"] for bit in blocks.MSBS]
    return [max(volts), min(volts)]


def offsets_at(static, measured):
    """Comparator offset at the input node of each comparison, taken linearly between the offsets
    measured at the highest and lowest input node."""
    ends = [entry["common_mode_v"] for entry in measured]
    span = ends[0] - ends[1]
    result = {}
    for bit in blocks.MSBS:
        level = static["msb"][bit]["in_node_v"]
        share = (ends[0] - level) / span if span > 1e-6 else 0.0
        result[bit] = {key: (1 - share) * measured[0][key] + share * measured[1][key] for key in ("mean_mv", "sigma_mv")}
    return result


def mirror_spread(gains):
    """Gain error of the summing mirror over fixed-seed mismatch runs, at each comparison."""
    result = {}
    for bit in blocks.MSBS:
        values = [gain[bit] for gain in gains]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        result[bit] = {"mean": mean, "sigma": sigma, "values": values}
    return result


def describe(values):
    values = np.asarray(values)
    return f"{values.min():.3f} / {np.median(values):.3f} / {np.percentile(values, 99):.3f} / {values.max():.3f}"


def model_bench():
    corner = corner_from_environment()
    static = blocks.static_figures(corner)
    ends = comparator_ends(static)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        swing_job = pool.submit(blocks.swing_figures, corner, static)
        middle = sum(ends) / 2
        comp_jobs = [pool.submit(blocks.comp_copy, corner, [middle], COMP_SEED, copy) for copy in range(COMP_COPIES)]
        nominal_comp_job = pool.submit(blocks.comp_copy, corner, ends)
        mirror_jobs = [pool.submit(blocks.mirror_gains, corner, static, seed) for seed in MIRROR_SEEDS]
        unit_job = pool.submit(blocks.unit_figures, corner, static["msb"][4]["in_node_v"], UNIT_SEEDS)
        spectra_job = pool.submit(blocks.noise_spectra, corner)
        comp_noise_job = pool.submit(blocks.comparator_noise, corner, middle)
        swing, units = swing_job.result(), unit_job.result()
        # the offset of the comparator without mismatch at each end of the input node's range as
        # every die's systematic part, and the spread of the copies about their own mean at the
        # middle of that range, where each copy costs half a deck of both ends; over the first
        # four copies at both ends the two sigmas differed by less than their uncertainty
        spread = blocks.comp_summary([middle], [job.result() for job in comp_jobs])[0]
        measured = [{"common_mode_v": common, "mean_mv": offset, "sigma_mv": spread["sigma_mv"]}
                    for common, offset in zip(ends, nominal_comp_job.result())]
        mirror = mirror_spread([job.result() for job in mirror_jobs])
    offsets = offsets_at(static, measured)
    error_noise = blocks.error_node_noise(spectra_job.result(), static, swing["window_s"])
    comp_noise_mv = comp_noise_job.result()
    noise = decision_noise(error_noise, comp_noise_mv, swing)

    parameters = to_blocks(corner, static, swing, units, offsets, mirror, noise)
    study = model.study(parameters, model.Die.draw(DIES, DIE_SEED))
    nominal = model.study(parameters, model.Die.nominal())

    log = sys.stderr
    print(f"block figures at {os.environ.get('SIGNOFF_CORNER')} {corner.lsb_ua} uA:", file=log)
    print(f"  unit {static['unit_a'] * 1e6:.4f} uA, sigma {units['sigma_rel'] * 100:.3f} % over {units['draws']} units "
          f"of {units['seeds']} seeds ({units['sigma_rel_from_sums'] * 100:.3f} % from {units['sums']} 15-unit sums)", file=log)
    print(f"  mirror gain sigma over {len(MIRROR_SEEDS)} seeds, comparator offset sigma {spread['sigma_mv'] * 1e3:.1f} uV "
          f"over {COMP_COPIES} copies at {middle:.3f} V (mean {spread['mean_mv'] * 1e3:+.1f} uV)", file=log)
    for index, bit in enumerate(blocks.MSBS):
        print(f"  bit {bit}: code 0 {parameters.msb[index].units:.3f} units, step {parameters.step_units[index]:.4f}, "
              f"half {parameters.half_units[index]:.4f}, input node {parameters.in_node_v[index]:.3f} V, "
              f"gain {parameters.gain_error[index] * 1e2:+.4f} % sigma {parameters.gain_sigma[index] * 1e2:.4f} %, "
              f"swing {parameters.swing_mv_per_unit[index]:.2f} mV/LSB, threshold {parameters.threshold_units[index]:+.3f} LSB, "
              f"offset {parameters.offset_mean_mv[index] * 1e3:+.1f} uV sigma {parameters.offset_sigma_mv[index] * 1e3:.1f} uV",
              file=log)
    print(f"  decision noise (estimates from .noise) over a window of {swing['window_s'] * 1e9:.0f} ns, "
          f"comparator {comp_noise_mv * 1e3:.0f} uV:", file=log)
    for index, bit in enumerate(blocks.MSBS):
        step = parameters.step_units[index]
        print(f"  bit {bit}: error node {error_noise[bit]['charge_c'] * 1e15:.2f} fC = {error_noise[bit]['steps']:.3f} "
              f"trim steps, comparator {comp_noise_mv / parameters.swing_mv_per_unit[index] / step:.3f} steps, "
              f"decision {noise[bit] / step:.3f} steps", file=log)
    with open(os.path.join(corner.folder, "model.json"), "w") as out:
        json.dump({"static": static, "swing": swing, "units": units, "offsets": measured, "offset_copies": spread,
                   "mirror": mirror,
                   "error_noise": error_noise, "comparator_noise_mv": comp_noise_mv, "decision_noise_units": noise,
                   "yield_pct": study.yield_pct,
                   "distributions": {"dnl15": study.step(15).tolist(), "dnl127": study.step(127).tolist(),
                                     "codes": study.codes.tolist(), "worst_dnl": study.worst_dnl.tolist(),
                                     "worst_inl": study.worst_inl.tolist(), "calfail": study.calfail.tolist()},
                   "nominal": {"inl": nominal.inl[:, 0].tolist(), "dnl": nominal.dnl[:, 0].tolist(),
                               "codes": nominal.codes[:, 0].tolist()}},
                  out, indent=1, default=float)

    figures = {
        "yield_pct": study.yield_pct,
        "calfail_pct": 100 * np.mean(study.calfail),
        "code_end_pct": 100 * np.mean((study.codes == 0) | (study.codes == model.LAST_CODE)),
        "dnl_worst_p99_lsb": np.percentile(study.worst_dnl, 99),
        "inl_worst_p99_lsb": np.percentile(study.worst_inl, 99),
        "dnl_worst_median_lsb": np.median(study.worst_dnl),
        "inl_worst_median_lsb": np.median(study.worst_inl),
        "dnl127_sigma_lsb": np.std(study.step(127)),
        "dnl15_sigma_lsb": np.std(study.step(15)),
        "nominal_dnl127_lsb": float(nominal.step(127)[0]),
        "nominal_dnl_worst_lsb": float(nominal.worst_dnl[0]),
        "trim_code_low": int(study.codes.min()),
        "trim_code_high": int(study.codes.max()),
        "shortfall_min_lsb": study.shortfall.min(),
        "shortfall_max_lsb": study.shortfall.max(),
        "comparator_sigma_lsb_bit4": parameters.offset_sigma_mv[0] / parameters.swing_mv_per_unit[0],
        "comparator_sigma_lsb_bit7": parameters.offset_sigma_mv[3] / parameters.swing_mv_per_unit[3],
        "settle_drift_lsb": static["settle_drift_lsb"],
        "unit_sigma_draws": units["draws"],
        "unit_sum_draws": units["sums"],
        "mirror_sigma_seeds": len(MIRROR_SEEDS),
        "comparator_sigma_copies": COMP_COPIES,
        "error_node_noise_steps_max": max(error_noise[bit]["steps"] for bit in blocks.MSBS),
        "decision_noise_steps_max": max(noise[bit] / parameters.step_units[index] for index, bit in enumerate(blocks.MSBS)),
    }
    print(f"  |DNL| min/median/p99/max {describe(study.worst_dnl)} LSB, |INL| {describe(study.worst_inl)} LSB", file=log)
    for index, bit in enumerate(blocks.MSBS):
        counts = np.bincount(study.codes[index], minlength=model.CODES)
        print(f"  bit {bit} codes: " + " ".join(f"{code}:{count}" for code, count in enumerate(counts) if count), file=log)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def host_state(codes):
    """The test host's state table for these codes, each held two clocks and the last a third
    before DONE, in the format of benches/host.state."""
    rows = [(0, 0, 0)] + [(code, 1, 0) for code in codes for _ in range(2)] + [(codes[-1], 1, 0), (codes[-1], 1, 1)]
    lines = ["* agree bench host, clocked on the falling edge of CLK",
             "* state, outputs d7 to d0 mark done, input ready, next state"]
    for index, (code, mark, done) in enumerate(rows):
        outputs = " ".join(f"{(code >> bit) & 1}s" for bit in range(7, -1, -1)) + f" {mark}s {done}s"
        waiting = 0 if index == 0 else min(index + 1, len(rows) - 1)
        lines.append(f"{index} {outputs} 0 -> {waiting}")
        lines.append(f"  1 -> {min(index + 1, len(rows) - 1)}")
    return "\n".join(lines) + "\n"


def window_measures(codes):
    """The calibrate bench's two windows of each code, for the codes that the host presents."""
    lines = []
    for index, code in enumerate(codes):
        for clock, name in ((2 * index + 1, f"iout_early_{code}"), (2 * index + 2, f"iout_{code}")):
            lines += [f"let from = t_first + {clock}.15u", f"let to = t_first + {clock}.45u",
                      f"meas tran {name} avg i(vmeas) from=$&from to=$&to"]
    return lines


def whole_dac_deck(corner):
    """The calibrate testbench on the cells that signoff gives: the sequencer's netlist and the top
    level come from the project, every analog block from $SIGNOFF_NETLIST. The host presents only
    the codes of the 127/128 step and of the LSB, and the run stops once they are read."""
    with open(os.path.join(ROOT, "spice", "abord.spice")) as top:
        top_level = "".join(line for line in top if not line.lower().startswith(".include"))
    with open(os.path.join(ROOT, "benches", "calibrate.sp")) as bench:
        deck = bench.read()
    title, body = deck.split("\n", 1)
    with open(os.path.join(ROOT, "spice", "abord_seq.spice")) as sequencer:
        sequencer_level = sequencer.read()
    body = body.replace(".include $ROOT/spice/abord.spice", "\n".join([
        f".include {corner.header}", f".include {corner.netlist}", sequencer_level, top_level]))
    body = body.replace(".param lsb_ua=2", f".param lsb_ua={corner.lsb_ua:g}")
    # Icarus loads the sequencer's build from a short name in the run folder; given the whole path
    # it started with no ports at all
    build = os.path.join(ROOT, "build", "abord_seq.vvp")
    if not os.path.exists(build):
        raise blocks.BlockError(f"{build} is missing (make rtl)")
    link = os.path.join(corner.folder, "abord_seq.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(build, link)
    body = body.replace('sim_args=["$ROOT/build/abord_seq.vvp"]', 'sim_args=["abord_seq.vvp"]')
    state = os.path.join(corner.folder, "agree_host.state")
    with open(state, "w") as out:
        out.write(host_state(AGREE_CODES))
    body = body.replace('state_file="$ROOT/benches/host.state"', 'state_file="agree_host.state"')
    body = body.replace("$ROOT", ROOT)

    # windows of the agree codes only; no raw file and none of the nodes that only its figures read
    kept, windows = [], 0
    for line in body.split("\n"):
        if re.match(r"let (from|to) = t_first|meas tran iout_", line):
            if not windows:
                kept += window_measures(AGREE_CODES)
            windows += 1
        elif not line.startswith(".save v(xdac.err)") and line != "write calibrate.raw":
            kept.append(line)
    body = "\n".join(kept)
    if ('sim_args=["abord_seq.vvp"]' not in body or f".param lsb_ua={corner.lsb_ua:g}" not in body
            or 'state_file="agree_host.state"' not in body or windows != 6 * len(calibrate_figures.CODES)
            or "write calibrate.raw" in body):
        raise blocks.BlockError("the calibrate testbench no longer has the lines that the agree bench replaces")
    path = os.path.join(corner.folder, "whole_dac.sp")
    with open(path, "w") as out:
        out.write(f"{title} (agree)\n{body}")
    return path


def whole_dac_dnl127(corner):
    path = whole_dac_deck(corner)
    log = os.path.join(corner.folder, "whole_dac.log")
    notes = os.path.join(corner.folder, "whole_dac.err")
    # the figures are read from standard output alone, where no note of ngspice's can cut a number
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", path], cwd=corner.folder, stdout=out, stderr=err)
    with open(log, errors="replace") as out, open(notes, errors="replace") as err:
        printed = out.read()
        text = printed + err.read()
    if done.returncode != 0 or "timestep too small" in text.lower():
        raise blocks.BlockError(f"the whole-DAC run stopped (exit {done.returncode}), see {log}")
    try:
        result = calibrate_figures.figures(calibrate_figures.read_measures(printed), AGREE_CODES)
    except calibrate_figures.BadInput as error:
        raise blocks.BlockError(f"the whole-DAC run: {error}")
    if not result["ready_high"] or result["calfail_high"]:
        raise blocks.BlockError("the whole-DAC run did not end its calibration with READY high and CALFAIL low")
    return result


def agree_bench():
    corner = corner_from_environment()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transistors_job = pool.submit(whole_dac_dnl127, corner)
        parameters = nominal_blocks(corner)
        transistors = transistors_job.result()
    nominal = model.study(parameters, model.Die.nominal())
    modelled = float(nominal.step(127)[0])
    measured_step = transistors["dnl_127_lsb"]
    log = sys.stderr
    print(f"model codes {[int(code) for code in nominal.codes[:, 0]]}, transistor codes "
          f"{[transistors[f'trim_code_{bit}'] for bit in blocks.MSBS]}", file=log)
    for name, value in {"model_dnl127_lsb": modelled, "transistor_dnl127_lsb": measured_step,
                        "dnl127_delta_lsb": abs(modelled - measured_step)}.items():
        print(f"{name} = {value:.6g}")


def nominal_blocks(corner):
    static = blocks.static_figures(corner)
    swing = blocks.swing_figures(corner, static)
    ends = comparator_ends(static)
    offsets = offsets_at(static, blocks.comp_summary(ends, [blocks.comp_copy(corner, ends)]))
    return to_blocks(corner, static, swing, offsets=offsets)


def temperature_bench():
    """The die without mismatch calibrated at one end of the temperature range and run at the other."""
    corner = corner_from_environment()
    ends = (-40, 125)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda temp: nominal_blocks(corner.at_temperature(temp, os.path.join(corner.folder, f"t{temp}"))), ends))
    die = model.Die.nominal()
    steps = {}
    for calibrated, running in ((0, 1), (1, 0), (0, 0), (1, 1)):
        codes, _ = model.calibrate(found[calibrated], die)
        _, dnl = model.linearity(model.transfer(found[running], die, codes))
        steps[(calibrated, running)] = (codes[:, 0], dnl[list(model.MAJOR), 0])
    figures = {}
    for calibrated, running in ((0, 1), (1, 0)):
        stale = steps[(calibrated, running)][1]
        fresh = steps[(running, running)][1]
        name = f"at_{ends[running]}c_with_{ends[calibrated]}c_codes".replace("-", "minus")
        figures[f"dnl_major_{name}_lsb"] = float(np.max(np.abs(stale)))
        figures[f"dnl_major_shift_{name}_lsb"] = float(np.max(np.abs(stale - fresh)))
        print(f"codes found at {ends[calibrated]} C {[int(c) for c in steps[(calibrated, calibrated)][0]]}, at {ends[running]} C "
              f"{[int(c) for c in steps[(running, running)][0]]}; major steps at {ends[running]} C with the stale codes "
              + ", ".join(f"{value:+.3f}" for value in stale) + " LSB, with its own "
              + ", ".join(f"{value:+.3f}" for value in fresh), file=sys.stderr)
    shift = max(figures[key] for key in figures if "shift" in key)
    figures["shift_per_kelvin_lsb"] = shift / (ends[1] - ends[0])
    # the error budget of the 127/128 step leaves 0.13 LSB of the 0.5 LSB limit
    figures["recalibrate_after_kelvin"] = 0.13 / figures["shift_per_kelvin_lsb"] if shift > 0 else float("inf")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    command = argv[1] if len(argv) > 1 else ""
    try:
        if command == "model":
            model_bench()
        elif command == "agree":
            agree_bench()
        elif command == "temperature":
            temperature_bench()
        else:
            print("usage: run.py model|agree|temperature", file=sys.stderr)
            return 2
    except (blocks.BlockError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
