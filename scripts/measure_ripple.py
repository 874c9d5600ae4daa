#!/usr/bin/env python3
# =============================================================================
# measure_ripple.py  calibrated duty shift under a supply square wave
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_top import code_at  # noqa: E402
from waveform import WaveformError, crossings, duty_between, vector  # noqa: E402

RIPPLE_HZ = 13e6
RIPPLE_PERIODS = 4
SETTLE = 30e-9


def calibration_done(time, waves, half):
    done = crossings(time, vector(waves, "cal_done"), half, 1)
    if not len(done):
        raise WaveformError("CAL_DONE never rises")
    return float(done[0])


def faults_after(time, waves, half, start):
    return int(any(level > half for level in vector(waves, "cal_fault")[time > start]))


def measure_held(waves, vdd):
    """Duty of the quietly calibrated code before and after the wave starts."""
    time = vector(waves, "time")
    fast = vector(waves, "xana.fast")
    half = vdd / 2
    window = RIPPLE_PERIODS / RIPPLE_HZ
    done = calibration_done(time, waves, half)
    wave_on = crossings(time, vector(waves, "ripple_on"), half, 1)
    if not len(wave_on):
        raise WaveformError("the wave never starts")
    wave_on = float(wave_on[0])
    if not done < wave_on - window - SETTLE or time[-1] < wave_on + SETTLE + window:
        raise WaveformError("the quiet and held windows do not fit between calibration and the end")
    quiet = duty_between(time, fast, half, wave_on - window - SETTLE, wave_on - SETTLE)
    held = duty_between(time, fast, half, wave_on + SETTLE, wave_on + SETTLE + window)
    return {
        "duty_quiet_pct": 100 * quiet,
        "shift_held_pct": 100 * abs(held - quiet),
        "code_quiet": code_at(waves, time, wave_on, vdd),
        "faults_quiet": faults_after(time, waves, half, done),
    }


def measure_recalibrated(waves, vdd, quiet_pct):
    """Duty of a calibration made under the wave, against the quiet one."""
    time = vector(waves, "time")
    fast = vector(waves, "xana.fast")
    half = vdd / 2
    window = RIPPLE_PERIODS / RIPPLE_HZ
    done = calibration_done(time, waves, half)
    wave = vector(waves, "ripple_on")
    if not np.all(wave[(time > 10e-9) & (time < done)] > half):
        raise WaveformError("the wave is off during the calibration")
    slow_rises = crossings(time, vector(waves, "clk_slow"), half, 1)
    later = slow_rises[slow_rises > done]
    if len(later) < 2 or time[-1] < later[1] + window:
        raise WaveformError("the run ends before the window after the calibration")
    start = float(later[1])
    rippled = duty_between(time, fast, half, start, start + window)
    return {
        "duty_ripple_pct": 100 * rippled,
        "shift_recal_pct": abs(100 * rippled - quiet_pct),
        "code_ripple": code_at(waves, time, start, vdd),
        "faults_ripple": faults_after(time, waves, half, done),
    }



def combine(held, recalibrated):
    """Both runs' figures, with the larger shift as the bench's result."""
    figures = {**held, **recalibrated}
    figures["duty_shift_pct"] = max(held["shift_held_pct"], recalibrated["shift_recal_pct"])
    return figures
