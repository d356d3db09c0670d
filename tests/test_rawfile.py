import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import rawfile  # noqa: E402

DECK = """rc step for the raw reader
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set filetype={kind}
tran 10n 5u
write {path} v(out) v(in)
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_reads_back(tmp_path, kind):
    raw = tmp_path / f"rc_{kind}.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK.format(kind=kind, path=raw))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    vectors = rawfile.read(str(raw))
    assert set(vectors) >= {"time", "v(out)", "v(in)"}
    # one time constant after the step, 1 - 1/e of the way up
    assert rawfile.value_at(vectors, "v(out)", 1e-6 + 1e-9) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert rawfile.value_at(vectors, "v(in)", 3e-6) == pytest.approx(1.0, abs=1e-6)


def test_truncated_or_garbled_file_fails(tmp_path):
    raw = tmp_path / "rc.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK.format(kind="binary", path=raw))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    data = raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[: len(data) - 64])
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(short))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Points: 3\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(garbled))
