# ---------------------------------------------------------------
# compare.py  --  edge-rule taps against zero-forcing taps
# ---------------------------------------------------------------
from dataclasses import dataclass

from model.eye import crossing_spread, peak_distortion_height
from model.prbs import prbs
from model.pulse import cursors


@dataclass
class TapSet:
    codes: tuple                # tap-1, tap-2, and tap-3 where it is adapted
    weights: tuple              # V at the summer output
    worst_eye_height: float     # V, peak distortion over every pattern
    edge_jitter: float          # UI pp, one PRBS7 period
    edge_jitter_all: float      # UI pp, every history


@dataclass
class Comparison:
    rule: TapSet
    zero_forcing: TapSet
    saturated: tuple            # zero-forcing codes clipped, as codes
    ratio_pct: tuple            # rule weight over zero-forcing weight, as codes


def zero_forcing_codes(h1, h2, taps, h3=None):
    """Nearest codes to h1, h2 (and h3) within the code range, and whether each was clipped."""
    pairs = [(h1, taps.tap1_lsb), (h2, taps.tap2_lsb)]
    if h3 is not None:
        pairs.append((h3, taps.tap3_lsb))
    codes, clipped = [], []
    for cursor, lsb in pairs:
        code = int(round(cursor / lsb))
        clipped.append(abs(code) > taps.code_limit)
        codes.append(max(-taps.code_limit, min(taps.code_limit, code)))
    return tuple(codes), tuple(clipped)


def ratio_pct(weight, reference):
    """weight / reference in per cent; 100 means equal."""
    if reference == 0:
        raise ValueError("zero-forcing weight is zero, so the ratio is undefined")
    return 100.0 * weight / reference


def tap_set(pulse, ui, phase, codes, weights, taps, responses=None, offset=0.0):
    spread = dict(responses=responses, offset=offset)
    return TapSet(codes=tuple(int(code) for code in codes),
                  weights=tuple(float(weight) for weight in weights),
                  worst_eye_height=float(peak_distortion_height(pulse, ui, phase, codes, taps)),
                  edge_jitter=crossing_spread(pulse, ui, phase, codes, taps, prbs(7), **spread),
                  edge_jitter_all=crossing_spread(pulse, ui, phase, codes, taps, **spread))


def compare(pulse, ui, phase, codes, taps, responses=None, offset=0.0):
    """Edge-rule codes against zero forcing of the data-instant cursors h1, h2 and h3.

    h3 is forced only where tap-3 is adapted (taps.count 3), and codes may then omit
    tap-3's code, which counts as 0. Both sets are judged with the same Taps. Every tap
    has settled by the data instant, so the zero-forcing weights are the cursors
    themselves, and the taps' settled shares at the edge enter only through the
    crossing spreads, with the taps' responses in time where given. The zero-forcing
    eye and spreads are taken at the nearest codes in range.
    """
    count = taps.count
    codes = (tuple(codes) + (0,) * count)[:count]
    j, h = cursors(pulse, ui, phase)
    if not all(index in j for index in range(count + 1)):
        raise ValueError(f"the pulse record does not hold the main cursor and {count} post-cursors")
    forced = tuple(float(h[j == index][0]) for index in range(1, count + 1))
    zf_codes, saturated = zero_forcing_codes(*forced[:2], taps, *forced[2:])

    rule = tap_set(pulse, ui, phase, codes, taps.weights(codes)[:count], taps, responses, offset)
    zero_forcing = tap_set(pulse, ui, phase, zf_codes, forced, taps, responses, offset)
    ratios = tuple(ratio_pct(weight, cursor) for weight, cursor in zip(rule.weights, forced))
    return Comparison(rule=rule, zero_forcing=zero_forcing, saturated=saturated, ratio_pct=ratios)
