import math


class MeasureError(Exception):
    pass


def crossing(times, values, level, rising, start=0.0):
    """First time after start at which the waveform reaches level in the given direction."""
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising:
            crossed = before < level <= after
        else:
            crossed = before > level >= after
        if not crossed:
            continue
        t0, t1 = times[index - 1], times[index]
        moment = t0 + (t1 - t0) * (level - before) / (after - before)
        if moment >= start:
            return moment
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {start:.4g} s")


def transition(times, values, vdd, rising, start, low=0.2, high=0.8):
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(times, values, first * vdd, rising, start)
    t_second = crossing(times, values, second * vdd, rising, t_first)
    return t_second - t_first


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the simulated {times[0]:.4g} to {times[-1]:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def integrate(times, values, start, end):
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the simulated time")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def slowest(delays):
    """Key of the greatest delay; the first one listed wins a tie."""
    if not delays:
        raise MeasureError("no side state was measured")
    worst = None
    for key, delay in delays.items():
        if delay is None or math.isnan(delay):
            raise MeasureError(f"side state {key} has no delay")
        if worst is None or delay > delays[worst]:
            worst = key
    return worst
