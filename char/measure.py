import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, rising, after=0.0, before=None):
    """Time of the first crossing of level in one sense after a time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise MeasureError("waveform has no points")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform holds a value that is not a number")
    above = wave >= level if rising else wave <= level
    start = np.searchsorted(time, after, side="left")
    for index in range(max(start, 1), time.size):
        if before is not None and time[index - 1] > before:
            break
        if above[index] and not above[index - 1]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if found >= after and (before is None or found <= before):
                return found
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4f} V after {after * 1e12:.1f} ps")


def edge(time, wave, low, high, rising, after, threshold, lower, upper, before=None):
    """Time at the threshold and 20-80 style transition time of one edge, in shares of low to high."""
    def at(share):
        return low + share * (high - low)

    middle = crossing(time, wave, at(threshold), rising, after, before)
    if rising:
        first = crossing(time, wave, at(lower), True, after, middle)
        last = crossing(time, wave, at(upper), True, middle, before)
    else:
        first = crossing(time, wave, at(upper), False, after, middle)
        last = crossing(time, wave, at(lower), False, middle, before)
    return middle, last - first


def value_at(time, wave, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when * 1e12:.1f} ps lies outside the run")
    return float(np.interp(when, time, wave))


def integral(time, wave, start, stop):
    """Integral of a waveform from start to stop, trapezoidal on the simulator's points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e12:.1f} to {stop * 1e12:.1f} ps lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def worst(values, larger=True):
    """The largest (or least) of several figures; an empty or non-finite set is an error."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"no worst of {values}")
    return max(values) if larger else min(values)
