import os
import re
import shutil
import subprocess
from pathlib import Path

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


EMF_DECK = """the benches' EMF of an available power
.include {stimulus}
vlow low 0 {{emf(-30)}}
vhigh high 0 {{emf(0)}}
rlow low 0 1
rhigh high 0 1
.control
op
print v(low) v(high)
.endc
.end
"""


def test_the_benches_emf_gives_the_available_power(tmp_path):
    # 100 ohm source: 1 mW available needs 0.8944 V of peak EMF, 1 uW 28.28 mV
    stimulus = Path(__file__).resolve().parents[1] / "benches/stimulus.spice"
    (tmp_path / "emf.sp").write_text(EMF_DECK.format(stimulus=stimulus))
    done = subprocess.run(["ngspice", "-b", "emf.sp"], cwd=tmp_path, capture_output=True, text=True, env=os.environ | {"HOME": str(tmp_path)})
    found = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)$", done.stdout))
    assert float(found["low"]) == pytest.approx(0.028284, rel=1e-4)
    assert float(found["high"]) == pytest.approx(0.894427, rel=1e-5)


def test_stretches_leave_out_the_ramps_between_levels():
    time = np.array([0, 1, 2, 3, 3.000001, 4, 5, 6, 7, 8]) * 1e-9
    level = np.array([-20, -20, -20, -20, -23, -23, -23, -23, -23, -23.0])
    on = np.array([1, 1, 1, 1, 1, 1, 1, 0, 0, 0.0])
    assert np.ravel(waves.stretches(time, [level])) == pytest.approx(np.array([0, 3, 3.000001, 8]) * 1e-9, abs=1e-18)
    assert np.ravel(waves.stretches(time, [level, on])) == pytest.approx(np.array([0, 3, 3.000001, 5, 6, 8]) * 1e-9, abs=1e-18)
    assert waves.last((0.0, 3e-9), 2e-9) == pytest.approx(1e-9)
    with pytest.raises(BenchError, match="shorter"):
        waves.last((0.0, 3e-9), 4e-9)


NOISE_DECK = """noise shares for the reader's tests
vin in 0 dc 0 ac 1
rtop in out 1k
rbottom out 0 1k
.control
set num_threads=1
noise v(out) vin lin 1 1e6 1e6 1
write noise.raw all
.endc
.end
"""


@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    (folder / "noise.sp").write_text(NOISE_DECK)
    subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, check=True, capture_output=True, env=os.environ | {"HOME": str(folder)})
    return folder / "noise.raw"


def test_real_reader_gives_each_resistor_its_share(noise_raw):
    from lobandmixer import post
    shares = post._noise_densities(noise_raw, 1e6)
    thermal = 4 * 1.380649e-23 * 300.15 * 1e3 / 4
    assert shares["rtop"] == pytest.approx(thermal, rel=1e-3)
    assert shares["rbottom"] == pytest.approx(thermal, rel=1e-3)
    assert set(shares) == {"rtop", "rbottom"}


def test_real_reader_fails_on_a_truncated_file(noise_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = noise_raw.read_bytes()
    cut.write_bytes(data[:-8])
    with pytest.raises(BenchError):
        waves.read_real(cut)


def test_real_reader_fails_on_text(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ta\tv\n")
    with pytest.raises(BenchError):
        waves.read_real(garbled)


def test_noise_at_another_frequency_fails(noise_raw):
    from lobandmixer import post
    with pytest.raises(BenchError):
        post._noise_densities(noise_raw, 2e6)
