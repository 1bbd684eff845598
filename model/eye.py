# ---------------------------------------------------------------
# eye.py  --  peak-distortion and statistical eye with DFE
# ---------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from model.dfe import symbols
from model.pulse import cursor_indices, cursors, sample, slope
from model.responses import held

PDF_STEP_V     = 20e-6      # voltage grid of the ISI density
TARGET_BER     = 1e-12
WIDTH_STEPS    = 64         # phase steps a UI in the width scan
CROSSING_STEPS = 512        # time steps a UI in the crossing search
LN10           = np.log(10.0)


@dataclass
class StatEye:
    height_ber0: float          # V, worst pattern, no noise
    height_at_ber: float        # V, at target_ber with noise and jitter
    log10_ber: float            # at the eye centre
    width_ui: float             # at target_ber
    sigma: float                # V, noise and jitter together
    jitter_sigma: float         # V, jitter part alone
    target_ber: float


@dataclass
class MarginScan:
    shifts: np.ndarray          # s, sampling clock moved from the data phase
    log10_ber: np.ndarray       # at the threshold
    heights: np.ndarray         # V, at target_ber with noise and jitter


def residuals(pulse, ui, phase, codes, taps):
    """Main cursor and the residual ISI cursors after the DFE (every tap settled)."""
    j, h = cursors(pulse, ui, phase)
    if not np.any(j == 0):
        raise ValueError("phase lies outside the pulse record")
    w1, w2, w3 = taps.weights(codes)
    residual = h.copy()
    residual[j == 1] -= w1
    residual[j == 2] -= w2
    if w3:
        if not np.any(j == 3):
            raise ValueError("the pulse record ends before the third post-cursor")
        residual[j == 3] -= w3
    return float(h[j == 0][0]), residual[j != 0], j[j != 0]


def peak_distortion_height(pulse, ui, phase, codes, taps, bits=None):
    """Inner eye height (lowest one minus highest zero), no noise.

    bits=None takes the worst of all patterns, 2 (h0 - sum |r_j|). Given bits,
    that pattern is repeated and the DFE is fed by the sent bits. The comparison
    with the transistor lane passes one PRBS7 period, the pattern that the lane sends.
    """
    main, residual, j = residuals(pulse, ui, phase, codes, taps)
    if bits is None:
        return 2.0 * (main - np.sum(np.abs(residual)))

    a = symbols(bits)
    if a.min() == a.max():
        raise ValueError("pattern holds ones only or zeros only")
    y = main * a
    for index, value in zip(j, residual):
        y = y + value * np.roll(a, index)
    return float(y[a > 0].min() - y[a < 0].max())


def isi_density(residual, step=PDF_STEP_V):
    """Density of sum_j a_j r_j over equiprobable a_j = +-1, on a grid of step."""
    density = np.array([1.0])
    for value in residual:
        shift = int(round(abs(value) / step))
        if shift == 0:
            continue
        wider = np.zeros(density.size + 2 * shift)
        wider[:density.size] += 0.5 * density
        wider[2 * shift:] += 0.5 * density
        density = wider
    levels = (np.arange(density.size) - (density.size - 1) / 2) * step
    keep = density > 0
    return levels[keep], density[keep]


def _logsumexp(x):
    peak = np.max(x)
    if not np.isfinite(peak):
        return peak
    return peak + np.log(np.sum(np.exp(x - peak)))


def _log_tail_below(threshold, levels, log_weight, sigma):
    """ln P(level + n < threshold), n Gaussian."""
    if sigma == 0:
        mass = np.exp(log_weight)[levels < threshold].sum()
        return np.log(mass) if mass > 0 else -np.inf
    return _logsumexp(log_weight + log_ndtr((threshold - levels) / sigma))


def _inner_at_ber(levels, log_weight, sigma, target):
    """Lowest one level met with probability target, by bisection (V)."""
    if sigma == 0:
        return float(levels.min())
    low, high = levels.min() - 40 * sigma, levels.max() + 40 * sigma
    goal = np.log(target)
    for _ in range(40):
        middle = (low + high) / 2
        if _log_tail_below(middle, levels, log_weight, sigma) < goal:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _point(pulse, ui, phase, codes, taps, noise_sigma, jitter_rms, offset, target):
    """Height at BER 0 and at target, log10 BER at the threshold, sigmas."""
    main, residual, _ = residuals(pulse, ui, phase, codes, taps)

    # Random jitter through the pulse slope: dy = tau * sum_k a_k p'(t - k ui).
    # The tap currents are held by the latches, so they add no slope.
    j = cursor_indices(pulse, ui, phase)
    jitter_sigma = jitter_rms * float(np.sqrt(np.sum(slope(pulse, phase + j * ui) ** 2)))
    sigma = float(np.hypot(noise_sigma, jitter_sigma))

    # a grid of an eighth of sigma keeps the density small without moving the tails
    isi, density = isi_density(residual, max(PDF_STEP_V, sigma / 8))
    log_weight = np.log(density)
    ones = offset + main + isi
    zeros = offset - main + isi

    # errors: a one below the threshold (0 V), a zero above it
    log_one = _log_tail_below(0.0, ones, log_weight, sigma)
    log_zero = _log_tail_below(0.0, -zeros, log_weight, sigma)
    log10_ber = (np.logaddexp(log_one, log_zero) - np.log(2)) / LN10

    height_ber0 = 2.0 * (main - float(np.sum(np.abs(residual))))
    height = _inner_at_ber(ones, log_weight, sigma, target) + _inner_at_ber(-zeros, log_weight, sigma, target)
    return height_ber0, float(height), float(log10_ber), sigma, jitter_sigma


