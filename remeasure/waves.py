"""Crossings, delays, swing, jitter and toggle judgement."""

import numpy as np


class MeasureError(Exception):
    """A waveform that does not hold what a measurement needs."""


def crossings(time, values):
    """Return the times and senses (1 rising, -1 falling) where values cross zero, linearly interpolated.

    A sample of exactly zero counts as above zero, so a wave that touches zero and turns back
    crosses twice at the touch, and one that passes through zero crosses once.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    index = np.nonzero(rising | falling)[0]

    # Interpolate between the two points about each crossing
    start, end = time[index], time[index + 1]
    low, high = before[index], after[index]
    at = start - low * (end - start) / (high - low)
    return at, np.where(rising[index], 1, -1)


def sample(time, values, at):
    """Return values at a time, linearly interpolated; fail outside the run."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e12:.2f} ps lies outside the run, {time[0] * 1e12:.2f} to {time[-1] * 1e12:.2f} ps")
    return float(np.interp(at, time, values))


def spread(values):
    """Return the largest less the smallest of at least two values."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} delays; a spread needs at least two")
    return float(max(values) - min(values))


def data_delays(time, data, output):
    """Return {"rise": (delay, launch), "fall": ...} from the last data crossing of each sense to the next output crossing of that sense."""
    inputs, input_senses = crossings(time, data)
    outputs, output_senses = crossings(time, output)
    found = {}
    for sense, name in ((1, "rise"), (-1, "fall")):
        launches = inputs[input_senses == sense]
        if not len(launches):
            raise MeasureError(f"the input has no {name} crossing")
        launch = launches[-1]
        later = outputs[(output_senses == sense) & (outputs > launch)]
        if not len(later):
            raise MeasureError(f"no {name} output crossing after the last {name} input crossing at {launch * 1e12:.2f} ps")
        found[name] = (float(later[0] - launch), float(launch))
    return found


def clock_delays(time, clock, output):
    """Return {"rise": (delay, launch), "fall": ...} from the last rising clock crossing whose first output crossing has that sense."""
    ticks, senses = crossings(time, clock)
    ticks = ticks[senses == 1]
    outputs, output_senses = crossings(time, output)
    found = {}

    # Keep the latest clock edge of each output sense
    for at, tick in enumerate(ticks):
        end = ticks[at + 1] if at + 1 < len(ticks) else np.inf
        inside = np.nonzero((outputs > tick) & (outputs < end))[0]
        if len(inside):
            first = inside[0]
            found[int(output_senses[first])] = (float(outputs[first] - tick), float(tick))
    for sense, name in ((1, "rise"), (-1, "fall")):
        if sense not in found:
            raise MeasureError(f"no rising clock crossing is followed by a {name} output crossing")
    return {"rise": found[1], "fall": found[-1]}


def swing(time, positive, negative, launches, lead=5e-12):
    """Return the smaller rail's swing: each rail read `lead` before the two launches, as the magnitude of the difference."""
    first, second = launches
    rails = []
    for rail in (positive, negative):
        rails.append(abs(sample(time, rail, first - lead) - sample(time, rail, second - lead)))
    return min(rails)


def pattern_jitter(time, output, bits, interval, first, last):
    """Return the peak-to-peak delay from each judged bit boundary with a change to the next output crossing.

    The output must cross once for each input change after `first` bits, or the delays
    would pair the wrong edges.
    """
    outputs, _ = crossings(time, output)
    changes = [k for k in range(first, len(bits)) if bits[k] != bits[k - 1]]
    after = outputs[outputs > first * interval]
    if len(after) != len(changes):
        raise MeasureError(f"{len(after)} output crossings after {first} bits where the input changes {len(changes)} times")

    # Time each judged change from its ideal boundary
    delays = []
    for k in changes:
        if k > last:
            break
        boundary = k * interval
        later = outputs[outputs > boundary]
        delays.append(later[0] - boundary)
    return spread(delays)


def clock_jitter(time, clock, output, start, expected):
    """Return the peak-to-peak delay from the latest rising clock crossing to each output crossing after `start`.

    The output must cross `expected` times after `start`, once at most for each clock edge.
    """
    ticks, senses = crossings(time, clock)
    ticks = ticks[senses == 1]
    outputs, _ = crossings(time, output)
    outputs = outputs[outputs > start]
    if len(outputs) != expected:
        raise MeasureError(f"{len(outputs)} output crossings after {start * 1e12:.1f} ps where the data make {expected}")

    # Pair each output crossing with its clock edge
    delays, owners = [], []
    for at in outputs:
        earlier = ticks[ticks < at]
        if not len(earlier):
            raise MeasureError(f"the output crosses at {at * 1e12:.2f} ps before any rising clock crossing")
        owners.append(earlier[-1])
        delays.append(at - earlier[-1])
    if len(set(owners)) != len(owners):
        raise MeasureError("one clock edge is followed by two output crossings")
    return spread(delays)


def divides(time, positive, negative, start, stop, count=64, least=0.25):
    """Return (passes, reason) of a divider output judged between `start` and `stop`.

    It passes when the differential output crosses zero exactly `count` times and each rail's
    extreme between two crossings differs from the one before by at least `least` volts.
    """
    time = np.asarray(time, dtype=float)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e12:.2f} ps, before the window's end at {stop * 1e12:.2f} ps")
    difference = positive - negative
    at, senses = crossings(time, difference)
    keep = (at > start) & (at < stop)
    at, senses = at[keep], senses[keep]
    if len(at) != count:
        return False, f"{len(at)} output crossings where a divider makes {count}"

    # Take each rail's extreme between two crossings
    smallest = np.inf
    for rail, polarity in ((positive, 1), (negative, -1)):
        extremes = []
        for begin, end, sense in zip(at[:-1], at[1:], senses[:-1]):
            inside = (time > begin) & (time < end)
            if not inside.any():
                raise MeasureError(f"no time point between the crossings at {begin * 1e12:.3f} and {end * 1e12:.3f} ps")
            extremes.append(rail[inside].max() if sense * polarity > 0 else rail[inside].min())
        smallest = min(smallest, float(np.abs(np.diff(extremes)).min()))
    if smallest < least:
        return False, f"{count} crossings, but a rail swings only {smallest * 1e3:.1f} mV"
    return True, f"{count} crossings, each rail swings at least {smallest * 1e3:.1f} mV"


def follows(time, positive, negative, frequency, settle=8, judged=64, least=0.25):
    """Return (passes, reason) of a buffer output: each rail's max - min in each judged cycle at least `least` volts."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    stop = (settle + judged) * period
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e12:.2f} ps, before the last judged cycle ends at {stop * 1e12:.2f} ps")

    # Take each rail's swing in each judged cycle
    smallest = np.inf
    for cycle in range(settle, settle + judged):
        inside = (time >= cycle * period) & (time <= (cycle + 1) * period)
        if inside.sum() < 2:
            raise MeasureError(f"cycle {cycle} holds fewer than two time points")
        for rail in (positive, negative):
            smallest = min(smallest, float(rail[inside].max() - rail[inside].min()))
    if smallest < least:
        return False, f"a rail swings only {smallest * 1e3:.1f} mV in a judged cycle"
    return True, f"each rail swings at least {smallest * 1e3:.1f} mV in each judged cycle"
