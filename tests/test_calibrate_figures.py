import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calibrate_figures", ROOT / "benches" / "calibrate_figures.py")
calibrate_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate_figures)

LSB = 2e-6


def log_text(errors=None, trims=(15, 15, 15, 15), lsb=LSB, nominal_ua=2.0, release=11.3e-6, ready=120.3e-6,
             supply=1.2, skip=(), override=None):
    """A run.log as ngspice writes it for a DAC whose step into code c+1 is off by errors[c] LSB."""
    errors = errors or {}
    current, level = {}, 0.0
    for code in range(256):
        if code:
            level += lsb * (1 + errors.get(code - 1, 0.0))
        current[code] = level
    scale = 255 * lsb / current[255]
    lines = [f"iout_{code} = {current[code] * scale:.10e}" for code in calibrate_figures.CODES]
    lines += [f"t_release = {release:.10e}", f"t_ready = {ready:.10e}", f"v_supply = {supply:.6e}",
              f"v_ready = {supply:.6e}", "v_calfail = 1.0e-03", f"lsb_nominal_ua = {nominal_ua:.6e}"]
    for msb, code in zip(calibrate_figures.MSBS, trims):
        lines += [f"v_trim{msb}_{bit} = {supply if code >> bit & 1 else 0.0:.6e}" for bit in range(5)]
    lines = [line for line in lines if line.split(" = ")[0] not in skip]
    for name, text in (override or {}).items():
        lines = [f"{name} = {text}" if line.startswith(name + " =") else line for line in lines]
    return "\n".join(["Doing analysis at TEMP = 27", *lines, ""])


def run(tmp_path, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    status = calibrate_figures.main(["calibrate_figures", str(path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_ideal_dac(tmp_path, capsys):
    status, values = run(tmp_path, log_text(), capsys)
    assert status == 0
    assert values["dnl_major_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["lsb_measured_ua"] == pytest.approx(2.0, rel=1e-6)
    assert values["lsb_error_pct"] == pytest.approx(0, abs=1e-4)
    assert values["cal_time_us"] == pytest.approx(109.0, rel=1e-6)
    assert values["trim_code_min"] == 15 and values["trim_code_max"] == 15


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


@pytest.mark.parametrize("skip", ["iout_128", "t_ready", "v_trim7_4", "lsb_nominal_ua", "v_supply"])
def test_missing_measure_fails(tmp_path, capsys, skip):
    status, values = run(tmp_path, log_text(skip=(skip,)), capsys)
    assert status != 0 and not values


@pytest.mark.parametrize("name, text", [("iout_16", "failed"), ("iout_255", "nan-ish"), ("iout_0", "nan"), ("iout_31", "inf"), ("v_trim5_2", "0.6"),
                                         ("t_ready", "1.0e-06")])
def test_garbled_measure_fails(tmp_path, capsys, name, text):
    status, values = run(tmp_path, log_text(override={name: text}), capsys)
    assert status != 0 and not values


def test_missing_log_fails(tmp_path, capsys):
    assert calibrate_figures.main(["calibrate_figures", str(tmp_path / "absent.log")]) != 0
