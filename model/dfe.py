# ---------------------------------------------------------------
# dfe.py  --  bit-true sign-sign tap adaptation from edge samples
# ---------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model.pulse import cursors

WORD_BITS = 16


@dataclass(frozen=True)
class Taps:
    """Tap DACs as seen at the summer output (volts per code, differential)."""

    tap1_lsb: float
    tap2_lsb: float
    tap1_edge_fraction: float = 1.0
    code_limit: int = 63
    # after code_limit, so that positional calls keep code_limit in fourth place
    tap2_edge_fraction: float = 1.0
    # tap3_lsb 0 is a slice whose tap-3 is held at code 0
    tap3_lsb: float = 0.0
    tap3_edge_fraction: float = 1.0
    # g of each tap and pair (previous, new) at the edge sample, [tap][previous][new] with index 0
    # for -1, from the measured responses; None holds each tap at its edge fraction
    edge_levels: tuple = None

    def __post_init__(self):
        if not (self.tap1_lsb > 0 and self.tap2_lsb > 0):
            raise ValueError("tap LSBs must be positive")
        if self.tap3_lsb < 0:
            raise ValueError("tap3_lsb must not be negative")
        for name in ("tap1_edge_fraction", "tap2_edge_fraction", "tap3_edge_fraction"):
            if not 0.0 <= getattr(self, name) <= 1.0:
                raise ValueError(f"{name} must lie in 0..1")
        if self.code_limit < 1:
            raise ValueError("code_limit must be at least 1")
        if self.edge_levels is not None:
            table = np.asarray(self.edge_levels, dtype=float)
            if table.shape != (3, 2, 2) or not np.all(np.isfinite(table)):
                raise ValueError("edge_levels must hold 3 x 2 x 2 finite values")
            object.__setattr__(self, "edge_levels", tuple(tuple(tuple(float(value) for value in row)
                                                                for row in tap) for tap in table))

    @property
    def count(self):
        """Adapted taps: 3, or 2 while tap-3 is held at zero."""
        return 3 if self.tap3_lsb > 0 else 2

    def weights(self, codes):
        """Tap voltages (w1, w2, w3) of codes (c1, c2) or (c1, c2, c3); a missing c3 is 0."""
        code3 = codes[2] if len(codes) > 2 else 0
        return codes[0] * self.tap1_lsb, codes[1] * self.tap2_lsb, code3 * self.tap3_lsb


@dataclass
class AdaptRecord:
    tap1_trace: np.ndarray        # code in effect during each word, then the final code
    tap2_trace: np.ndarray
    tap3_trace: np.ndarray
    tap1_code: int
    tap2_code: int
    tap3_code: int
    tap1_saturated: bool
    tap2_saturated: bool
    tap3_saturated: bool
    converge_ui: int
    tap1_moves: int
    tap2_moves: int
    tap3_moves: int
    decision_errors: int
    ui_count: int


