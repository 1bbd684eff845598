# ----------------------------------------------------------------------------
# waveform.py  --  crossings, edge jitter and eye of a waveform
# ----------------------------------------------------------------------------
import numpy as np

from .error import (MeasureError, as_bits, as_positive, as_time, as_vector,
                    same_length)

MIN_CROSSINGS = 8
MIN_CLASS = 4


def _waveform(t, v):
    t = as_time(t, "t")
    v = as_vector(v, "v")
    same_length(t, v, "t, v")
    return t, v


def crossings(t, v, level=0.0, direction=0):
    """Times at which v crosses level, linearly interpolated.

    direction is 0 for both, +1 for rising only, -1 for falling only.
    Samples exactly at level belong to neither side. A run of them between
    opposite sides gives one crossing at the middle of the run, and a touch
    that returns to the same side gives none.
    """
    t, v = _waveform(t, v)
    if direction not in (-1, 0, 1):
        raise MeasureError(f"crossings: direction must be -1, 0 or 1, got "
                           f"{direction!r}")
    offset = v - float(level)

    # neighbouring samples off the level
    off_level = np.flatnonzero(offset != 0.0)
    if off_level.size < 2:
        return np.empty(0)
    before = off_level[:-1]
    after = off_level[1:]
    sides = np.sign(offset[off_level])
    changed = sides[:-1] != sides[1:]
    if direction:
        changed &= sides[1:] == direction
    before = before[changed]
    after = after[changed]

    # interpolate adjacent pairs, centre runs on the level
    adjacent = after == before + 1
    times = np.empty(before.size)
    low, high = before[adjacent], after[adjacent]
    fraction = offset[low] / (offset[low] - offset[high])
    times[adjacent] = t[low] + fraction * (t[high] - t[low])
    runs = ~adjacent
    times[runs] = 0.5 * (t[before[runs] + 1] + t[after[runs] - 1])
    return times


def crossing_phases(cross_times, ui, t_ref=0.0):
    """Crossing phases in UI, unwrapped to [-0.5, 0.5) around their mean."""
    times = as_vector(cross_times, "cross_times", MIN_CROSSINGS)
    ui = as_positive(ui, "ui")
    phase = np.mod((times - float(t_ref)) / ui, 1.0)

    # circular mean
    resultant = np.mean(np.exp(2j * np.pi * phase))
    if abs(resultant) > 1e-9:
        centre = np.angle(resultant) / (2 * np.pi)
    else:
        # no mean direction, so cut at the middle of the widest gap
        ordered = np.sort(phase)
        gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
        widest = int(np.argmax(gaps))
        centre = ordered[widest] + 0.5 * gaps[widest] + 0.5
    return np.mod(phase - centre + 0.5, 1.0) - 0.5


def edge_mean(cross_times, ui, t_ref=0.0):
    """Circular mean of the crossing phases against t_ref, in UI within [-0.5, 0.5).

    Negative means that the crossings come early of t_ref + k ui.
    """
    times = as_vector(cross_times, "cross_times", MIN_CROSSINGS)
    ui = as_positive(ui, "ui")
    resultant = np.mean(np.exp(2j * np.pi * (times - float(t_ref)) / ui))
    if abs(resultant) < 1e-6:
        raise MeasureError("edge_mean: crossings have no mean phase")
    return float(np.mod(np.angle(resultant) / (2 * np.pi) + 0.5, 1.0) - 0.5)


def edge_split(t, v, ui, t_ref=0.0, level=0.0):
    """Mean phase of the rising and of the falling crossings, and rising minus falling.

    Each mean is taken as edge_mean against t_ref, in UI. The difference is wrapped
    to [-0.5, 0.5), and positive means that the rising crossings come later.
    """
    rise = edge_mean(crossings(t, v, level, direction=1), ui, t_ref)
    fall = edge_mean(crossings(t, v, level, direction=-1), ui, t_ref)
    return rise, fall, float(np.mod(rise - fall + 0.5, 1.0) - 0.5)


