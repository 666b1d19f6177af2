import numpy as np
import pytest

from lobandmixer import post, spectrum, waves
from lobandmixer.waves import BenchError

from rawfile import dbm, emf, write


def _time(stop):
    return np.arange(0, stop + 1e-12, 10e-12)


def _lo(time, period=1 / 880e6):
    return 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * time / period))


def _levels(time, level, sample=False):
    """(v(level), v(on)) as benches/twotone.sp writes them: the first level to 300 ns, 3 dB lower to 600 ns, then
    off to 900 ns; a sample's one level to 300 ns, then off to 600 ns."""
    if sample:
        return np.full_like(time, level), np.where(time <= 300e-9, 1.0, 0.0)
    return np.where(time <= 300e-9, level, level - 3), np.where(time <= 600e-9, 1.0, 0.0)


def _twotone_case(folder, gain, square, cubic, level=-20.0, period=1 / 880e6, sample=False, floor=0.0):
    time = _time(600e-9 if sample else 900e-9)
    levels, on = _levels(time, level, sample)
    amplitude = on * emf(levels)
    tones = amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.cos(2 * np.pi * 25e6 * time + 0.3))
    output = gain * tones + square * tones ** 2 + cubic * tones ** 3 + 1e-3
    output = output + floor * np.random.default_rng(1).standard_normal(len(time))
    zero = np.zeros_like(time)
    write(folder / "twotone.raw", {"time": time, "v(rfp)": zero, "v(rfn)": zero, "v(ifp)": output / 2, "v(ifn)": -output / 2,
                                   "v(lo)": _lo(time, period), "v(level)": levels, "v(on)": on})


