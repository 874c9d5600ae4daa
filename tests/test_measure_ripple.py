# =============================================================================
# test_measure_ripple.py  duty shift figures from synthetic runs
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_ripple import combine, measure_held, measure_recalibrated  # noqa: E402
from signals import square, step  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.8
DONE, WAVE_ON, END = 2.0e-6, 2.45e-6, 2.9e-6


def common(time, fast, done, ripple_on, code=75):
    waves = {
        "time": time, "v(xana.fast)": fast, "v(cal_done)": step(time, done, VDD),
        "v(cal_fault)": np.zeros_like(time), "v(ripple_on)": ripple_on,
        "v(clk_slow)": square(time, 50e-9, 0.5, VDD, edge=60e-12, delay=10e-9),
    }
    for bit in range(8):
        waves[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return waves


def held_run(quiet=0.498, held=0.505, wave_on=WAVE_ON, done=DONE):
    time = np.arange(0, END, 5e-12)
    fast = np.where(time < wave_on, square(time, 4e-9, quiet, VDD, edge=40e-12),
                    square(time, 4e-9, held, VDD, edge=40e-12))
    return common(time, fast, done, step(time, wave_on, VDD))


def recalibrated_run(duty=0.499, wave=True, done=DONE):
    time = np.arange(0, END, 5e-12)
    fast = square(time, 4e-9, duty, VDD, edge=40e-12)
    return common(time, fast, done, np.full_like(time, VDD * wave), code=80)


def test_held_figures():
    figures = measure_held(held_run(), VDD)
    assert figures["duty_quiet_pct"] == pytest.approx(49.8, abs=0.01)
    assert figures["shift_held_pct"] == pytest.approx(0.7, abs=0.01)
    assert figures["code_quiet"] == 75


def test_held_shift_downwards_counts_too():
    assert measure_held(held_run(held=0.494), VDD)["shift_held_pct"] == pytest.approx(0.4, abs=0.01)


def test_recalibrated_against_quiet():
    figures = measure_recalibrated(recalibrated_run(duty=0.503), VDD, 49.8)
    assert figures["duty_ripple_pct"] == pytest.approx(50.3, abs=0.01)
    assert figures["shift_recal_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["code_ripple"] == 80
    assert measure_recalibrated(recalibrated_run(duty=0.493), VDD, 49.8)["shift_recal_pct"] == pytest.approx(0.5, abs=0.01)


def test_larger_shift_wins_in_both_orders():
    held = measure_held(held_run(held=0.505), VDD)
    small = measure_recalibrated(recalibrated_run(duty=0.499), VDD, held["duty_quiet_pct"])
    assert combine(held, small)["duty_shift_pct"] == pytest.approx(0.7, abs=0.01)
    quiet_held = measure_held(held_run(held=0.499), VDD)
    large = measure_recalibrated(recalibrated_run(duty=0.505), VDD, quiet_held["duty_quiet_pct"])
    assert combine(quiet_held, large)["duty_shift_pct"] == pytest.approx(0.7, abs=0.01)


def test_missing_calibration_fails():
    with pytest.raises(WaveformError):
        measure_held(held_run(done=9e-6), VDD)
    with pytest.raises(WaveformError):
        measure_recalibrated(recalibrated_run(done=9e-6), VDD, 50.0)


def test_wave_off_during_calibration_fails():
    with pytest.raises(WaveformError):
        measure_recalibrated(recalibrated_run(wave=False), VDD, 50.0)


def test_windows_that_do_not_fit_fail():
    with pytest.raises(WaveformError):
        measure_held(held_run(wave_on=2.1e-6), VDD)
