import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import abord_model as model  # noqa: E402
import blocks  # noqa: E402
import run  # noqa: E402


def ideal(lsb_amps=2e-6, gain=0.0, fine=False, **changes):
    """A die without mismatch whose cells are exactly their unit counts; with fine trim steps
    the search lands within a small fraction of an LSB."""
    weights = [2 ** bit for bit in model.MSBS]
    if fine:
        zero = [w * (1 - 3e-3) for w in weights]
        step = [w * 2e-4 for w in weights]
    else:
        zero = [float(units) for units in model.MSB_UNITS]
        step = [0.2] * 4
    values = dict(
        vdd=1.2, unit_amps=lsb_amps, unit_sigma=0.0, ref=model.Cell(1.0, 0.5, 0.0),
        lower=[model.Cell(float(u), 0.5, 0.0) for u in model.LOWER_UNITS],
        msb=[model.Cell(z, 0.5, 0.0) for z in zero], step_units=step, half_units=[s / 2 for s in step],
        in_node_v=[0.5] * 4, gain_error=[gain] * 4, gain_sigma=[0.0] * 4, offset_mean_mv=[0.0] * 4,
        offset_sigma_mv=[0.0] * 4, swing_mv_per_unit=[50.0] * 4, threshold_units=[0.0] * 4)
    values.update(changes)
    return model.Blocks(**values)


def test_ideal_die_has_no_error():
    result = model.study(ideal(), model.Die.nominal())
    assert list(result.codes[:, 0]) == [15, 15, 15, 15]
    assert not result.calfail[0]
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9


def expected_dnl127(gain):
    """Each MSB equals the mirror's copy of the 16 units below bit 4 and of every MSB below it."""
    msbs = []
    for _ in model.MSBS:
        msbs.append((1 + gain) * (16 + sum(msbs)))
    lsb = (15 + sum(msbs)) / 255
    return (msbs[3] - 15 - sum(msbs[:3])) / lsb - 1


@pytest.mark.parametrize("lsb_amps", [2e-6, 0.5e-6])
@pytest.mark.parametrize("gain", [1e-3, -1e-3])
def test_mirror_gain_sets_the_127_step(lsb_amps, gain):
    result = model.study(ideal(lsb_amps, gain, fine=True), model.Die.nominal())
    expected = expected_dnl127(gain)
    assert abs(expected) > 0.1
    assert result.step(127)[0] == pytest.approx(expected, abs=0.03)
    assert math.copysign(1, result.step(127)[0]) == math.copysign(1, gain)


def test_worst_step_is_found_in_either_order():
    ramp = np.arange(256, dtype=float)
    first = ramp.copy()
    first[64:] += 0.3
    first[128:] -= 0.7
    second = ramp.copy()
    second[64:] -= 0.7
    second[128:] += 0.3
    worst = [np.max(np.abs(model.linearity(curve[:, None])[1])) for curve in (first, second)]
    assert worst[0] == pytest.approx(worst[1])
    assert worst[0] > 0.6


def test_search_ends_flag_calfail():
    # bit 5 already exceeds its reference at code 0; bit 7 is short by more than 31 steps
    msb = [model.Cell(13.0, 0.5, 0.0), model.Cell(32.5, 0.5, 0.0), model.Cell(61.0, 0.5, 0.0), model.Cell(120.0, 0.5, 0.0)]
    result = model.study(ideal(msb=msb), model.Die.nominal())
    assert result.codes[1, 0] == 0
    assert result.codes[3, 0] == model.LAST_CODE
    assert result.calfail[0]


def test_comparator_offset_moves_the_code_by_its_current():
    # 20 mV over 100 mV/LSB is 0.2 LSB: bit 4 stops one trim step early, and each MSB above it
    # meets a reference that the earlier ones have already made smaller
    plain = model.study(ideal(), model.Die.nominal())
    for sign in (1, -1):
        moved = model.study(ideal(offset_mean_mv=[sign * 20.0] * 4, swing_mv_per_unit=[100.0] * 4), model.Die.nominal())
        earlier = sign * (plain.codes[:, 0] - moved.codes[:, 0])
        assert earlier[0] == 1
        assert all(later > before for before, later in zip(earlier[:-1], earlier[1:]))


def test_unit_mismatch_spreads_the_shortfall_as_counted():
    blocks_ = ideal(unit_sigma=0.02)
    result = model.study(blocks_, model.Die.draw(4000, 7))
    # bit 7: eight times REF and bits 0 to 3 (16 units) less 125 units
    expected = 0.02 * math.sqrt(64 * 16 + 125)
    assert np.std(result.shortfall[3]) == pytest.approx(expected, rel=0.06)


