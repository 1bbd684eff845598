# ---------------------------------------------------------------
# compare.py  --  edge-rule taps against zero-forcing taps
# ---------------------------------------------------------------
from dataclasses import dataclass

from model.eye import crossing_spread, peak_distortion_height
from model.prbs import prbs
from model.pulse import cursors


@dataclass
class TapSet:
    codes: tuple                # tap-1, tap-2
    weights: tuple              # V at the summer output
    worst_eye_height: float     # V, peak distortion over every pattern
    edge_jitter: float          # UI pp, one PRBS7 period
    edge_jitter_all: float      # UI pp, every history


@dataclass
class Comparison:
    rule: TapSet
    zero_forcing: TapSet
    saturated: tuple            # zero-forcing codes clipped, tap-1, tap-2
    ratio_pct: tuple            # rule weight over zero-forcing weight, tap-1, tap-2


def zero_forcing_codes(h1, h2, taps):
    """Nearest codes to h1 and h2 within the code range, and whether each was clipped."""
    codes, clipped = [], []
    for cursor, lsb in ((h1, taps.tap1_lsb), (h2, taps.tap2_lsb)):
        code = int(round(cursor / lsb))
        clipped.append(abs(code) > taps.code_limit)
        codes.append(max(-taps.code_limit, min(taps.code_limit, code)))
    return tuple(codes), tuple(clipped)


def ratio_pct(weight, reference):
    """weight / reference in per cent; 100 means equal."""
    if reference == 0:
        raise ValueError("zero-forcing weight is zero, so the ratio is undefined")
    return 100.0 * weight / reference


def tap_set(pulse, ui, phase, codes, weights, taps):
    return TapSet(codes=tuple(int(code) for code in codes),
                  weights=tuple(float(weight) for weight in weights),
                  worst_eye_height=float(peak_distortion_height(pulse, ui, phase, codes, taps)),
                  edge_jitter=crossing_spread(pulse, ui, phase, codes, taps, prbs(7)),
                  edge_jitter_all=crossing_spread(pulse, ui, phase, codes, taps))


def compare(pulse, ui, phase, codes, taps):
    """Edge-rule codes against zero forcing of h1 and h2 at the data instant.

    Both sets are judged with the same Taps. Tap-1 has settled by the data
    instant, so the zero-forcing weights are the cursors themselves, and the
    taps' settled shares at the edge enter only through the crossing spreads.
    The zero-forcing eye and spreads are taken at the nearest codes in range.
    """
    j, h = cursors(pulse, ui, phase)
    if not (0 in j and 2 in j):
        raise ValueError("the pulse record does not hold the main cursor and two post-cursors")
    h1, h2 = float(h[j == 1][0]), float(h[j == 2][0])
    zf_codes, saturated = zero_forcing_codes(h1, h2, taps)

    rule = tap_set(pulse, ui, phase, codes, taps.weights(codes)[:2], taps)
    zero_forcing = tap_set(pulse, ui, phase, zf_codes, (h1, h2), taps)
    ratios = (ratio_pct(rule.weights[0], h1), ratio_pct(rule.weights[1], h2))
    return Comparison(rule=rule, zero_forcing=zero_forcing, saturated=saturated, ratio_pct=ratios)
