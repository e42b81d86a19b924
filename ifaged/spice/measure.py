import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(time, wave, level, rising, start=None, stop=None):
    """times where the wave passes level in the given sense, by linear interpolation"""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two points or more")
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def last_crossing(time, wave, level, rising, start=None, stop=None):
    found = crossings(time, wave, level, rising, start, stop)
    if found.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V after {start} s")
    return float(found[-1])


def edge(time, wave, vdd, rising, start, thresholds, derate=1.0):
    """50% time and transition of an output edge that starts after start"""
    lower, upper = thresholds["slew_lower"] / 100.0, thresholds["slew_upper"] / 100.0
    middle = thresholds["output"] / 100.0
    final = float(wave[-1])
    target = vdd if rising else 0.0
    if abs(final - target) > 0.1 * vdd:
        raise MeasureError(f"output ends at {final:.3f} V, not within 10% of {target:.3f} V")
    t_mid = last_crossing(time, wave, middle * vdd, rising, start)
    t_low = last_crossing(time, wave, lower * vdd, rising, start)
    t_high = last_crossing(time, wave, upper * vdd, rising, start)
    span = (t_high - t_low) if rising else (t_low - t_high)
    if span <= 0:
        raise MeasureError("slew thresholds crossed out of order")
    return t_mid, span / derate


def charge(time, current, start, stop):
    """integral of current from start to stop, trapezoidal on the simulator's points"""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))
