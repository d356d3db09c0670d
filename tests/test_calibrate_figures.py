import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calibrate_figures", ROOT / "benches" / "calibrate_figures.py")
calibrate_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate_figures)

LSB = 2e-6
SUPPLY = 1.2


def log_text(errors=None, trims=(15, 15, 15, 15), lsb=LSB, nominal_ua=2.0, release=11.3e-6, ready=120.3e-6,
             supply=SUPPLY, skip=(), override=None, drift=None):
    """A run.log as ngspice writes it for a DAC whose step into code c+1 is off by errors[c] LSB and
    whose second window of code c lies drift[c] LSB above its first."""
    errors, drift = errors or {}, drift or {}
    current, level = {}, 0.0
    for code in range(256):
        if code:
            level += lsb * (1 + errors.get(code - 1, 0.0))
        current[code] = level
    scale = 255 * lsb / current[255]
    lines = []
    for code in calibrate_figures.CODES:
        lines += [f"iout_early_{code} = {(current[code] * scale - drift.get(code, 0.0) * lsb):.10e}",
                  f"iout_{code} = {current[code] * scale:.10e}"]
    lines += [f"t_release = {release:.10e}", f"t_ready = {ready:.10e}", f"v_supply = {supply:.6e}",
              f"v_ready = {supply:.6e}", "v_calfail = 1.0e-03", f"lsb_nominal_ua = {nominal_ua:.6e}"]
    for msb, code in zip(calibrate_figures.MSBS, trims):
        lines += [f"v_trim{msb}_{bit} = {supply if code >> bit & 1 else 0.0:.6e}" for bit in range(5)]
    lines = [line for line in lines if line.split(" = ")[0] not in skip]
    for name, text in (override or {}).items():
        lines = [f"{name} = {text}" if line.startswith(name + " =") else line for line in lines]
    return "\n".join(["Doing analysis at TEMP = 27", *lines, ""])