def edge_phases(t, v, ui, t_ref=0.0, level=0.0):
    """Every crossing as its edge number, phase and direction.

    Edge k is the instant t_ref + k ui nearest the crossing, and the phase is the
    crossing's distance from it in UI, within [-0.5, 0.5). Direction is +1 for a
    rising crossing and -1 for a falling one. Arrays are in time order.
    """
    ui = as_positive(ui, "ui")
    rising = crossings(t, v, level, direction=1)
    falling = crossings(t, v, level, direction=-1)
    times = np.concatenate([rising, falling])
    if times.size < MIN_CROSSINGS:
        raise MeasureError(f"edge_phases: {times.size} crossings, need {MIN_CROSSINGS}")
    direction = np.concatenate([np.ones(rising.size, int), -np.ones(falling.size, int)])
    order = np.argsort(times, kind="stable")
    times, direction = times[order], direction[order]
    position = (times - float(t_ref)) / ui
    edge = np.floor(position + 0.5).astype(int)
    return edge, position - edge, direction


def edge_jitter_pp(cross_times, ui, t_ref=0.0):
    """Peak-to-peak spread of the crossing phases, in UI."""
    phases = crossing_phases(cross_times, ui, t_ref)
    return float(phases.max() - phases.min())


def sample(t, v, instants):
    """v linearly interpolated at instants, which must lie within t."""
    t, v = _waveform(t, v)
    instants = as_vector(instants, "instants")
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        raise MeasureError(f"sample: {int(outside.sum())} instants outside "
                           f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return np.interp(instants, t, v)


def sampled_mean(t, v, instants):
    """Mean of v at instants, which must lie within t."""
    return float(np.mean(sample(t, v, as_vector(instants, "instants", MIN_CLASS))))


def _classes(instants, bits):
    instants = as_vector(instants, "instants")
    bits = as_bits(bits, "bits")
    same_length(instants, bits, "instants, bits")
    ones = int(np.count_nonzero(bits))
    zeros = bits.size - ones
    if min(ones, zeros) < MIN_CLASS:
        raise MeasureError(f"eye: {ones} ones and {zeros} zeros, need "
                           f"{MIN_CLASS} of each")
    return instants, bits.astype(bool)


def _inner_height(t, v, instants, ones):
    values = sample(t, v, instants)
    return float(values[ones].min() - values[~ones].max())


def eye_height(t, v, instants, bits):
    """Inner eye height, lowest one minus highest zero. Negative when closed."""
    instants, ones = _classes(instants, bits)
    return _inner_height(t, v, instants, ones)


def eye_width(t, v, instants, bits, ui, steps=64):
    """Open width in UI around the best of steps+1 offsets over +-ui/2.

    The instants are the nominal sampling times, and t must cover them by
    ui/2 on each side. The ends of the open range are interpolated where
    the inner height crosses zero. A range still open at the end of the
    scan stops there. A closed eye gives 0.0.
    """
    instants, ones = _classes(instants, bits)
    ui = as_positive(ui, "ui")
    if (isinstance(steps, bool) or not isinstance(steps, (int, np.integer))
            or steps < 2):
        raise MeasureError(f"eye_width: steps must be an integer >= 2, got "
                           f"{steps!r}")

    offsets = np.linspace(-0.5 * ui, 0.5 * ui, int(steps) + 1)
    heights = np.array([_inner_height(t, v, instants + offset, ones)
                        for offset in offsets])
    best = int(np.argmax(heights))
    if heights[best] <= 0.0:
        return 0.0

    # walk out from the best offset
    left = best
    while left > 0 and heights[left - 1] > 0.0:
        left -= 1
    right = best
    while right < offsets.size - 1 and heights[right + 1] > 0.0:
        right += 1

    # interpolate the zero crossings
    start = offsets[left]
    if left > 0:
        start = _zero(offsets[left - 1], heights[left - 1],
                      offsets[left], heights[left])
    stop = offsets[right]
    if right < offsets.size - 1:
        stop = _zero(offsets[right], heights[right],
                     offsets[right + 1], heights[right + 1])
    return float((stop - start) / ui)


def _zero(x0, y0, x1, y1):
    return x0 + (x1 - x0) * y0 / (y0 - y1)
