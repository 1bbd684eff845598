# ---------------------------------------------------------------
# pulse.py  --  step response file to pulse response
# ---------------------------------------------------------------
import csv
import math
import pathlib

import numpy as np

MIN_ROWS          = 16
GRID_PER_UI       = 128
SETTLE_FRACTION   = 0.01
SETTLE_MARGIN_UI  = 4


def load_step(path):
    """Read a step response s(t) (header time_s,volts) as two float arrays."""
    path = pathlib.Path(path)
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["time_s", "volts"]:
        raise ValueError(f"{path}: header must be time_s,volts")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not cell.strip() for cell in row):
            continue
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: expected two columns")
        try:
            values.append((float(row[0]), float(row[1])))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None

    if len(values) < MIN_ROWS:
        raise ValueError(f"{path}: {len(values)} rows, at least {MIN_ROWS} needed")
    t, s = np.array(values).T
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(s))):
        raise ValueError(f"{path}: values must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time must increase strictly")
    if t[0] > 0:
        raise ValueError(f"{path}: record must start at or before the step (t <= 0)")
    return t, s


def _check_step(t, s, ui):
    t = np.asarray(t, dtype=float)
    s = np.asarray(s, dtype=float)
    if t.ndim != 1 or t.shape != s.shape or len(t) < 2:
        raise ValueError("t and s must be equal 1-D arrays")
    if not ui > 0:
        raise ValueError("ui must be positive")
    if t[-1] - t[0] < 2 * ui:
        raise ValueError("step record shorter than two UI")
    return t, s


def pulse_from_step(t, s, ui):
    """p(t) = (s(t) - s(t - ui)) / 2 on a uniform grid of ui / 128."""
    t, s = _check_step(t, s, ui)
    dt = ui / GRID_PER_UI
    grid = t[0] + dt * np.arange(int(math.floor((t[-1] - t[0]) / dt)) + 1)

    # s before the record is its first sample (the -1 steady state)
    now = np.interp(grid, t, s)
    before = np.interp(grid - ui, t, s, left=s[0])
    return grid, (now - before) / 2


def settling_ui(pulse, ui, instant, fraction=SETTLE_FRACTION, margin=SETTLE_MARGIN_UI):
    """Whole UI after the main cursor from which |p| stays under fraction of it.

    The record must run on for margin UI beyond that point, or the tail is
    unknown and a ValueError is raised.
    """
    t, p = pulse
    main = float(np.interp(instant, t, p))
    if main <= 0:
        raise ValueError("main cursor is not positive")
    loud = np.flatnonzero((np.abs(p) >= fraction * main) & (t >= instant))
    last = t[loud[-1]] if loud.size else instant
    count = int(math.floor((last - instant) / ui)) + 1
    if instant + (count + margin) * ui > t[-1]:
        raise ValueError(f"pulse record ends {(t[-1] - instant) / ui:.1f} UI after the main cursor, "
                         f"before its tail has stayed under {fraction:.0%} of it for {margin} UI")
    return count


def sample(pulse, times):
    """p at arbitrary instants, zero outside the record."""
    t, p = pulse
    return np.interp(times, t, p, left=0.0, right=0.0)


def slope(pulse, times):
    """dp/dt at arbitrary instants, zero outside the record."""
    t, p = pulse
    return np.interp(times, t, np.gradient(p, t), left=0.0, right=0.0)


def cursor_indices(pulse, ui, instant):
    """Indices j with instant + j * ui inside the record."""
    t, _ = pulse
    first = int(math.ceil((t[0] - instant) / ui - 1e-9))
    last = int(math.floor((t[-1] - instant) / ui + 1e-9))
    if first > 0 or last < 0:
        raise ValueError(f"instant {instant:.4g} s lies outside the pulse record")
    return np.arange(first, last + 1)


def cursors(pulse, ui, instant):
    """Cursor indices j and values p(instant + j * ui)."""
    j = cursor_indices(pulse, ui, instant)
    return j, sample(pulse, instant + j * ui)
