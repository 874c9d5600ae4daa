# =============================================================================
# test_measure_ripple.py  duty shift figures from a synthetic run
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_ripple import measure  # noqa: E402
from signals import square, step  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.8
DONE, WAVE_ON, DISABLE, ENABLE, DONE_AGAIN = 2.0e-6, 2.8e-6, 3.5e-6, 3.7e-6, 5.3e-6


def run(quiet=0.498, held=0.505, recalibrated=0.499, second=True):
    time = np.arange(1.5e-6, 6.2e-6, 5e-12)
    fast = np.where(time < WAVE_ON, square(time, 4e-9, quiet, VDD, edge=40e-12),
                    np.where(time < DISABLE, square(time, 4e-9, held, VDD, edge=40e-12),
                             square(time, 4e-9, recalibrated, VDD, edge=40e-12)))
    done = step(time, DONE, VDD) - step(time, DISABLE, VDD) + step(time, DONE_AGAIN, VDD) * second
    waves = {
        "time": time, "v(xana.fast)": fast, "v(cal_done)": done, "v(cal_fault)": np.zeros_like(time),
        "v(ripple_on)": step(time, WAVE_ON, VDD), "v(en)": VDD - step(time, DISABLE, VDD) + step(time, ENABLE, VDD),
        "v(clk_slow)": square(time, 50e-9, 0.5, VDD, edge=60e-12, delay=10e-9),
    }
    for bit in range(8):
        waves[f"v(code{bit})"] = np.full_like(time, VDD * ((75 >> bit) & 1))
    return waves


def test_held_shift_is_the_worst():
    figures = measure(run(), VDD)
    assert figures["duty_quiet_pct"] == pytest.approx(49.8, abs=0.01)
    assert figures["shift_held_pct"] == pytest.approx(0.7, abs=0.01)
    assert figures["shift_recal_pct"] == pytest.approx(0.1, abs=0.01)
    assert figures["duty_shift_pct"] == pytest.approx(0.7, abs=0.01)
    assert figures["code_quiet"] == 75


def test_recalibrated_shift_is_the_worst():
    figures = measure(run(held=0.499, recalibrated=0.505), VDD)
    assert figures["duty_shift_pct"] == pytest.approx(0.7, abs=0.01)
    assert figures["shift_held_pct"] == pytest.approx(0.1, abs=0.01)


def test_shift_downwards_counts_too():
    assert measure(run(held=0.494), VDD)["duty_shift_pct"] == pytest.approx(0.4, abs=0.01)


def test_missing_second_calibration_fails():
    with pytest.raises(WaveformError):
        measure(run(second=False), VDD)