def _open_width(offsets, heights, ui):
    """Open range around offset 0 in UI, ends interpolated at zero height."""
    centre = int(np.argmin(np.abs(offsets)))
    if heights[centre] <= 0:
        return 0.0
    left = centre
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(offsets) - 1 and heights[right + 1] > 0:
        right += 1
    start, stop = offsets[left], offsets[right]
    if left > 0:
        start -= (offsets[left] - offsets[left - 1]) * heights[left] / (heights[left] - heights[left - 1])
    if right < len(offsets) - 1:
        stop += (offsets[right + 1] - offsets[right]) * heights[right] / (heights[right] - heights[right + 1])
    return float(min((stop - start) / ui, 1.0))


def mean_log10(values):
    """log10 of the mean of 10**values over the first axis, for error rates far below 1e-300."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 0 or values.shape[0] == 0:
        raise ValueError("mean_log10 needs at least one value")
    total = np.logaddexp.reduce(values * LN10, axis=0)
    return (total - np.log(values.shape[0])) / LN10


def _check_statistics(noise_sigma, jitter_rms, target_ber):
    if noise_sigma < 0 or jitter_rms < 0:
        raise ValueError("noise and jitter must not be negative")
    if not 0 < target_ber < 0.5:
        raise ValueError("target_ber must lie in (0, 0.5)")


def margin_scan(pulse, ui, phase, codes, taps, noise_sigma, jitter_rms, shifts, offset=0.0,
                target_ber=TARGET_BER):
    """log10 BER and statistical eye height with the whole sampling clock moved by each shift.

    The DFE feedback moves with the clock, so it stays aligned with the data instant.
    """
    _check_statistics(noise_sigma, jitter_rms, target_ber)
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size == 0:
        raise ValueError("shifts must be a non-empty 1-D array")
    points = [_point(pulse, ui, phase + shift, codes, taps, noise_sigma, jitter_rms, offset, target_ber)
              for shift in shifts]
    return MarginScan(shifts=shifts, log10_ber=np.array([point[2] for point in points]),
                      heights=np.array([point[1] for point in points]))


def stat_eye(pulse, ui, phase, codes, taps, noise_sigma, jitter_rms, offset=0.0,
             target_ber=TARGET_BER):
    """Statistical eye at the data instant by convolving the ISI density with Gaussian noise.

    Every residual cursor is taken as an independent, equiprobable +-1 symbol.
    The width comes from a margin scan over one UI either side.
    """
    _check_statistics(noise_sigma, jitter_rms, target_ber)
    args = (codes, taps, noise_sigma, jitter_rms, offset, target_ber)
    height_ber0, height, log10_ber, sigma, jitter_sigma = _point(pulse, ui, phase, *args)

    shifts = ui * np.arange(-WIDTH_STEPS, WIDTH_STEPS + 1) / WIDTH_STEPS
    scan = margin_scan(pulse, ui, phase, codes, taps, noise_sigma, jitter_rms, shifts, offset, target_ber)
    return StatEye(height_ber0=height_ber0, height_at_ber=height, log10_ber=log10_ber,
                   width_ui=_open_width(shifts, scan.heights, ui), sigma=sigma,
                   jitter_sigma=jitter_sigma, target_ber=target_ber)


# ---------------------------------------------------------------
# Crossing spread at the summer output
# ---------------------------------------------------------------

@dataclass
class Crossings:
    spread_ui: float            # peak to peak, first and last crossing of every transition
    rise_mean_ui: float         # mean first crossing of rising transitions, from the edge instant
    fall_mean_ui: float


def _bit_terms(pulse, ui, phase, tau):
    """Bits n around the edge from bit 0 to bit 1 and their pulses there, P[:, n] = p(edge - n ui)."""
    n = -cursor_indices(pulse, ui, phase + ui / 2)
    for needed in (1, 0, -1, -2):
        if not np.any(n == needed):
            raise ValueError("the pulse record ends before two UI after the edge instant")
    edge = phase + ui / 2 + tau
    return n, sample(pulse, edge[:, None] - n[None, :] * ui)


def _tap_curves(responses, taps, codes, ui, tau):
    """-w g(tau) of each tap for every pair, as {(tap, previous, new): curve} on the window."""
    weights = taps.weights(codes)
    if responses is None:
        responses = held((taps.tap1_edge_fraction, taps.tap2_edge_fraction, taps.tap3_edge_fraction), ui)
    after_clock = ui / 2 + tau
    return {(tap, previous, new): -weights[tap - 1] * responses.level(tap, previous, new, after_clock)
            for tap in (1, 2, 3) for previous in (-1, 1) for new in (-1, 1)}


def _first_rise(tau, z):
    """First instant at which z reaches zero from below; None unless z starts below zero."""
    above = np.flatnonzero(z >= 0)
    if above.size == 0 or above[0] == 0:
        return None
    k = above[0]
    return tau[k - 1] + (tau[k] - tau[k - 1]) * (-z[k - 1]) / (z[k] - z[k - 1])


def _last_rise(tau, z):
    """Last instant at which z leaves the region below zero; None unless z ends above it."""
    below = np.flatnonzero(z < 0)
    if below.size == 0 or below[-1] == tau.size - 1:
        return None
    k = below[-1]
    return tau[k] + (tau[k + 1] - tau[k]) * (-z[k]) / (z[k + 1] - z[k])


def crossings(pulse, ui, phase, codes, taps, bits=None, responses=None, offset=0.0):
    """Zero crossings of the summer output around the edge instant, in UI from it.

    Every tap enters as its own response in time after the data clock of bit 0, taken by
    the pair of decisions that it steps between (tap-1 from d[-1] to d[0], tap-2 from d[-2]
    to d[-1], tap-3 from d[-3] to d[-2]); without responses each tap holds its settled share
    at the edge over the whole window. Rising and falling transitions are searched on their
    own, within half a UI either side of the edge instant, with the summer's offset added.
    bits=None takes every history: d[-3] to d[-1] are enumerated and the other bits bound
    the waveform by base +- sum |p_n|. Given bits, that pattern is repeated. A crossing outside
    the window gives a spread of the whole UI.
    """
    steps = CROSSING_STEPS // 2
    tau = ui * np.arange(-steps, steps + 1) / CROSSING_STEPS
    n, terms = _bit_terms(pulse, ui, phase, tau)
    weights = taps.weights(codes)
    if weights[2] and not np.any(n == -3):
        raise ValueError("the pulse record ends before three UI after the edge instant")
    curves = _tap_curves(responses, taps, codes, ui, tau)

    # signed waveforms, rising when multiplied by the direction of their transition
    waves, directions = [], []
    if bits is None:
        known = [index for index in (1, 0, -1, -2, -3) if np.any(n == index)]
        rest = ~np.isin(n, known)
        bound = np.sum(np.abs(terms[:, rest]), axis=1)
        column = {index: np.flatnonzero(n == index)[0] for index in known}
        for direction in (1, -1):
            for history in np.ndindex(2, 2, 2):
                a = {1: direction, 0: -direction, -1: 2 * history[0] - 1, -2: 2 * history[1] - 1,
                     -3: 2 * history[2] - 1}
                base = offset + sum(a[index] * terms[:, column[index]] for index in known)
                base = base + curves[(1, a[-1], a[0])] + curves[(2, a[-2], a[-1])] + curves[(3, a[-3], a[-2])]
                for envelope in (base + direction * bound, base - direction * bound):
                    waves.append(direction * envelope)
                    directions.append(direction)
    else:
        a = symbols(bits)
        if a.min() == a.max():
            raise ValueError("pattern holds ones only or zeros only")
        for k in np.flatnonzero(a != np.roll(a, -1)):
            bit = lambda index: int(a[(k + index) % a.size])
            z = offset + terms @ a[(k + n) % a.size]
            z = z + curves[(1, bit(-1), bit(0))] + curves[(2, bit(-2), bit(-1))] + curves[(3, bit(-3), bit(-2))]
            direction = bit(1)
            waves.append(direction * z)
            directions.append(direction)

    first = [_first_rise(tau, y) for y in waves]
    last = [_last_rise(tau, y) for y in waves]
    if any(time is None for time in first + last):
        return Crossings(spread_ui=1.0, rise_mean_ui=float("nan"), fall_mean_ui=float("nan"))
    times = np.array(first + last) / ui
    first = np.array(first) / ui
    directions = np.array(directions)
    return Crossings(spread_ui=float(times.max() - times.min()),
                     rise_mean_ui=float(first[directions > 0].mean()),
                     fall_mean_ui=float(first[directions < 0].mean()))


def crossing_spread(pulse, ui, phase, codes, taps, bits=None, responses=None, offset=0.0):
    """Peak-to-peak spread of the summer output's zero crossings, in UI (see crossings)."""
    return crossings(pulse, ui, phase, codes, taps, bits, responses, offset).spread_ui
