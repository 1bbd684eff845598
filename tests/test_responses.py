# ---------------------------------------------------------------
# test_responses.py  --  tap responses in time in the model
# ---------------------------------------------------------------
import json

import numpy as np
import pytest

from model.dfe import Taps, adapt, slice_word
from model.eye import crossing_spread, crossings
from model.prbs import prbs
from model.responses import GRID_POINTS, PAIRS, TapResponses, held, load_responses, pair_key

UI  = 625e-12
TAU = UI * np.arange(-8, GRID_POINTS - 8) / 64


def triangle_pulse(height=0.2):
    """Triangle of one UI a side at 2 UI, so that the summer output rises 0.4 V a UI at the edge."""
    dt = UI / 128
    t = dt * np.arange(int(8 * UI / dt) + 1)
    return t, height * np.clip(1 - np.abs(t - 2 * UI) / UI, 0, None)


def responses(tap1=None, edge_delay=UI / 2):
    """Taps settled at every instant (g = new), with tap-1's curves replaced where given."""
    curves = {(tap, previous, new): np.full(TAU.size, float(new))
              for tap in (1, 2, 3) for previous, new in PAIRS}
    for (previous, new), curve in (tap1 or {}).items():
        curves[(1, previous, new)] = curve
    return TapResponses(ui=UI, tau=TAU, curves=curves, edge_delay=edge_delay)


def late_flip(previous, new):
    """Old value up to half a UI after the clock, then a straight ramp to the new one at one UI."""
    share = np.clip((TAU - UI / 2) / (UI / 2), 0, 1)
    return previous + (new - previous) * share


# ---------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------

def test_held_responses_give_the_settled_share_figures():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=0.7, tap2_edge_fraction=0.9,
                tap3_lsb=0.5e-3, tap3_edge_fraction=0.8)
    pulse = triangle_pulse()
    shares = held((0.7, 0.9, 0.8), UI)
    for bits in (None, prbs(7)):
        assert crossing_spread(pulse, UI, 2 * UI, (10, -8, 6), taps, bits, shares) == \
            pytest.approx(crossing_spread(pulse, UI, 2 * UI, (10, -8, 6), taps, bits), abs=1e-12)


def test_repeat_dip_moves_only_the_transitions_after_a_repeat():
    # 0011: each transition follows a repeated bit. Tap-1 at +20 mV adds +20 mV before the
    # rise, so it crosses at -0.05 UI. Before the fall it holds 0.5 instead of 1 (a dip to half
    # its current), so -0.4 tau - 10 mV crosses at -0.025 UI.
    dip = {(1, 1): np.full(TAU.size, 0.5)}
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    result = crossings(triangle_pulse(), UI, 2 * UI, (10, 0), taps, np.array([0, 0, 1, 1] * 4),
                       responses(dip))
    assert result.rise_mean_ui == pytest.approx(-0.05, abs=2e-3)
    assert result.fall_mean_ui == pytest.approx(-0.025, abs=2e-3)
    assert result.spread_ui == pytest.approx(0.025, abs=2e-3)

    # the dip on the low repeat moves the rise instead
    dip = {(-1, -1): np.full(TAU.size, -0.5)}
    result = crossings(triangle_pulse(), UI, 2 * UI, (10, 0), taps, np.array([0, 0, 1, 1] * 4),
                       responses(dip))
    assert result.rise_mean_ui == pytest.approx(-0.025, abs=2e-3)
    assert result.fall_mean_ui == pytest.approx(-0.05, abs=2e-3)


def test_a_flip_that_ramps_after_the_edge_is_followed_in_time():
    # 01: every transition flips tap-1. Held at its old value up to the edge instant and then
    # ramping, tap-1 at +20 mV gives 0.4 tau - 20 mV + 80 mV tau after the edge, which crosses
    # at 0.0417 UI, where a share held over the window would give 0.05 UI.
    flips = {(1, -1): late_flip(1, -1), (-1, 1): late_flip(-1, 1)}
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    result = crossings(triangle_pulse(), UI, 2 * UI, (10, 0), taps, np.array([0, 1] * 8),
                       responses(flips))
    assert result.rise_mean_ui == pytest.approx(0.02 / 0.48, abs=2e-3)
    assert result.fall_mean_ui == pytest.approx(0.02 / 0.48, abs=2e-3)
    held_share = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=0.0)
    assert crossings(triangle_pulse(), UI, 2 * UI, (10, 0), held_share,
                     np.array([0, 1] * 8)).rise_mean_ui == pytest.approx(0.05, abs=2e-3)