def test_twotone_gives_the_intercepts_of_a_known_polynomial(tmp_path):
    gain, square, cubic = 2.0, 0.02, -0.5
    _twotone_case(tmp_path, gain, square, cubic)
    figures = post.twotone(tmp_path)
    assert figures["tone_dbm"] == pytest.approx(-20, abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(dbm(np.sqrt(4 / 3 * gain / abs(cubic))), abs=0.1)
    assert figures["iip2_resolved"] == 1
    assert figures["iip2_dbm"] == pytest.approx(dbm(gain / square), abs=0.1)


def test_twotone_with_no_second_order_gives_a_bound(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.0, -0.5)
    figures = post.twotone(tmp_path)
    assert figures["iip2_resolved"] == 0
    assert figures["iip2_dbm"] > 100


def test_twotone_of_a_sample_reads_one_level(tmp_path):
    gain, square, cubic = 2.0, 0.02, -0.5
    _twotone_case(tmp_path, gain, square, cubic, sample=True)
    figures = post.twotone(tmp_path, 1)
    assert figures["iip2_resolved"] == 1
    assert figures["iip2_dbm"] == pytest.approx(dbm(gain / square), abs=0.1)
    assert "im2_slope" not in figures


def test_twotone_of_a_sample_with_no_second_order_gives_a_bound(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.0, -0.5, sample=True, floor=1e-7)
    figures = post.twotone(tmp_path, 1)
    assert figures["iip2_resolved"] == 0
    assert figures["iip2_dbm"] > 100


def test_twotone_of_a_sample_read_as_a_corner_run_fails(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.02, -0.5, sample=True)
    with pytest.raises(BenchError, match="1 RF levels"):
        post.twotone(tmp_path)


def test_twotone_of_a_corner_read_as_a_sample_fails(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.02, -0.5)
    with pytest.raises(BenchError, match="2 RF levels"):
        post.twotone(tmp_path, 1)


def test_twotone_whose_quiet_window_is_cut_short_fails(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.02, -0.5)
    path = tmp_path / "twotone.raw"
    traces = waves.read(path, ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(lo)", "v(level)", "v(on)"])
    kept = traces["time"] <= 750e-9
    write(path, {name: values[kept] for name, values in traces.items()})
    with pytest.raises(BenchError, match="shorter"):
        post.twotone(tmp_path)


def test_twotone_with_a_typed_lo_period_fails(tmp_path):
    _twotone_case(tmp_path, 2.0, 0.02, -0.5, period=1.1364e-9)
    with pytest.raises(BenchError):
        post.twotone(tmp_path)


def test_conversion_gain_purity_and_power(tmp_path):
    time = _time(500e-9)
    rf = 0.01 * np.sin(2 * np.pi * 900e6 * time)
    output = 0.03 * np.sin(2 * np.pi * 20e6 * time) + 0.0003 * np.sin(2 * np.pi * 60e6 * time)
    write(tmp_path / "conversion.raw", {"time": time, "v(rfp)": rf / 2, "v(rfn)": -rf / 2, "v(ifp)": 0.45 + output / 2,
                                        "v(ifn)": 0.45 - output / 2, "v(lo)": _lo(time), "i(vsupply)": np.full_like(time, -4e-3),
                                        "v(vdd)": np.full_like(time, 1.2)})
    figures = post.conversion(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert figures["if_purity_db"] == pytest.approx(40, abs=0.01)
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-6)
    assert figures["if_common_mode_v"] == pytest.approx(0.45)


def test_compression_point_of_a_known_cubic(tmp_path):
    time = _time(100e-9 + 13 * 50e-9)
    levels = -26 + 2 * np.clip(np.floor((time - 100e-9) / 50e-9), 0, 12)
    source = emf(levels) * np.sin(2 * np.pi * 900e6 * time)
    carrier = emf(levels) * np.cos(2 * np.pi * 20e6 * time)
    gain, cubic = 1.0, -1.0
    output = gain * carrier + cubic * carrier ** 3
    write(tmp_path / "compression.raw", {"time": time, "v(sourcep)": source / 2, "v(sourcen)": -source / 2, "v(ifp)": output / 2,
                                         "v(ifn)": -output / 2, "v(lo)": _lo(time), "v(level)": levels})
    figures = post.compression(tmp_path)
    # The gain falls 1 dB where 3/4 * a3 * A^2 takes 10.9 % off it.
    known = dbm(np.sqrt(0.109 * 4 / 3 * gain / abs(cubic)))
    assert figures["icp1db_dbm"] == pytest.approx(known, abs=0.3)
    assert figures["small_signal_gain_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_compression_with_two_levels_fails(tmp_path):
    time = _time(200e-9)
    levels = np.where(time < 150e-9, -26.0, -24.0)
    source = emf(levels) * np.sin(2 * np.pi * 900e6 * time)
    write(tmp_path / "compression.raw", {"time": time, "v(sourcep)": source / 2, "v(sourcen)": -source / 2, "v(ifp)": source,
                                         "v(ifn)": -source, "v(lo)": _lo(time), "v(level)": levels})
    with pytest.raises(BenchError, match="fewer than 3"):
        post.compression(tmp_path)


CORE = """.subckt lbm_core vdd vss ifp ifn sp dp gp
xm1 ifp gp sp vdd sg13_lv_pmos w=80u l=0.13u ng=20
xm2 sp dp vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
x3 ifn vss vss rppd w=1u l=1u b=0
.ends
"""


def test_noise_splits_the_core_by_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    core = post._core_devices(tmp_path)
    assert post._after_switch("n.xfrozen_core.xm1.nsg13_lv_pmos", core)
    assert post._after_switch("n.xfrozen_core.x3.nr1", core)
    assert not post._after_switch("n.xfrozen_core.xm2.nsg13_lv_pmos_rgate", core)
    assert post._after_switch("n.xfrozen_load.xrl1.nr1", core)
    assert not post._after_switch("rsource_p", core)
    with pytest.raises(BenchError):
        post._after_switch("n.xfrozen_core.xm12.nsg13_lv_pmos", core)


def test_noise_without_the_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        post._core_devices(tmp_path)


# WAKE-UP

def _wake_case(folder, delay, stop=1400e-9, rise=100e-9, tau=30e-9):
    """An IF line of 20 mV that is off until rise + delay and then grows as 1 - exp(-t / tau)."""
    time = _time(stop)
    since = np.maximum(time - rise - delay, 0)
    envelope = 20e-3 * (1 - np.exp(-since / tau))
    output = envelope * np.sin(2 * np.pi * 20e6 * time)
    enable = np.where(time < rise, 0.0, 1.2)
    write(folder / "wake.raw", {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2, "v(lo)": _lo(time),
                                "v(en)": enable, "v(vdd)": np.full_like(time, 1.2)})


def test_wake_gives_the_time_into_the_1_db_band(tmp_path):
    # 1 dB below 20 mV is reached after tau * ln(1 / (1 - 10^(-1/20))), 2.19 tau; the reading counts whole
    # windows of 50 ns on a 10 ns step, so it lands within one window past that
    _wake_case(tmp_path, delay=400e-9)
    figures = post.wake(tmp_path)
    entered = 400e-9 + 30e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert entered <= figures["wake_us"] * 1e-6 <= entered + 60e-9
    assert figures["settled_line_mv"] == pytest.approx(20, rel=0.01)


def test_wake_tells_a_slow_start_from_a_fast_one(tmp_path):
    _wake_case(tmp_path, delay=200e-9)
    early = post.wake(tmp_path)["wake_us"]
    _wake_case(tmp_path, delay=600e-9)
    late = post.wake(tmp_path)["wake_us"]
    assert late - early == pytest.approx(0.4, abs=0.02)


def test_wake_that_has_not_settled_fails(tmp_path):
    _wake_case(tmp_path, delay=1100e-9)
    with pytest.raises(BenchError, match="still moves"):
        post.wake(tmp_path)


def test_wake_without_en_rising_fails(tmp_path):
    _wake_case(tmp_path, delay=0, rise=2e-6)
    with pytest.raises(BenchError, match="en does not rise"):
        post.wake(tmp_path)


def test_wake_with_a_truncated_file_fails(tmp_path):
    _wake_case(tmp_path, delay=200e-9)
    path = tmp_path / "wake.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(BenchError):
        post.wake(tmp_path)


def _gate(time, delay, duty):
    phase = ((time - delay) * post.LO) % 1.0
    return np.where(phase < duty, 1.0, 0.2)


def test_gate_edges_give_a_known_skew_and_duty():
    time = np.arange(0, 500e-9, 1e-12)
    period = 1 / post.LO
    gp = _gate(time, 0.0, 0.52)
    gn = _gate(time, period / 2 + 3e-12, 0.5)
    skew, duty = post.gate_edges(time, gp, gn, 300e-9, 150e-9)
    # gp falling at 0.52 of a period against gn rising 3 ps after the half
    assert abs(skew - (0.02 * period - 3e-12)) < 0.2e-12
    assert abs(duty - 2.0) < 0.05


def test_gate_edges_of_a_stopped_clock_fail():
    time = np.arange(0, 500e-9, 1e-12)
    with pytest.raises(BenchError):
        post.gate_edges(time, np.ones_like(time), np.zeros_like(time), 300e-9, 150e-9)


# STIMULUS

def test_the_benches_window_is_the_spectrum_window():
    times = post.stimulus()
    assert times["window"] == pytest.approx(spectrum.WINDOW)
    # every RF step of the two-tone benches falls on a zero of both tones only at multiples of 100 ns
    for name in ("settle", "window", "recovery"):
        assert times[name] / 100e-9 == pytest.approx(round(times[name] / 100e-9))


def test_stimulus_reads_suffixes(tmp_path):
    path = tmp_path / "stimulus.spice"
    path.write_text(".func emf(p) {p}\n.param settle=150n\n.param step=2.5u\n.param long=1meg\n.param plain=3\n")
    assert post.stimulus(path) == pytest.approx({"settle": 150e-9, "step": 2.5e-6, "long": 1e6, "plain": 3.0})


def test_a_missing_stimulus_file_fails(tmp_path):
    with pytest.raises(BenchError):
        post.stimulus(tmp_path / "stimulus.spice")


def test_a_grid_that_repeats_with_the_lo_passes_and_a_cut_step_fails():
    period = 1 / post.LO
    steps = np.concatenate([np.arange(0, period, period / 126)])
    time = np.concatenate([k * period + steps for k in range(200)])
    post.check_periodic_grid(time, 20e-9, 100e-9)
    cut = np.sort(np.append(time, 50e-9 + period / 300))
    with pytest.raises(BenchError, match="do not repeat"):
        post.check_periodic_grid(cut, 20e-9, 100e-9)
