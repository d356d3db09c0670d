import importlib.util
import io
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_clock", ROOT / "benches" / "make_clock.py")
make_clock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_clock)


def generated():
    out = io.StringIO()
    make_clock.main(out)
    return out.getvalue()


def points(text):
    """(time in s, level) pairs of the PWL, level 1 for {vdd} and 0 for 0."""
    pairs = re.findall(r"^\+ (\d+(?:\.\d+)?)n (\{vdd\}|0)$", text, flags=re.M)
    return [(float(t) * 1e-9, 1 if v == "{vdd}" else 0) for t, v in pairs]


def test_committed_include_is_the_generators_output():
    assert (ROOT / "benches" / "clock_1mhz.inc").read_text() == generated()


def test_edges_match_the_pins_clock():
    pts = points(generated())
    assert pts[0] == (0.0, 0)
    rises = [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 0 and v1 == 1]
    falls = [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 1 and v1 == 0]
    assert len(rises) == len(falls) == make_clock.CLOCKS
    # first rising edge at 0.5 us, one a microsecond, high for half of it, 200 ps edges
    for k, (r, f) in enumerate(zip(rises, falls)):
        assert abs(r - (0.5e-6 + k * 1e-6)) < 1e-15
        assert abs(f - r - 0.5e-6) < 1e-15
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        assert t1 > t0
        if v0 != v1:
            assert abs(t1 - t0 - 200e-12) < 1e-16
    # the longest bench, 160 us, ends inside the table
    assert rises[-1] > 160e-6


def test_times_are_written_exactly():
    assert make_clock.ns(500_200) == "500.200n"
    assert make_clock.ns(1_000_000) == "1000n"
    assert make_clock.ns(200) == "0.200n"