def search_vectors(finals=(15, 15, 15, 14), swing_mv=(75, 20, 5, 0.8), far_mv=None, settle=(3, 1, 0, 0),
                   step_to=None, answers=None, place=0.5):
    """The nodes that a calibrate run saves, for a sequencer that searches each MSB from code 0 up to
    finals[i] on a 1 MHz clock. Before each decision the error node sits swing_mv[i] per trim step
    from the input node, half a step above it at the last code before the flip, and far_mv[i] where
    given at the third decision before the flip. The balance lies place of a step past the last code
    before the flip. step_to and answers, as {(msb, code): value},
    override the code that a step leads to and the comparator's answer at a code."""
    step_to, answers, far_mv = step_to or {}, answers or {}, far_mv or {}
    clocks = []
    for index, msb in enumerate(calibrate_figures.MSBS):
        clocks += [(msb, None)] * settle[index]
        clocks += [(msb, code) for code in range(finals[index] + 1)]
    period, edge_at, step = 1_000_000, 2_500_000, 5_000        # ps
    time = np.arange(0, edge_at + (len(clocks) + 2) * period, step)
    vectors = {"time": time * 1e-12, "v(vdd)": np.full(len(time), SUPPLY),
               "v(clk)": np.where((time - edge_at) % period < period // 2, SUPPLY, 0.0),
               "v(rst_n)": np.where(time >= edge_at - period - 200_000, SUPPLY, 0.0),
               "v(xdac.in)": np.full(len(time), 0.5), "v(xdac.err)": np.full(len(time), 0.5),
               "v(xdac.cmp)": np.zeros(len(time)), "v(ready)": np.zeros(len(time))}
    trims = {msb: np.zeros(len(time), dtype=int) for msb in calibrate_figures.MSBS}
    for clock, (msb, code) in enumerate(clocks):
        edge = edge_at + clock * period
        position = calibrate_figures.MSBS.index(msb)
        final = finals[position]
        volts, high = 0.3, True
        if code is not None:
            volts = (final - 1 + place - code) * swing_mv[position] * 1e-3
            if code == final - 3 and msb in far_mv:
                volts = far_mv[msb] * 1e-3
            high = answers.get((msb, code), code < final)
        vectors["v(xdac.err)"][(time >= edge - 400_000) & (time <= edge + 50_000)] = 0.5 + volts
        vectors["v(xdac.cmp)"][time >= edge + 10_000] = SUPPLY if high else 0.0
        # the sequencer acts on CLKD, 60 ns after CLK; at code 31 it stops whatever the answer
        if code is not None and high and code < 31:
            trims[msb][time >= edge + 60_000] = step_to.get((msb, code), code + 1)
        if code is not None and code == final and msb == calibrate_figures.MSBS[-1]:
            vectors["v(ready)"][time >= edge + 60_000] = SUPPLY
    for msb in calibrate_figures.MSBS:
        for bit in range(5):
            vectors[f"v(xdac.trim{msb}_{bit})"] = np.where(trims[msb] >> bit & 1, SUPPLY, 0.0)
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: calibrate bench (synthetic)", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def run(tmp_path, text, capsys, vectors=None):
    path = tmp_path / "run.log"
    path.write_text(text)
    write_raw(tmp_path / "calibrate.raw", search_vectors() if vectors is None else vectors)
    status = calibrate_figures.main(["calibrate_figures", str(path)])
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_ideal_dac(tmp_path, capsys):
    status, values = run(tmp_path, log_text(), capsys)
    assert status == 0
    assert values["dnl_major_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["lsb_measured_ua"] == pytest.approx(2.0, rel=1e-6)
    assert values["lsb_error_pct"] == pytest.approx(0, abs=1e-4)
    assert values["cal_time_us"] == pytest.approx(109.0, rel=1e-6)
    assert values["trim_code_min"] == 15 and values["trim_code_max"] == 15
    assert values["window_drift_lsb"] == pytest.approx(0, abs=1e-6)


def test_known_step_error_and_sign(tmp_path, capsys):
    # a 0.3 LSB short step at 127/128 must read -0.3, not +0.3 or -0.6
    status, values = run(tmp_path, log_text({127: -0.3}), capsys)
    assert status == 0
    assert values["dnl_127_lsb"] == pytest.approx(-0.3, abs=0.01)
    assert values["dnl_major_lsb"] == pytest.approx(0.3, abs=0.01)
    status, values = run(tmp_path, log_text({63: 0.3}), capsys)
    assert values["dnl_63_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("first, second", [(15, 127), (127, 15)])
def test_worst_transition_in_both_orders(tmp_path, capsys, first, second):
    status, values = run(tmp_path, log_text({first: 0.2, second: -0.45}), capsys)
    assert status == 0
    assert values["dnl_major_lsb"] == pytest.approx(0.45, abs=0.01)


def test_levels_come_from_the_second_window(tmp_path, capsys):
    # the first window of 128 lies 0.4 LSB low; the step is read from the second and stays exact
    status, values = run(tmp_path, log_text(drift={128: 0.4, 255: -0.03}), capsys)
    assert status == 0
    assert values["dnl_127_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["window_drift_lsb"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("drift", [{0: 0.015}, {255: -0.025}, {16: 0.01, 63: -0.02}])
def test_window_drift_is_the_largest_in_either_direction(tmp_path, capsys, drift):
    status, values = run(tmp_path, log_text(drift=drift), capsys)
    assert status == 0
    assert values["window_drift_lsb"] == pytest.approx(max(abs(value) for value in drift.values()), rel=1e-4)


@pytest.mark.parametrize("trims", [(5, 27, 12, 30), (30, 12, 27, 5)])
def test_trim_codes_in_both_orders(tmp_path, capsys, trims):
    status, values = run(tmp_path, log_text(trims=trims), capsys)
    assert values["trim_code_min"] == 5 and values["trim_code_max"] == 30
    assert [values[f"trim_code_{msb}"] for msb in (4, 5, 6, 7)] == list(trims)


def test_lsb_against_nominal(tmp_path, capsys):
    # six reference units in place of five: the LSB is 1.67 uA, 17 % low
    status, values = run(tmp_path, log_text(lsb=10e-6 / 6), capsys)
    assert values["lsb_error_pct"] == pytest.approx(-16.67, abs=0.01)
    status, values = run(tmp_path, log_text(lsb=0.5e-6, nominal_ua=2.0), capsys)
    assert values["lsb_error_pct"] == pytest.approx(-75.0, abs=0.01)


@pytest.mark.parametrize("skip", ["iout_128", "iout_early_31", "t_ready", "v_trim7_4", "lsb_nominal_ua", "v_supply"])
def test_missing_measure_fails(tmp_path, capsys, skip):
    status, values = run(tmp_path, log_text(skip=(skip,)), capsys)
    assert status != 0 and not values


@pytest.mark.parametrize("name, text", [("iout_16", "failed"), ("iout_255", "nan-ish"), ("iout_0", "nan"), ("iout_31", "inf"), ("v_trim5_2", "0.6"),
                                         ("t_ready", "1.0e-06"), ("iout_early_64", "failed")])
def test_garbled_measure_fails(tmp_path, capsys, name, text):
    status, values = run(tmp_path, log_text(override={name: text}), capsys)
    assert status != 0 and not values


def test_missing_log_fails(tmp_path, capsys):
    assert calibrate_figures.main(["calibrate_figures", str(tmp_path / "absent.log")]) != 0


# swing of the error node per trim step, from the raw file

def test_swing_per_step_known(tmp_path, capsys):
    status, values = run(tmp_path, log_text(), capsys, search_vectors(finals=(15, 3, 1, 30)))
    assert status == 0
    for msb, swing in zip((4, 5, 6, 7), (75, 20, 5, 0.8)):
        assert values[f"swing_step_mv_{msb}"] == pytest.approx(swing, rel=1e-6)
    assert values["swing_step_min_mv"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("place, shift", [(0.5, 0.0), (0.2, -0.06), (0.9, 0.08)])
def test_systematic_127_removes_the_place_in_step(tmp_path, capsys, place, shift):
    # bit 7's balance 0.2 of a step past its last short code leaves it 0.3 of a 0.2 LSB step high
    status, values = run(tmp_path, log_text({127: -0.1}), capsys, search_vectors(place=place))
    assert status == 0
    assert values["place_in_step_7"] == pytest.approx(place, rel=1e-6)
    assert values["dnl_127_lsb"] == pytest.approx(-0.1, abs=1e-3)
    assert values["systematic_127_lsb"] - values["dnl_127_lsb"] == pytest.approx(shift, abs=1e-6)


def test_decisions_in_the_log_are_no_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text())
    write_raw(tmp_path / "calibrate.raw", search_vectors())
    assert calibrate_figures.main(["calibrate_figures", str(tmp_path / "run.log")]) == 0
    log = capsys.readouterr().err
    assert "code 14 37.50 mV, code 15 -37.50 mV" in log
    assert " = " not in log and "=" not in log


def test_decisions_read_back(tmp_path):
    path = tmp_path / "calibrate.raw"
    write_raw(path, search_vectors(finals=(15, 3, 1, 30)))
    rows = calibrate_figures.decisions(calibrate_figures.read_raw(str(path)))
    steps = calibrate_figures.search(rows, 4)
    assert [row["codes"][4] for row in steps] == list(range(16))
    assert [row["answer"] for row in steps] == [1] * 15 + [0]
    assert steps[-2]["volts"] == pytest.approx(0.0375, abs=1e-9)
    assert steps[-1]["volts"] == pytest.approx(-0.0375, abs=1e-9)
    assert steps[-1]["time"] == pytest.approx((2.5 + 3 + 15) * 1e-6, abs=5e-9)
    assert [row["codes"][6] for row in calibrate_figures.search(rows, 6)] == [0, 1]


def test_only_the_steps_next_to_the_flip_count(tmp_path, capsys):
    # a compressed node three steps out must not move the figure
    status, values = run(tmp_path, log_text(), capsys, search_vectors(far_mv={4: 120, 7: 2.5}))
    assert status == 0
    assert values["swing_step_mv_4"] == pytest.approx(75, rel=1e-6)
    assert values["swing_step_mv_7"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("name", ["v(xdac.cmp)", "v(xdac.err)", "v(xdac.trim6_3)", "v(clk)", "v(rst_n)"])
def test_missing_vector_fails(tmp_path, capsys, name):
    vectors = search_vectors()
    del vectors[name]
    status, values = run(tmp_path, log_text(), capsys, vectors)
    assert status != 0 and not values


def test_missing_vector_is_named(tmp_path):
    vectors = search_vectors()
    del vectors["v(xdac.in)"]
    write_raw(tmp_path / "calibrate.raw", vectors)
    with pytest.raises(calibrate_figures.BadInput, match=r"v\(xdac\.in\)"):
        calibrate_figures.read_raw(str(tmp_path / "calibrate.raw"))


@pytest.mark.parametrize("damage", ["absent", "short", "text"])
def test_unreadable_raw_fails(tmp_path, capsys, damage):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    raw = tmp_path / "calibrate.raw"
    write_raw(raw, search_vectors())
    if damage == "absent":
        raw.unlink()
    elif damage == "short":
        raw.write_bytes(raw.read_bytes()[:-800])
    else:
        raw.write_text("Title: nothing\nNo. Points: 3\n")
    assert calibrate_figures.main(["calibrate_figures", str(log)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", [
    {"step_to": {(6, code): 0 for code in range(16)}},   # bit 6 never steps
    {"step_to": {(5, 7): 9}},                               # bit 5 skips a code
    {"finals": (15, 15, 15, 31), "answers": {(7, 31): True}},   # bit 7 ends at 31 without a flip
    {"answers": {(4, 9): False}},                         # a step with the comparator low
])
def test_search_not_found_fails(tmp_path, capsys, case):
    status, values = run(tmp_path, log_text(), capsys, search_vectors(**case))
    assert status != 0 and not values


def test_node_not_falling_fails(tmp_path, capsys):
    status, values = run(tmp_path, log_text(), capsys, search_vectors(swing_mv=(75, 20, -5, 0.8)))
    assert status != 0 and not values


def rows(codes, answers, times=None):
    times = times or [index * 1e-6 for index in range(len(codes))]
    return [{"time": time, "volts": 0.0, "answer": answer, "codes": {4: code, 5: 0, 6: 0, 7: 0}}
            for time, code, answer in zip(times, codes, answers)]


def test_search_rules():
    found = calibrate_figures.search(rows([0, 0, 1, 2, 2, 2], [1, 1, 1, 0, 1, 1]), 4)
    assert [row["codes"][4] for row in found] == [0, 1, 2]
    with pytest.raises(calibrate_figures.BadInput, match="comparator low"):
        calibrate_figures.search(rows([0, 1, 2, 2], [1, 0, 0, 1]), 4)
    with pytest.raises(calibrate_figures.BadInput, match="skips a clock"):
        calibrate_figures.search(rows([0, 1, 2, 2, 2], [1, 1, 0, 1, 1], times=[0, 1e-6, 3e-6, 4e-6, 5e-6]), 4)
    with pytest.raises(calibrate_figures.BadInput, match="step up by one"):
        calibrate_figures.search(rows([0, 1, 2, 0, 0], [1, 1, 1, 1, 1]), 4)


def test_fewer_codes_give_the_same_127_step():
    values = calibrate_figures.read_measures(log_text(errors={127: -0.31, 15: 0.2}, drift={127: 0.004}))
    whole = calibrate_figures.figures(values)
    agree = calibrate_figures.figures(values, (0, 127, 128, 255))
    assert agree["dnl_127_lsb"] == pytest.approx(whole["dnl_127_lsb"], abs=1e-12)
    assert agree["dnl_127_lsb"] == pytest.approx(-0.31, abs=1e-3)
    assert "dnl_15_lsb" not in agree
    assert agree["window_drift_lsb"] == pytest.approx(0.004, abs=1e-6)
