# ---------------------------------------------------------------
# responses.py  --  tap responses in time at the summer output
# ---------------------------------------------------------------
import json
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from model.records import json_object

PAIRS       = ((-1, -1), (-1, 1), (1, -1), (1, 1))
TAPS        = ("tap1", "tap2", "tap3")
GRID_POINTS = 81
SETTLED     = 0.5       # g times the new value, at least, one UI after the clock


def grid(ui):
    """tau of a response file, from an eighth of a UI before the clock to an eighth after one UI."""
    return ui * np.arange(-8, GRID_POINTS - 8) / 64


def pair_key(previous, new):
    return f"{previous:d},{new:d}"


@dataclass(frozen=True)
class TapResponses:
    """Each tap's summer-output response in time, g(tau), for every pair (previous, new).

    tau runs from the deciding slicer's clock edge at the start of the UI in which the tap
    steps from previous to new. g is the tap's output over its settled value for a +1
    decision, so a tap of weight w adds -w g(tau) to the summer output.
    """

    ui: float
    tau: np.ndarray
    curves: dict                # (tap, previous, new) -> g on tau
    edge_delay: float           # s, edge slicer's clock after the data slicer's

    def level(self, tap, previous, new, tau):
        """g of tap (1 to 3) for the pair at instants tau after the deciding clock edge."""
        tau = np.asarray(tau, dtype=float)
        if np.any(tau < self.tau[0] - 1e-15) or np.any(tau > self.tau[-1] + 1e-15):
            raise ValueError(f"tau outside the recorded response ({self.tau[0] * 1e12:.1f} to "
                             f"{self.tau[-1] * 1e12:.1f} ps)")
        return np.interp(tau, self.tau, self.curves[(tap, previous, new)])

    def edge_levels(self):
        """g of every tap and pair at the edge sample, as [tap][previous][new] with index 0 for -1."""
        return tuple(tuple(tuple(float(self.level(tap, previous, new, self.edge_delay))
                                 for new in (-1, 1)) for previous in (-1, 1))
                     for tap in (1, 2, 3))


def _checked_grid(values, ui, path):
    tau = np.asarray(values, dtype=float)
    if tau.ndim != 1 or tau.size != GRID_POINTS or not np.all(np.isfinite(tau)):
        raise ValueError(f"{path}: tau_s must hold {GRID_POINTS} finite values")
    if np.any(np.diff(tau) <= 0):
        raise ValueError(f"{path}: tau_s must increase")
    if tau[0] > 1e-15 or tau[-1] < ui - 1e-15:
        raise ValueError(f"{path}: tau_s must cover 0 to one UI")
    return tau


def _curve(values, path, name):
    curve = np.asarray(values, dtype=float)
    if curve.ndim != 1 or curve.size != GRID_POINTS or not np.all(np.isfinite(curve)):
        raise ValueError(f"{path}: {name} must hold {GRID_POINTS} finite values")
    return curve


def load_responses(path):
    """Tap responses written by the block benches (tap_responses.json)."""
    path = pathlib.Path(path)
    data = json_object(path)
    missing = [key for key in ("ui_s", "tau_s", "ckq_after_cki_s", "ckqb_after_ckib_s") + TAPS
               if key not in data]
    if missing:
        raise KeyError(f"{path}: missing {', '.join(missing)}")

    ui = float(data["ui_s"])
    if not (math.isfinite(ui) and ui > 0):
        raise ValueError(f"{path}: ui_s must be positive")
    tau = _checked_grid(data["tau_s"], ui, path)

    # the even and odd edge slicers sample after their own data clocks
    delays = [float(data[key]) for key in ("ckq_after_cki_s", "ckqb_after_ckib_s")]
    if not all(math.isfinite(delay) and ui / 4 < delay < 3 * ui / 4 for delay in delays):
        raise ValueError(f"{path}: edge clock delays {delays} lie outside a quarter UI of the edge")

    curves = {}
    for tap, name in enumerate(TAPS, start=1):
        pairs = data[name].get("pairs") if isinstance(data[name], dict) else None
        if not isinstance(pairs, dict):
            raise ValueError(f"{path}: {name} holds no pairs")
        for previous, new in PAIRS:
            key = pair_key(previous, new)
            if key not in pairs:
                raise KeyError(f"{path}: {name} lacks the pair {key}")
            curves[(tap, previous, new)] = _curve(pairs[key], path, f"{name} pair {key}")

        # every pair must end near its new value, so a swapped sign can't pass
        for previous, new in PAIRS:
            curve = curves[(tap, previous, new)]
            if not curve[-1] * new > SETTLED:
                raise ValueError(f"{path}: {name} pair {pair_key(previous, new)} ends at "
                                 f"{curve[-1]:.2f}, not near {new}")
    return TapResponses(ui=ui, tau=tau, curves=curves, edge_delay=float(np.mean(delays)))


def held(fractions, ui, edge_delay=None):
    """Responses of taps that hold a constant share over the UI, f new + (1 - f) previous.

    The model took every tap this way before the responses were measured, and tests use it.
    """
    tau = grid(ui)
    curves = {}
    for tap, fraction in enumerate(fractions, start=1):
        for previous, new in PAIRS:
            curves[(tap, previous, new)] = np.full(tau.size, fraction * new + (1 - fraction) * previous)
    return TapResponses(ui=ui, tau=tau, curves=curves,
                        edge_delay=ui / 2 if edge_delay is None else edge_delay)


def as_json(responses, codes=(None, None, None)):
    """The file format of load_responses, for responses built here."""
    data = {"ui_s": responses.ui, "tau_s": responses.tau.tolist(),
            "ckq_after_cki_s": responses.edge_delay, "ckqb_after_ckib_s": responses.edge_delay}
    for tap, (name, code) in enumerate(zip(TAPS, codes), start=1):
        data[name] = {"code": code, "pairs": {pair_key(previous, new): responses.curves[(tap, previous, new)].tolist()
                                              for previous, new in PAIRS}}
    return json.dumps(data)
