# =============================================================================
# signals.py  synthetic waveforms with known answers for the tests
# =============================================================================

import numpy as np


def square(time, period, duty, vdd, edge=20e-12, delay=0.0):
    """A square wave with linear edges: rises at delay + k*period, high for duty*period at mid-swing."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.zeros_like(time)
    rising = phase < edge
    wave[rising] = phase[rising] / edge
    wave[(phase >= edge) & (phase < high)] = 1.0
    falling = (phase >= high) & (phase < high + edge)
    wave[falling] = 1 - (phase[falling] - high) / edge
    # Shift so the mid-swing crossings fall at delay + k*period and delay + k*period + high.
    return vdd * np.interp(time + edge / 2, time, wave)


def step(time, when, vdd, edge=50e-12):
    return vdd * np.clip((time - when) / edge + 0.5, 0, 1)


def write_binary_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(data.tobytes())
