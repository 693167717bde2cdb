"""Figures of a read run, from sampled waveforms."""
import numpy as np


class MeasureError(Exception):
    pass


def crossings(t, v, level, rising=True, start=None, stop=None):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise MeasureError("waveform too short or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def sample(t, v, when):
    """Value of v at each time in when."""
    t = np.asarray(t, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(when, t, np.asarray(v, dtype=float))


def bits_at(t, nodes, when, threshold):
    """Word made of the logic levels of nodes (most significant first) at each time."""
    words = np.zeros(np.atleast_1d(when).size, dtype=int)
    for node in nodes:
        words = (words << 1) | (sample(t, node, when) > threshold)
    return words


def bit_errors(read, expected):
    """Wrong bits between two equal-length lists of words."""
    if len(read) != len(expected):
        raise MeasureError("read and expected words differ in count")
    return int(sum(bin((int(a) ^ int(b)) & 0xFF).count("1") for a, b in zip(read, expected)))


def access_ns(t, clk, douts, reads, level):
    """Worst time from clk rising at level to a changing dout bit at level.

    reads is a list of (start, stop) windows, one per read access in order,
    each from its clk rising edge to the next. A bit is timed only on a read
    where its value differs from the one it held before that read.
    """
    worst = None
    for start, stop in reads:
        edges = crossings(t, clk, level, rising=True, start=start - 1e-9, stop=stop)
        if edges.size == 0:
            raise MeasureError(f"no clock edge near {start:g} s")
        edge = edges[0]
        for dout in douts:
            before = sample(t, dout, edge)[0] > level
            after = sample(t, dout, stop)[0] > level
            if before == after:
                continue
            change = crossings(t, dout, level, rising=after, start=edge, stop=stop)
            if change.size == 0:
                raise MeasureError(f"dout changed without a crossing after {edge:g} s")
            delay = change[0] - edge
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no dout bit changed on any read")
    return worst * 1e9


def bl_diff_mv(t, pairs, reads, level):
    """Least bit-line differential, signed by the expected data, when sae crosses level.

    pairs lists (bl, blb, sae) waveforms of each pair, bit 0 first. reads lists
    (start, stop, expected_word) for each read access.
    """
    least = None
    for start, stop, word in reads:
        for bit, (bl, blb, sae) in enumerate(pairs):
            fire = crossings(t, sae, level, rising=True, start=start, stop=stop)
            if fire.size == 0:
                raise MeasureError(f"sae of pair {bit} did not fire between {start:g} and {stop:g} s")
            difference = float(sample(t, bl, fire[0])[0] - sample(t, blb, fire[0])[0])
            sign = 1.0 if (word >> bit) & 1 else -1.0
            value = 1e3 * sign * difference
            least = value if least is None else min(least, value)
    if least is None:
        raise MeasureError("no read to judge")
    return least


def mean_power_mw(t, supplies, start, stop):
    """Mean power delivered by the supplies over [start, stop].

    supplies is a list of (voltage, current) waveforms with the current into
    the source's positive node, as ngspice gives it, so delivered power is -v*i.
    Charge that the circuit pushes back into a source (VHALF's back-flow) is not
    credited, because the source is a regulator that burns it.
    """
    t = np.asarray(t, dtype=float)
    if stop <= start:
        raise MeasureError("empty power window")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few points in the power window")
    total = 0.0
    for voltage, current in supplies:
        power = -np.asarray(voltage, dtype=float)[window] * np.asarray(current, dtype=float)[window]
        power = np.maximum(power, 0.0)
        total += np.trapezoid(power, t[window])
    return 1e3 * total / (t[window][-1] - t[window][0])
