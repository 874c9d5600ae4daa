#!/usr/bin/env python3
# =============================================================================
# measure_ripple.py  calibrated duty shift under a supply square wave
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_top import code_at  # noqa: E402
from waveform import WaveformError, crossings, duty_between, read_raw, vector  # noqa: E402

RIPPLE_HZ = 13e6
RIPPLE_PERIODS = 8
SETTLE = 30e-9


def measure(waves, vdd):
    """Duty shift of the held code under the wave, and of a calibration under it."""
    time = vector(waves, "time")
    fast = vector(waves, "xana.fast")
    half = vdd / 2
    window = RIPPLE_PERIODS / RIPPLE_HZ

    done = crossings(time, vector(waves, "cal_done"), half, 1)
    wave_on = crossings(time, vector(waves, "ripple_on"), half, 1)
    disable = crossings(time, vector(waves, "en"), half, -1)
    if len(done) < 2 or not len(wave_on) or not len(disable):
        raise WaveformError(f"{len(done)} calibrations, {len(wave_on)} wave starts, {len(disable)} disables; 2, 1 and 1 needed")
    first, second, wave_on, disable = done[0], done[1], wave_on[0], disable[0]
    if not first < wave_on - window - SETTLE < wave_on + SETTLE + window < disable < second:
        raise WaveformError("the windows overlap: the sequencer's timing does not fit this corner")

    slow_rises = crossings(time, vector(waves, "clk_slow"), half, 1)
    settled = slow_rises[slow_rises > second][1]
    quiet = duty_between(time, fast, half, wave_on - window - SETTLE, wave_on - SETTLE)
    held = duty_between(time, fast, half, wave_on + SETTLE, wave_on + SETTLE + window)
    rippled = duty_between(time, fast, half, settled, settled + window)

    figures = {
        "duty_quiet_pct": 100 * quiet,
        "shift_held_pct": 100 * abs(held - quiet),
        "shift_recal_pct": 100 * abs(rippled - quiet),
        "code_quiet": code_at(waves, time, wave_on, vdd),
        "code_ripple": code_at(waves, time, settled, vdd),
        "faults": int(any(level > half for level in vector(waves, "cal_fault")[time > second])),
    }
    figures["duty_shift_pct"] = max(figures["shift_held_pct"], figures["shift_recal_pct"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    for name, value in measure(read_raw(folder / "ripple.raw"), vdd).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
