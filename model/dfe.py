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
    tap1_code: int
    tap2_code: int
    tap1_saturated: bool
    tap2_saturated: bool
    converge_ui: int
    tap1_moves: int
    tap2_moves: int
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
    """Votes of one word.

    d holds D[-2] .. D[W-1] and e holds E[-1] .. E[W-2], all -1/+1 (E = 0 for no sample).
    For every transition D[i] != D[i+1]: vote1 = E[i] D[i], vote2 = E[i] D[i-1].
    """
    previous, current, following = d[:-2], d[1:-1], d[2:]
    transition = current != following
    vote1 = int(np.sum(e * current * transition))
    vote2 = int(np.sum(e * previous * transition))
    return vote1, vote2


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


def converge_index(trace1, trace2):
    """First word from which both codes stay within 1 LSB of their final codes."""
    away = (np.abs(trace1 - trace1[-1]) > 1) | (np.abs(trace2 - trace2[-1]) > 1)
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


def slice_word(data, edge, first, weights, taps, d1, d2):
    """Data decisions (-1/+1) and edge samples of the word that starts at bit first.

    data and edge are the summer output less each slicer's threshold, weights the tap
    voltages in effect, and d1, d2 the last two decisions before the word. The edge
    samples include the feedback and are decided by their sign. Also returns d1 and d2
    after the word.
    """
    w1, w2 = weights
    fraction1, fraction2 = taps.tap1_edge_fraction, taps.tap2_edge_fraction
    decisions, samples = [], []
    for k in range(first, first + WORD_BITS):
        # data instant: tap-1 holds d[k-1], tap-2 holds d[k-2]
        y = data[k] - w1 * d1 - w2 * d2
        dk = 1.0 if y > 0 else -1.0

        # Edge instant half a UI later: each tap has settled a share of the step it
        # took at this bit (tap-1 from d[k-1] to d[k], tap-2 from d[k-2] to d[k-1])
        # and still carries the old bit for the rest.
        samples.append(edge[k] - w1 * (fraction1 * dk + (1 - fraction1) * d1)
                       - w2 * (fraction2 * d1 + (1 - fraction2) * d2))
        decisions.append(dk)
        d2, d1 = d1, dk
    return decisions, samples, d1, d2


def adapt(pulse, ui, phase, taps, bits, dead_zone, start=(0, 0), noise_sigma=0.0,
          seed=1, offset=0.0, latency=0, slicer_thresholds=None):
    """Sign-sign adaptation of tap-1 and tap-2, bit-true to the logic, words of 16 bits.

    latency is the number of whole words between a word and the first word whose
    decisions see the codes it moved (0: the next word). slicer_thresholds gives the
    switching points of DE, DO, EE and EO at the summer output in volts, trim applied
    (D and E on even bits come from DE and EE), taken off after the noise draws so that
    the draws do not change.
    """
    if dead_zone < 1:
        raise ValueError("dead_zone must be at least 1")
    if latency < 0:
        raise ValueError("latency must not be negative")
    a, data, edge = sample_stream(pulse, ui, phase, bits, noise_sigma, seed, offset, slicer_thresholds)
    words = a.size // WORD_BITS
    n = a.size
    data = data.tolist()
    edge = edge.tolist()

    # decided bits with two bits of history, edges with one
    decided = np.zeros(n + 2)
    decided[:2] = a[-2:]
    sampled = np.zeros(n + 1)

    limit = taps.code_limit
    code1, code2 = int(start[0]), int(start[1])
    if max(abs(code1), abs(code2)) > limit:
        raise ValueError("start codes beyond the code limit")
    acc1 = acc2 = 0
    moves1 = moves2 = 0
    clipped1 = clipped2 = False
    trace1 = np.empty(words + 1, dtype=int)
    trace2 = np.empty(words + 1, dtype=int)
    d1, d2 = a[-1], a[-2]
    applied = [(code1, code2)] * (latency + 1)

    for word in range(words):
        trace1[word], trace2[word] = applied[0]
        weights = applied[0][0] * taps.tap1_lsb, applied[0][1] * taps.tap2_lsb
        first = word * WORD_BITS
        decisions, samples, d1, d2 = slice_word(data, edge, first, weights, taps, d1, d2)
        decided[first + 2:first + WORD_BITS + 2] = decisions
        sampled[first + 1:first + WORD_BITS + 1] = [1.0 if y > 0 else -1.0 for y in samples]

        # edges E[-1] .. E[14] of this word, E[-1] kept from the previous word
        votes1, votes2 = word_votes(decided[first:first + WORD_BITS + 2],
                                    sampled[first:first + WORD_BITS])
        code1, acc1, moved, clipped = accumulate(code1, acc1, votes1, dead_zone, limit)
        moves1 += moved
        clipped1 |= clipped
        code2, acc2, moved, clipped = accumulate(code2, acc2, votes2, dead_zone, limit)
        moves2 += moved
        clipped2 |= clipped
        applied = applied[1:] + [(code1, code2)]

    trace1[words], trace2[words] = code1, code2
    errors = int(np.count_nonzero(decided[2:] != a))
    return AdaptRecord(
        tap1_trace=trace1, tap2_trace=trace2, tap1_code=code1, tap2_code=code2,
        tap1_saturated=bool(clipped1), tap2_saturated=bool(clipped2),
        converge_ui=converge_index(trace1, trace2) * WORD_BITS,
        tap1_moves=moves1, tap2_moves=moves2, decision_errors=errors, ui_count=n)
