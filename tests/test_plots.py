import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import plots  # noqa: E402


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.9])
    assert plots.rising_edges(time, volts, 0.6) == pytest.approx([1.5, 4 + 0.6 / 0.9])


def test_trim_code_from_levels():
    supply = 1.2
    bits = {0: [0, 1.2], 1: [1.2, 0], 2: [1.2, 1.2], 3: [0, 0], 4: [0, 1.2]}
    vectors = {f"v(xdac.trim5_{bit})": np.array(levels) for bit, levels in bits.items()}
    assert plots.trim_code(vectors, 5, supply, "test").tolist() == [6, 21]


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    # 0 to 1 at 0, a ramp to 2 over 0.1, then 2 until 3
    assert plots.window_mean(time, values, 0.0, 3.0) == pytest.approx((0.1 + 1.9 * 2) / 3)
    assert plots.window_mean(time, values, 1.5, 2.5) == pytest.approx(2.0)


def test_run_folder_picks_the_range_and_skips_samples(tmp_path):
    for name in ("ss_cold_lsb_ua_2.0", "ss_cold_lsb_ua_0.5", "ss_cold_lsb_ua_2.0_sample_1", "tt_lsb_ua_2.0"):
        (tmp_path / "spec" / "step_hold" / name).mkdir(parents=True)
    assert plots.run_folder(str(tmp_path), "step", 2).endswith("ss_cold_lsb_ua_2.0")
    assert plots.run_folder(str(tmp_path), "step", 0.5).endswith("ss_cold_lsb_ua_0.5")
    with pytest.raises(plots.Missing):
        plots.run_folder(str(tmp_path), "linearity", 2)


def test_model_file_is_checked(tmp_path):
    good = {"yield_pct": 99.0,
            "nominal": {"inl": [0.0] * 256, "dnl": [0.0] * 255, "codes": [14, 14, 13, 13]},
            "distributions": {"worst_dnl": [0.1] * 2000, "worst_inl": [0.2] * 2000, "calfail": [False] * 2000}}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(good))
    assert plots.load_model(str(path))[-1] == 99.0

    short = dict(good, nominal=dict(good["nominal"], dnl=[0.0] * 254))
    path.write_text(json.dumps(short))
    with pytest.raises(plots.Missing):
        plots.load_model(str(path))
    path.write_text(json.dumps({"nominal": good["nominal"]}))
    with pytest.raises(plots.Missing):
        plots.load_model(str(path))


def test_missing_run_exits_non_zero(tmp_path):
    assert plots.main(["step", "--reuse", str(tmp_path), "--figures", str(tmp_path / "figures")]) == 1