def symbols(bits):
    """Bits 0/1 or -1/+1 as a float array of -1/+1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D array")
    values = set(np.unique(bits).tolist())
    if values <= {0, 1}:
        return 2.0 * bits - 1.0
    if values <= {-1, 1}:
        return bits.astype(float)
    raise ValueError("bits must be 0/1 or -1/+1")


def channel_samples(pulse, ui, instant, a):
    """sum_j a[k - j] p(instant + j ui) for every k, the pattern taken as cyclic."""
    j, h = cursors(pulse, ui, instant)
    x = np.zeros_like(a)
    for index, value in zip(j, h):
        x += value * np.roll(a, index)
    return x


def word_votes(d, e):
    """Votes (vote1, vote2, vote3) of one word.

    d holds D[-3] .. D[W-1] and e holds E[-1] .. E[W-2], all -1/+1 (E = 0 for no sample).
    For every transition D[i] != D[i+1]: vote1 = E[i] D[i], vote2 = E[i] D[i-1],
    vote3 = E[i] D[i-2].
    """
    d = np.asarray(d)
    e = np.asarray(e)
    if d.size != e.size + 3:
        raise ValueError("d must hold three bits more than e")
    before, previous, current, following = d[:-3], d[1:-2], d[2:-1], d[3:]
    transition = current != following
    vote1 = int(np.sum(e * current * transition))
    vote2 = int(np.sum(e * previous * transition))
    vote3 = int(np.sum(e * before * transition))
    return vote1, vote2, vote3


def accumulate(code, acc, votes, dead_zone, limit):
    """One check a word: returns code, accumulator, moved, clipped."""
    acc += votes
    if acc >= dead_zone:
        step = 1
    elif acc <= -dead_zone:
        step = -1
    else:
        return code, acc, False, False
    if abs(code + step) > limit:
        return code, 0, False, True
    return code + step, 0, True, False


def converge_index(*traces):
    """First word from which every code stays within 1 LSB of its final code."""
    away = np.zeros(len(traces[0]), dtype=bool)
    for trace in traces:
        away |= np.abs(trace - trace[-1]) > 1
    if not away.any():
        return 0
    return int(np.flatnonzero(away)[-1]) + 1


def sample_stream(pulse, ui, phase, bits, noise_sigma=0.0, seed=1, offset=0.0, slicer_thresholds=None):
    """Symbols in whole words and the summer output at the data and edge instants, with noise,
    less the thresholds of the even and odd data and edge slicers, so that each slicer decides
    1 where its sample is above zero."""
    a = symbols(bits)
    words = a.size // WORD_BITS
    if words < 1:
        raise ValueError(f"at least {WORD_BITS} bits needed")
    a = a[:words * WORD_BITS]
    n = a.size

    rng = np.random.default_rng(seed)
    data = offset + channel_samples(pulse, ui, phase, a) + noise_sigma * rng.standard_normal(n)
    edge = offset + channel_samples(pulse, ui, phase + ui / 2, a) + noise_sigma * rng.standard_normal(n)
    if slicer_thresholds is not None:
        even_data, odd_data, even_edge, odd_edge = slicer_thresholds
        data[0::2] -= even_data
        data[1::2] -= odd_data
        edge[0::2] -= even_edge
        edge[1::2] -= odd_edge
    return a, data, edge


def slice_word(data, edge, first, weights, taps, history):
    """Data decisions (-1/+1) and edge samples of the word that starts at bit first.

    data and edge are the summer output less each slicer's threshold, weights the tap
    voltages (w1, w2, w3) in effect, and history the last three decisions (d1, d2, d3)
    before the word. The edge samples include the feedback and are decided by their
    sign. Also returns the history after the word.
    """
    w1, w2, w3 = weights
    d1, d2, d3 = history
    fraction1, fraction2, fraction3 = taps.tap1_edge_fraction, taps.tap2_edge_fraction, taps.tap3_edge_fraction
    levels = taps.edge_levels
    decisions, samples = [], []
    for k in range(first, first + WORD_BITS):
        # data instant: tap-n holds d[k-n]
        y = data[k] - w1 * d1 - w2 * d2 - w3 * d3
        dk = 1.0 if y > 0 else -1.0

        # Edge instant half a UI later: tap-n is stepping from d[k-n] to d[k-n+1]. Its
        # measured response gives its level for that pair, dips of repeated bits included;
        # without one it has settled a share of the step and carries the old bit for the rest.
        if levels is None:
            samples.append(edge[k] - w1 * (fraction1 * dk + (1 - fraction1) * d1)
                           - w2 * (fraction2 * d1 + (1 - fraction2) * d2)
                           - w3 * (fraction3 * d2 + (1 - fraction3) * d3))
        else:
            i1, i2, i3, ik = int(d1 > 0), int(d2 > 0), int(d3 > 0), int(dk > 0)
            samples.append(edge[k] - w1 * levels[0][i1][ik] - w2 * levels[1][i2][i1] - w3 * levels[2][i3][i2])
        decisions.append(dk)
        d3, d2, d1 = d2, d1, dk
    return decisions, samples, (d1, d2, d3)


def adapt(pulse, ui, phase, taps, bits, dead_zone, start=(0, 0, 0), noise_sigma=0.0,
          seed=1, offset=0.0, latency=0, slicer_thresholds=None, held=()):
    """Sign-sign adaptation of tap-1, tap-2 and tap-3, bit-true to the logic, words of 16 bits.

    Tap-3 adapts only when taps.tap3_lsb is above zero, otherwise its code stays 0 and
    start may give two codes. held lists the taps (1 to 3) kept at their start codes, as
    an override register keeps them in the logic. latency is the number of whole words
    between a word and the first word whose decisions see the codes it moved (0: the
    next word). slicer_thresholds gives the switching points of DE, DO, EE and EO at the
    summer output in volts, trim applied (D and E on even bits come from DE and EE),
    taken off after the noise draws so that the draws do not change.
    """
    if dead_zone < 1:
        raise ValueError("dead_zone must be at least 1")
    if latency < 0:
        raise ValueError("latency must not be negative")
    if len(start) not in (2, 3):
        raise ValueError("start needs two or three codes")
    if not set(held) <= {1, 2, 3}:
        raise ValueError("held taps are numbered 1 to 3")
    a, data, edge = sample_stream(pulse, ui, phase, bits, noise_sigma, seed, offset, slicer_thresholds)
    words = a.size // WORD_BITS
    n = a.size
    data = data.tolist()
    edge = edge.tolist()

    # decided bits with three bits of history, edges with one
    decided = np.zeros(n + 3)
    decided[:3] = a[-3:]
    sampled = np.zeros(n + 1)

    limit = taps.code_limit
    tap_count = taps.count
    adapted = [tap for tap in range(tap_count) if tap + 1 not in held]
    codes = [int(code) for code in start] + [0] * (3 - len(start))
    if max(abs(code) for code in codes) > limit:
        raise ValueError("start codes beyond the code limit")
    if codes[2] and tap_count < 3:
        raise ValueError("tap-3 start code needs tap3_lsb above zero")
    accumulators = [0, 0, 0]
    moves = [0, 0, 0]
    clipped = [False, False, False]
    traces = np.empty((3, words + 1), dtype=int)
    history = (a[-1], a[-2], a[-3])
    applied = [tuple(codes)] * (latency + 1)

    for word in range(words):
        traces[:, word] = applied[0]
        first = word * WORD_BITS
        decisions, samples, history = slice_word(data, edge, first, taps.weights(applied[0]), taps, history)
        decided[first + 3:first + WORD_BITS + 3] = decisions
        sampled[first + 1:first + WORD_BITS + 1] = [1.0 if y > 0 else -1.0 for y in samples]

        # edges E[-1] .. E[14] of this word, E[-1] kept from the previous word
        votes = word_votes(decided[first:first + WORD_BITS + 3], sampled[first:first + WORD_BITS])
        for tap in adapted:
            codes[tap], accumulators[tap], moved, hit = accumulate(
                codes[tap], accumulators[tap], votes[tap], dead_zone, limit)
            moves[tap] += moved
            clipped[tap] |= hit
        applied = applied[1:] + [tuple(codes)]

    traces[:, words] = codes
    errors = int(np.count_nonzero(decided[3:] != a))
    return AdaptRecord(
        tap1_trace=traces[0], tap2_trace=traces[1], tap3_trace=traces[2],
        tap1_code=codes[0], tap2_code=codes[1], tap3_code=codes[2],
        tap1_saturated=clipped[0], tap2_saturated=clipped[1], tap3_saturated=clipped[2],
        converge_ui=converge_index(*traces) * WORD_BITS,
        tap1_moves=moves[0], tap2_moves=moves[1], tap3_moves=moves[2],
        decision_errors=errors, ui_count=n)
