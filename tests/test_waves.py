import os
import shutil
import subprocess

import numpy as np
import pytest

from lobandmixer import waves
from lobandmixer.waves import BenchError

DECK = """raw file for the reader's tests
vsine a 0 sin(0 1 10meg)
rseries a b 1k
cshunt b 0 1p
.control
set num_threads=1
tran 1n 1u
write wave.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "wave.sp").write_text(DECK)
    assert shutil.which("ngspice"), "ngspice is needed to write the raw file"
    subprocess.run(["ngspice", "-b", "wave.sp"], cwd=folder, check=True, capture_output=True, env=os.environ | {"HOME": str(folder)})
    return folder / "wave.raw"


def test_reads_a_transient(raw):
    traces = waves.read(raw, ["v(a)", "v(b)"])
    assert traces["time"][-1] == pytest.approx(1e-6)
    assert np.max(traces["v(a)"]) == pytest.approx(1, abs=0.01)


def test_truncated_file_fails(raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = raw.read_bytes()
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(BenchError):
        waves.read(cut, ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        waves.read(tmp_path / "absent.raw", ["v(a)"])


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Variables: x\n\x00\x01\x02")
    with pytest.raises(BenchError):
        waves.read(garbled, ["v(a)"])


def test_missing_trace_fails(raw):
    with pytest.raises(BenchError):
        waves.read(raw, ["v(c)"])


def test_power_round_trip():
    assert waves.dbm(waves.emf(-30)) == pytest.approx(-30)
    assert waves.emf(-30) == pytest.approx(0.02828, rel=1e-3)