def test_every_history_holds_the_pattern():
    flips = {(1, -1): late_flip(1, -1), (-1, 1): late_flip(-1, 1), (1, 1): np.full(TAU.size, 0.5)}
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    pulse = triangle_pulse()
    pattern = crossing_spread(pulse, UI, 2 * UI, (10, 5), taps, prbs(7), responses(flips))
    every = crossing_spread(pulse, UI, 2 * UI, (10, 5), taps, None, responses(flips))
    assert 0 < pattern <= every + 1e-12


def test_offset_splits_rising_from_falling():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    result = crossings(triangle_pulse(), UI, 2 * UI, (0, 0), taps, np.array([0, 1] * 8), offset=0.01)
    assert result.rise_mean_ui == pytest.approx(-0.025, abs=2e-3)
    assert result.fall_mean_ui == pytest.approx(0.025, abs=2e-3)


# ---------------------------------------------------------------
# Edge samples of the adaptation
# ---------------------------------------------------------------

def test_edge_levels_equal_to_the_shares_adapt_alike():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=0.75, tap2_edge_fraction=0.5)
    table = held((0.75, 0.5, 1.0), UI).edge_levels()
    tabled = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=0.75, tap2_edge_fraction=0.5,
                  edge_levels=table)
    pulse = triangle_pulse()
    first = adapt(pulse, UI, 2 * UI, taps, prbs(15, 4096), 8, noise_sigma=1e-3)
    second = adapt(pulse, UI, 2 * UI, tabled, prbs(15, 4096), 8, noise_sigma=1e-3)
    assert np.array_equal(first.tap1_trace, second.tap1_trace)
    assert np.array_equal(first.tap2_trace, second.tap2_trace)


def test_edge_level_of_a_repeat_enters_the_edge_sample():
    # history d1 = d2 = d3 = +1 and a +1 decision: tap-1 repeats (+1, +1) at the edge
    table = [[[-1.0, 0.5], [-0.5, 0.8]], [[-1.0, 1.0], [-1.0, 1.0]], [[-1.0, 1.0], [-1.0, 1.0]]]
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, edge_levels=table)
    data = [1.0] * 16
    edge = [0.0] * 16
    _, samples, _ = slice_word(data, edge, 0, (0.02, 0.0, 0.0), taps, (1.0, 1.0, 1.0))
    assert samples[0] == pytest.approx(-0.02 * 0.8, abs=1e-15)
    with pytest.raises(ValueError, match="3 x 2 x 2"):
        Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, edge_levels=[[1.0, 1.0]])


# ---------------------------------------------------------------
# The file the block benches write
# ---------------------------------------------------------------

def response_file(path, **changes):
    data = {"ui_s": UI, "tau_s": TAU.tolist(), "ckq_after_cki_s": 0.51 * UI, "ckqb_after_ckib_s": 0.49 * UI}
    for name, code in (("tap1", -23), ("tap2", -23), ("tap3", 63)):
        data[name] = {"code": code, "step_mv": 40.0,
                      "pairs": {pair_key(previous, new): late_flip(previous, new).tolist()
                                for previous, new in PAIRS}}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_load_responses_reads_the_curves(tmp_path):
    loaded = load_responses(response_file(tmp_path / "tap_responses.json"))
    assert loaded.edge_delay == pytest.approx(UI / 2, rel=1e-12)
    assert loaded.level(1, -1, 1, UI * 0.75) == pytest.approx(0.0, abs=1e-12)
    assert loaded.level(2, 1, -1, UI) == pytest.approx(-1.0, abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        loaded.level(1, 1, 1, 2 * UI)


@pytest.mark.parametrize("changes, error", [
    ({"tau_s": TAU[:-1].tolist()}, ValueError),
    ({"ckq_after_cki_s": 0.1 * UI}, ValueError),
    ({"tap2": {"code": -23, "pairs": {}}}, KeyError),
    ({"tap3": {"code": 63, "pairs": {pair_key(previous, new): late_flip(-previous, -new).tolist()
                                     for previous, new in PAIRS}}}, ValueError),
])
def test_load_responses_rejects_a_bad_file(tmp_path, changes, error):
    with pytest.raises(error):
        load_responses(response_file(tmp_path / "tap_responses.json", **changes))


def test_load_responses_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        load_responses(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ui_s\": ")
    with pytest.raises(ValueError):
        load_responses(garbled)
    missing = response_file(tmp_path / "missing.json")
    data = json.loads(missing.read_text())
    del data["tap1"]
    missing.write_text(json.dumps(data))
    with pytest.raises(KeyError, match="tap1"):
        load_responses(missing)
