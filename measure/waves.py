"""Waveform crossings and averages"""
import numpy as np

from measure.wrdata import MeasureError


def crossings(time, value, level, direction=0, start=None, stop=None):
    """Return the times where a waveform crosses a level.

    direction is +1 for rising, -1 for falling, 0 for both. The crossing is
    interpolated linearly between the two points that bracket it.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    above = value > 0
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if (direction > 0 and not rising) or (direction < 0 and rising):
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if start is not None and moment < start:
            continue
        if stop is not None and moment > stop:
            continue
        found.append(moment)
    return found


def sample(time, value, moment):
    """Return the waveform at one moment, interpolated."""
    time = np.asarray(time, float)
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"sample at {moment:.4g} s lies outside the run")
    return float(np.interp(moment, time, value))


def average(time, value, start, stop):
    """Return the time average of a waveform between two moments."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"average window {start:.4g}..{stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


# time after sense-enable over which the amplifiers' kickback is taken
KICK_WINDOW = 0.5e-9


def replica_at_sense(waves, moment):
    """Return the replica differential (rblb less rbl) at moment and the common-mode kick after it, in volts."""
    time, rbl = (np.asarray(values) for values in waves["rbl"])
    rblb = np.interp(time, *waves["rblb"])
    common = 0.5 * (rbl + rblb)
    inside = (time >= moment) & (time <= moment + KICK_WINDOW)
    if not np.any(inside):
        raise MeasureError(f"no replica samples in the {KICK_WINDOW * 1e9:.1f} ns after sense-enable")
    differential = sample(*waves["rblb"], moment) - sample(*waves["rbl"], moment)
    kick = float(np.interp(moment, time, common) - np.min(common[inside]))
    return differential, kick


def wordline_off(wave, raised, stop, supply):
    """Return when a wordline that rose at raised first falls below a tenth of the supply, before stop."""
    fallen = crossings(*wave, 0.1 * supply, -1, start=raised, stop=stop)
    if not fallen:
        raise MeasureError(f"the wordline that rose at {raised * 1e9:.2f} ns does not fall below a tenth of the supply")
    return fallen[0]
