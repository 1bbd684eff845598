# ---------------------------------------------------------------
# phase.py  --  data clock phase scan of the adapted eye
# ---------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from model.dfe import adapt
from model.eye import peak_distortion_height
from model.prbs import prbs


@dataclass
class PhaseScan:
    phase: float                # s, absolute delay from the driver's bit start
    index: int
    phases: np.ndarray
    heights: np.ndarray         # V, adapted eye over eye_bits, no noise
    records: list = field(repr=False)


def best_index(heights):
    """Index of the largest height; the first of equal ones."""
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 1 or heights.size == 0 or not np.all(np.isfinite(heights)):
        raise ValueError("heights must be a non-empty finite 1-D array")
    return int(np.argmax(heights))


def scan_phases(pulse, ui, steps):
    """steps phases over the UI centred on the pulse peak."""
    if steps < 1:
        raise ValueError("steps must be at least 1")
    t, p = pulse
    peak = t[int(np.argmax(p))]
    return peak + (np.arange(steps) - steps // 2) * ui / steps


def choose_phase(pulse, ui, taps, bits, dead_zone, steps=16, noise_sigma=0.0, seed=1,
                 offset=0.0, eye_bits=None):
    """Adapt from codes 0 at each phase and keep the phase of the largest adapted eye.

    The eye is taken over eye_bits, one PRBS7 period unless given, which is the
    pattern that the transistor lane sends.
    """
    eye_bits = prbs(7) if eye_bits is None else eye_bits
    phases = scan_phases(pulse, ui, steps)
    records, heights = [], []
    for phase in phases:
        record = adapt(pulse, ui, phase, taps, bits, dead_zone, noise_sigma=noise_sigma,
                       seed=seed, offset=offset)
        codes = (record.tap1_code, record.tap2_code, record.tap3_code)
        heights.append(peak_distortion_height(pulse, ui, phase, codes, taps, eye_bits))
        records.append(record)
    heights = np.array(heights)
    index = best_index(heights)
    return PhaseScan(phase=float(phases[index]), index=index, phases=phases,
                     heights=heights, records=records)
