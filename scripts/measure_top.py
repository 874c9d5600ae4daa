#!/usr/bin/env python3
# =============================================================================
# measure_top.py  figures of the whole-circuit calibration run
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, duty_between, level_at, read_raw, transition_time, vector  # noqa: E402

POWER_CYCLES = 4           # slow cycles in the duty and power window
LOGIC_CAPTURE_NS = 1.0     # clock insertion plus hold of the calibrator's registers
FIRST_VOTED_CYCLE = 7      # slow cycles after release before the first window the search reads
SAMPLER_APERTURE = 300e-12 # the sampler takes D up to about 190 ps after its clock edge (sampler bench, fs)
CALIBRATION_LIMIT = 40     # slow cycles from release to CAL_DONE, the specification's limit
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def code_at(waves, time, when, vdd):
    return sum(1 << (7 - index) for index, name in enumerate(CODE_BITS) if level_at(time, vector(waves, name), when) > vdd / 2)


def measure(waves, vdd):
    """The top bench's figures, from the waveforms of one run."""
    time = vector(waves, "time")
    half = vdd / 2
    slow = vector(waves, "clk_slow")
    fast = vector(waves, "xana.fast")
    figures = {}

    # Calibration starts at the last release of RST_N or EN before CAL_DONE
    done = crossings(time, vector(waves, "cal_done"), half, 1)
    releases = np.concatenate([crossings(time, vector(waves, name), half, 1) for name in ("rst_n_mon", "en")])
    releases = releases[releases < (done[0] if len(done) else time[-1])]
    if not len(releases):
        raise WaveformError("neither RST_N nor EN rises before calibration")
    release = float(releases.max())
    slow_edges = crossings(time, slow, half, 1)
    done = done[done > release]
    end = time[-1]
    fault = level_at(time, vector(waves, "cal_fault"), end) > half
    figures["cal_fault"] = int(fault)

    # A calibration that never ends is a figure, the slow cycles run without
    # CAL_DONE, if the run went on past the specification's 40 cycles
    if not len(done):
        cycles = int(np.sum(slow_edges > release))
        if cycles <= CALIBRATION_LIMIT:
            raise WaveformError(f"CAL_DONE never rises, and the run ends {cycles} slow cycles after the release")
        figures["cal_cycles"] = cycles
        figures["works"] = 0
        return figures
    done = float(done[0])

    # Cycles, code and flags
    figures["cal_cycles"] = int(np.sum((slow_edges > release) & (slow_edges <= done + 1e-9)))
    final = code_at(waves, time, end, vdd)
    figures["final_code"] = final

    # Running part after calibration
    after = slow_edges[slow_edges > done]
    if len(after) < 2:
        raise WaveformError(f"only {len(after)} slow edges after calibration")
    slow_period = float(np.mean(np.diff(slow_edges[-POWER_CYCLES:])))
    fast_rises = crossings(time, fast, half, 1)
    fast_after = fast_rises[fast_rises > after[0]]
    figures["slow_mhz"] = 1e-6 / slow_period
    figures["fast_mhz"] = 1e-6 / float(np.mean(np.diff(fast_after)))

    # Duty and supply power over the same whole slow cycles, since the slow
    # edges' kicks modulate the duty within each slow period
    window = after[: POWER_CYCLES + 1]
    if len(window) < POWER_CYCLES + 1:
        raise WaveformError(f"only {len(window) - 1} slow cycles after calibration, {POWER_CYCLES} needed")
    duty = duty_between(time, fast, half, window[0], window[-1])
    figures["duty_pct"] = 100 * duty
    figures["duty_error_pct"] = abs(100 * duty - 50)

    inside = (time >= window[0]) & (time <= window[-1])
    supply = vector(waves, "vdd") * -vector(waves, "i(vsup)")
    figures["power_uw"] = 1e6 * float(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # Oscillator swing
    steady = time > after[0]
    swings = []
    for name in ("xana.fast_raw", "clk_slow"):
        wave = vector(waves, name)[steady]
        swings.append(wave.min() < 0.1 * vdd and wave.max() > 0.9 * vdd)

    # Sampler: Q after each slow edge equals D at that edge. A slow edge with a
    # fast edge inside the sampler's aperture is not checked.
    bit = vector(waves, "bit")
    misses = 0
    fast_falls = crossings(time, fast, half, -1)
    fast_edges = np.sort(np.concatenate([fast_rises, fast_falls]))
    checked = 0
    for edge in after[:-1]:
        nearest = np.min(np.abs(fast_edges - edge)) if len(fast_edges) else np.inf
        if nearest < SAMPLER_APERTURE:
            continue
        checked += 1
        d_level = level_at(time, fast, edge) > half
        q_level = level_at(time, bit, edge + slow_period / 2) > half
        misses += d_level != q_level
    figures["sampler_misses"] = misses

    # Capture margin: WIN stays valid after each slow edge
    holds = []
    win_h, win_l = vector(waves, "win_h"), vector(waves, "win_l")
    for edge in slow_edges[slow_edges > release][1:]:
        drops = [falls[falls > edge] for falls in (crossings(time, win_h, half, -1), crossings(time, win_l, half, -1))]
        held_high = level_at(time, win_h, edge) > half or level_at(time, win_l, edge) > half
        later = [times[0] for times in drops if len(times)]
        if held_high and later:
            holds.append(min(later) - edge)
    if not holds:
        raise WaveformError("no slow edge with a held WIN signal")
    figures["capture_margin_ns"] = 1e9 * min(holds) - LOGIC_CAPTURE_NS

    # Firing margin: both chains fire before the next slow edge, in every
    # cycle from the first window that the search reads to the last, which
    # ends at the slow edge that sets CAL_DONE; from CAL_DONE on the monitor
    # is held
    margins = []
    request_falls = [crossings(time, vector(waves, name), half, -1) for name in ("xana.xmon.req_h", "xana.xmon.req_l")]
    cycle_edges = slow_edges[(slow_edges > release) & (slow_edges <= done)][FIRST_VOTED_CYCLE:]
    if len(cycle_edges) < 2:
        raise WaveformError("no window that the search reads before CAL_DONE")
    for start, stop in zip(cycle_edges[:-1], cycle_edges[1:]):
        fired = [times[(times > start) & (times < stop)] for times in request_falls]
        if all(len(times) for times in fired):
            latest = max(times[0] for times in fired) - start
            margins.append(100 * (1 - latest / (stop - start)))
        else:
            margins.append(-100.0)
    figures["fire_margin_pct"] = min(margins)

    # Edge time at the sampler input
    steady_time, steady_fast = time[steady], fast[steady]
    edges = np.concatenate([transition_time(steady_time, steady_fast, 0.1 * vdd, 0.9 * vdd, 1),
                            transition_time(steady_time, steady_fast, 0.1 * vdd, 0.9 * vdd, -1)])
    if not len(edges):
        raise WaveformError("no whole edge at the sampler input")
    figures["edge_ps"] = 1e12 * float(edges.max())

    works = not fault and 1 <= final <= 254 and all(swings) and misses == 0 and checked > 0
    figures["works"] = int(works)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    figures = measure(read_raw(folder / "top.raw"), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
