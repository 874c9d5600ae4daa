# =============================================================================
# test_waveform.py  raw reader and edge measurements
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from signals import square, write_binary_raw  # noqa: E402
from waveform import WaveformError, crossings, duty_between, duty_cycle, read_raw, transition_time  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 200e-9, 1e-12)


def test_crossings_rising_and_falling():
    wave = square(TIME, 4e-9, 0.4, VDD, delay=1e-9)
    rises = crossings(TIME, wave, VDD / 2, 1)
    falls = crossings(TIME, wave, VDD / 2, -1)
    assert rises[0] == pytest.approx(1e-9, abs=0.5e-12)
    assert falls[0] == pytest.approx(1e-9 + 1.6e-9, abs=0.5e-12)


def test_duty_known_and_not_its_complement():
    for duty in (0.40, 0.5375, 0.60):
        wave = square(TIME, 4e-9, duty, VDD, delay=0.3e-9)
        assert duty_cycle(TIME, wave, VDD / 2, 0.0, 32) == pytest.approx(duty, abs=2e-4)


def test_duty_between_whole_periods():
    wave = square(TIME, 4e-9, 0.47, VDD, delay=0.7e-9)
    assert duty_between(TIME, wave, VDD / 2, 10e-9, 150e-9) == pytest.approx(0.47, abs=2e-4)


def test_duty_needs_enough_edges():
    wave = square(TIME, 4e-9, 0.5, VDD)
    with pytest.raises(WaveformError):
        duty_cycle(TIME, wave, VDD / 2, 150e-9, 32)


def test_transition_time_of_linear_edge():
    wave = square(TIME, 4e-9, 0.5, VDD, edge=50e-12)
    rise = transition_time(TIME, wave, 0.1 * VDD, 0.9 * VDD, 1)
    fall = transition_time(TIME, wave, 0.1 * VDD, 0.9 * VDD, -1)
    assert np.median(rise) == pytest.approx(40e-12, abs=2e-12)
    assert np.median(fall) == pytest.approx(40e-12, abs=2e-12)


def test_raw_round_trip(tmp_path):
    waves = {"time": TIME[:1000], "v(a)": np.linspace(0, 1, 1000), "i(vsup)": -np.ones(1000) * 2e-4}
    write_binary_raw(tmp_path / "a.raw", waves)
    read = read_raw(tmp_path / "a.raw")
    assert set(read) == {"time", "v(a)", "i(vsup)"}
    assert read["v(a)"][999] == 1.0
    assert read["i(vsup)"][0] == -2e-4


def test_raw_truncated_fails(tmp_path):
    waves = {"time": TIME[:1000], "v(a)": np.linspace(0, 1, 1000)}
    write_binary_raw(tmp_path / "a.raw", waves)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-800])
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "a.raw")


def test_raw_garbled_or_missing_fails(tmp_path):
    (tmp_path / "b.raw").write_text("this is not a raw file\n")
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "b.raw")
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
