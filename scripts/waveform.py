# =============================================================================
# waveform.py  ngspice raw files and edge measurements
# =============================================================================

import numpy as np


class WaveformError(Exception):
    pass


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """The first plot of an ngspice raw file (binary or ASCII) as {name: array}."""
    with open(path, "rb") as stream:
        data = stream.read()
    names, points, binary, body, variable_count = [], None, None, None, None
    lines = iter(data.split(b"\n"))
    offset = 0
    for raw_line in lines:
        offset += len(raw_line) + 1
        line = raw_line.decode("latin-1").strip()
        key = line.split(":", 1)[0].lower()
        if key == "flags" and "complex" in line.lower():
            raise WaveformError(f"{path}: complex data is not read")
        if key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variable_count is None:
                raise WaveformError(f"{path}: variables listed before their count")
            for raw_variable in lines:
                offset += len(raw_variable) + 1
                words = raw_variable.decode("latin-1").split()
                if len(words) < 3 or not words[0].isdigit():
                    raise WaveformError(f"{path}: garbled variable line {raw_variable!r}")
                names.append(words[1].lower())
                if len(names) == variable_count:
                    break
        elif key == "no. variables":
            variable_count = int(line.split(":", 1)[1])
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break
    if not names or points is None or body is None:
        raise WaveformError(f"{path}: not an ngspice raw file")
    if binary:
        values = np.frombuffer(body, dtype="<f8")
        if values.size < points * len(names):
            raise WaveformError(f"{path}: {values.size} values for {points} points of {len(names)} vectors")
        values = values[: points * len(names)].reshape(points, len(names))
    else:
        numbers = [float(word.split()[-1]) for word in body.decode("latin-1").split("\n") if word.strip()]
        if len(numbers) < points * len(names):
            raise WaveformError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
        values = np.array(numbers[: points * len(names)]).reshape(points, len(names))
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name):
    """A vector by its ngspice name, with or without v( )."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"no vector {name} in the raw file")


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def duty_cycle(time, value, level, start, periods):
    """Duty over a whole number of periods, from the first rising edge after start."""
    rises = crossings(time, value, level, 1)
    falls = crossings(time, value, level, -1)
    rises = rises[rises >= start]
    if len(rises) < periods + 1:
        raise WaveformError(f"only {len(rises)} rising edges after {start:.4g} s, {periods + 1} needed")
    first, last = rises[0], rises[periods]
    high = 0.0
    for rise in rises[:periods]:
        later = falls[falls > rise]
        if not len(later) or later[0] > last:
            raise WaveformError(f"no falling edge after the rise at {rise:.6g} s")
        high += later[0] - rise
    return high / (last - first)


def duty_between(time, value, level, start, stop):
    """Duty over the whole periods that lie between start and stop."""
    rises = crossings(time, value, level, 1)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two rising edges between {start:.4g} and {stop:.4g} s")
    return duty_cycle(time, value, level, inside[0], len(inside) - 1)


def transition_time(time, value, low, high, direction):
    """Each edge's time from low to high level (rising) or high to low (falling)."""
    if direction > 0:
        starts, ends = crossings(time, value, low, 1), crossings(time, value, high, 1)
    else:
        starts, ends = crossings(time, value, high, -1), crossings(time, value, low, -1)
    times = []
    for start in starts:
        later = ends[ends >= start]
        if len(later):
            times.append(later[0] - start)
    return np.array(times)