def test_missing_or_garbled_block_figures_fail():
    with pytest.raises(ValueError):
        ideal(step_units=[0.2] * 3).check()
    with pytest.raises(ValueError):
        ideal(gain_error=[0.0, float("nan"), 0.0, 0.0]).check()
    with pytest.raises(ValueError):
        ideal(swing_mv_per_unit=[50.0, 0.0, 50.0, 50.0]).check()
    with pytest.raises(blocks.BlockError):
        blocks.need({"unit": None}, "unit")
    with pytest.raises(blocks.BlockError):
        blocks.need({}, "unit")


def test_agree_host_table_matches_the_calibrate_host():
    table = [line for line in run.host_state(run.calibrate_figures.CODES).splitlines() if not line.startswith("*")]
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "host.state")) as source:
        committed = [line for line in source.read().splitlines() if not line.startswith("*")]
    assert table == committed


def test_agree_windows_follow_the_presented_codes():
    lines = run.window_measures((0, 127, 128, 255))
    assert "let from = t_first + 3.15u" in lines
    assert lines[lines.index("let from = t_first + 4.15u") + 2].startswith("meas tran iout_127 ")
    assert lines[-1].startswith("meas tran iout_255 ")


def test_decision_noise_spreads_the_search_and_leaves_the_nominal_die():
    # with fine steps the balance of each search lies within a step; a noise of several steps
    # moves the codes of many dies, both ways, and none without noise
    quiet = model.study(ideal(fine=True), model.Die.draw(400, 3))
    noisy = model.study(ideal(fine=True, decision_noise_units=[0.01] * 4), model.Die.draw(400, 3))
    moved = noisy.codes - quiet.codes
    assert np.all(quiet.codes == quiet.codes[:, :1])
    assert np.any(moved < 0) and np.any(moved > 0)
    nominal = model.study(ideal(fine=True, decision_noise_units=[0.01] * 4), model.Die.nominal())
    assert list(nominal.codes[:, 0]) == list(quiet.codes[:, 0])
    with pytest.raises(ValueError):
        ideal(decision_noise_units=[0.0, -0.01, 0.0, 0.0]).check()


def test_decision_noise_stops_a_search_early_as_often_as_its_sigma_gives():
    # bit 4's balance lies midway between codes 15 and 16, 0.1 units from each, and the noise is
    # 0.1 units: the search stops at code 15 in Phi(-1) = 15.9 % of dies, and at 16 in
    # 84.1 % of the rest; code 14 lies 3 sigma out
    step = [0.2] * 4
    zero = [16.0 - 15.5 * 0.2, 29.0, 61.0, 125.0]
    blocks_ = ideal(msb=[model.Cell(z, 0.5, 0.0) for z in zero], step_units=step, half_units=[0.0] * 4,
                    decision_noise_units=[0.1, 0.0, 0.0, 0.0])
    result = model.study(blocks_, model.Die.draw(20000, 5))
    assert np.mean(result.codes[0] == 15) == pytest.approx(0.1587, abs=0.01)
    assert np.mean(result.codes[0] == 16) == pytest.approx(0.8413 ** 2, abs=0.01)
    assert np.mean(result.codes[0] <= 14) < 0.004
    quiet = model.study(ideal(msb=blocks_.msb, step_units=step, half_units=[0.0] * 4), model.Die.draw(100, 5))
    assert np.all(quiet.codes[0] == 16)


def test_window_charge_of_white_noise():
    # a one-sided density S integrated over T: the charge variance is S T / 2
    freqs = np.logspace(1, 10, 200)
    for window in (443e-9, 886e-9):
        charge = blocks.window_charge(freqs, np.full_like(freqs, 1e-12), window)
        assert charge == pytest.approx(math.sqrt(1e-24 * window / 2), rel=1e-3)


def test_noise_spectrum_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-12\n1e4 nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(str(garbled))
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("".join(f"{10 ** (6 - k / 5):g} 1e-12\n" for k in range(20)))
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(str(backwards))


def test_pooled_sigma_takes_each_group_about_its_own_mean():
    # two groups of +-1 % about means of 10 and 20: 1 % relative, whatever the means
    groups = [[9.9, 10.1, 9.9, 10.1], [19.8, 20.2, 19.8, 20.2]]
    assert blocks.pooled_sigma(groups) == pytest.approx(0.01 * math.sqrt(8 / 6), rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pooled_sigma([[1.0]])


def test_decision_noise_adds_its_parts_in_quadrature():
    error_noise = {bit: {"units": 0.03} for bit in blocks.MSBS}
    swing = {bit: {"mv_per_unit": 100.0} for bit in blocks.MSBS}
    noise = run.decision_noise(error_noise, 4.0, swing)
    assert all(value == pytest.approx(0.05) for value in noise.values())
