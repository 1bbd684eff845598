# ---------------------------------------------------------------
# test_model.py  --  model pulse, adaptation, eye and phase tests
# ---------------------------------------------------------------
import json
import pathlib

import numpy as np
import pytest
from scipy.special import ndtr

from model import dfe, plot_training, run
from model.compare import compare, ratio_pct, zero_forcing_codes
from model.dfe import Taps, accumulate, adapt, slice_word, word_votes
from model.eye import crossing_spread, margin_scan, mean_log10, peak_distortion_height, residuals, stat_eye
from model.phase import best_index, choose_phase, scan_phases
from model.prbs import prbs
from model.pulse import load_step, pulse_from_step, settling_ui
from model.responses import as_json, held
from model.synthetic import behavioural_step, front_end, smooth_pulse, step_from_pulse, write_step
from verif.closed_loop import run_on_model

UI = 625e-12
MAIN_AT = 4 * UI
CASES = pathlib.Path(__file__).parent / "cases" / "model"

# synthetic pulses on the half-UI grid, volts
CURSORS = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
           3: 0.035, 4: 0.020, 5: 0.001, 6: 0.0}
NEGATIVE = {-4: 0.0, -3: 0.0005, -2: 0.005, -1: 0.140, 0: 0.200, 1: 0.100, 2: 0.020,
            3: -0.015, 4: -0.010, 5: -0.001, 6: 0.0}
# h3 12 mV at the data instant, c3 16 mV at the edge instant
THIRD = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
         3: 0.035, 4: 0.020, 5: 0.016, 6: 0.012, 7: 0.004, 8: 0.0}


def rule_targets(knots):
    return knots[1] - knots[-1], knots[3]


def run_adapt(knots, taps, dead_zone=16, noise=2e-3, order=15, length=65536, start=(0, 0)):
    return adapt(smooth_pulse(knots), UI, MAIN_AT, taps, prbs(order, length), dead_zone,
                 start=start, noise_sigma=noise, seed=3)


# ---------------------------------------------------------------
# Step file and pulse
# ---------------------------------------------------------------

def test_pulse_from_step_recovers_cursors(tmp_path):
    t, p = smooth_pulse(CURSORS)
    ts, s = step_from_pulse(t, p, UI, offset=0.004)
    write_step(tmp_path / "step.csv", ts, s)

    tl, sl = load_step(tmp_path / "step.csv")
    grid, pulse = pulse_from_step(tl, sl, UI)
    data = np.interp(MAIN_AT + UI * np.arange(-1, 3), grid, pulse)
    assert data == pytest.approx([0.010, 0.200, 0.060, 0.020], abs=2e-4)


def tail_pulse(decay_ui, sign=1.0, span_ui=24):
    """Triangle rising to 200 mV at MAIN_AT, then sign * 200 mV exp(-x / decay) after it."""
    dt = UI / 128
    t = dt * np.arange(int((MAIN_AT / UI + span_ui) * 128) + 1)
    x = (t - MAIN_AT) / UI
    p = np.where(x < 0, 0.2 * np.clip(1 + x, 0, None), sign * 0.2 * np.exp(-x / decay_ui))
    p[np.argmin(np.abs(x))] = 0.2
    return t, p


@pytest.mark.parametrize("decay, sign, count", [(2.0, 1.0, 10), (4.0, 1.0, 19), (2.0, -1.0, 10)])
def test_settling_ui_known_tail(decay, sign, count):
    # |p| falls under 1 % of the main cursor at decay ln 100 UI after it
    assert settling_ui(tail_pulse(decay, sign), UI, MAIN_AT) == count


def test_settling_ui_short_record_raises():
    with pytest.raises(ValueError):
        settling_ui(tail_pulse(2.0, span_ui=12), UI, MAIN_AT)


@pytest.mark.parametrize("text", [
    "",
    "time,volts\n" + "".join(f"{i}e-12,0.1\n" for i in range(20)),
    "time_s,volts\n" + "".join(f"{i}e-12,0.1\n" for i in range(20)) + "2e-11,abc\n",
    "time_s,volts\n" + "".join(f"{i}e-12,0.1\n" for i in range(5)),
    "time_s,volts\n" + "".join(f"{i}e-12,0.1\n" for i in range(20)) + "5e-12,0.1\n",
    "time_s,volts\n" + "".join(f"{i}e-12,0.1,0.2\n" for i in range(20)),
    "time_s,volts\n" + "".join(f"{i + 1}e-12,0.1\n" for i in range(20)),
])
def test_garbled_step_raises(tmp_path, text):
    path = tmp_path / "step.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        load_step(path)


def test_behavioural_step_of_a_flat_channel(tmp_path):
    # S21 = 0.5 with no delay: the step settles at +-0.4 V x 0.5 x front-end DC gain
    rows = "".join(f"{f:.6e} 0 0 0.5 0 0.5 0 0 0\n" for f in np.linspace(1e6, 20e9, 400))
    (tmp_path / "flat.s2p").write_text("# HZ S RI R 50\n" + rows)
    t, s = behavioural_step(tmp_path / "flat.s2p")
    level = 0.4 * 0.5 * front_end(0.0).real
    assert front_end(0.0).real == pytest.approx(0.9)
    assert s[0] == pytest.approx(-level, rel=0.02)
    assert s[-1] == pytest.approx(level, rel=0.02)
    assert t[np.argmax(s > 0)] < 0.3e-9


def test_missing_step_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_step(tmp_path / "absent.csv")


# ---------------------------------------------------------------
# Vote sign and accumulators
# ---------------------------------------------------------------

def test_late_crossing_votes_tap1_up():
    # D[0] = +1, D[1] = -1, and the edge between them still high: crossing late
    d = np.array([-1, -1, -1, 1, -1] + [-1] * 14, dtype=float)
    e = np.zeros(16)
    e[1] = 1.0
    assert word_votes(d, e)[:2] == (1, -1)

    e[1] = -1.0
    assert word_votes(d, e)[:2] == (-1, 1)


def test_votes_count_transitions_only():
    d = np.ones(19)
    e = np.ones(16)
    assert word_votes(d, e) == (0, 0, 0)


def test_accumulator_steps_and_clears():
    assert accumulate(5, 10, 6, 16, 63) == (6, 0, True, False)
    assert accumulate(5, -10, -6, 16, 63) == (4, 0, True, False)
    assert accumulate(5, 3, 4, 16, 63) == (5, 7, False, False)
    assert accumulate(63, 15, 1, 16, 63) == (63, 0, False, True)
    assert accumulate(-63, -15, -1, 16, 63) == (-63, 0, False, True)


# ---------------------------------------------------------------
# Adaptation
# ---------------------------------------------------------------

def test_codes_settle_at_rule_targets():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=1.0)
    c1, c2 = rule_targets(CURSORS)
    record = run_adapt(CURSORS, taps)
    assert record.tap1_code == pytest.approx(c1 / taps.tap1_lsb, abs=2)
    assert record.tap2_code == pytest.approx(c2 / taps.tap2_lsb, abs=2)
    assert not (record.tap1_saturated or record.tap2_saturated)
    assert 0 < record.converge_ui <= 65536
    assert record.decision_errors == 0


def test_negative_targets_give_negative_codes():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=1.0)
    c1, c2 = rule_targets(NEGATIVE)
    assert c1 < 0 and c2 < 0
    record = run_adapt(NEGATIVE, taps)
    assert record.tap1_code == pytest.approx(c1 / taps.tap1_lsb, abs=2)
    assert record.tap2_code == pytest.approx(c2 / taps.tap2_lsb, abs=2)


def test_partly_settled_tap1_moves_the_equilibrium():
    # edge sample carries f w1 d[k] + (1 - f) w1 d[k-1], so w1 = c1 / f and w2 = c2 - (1 - f) w1
    f = 0.8
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=f)
    c1, c2 = rule_targets(CURSORS)
    record = run_adapt(CURSORS, taps)
    assert record.tap1_code == pytest.approx(c1 / f / taps.tap1_lsb, abs=2)
    assert record.tap2_code == pytest.approx((c2 - (1 - f) * c1 / f) / taps.tap2_lsb, abs=2)


@pytest.mark.parametrize("fraction2, expected", [(0.25, -0.012), (1.0, 0.018)])
def test_edge_sample_carries_the_settled_share_of_tap2(fraction2, expected):
    # bits d[k-2], d[k-1], d[k] = +1, -1, +1 at bit 2, w1 = 10 mV, w2 = 20 mV, tap-1 60 % settled:
    # sample = -(w1 (0.6 - 0.4) + w2 (-f2 + (1 - f2)))
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=0.6, tap2_edge_fraction=fraction2)
    bits = np.array([1, -1, 1, 1, -1, -1, 1, -1, -1, -1, 1, 1, 1, -1, 1, -1], dtype=float)
    decisions, samples, history = slice_word(0.2 * bits, np.zeros(16), 0, (0.010, 0.020, 0.0), taps,
                                             (-1.0, 1.0, 1.0))
    assert decisions == bits.tolist() and history[:2] == (-1.0, 1.0)
    assert samples[2] == pytest.approx(expected, abs=1e-12)

    # every bit, with the edge slicer 1 mV off the summer output
    history = np.concatenate([[1.0, -1.0], bits])
    now, last, before = history[2:], history[1:-1], history[:-2]
    feedback = 0.010 * (0.6 * now + 0.4 * last) + 0.020 * (fraction2 * last + (1 - fraction2) * before)
    _, samples, _ = slice_word(0.2 * bits, np.full(16, -1e-3), 0, (0.010, 0.020, 0.0), taps, (-1.0, 1.0, 1.0))
    assert samples == pytest.approx(-1e-3 - feedback, abs=1e-12)


def test_partly_settled_tap2_moves_the_equilibrium():
    # edge sample carries f w2 d[k-1] + (1 - f) w2 d[k-2], so w2 = c2 / f
    f = 0.8
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap2_edge_fraction=f)
    c1, c2 = rule_targets(CURSORS)
    record = run_adapt(CURSORS, taps)
    assert record.tap1_code == pytest.approx(c1 / taps.tap1_lsb, abs=2)
    assert record.tap2_code == pytest.approx(c2 / f / taps.tap2_lsb, abs=2)
    assert not record.tap2_saturated


def settled_tap2_reference():
    """Codes and spreads of the model of commit a1ff126, in which tap-2 had fully settled at the edge."""
    return json.loads((CASES / "settled_tap2.json").read_text())


def expand(runs):
    codes, counts = np.array(runs).T
    return np.repeat(codes, counts)


@pytest.mark.parametrize("index", range(8))
def test_settled_tap2_repeats_the_earlier_adaptation(index):
    case = settled_tap2_reference()["adapt"][index]
    knots = {"CURSORS": CURSORS, "NEGATIVE": NEGATIVE}[case["pulse"]]
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=case["tap1_edge_fraction"],
                tap2_edge_fraction=1.0)
    record = adapt(smooth_pulse(knots), UI, MAIN_AT, taps, prbs(15, 16384), 16, noise_sigma=2e-3,
                   seed=3, **case["options"])
    assert np.array_equal(record.tap1_trace, expand(case["tap1_trace"]))
    assert np.array_equal(record.tap2_trace, expand(case["tap2_trace"]))
    assert record.decision_errors == case["decision_errors"]


def test_settled_tap2_repeats_the_earlier_spreads():
    for case in settled_tap2_reference()["crossing_spread"]:
        pulse = smooth_pulse({"CURSORS": CURSORS, "NEGATIVE": NEGATIVE}[case["pulse"]])
        taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=case["tap1_edge_fraction"],
                    tap2_edge_fraction=1.0)
        codes = tuple(case["codes"])
        # the search sums its terms in another order now, so the last digits may differ
        assert crossing_spread(pulse, UI, MAIN_AT, codes, taps, prbs(7)) == pytest.approx(case["prbs7"], rel=1e-12)
        assert crossing_spread(pulse, UI, MAIN_AT, codes, taps) == pytest.approx(case["all"], rel=1e-12)


def test_swapped_vote_sign_runs_away(monkeypatch):
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    monkeypatch.setattr(dfe, "word_votes", lambda d, e: tuple(-v for v in word_votes(d, e)))
    record = run_adapt(CURSORS, taps)
    c1, c2 = rule_targets(CURSORS)
    assert record.tap1_code == -63 and record.tap1_saturated
    assert abs(record.tap2_code - c2 / taps.tap2_lsb) > 10


def test_target_beyond_range_saturates_with_flag():
    taps = Taps(tap1_lsb=0.5e-3, tap2_lsb=1e-3)
    assert rule_targets(CURSORS)[0] / taps.tap1_lsb > 63
    record = run_adapt(CURSORS, taps)
    assert record.tap1_code == 63 and record.tap1_saturated
    assert not record.tap2_saturated


def test_larger_dead_zone_moves_codes_less():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    narrow = run_adapt(CURSORS, taps, dead_zone=4, noise=4e-3)
    wide = run_adapt(CURSORS, taps, dead_zone=64, noise=4e-3)
    assert wide.tap1_moves + wide.tap2_moves < (narrow.tap1_moves + narrow.tap2_moves) / 4


def test_converge_ui_counts_whole_words():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    record = run_adapt(CURSORS, taps)
    assert record.converge_ui % dfe.WORD_BITS == 0
    settled = record.converge_ui // dfe.WORD_BITS
    assert np.all(np.abs(record.tap1_trace[settled:] - record.tap1_code) <= 1)
    assert np.all(np.abs(record.tap2_trace[settled:] - record.tap2_code) <= 1)
    before = settled - 1
    assert max(abs(record.tap1_trace[before] - record.tap1_code),
               abs(record.tap2_trace[before] - record.tap2_code)) > 1


@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 10), np.zeros((4, 16)), np.array([])])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        adapt(smooth_pulse(CURSORS), UI, MAIN_AT, Taps(2e-3, 1e-3), bits, 16)


@pytest.mark.parametrize("options", [
    dict(tap1_edge_fraction=1.2),
    dict(tap2_edge_fraction=1.2),
    dict(tap2_edge_fraction=-0.1),
    dict(tap2_edge_fraction=float("nan")),
    dict(tap1_lsb=0.0),
])
def test_taps_reject_bad_values(options):
    with pytest.raises(ValueError):
        Taps(**(dict(tap1_lsb=2e-3, tap2_lsb=1e-3) | options))


# ---------------------------------------------------------------
# Eye
# ---------------------------------------------------------------

def test_peak_distortion_height_known_pulse():
    pulse = smooth_pulse(CURSORS)
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)

    # precursor 10, h1 60, h2 20 uncancelled: 2 (200 - 90) mVpp
    assert peak_distortion_height(pulse, UI, MAIN_AT, (0, 0), taps) == pytest.approx(0.220, abs=1e-6)
    assert peak_distortion_height(pulse, UI, MAIN_AT, (0, 0), taps, prbs(7)) == pytest.approx(0.220, abs=1e-6)

    # h1 and h2 cancelled: 2 (200 - 10) mVpp
    assert peak_distortion_height(pulse, UI, MAIN_AT, (30, 20), taps) == pytest.approx(0.380, abs=1e-6)
    assert peak_distortion_height(pulse, UI, MAIN_AT, (30, 20), taps, prbs(7)) == pytest.approx(0.380, abs=1e-6)


def test_peak_distortion_over_pattern_without_worst_case():
    # the alternating pattern never puts the precursor against h1
    pulse = smooth_pulse(CURSORS)
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    alternating = np.array([0, 1] * 8)
    height = peak_distortion_height(pulse, UI, MAIN_AT, (0, 0), taps, alternating)
    assert height == pytest.approx(2 * (0.200 - 0.060 + 0.020 - 0.010), abs=1e-6)
    with pytest.raises(ValueError):
        peak_distortion_height(pulse, UI, MAIN_AT, (0, 0), taps, np.ones(16))


def test_stat_eye_main_cursor_only():
    pulse = smooth_pulse({-2: 0.0, 0: 0.020, 2: 0.0})
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    sigma = 3e-3
    eye = stat_eye(pulse, UI, MAIN_AT, (0, 0), taps, sigma, 0.0)
    assert eye.height_ber0 == pytest.approx(0.040, abs=1e-6)
    assert eye.log10_ber == pytest.approx(np.log10(ndtr(-0.020 / sigma)), abs=0.01)
    assert eye.height_at_ber == pytest.approx(2 * (0.020 - 7.0345 * sigma), abs=2e-4)


def test_stat_eye_jitter_costs_height():
    pulse = smooth_pulse(CURSORS)
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    quiet = stat_eye(pulse, UI, MAIN_AT + UI / 8, (30, 20), taps, 1e-3, 0.0)
    shaky = stat_eye(pulse, UI, MAIN_AT + UI / 8, (30, 20), taps, 1e-3, 5e-12)
    assert shaky.jitter_sigma > 0
    assert shaky.height_at_ber < quiet.height_at_ber
    assert shaky.width_ui < quiet.width_ui


def test_stat_eye_width_of_triangle_with_flat_postcursor():
    # triangle of one UI a side and a flat 100 mV post-cursor five UI later:
    # height 2 (200 (1 - 2|x|) - 100) closes at |x| = 1/4, so the width is 0.5 UI
    dt = UI / 128
    t = dt * np.arange(int(12 * UI / dt))
    triangle = 0.2 * np.clip(1 - np.abs(t - MAIN_AT) / UI, 0, None)
    plateau = 0.1 * (np.abs(t - MAIN_AT - 5 * UI) <= 0.6 * UI)
    eye = stat_eye((t, triangle + plateau), UI, MAIN_AT, (0, 0), Taps(2e-3, 1e-3), 0.0, 0.0)
    assert eye.height_ber0 == pytest.approx(0.200, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.5, abs=0.01)


def test_stat_eye_rejects_negative_noise():
    with pytest.raises(ValueError):
        stat_eye(smooth_pulse(CURSORS), UI, MAIN_AT, (0, 0), Taps(2e-3, 1e-3), -1e-3, 0.0)


TAP3 = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap3_lsb=0.5e-3)


@pytest.mark.parametrize("code3, left", [(24, 0.0), (0, 0.012), (48, -0.012), (-24, 0.024)])
def test_residual_of_the_third_cursor(code3, left):
    # h3 = 12 mV, so 24 codes of 0.5 mV cancel it; twice that or the other sign leave it
    main, residual, j = residuals(smooth_pulse(THIRD), UI, MAIN_AT, (30, 20, code3), TAP3)
    assert main == pytest.approx(0.200, abs=1e-9)
    assert residual[j == 3][0] == pytest.approx(left, abs=1e-9)
    assert residual[j == 1][0] == pytest.approx(0.0, abs=1e-9)
    assert residual[j == 2][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("code3, height", [(24, 0.380), (0, 0.356), (48, 0.356), (-24, 0.332)])
def test_peak_distortion_height_with_tap3(code3, height):
    # 2 (200 - 10 - |12 - w3|) mVpp, the precursor the only other residual
    pulse = smooth_pulse(THIRD)
    assert peak_distortion_height(pulse, UI, MAIN_AT, (30, 20, code3), TAP3) == pytest.approx(height, abs=1e-6)
    assert peak_distortion_height(pulse, UI, MAIN_AT, (30, 20, code3), TAP3, prbs(7)) == \
        pytest.approx(height, abs=1e-6)


def main_and_third(third):
    """Triangle of 20 mV at MAIN_AT and a flat third post-cursor of `third` volts."""
    dt = UI / 128
    t = dt * np.arange(int(12 * UI / dt))
    triangle = 0.020 * np.clip(1 - np.abs(t - MAIN_AT) / UI, 0, None)
    return t, triangle + third * (np.abs(t - MAIN_AT - 3 * UI) <= 0.6 * UI)


@pytest.mark.parametrize("code3, left", [(16, 0.0), (0, 0.008), (32, -0.008), (-16, 0.016)])
def test_stat_eye_with_tap3(code3, left):
    # an 8 mV third cursor, cancelled by 16 codes of 0.5 mV: BER of a lone 20 mV cursor
    # (sigma 3.2 mV puts 8 mV on the density's grid of sigma / 8)
    sigma = 3.2e-3
    eye = stat_eye(main_and_third(0.008), UI, MAIN_AT, (0, 0, code3), TAP3, sigma, 0.0)
    ber = 0.5 * (ndtr(-(0.020 - abs(left)) / sigma) + ndtr(-(0.020 + abs(left)) / sigma))
    assert eye.height_ber0 == pytest.approx(2 * (0.020 - abs(left)), abs=1e-6)
    assert eye.log10_ber == pytest.approx(np.log10(ber), abs=0.01)


def test_residuals_need_the_third_cursor_only_with_tap3():
    t, p = smooth_pulse(THIRD)
    short = (t[t < MAIN_AT + 2.5 * UI], p[t < MAIN_AT + 2.5 * UI])
    with pytest.raises(ValueError, match="third post-cursor"):
        residuals(short, UI, MAIN_AT, (30, 20, 24), TAP3)
    residuals(short, UI, MAIN_AT, (30, 20, 0), TAP3)


@pytest.mark.parametrize("taps, codes", [(TAP3, (37, 12, 0)), (Taps(2e-3, 1e-3), (37, 12, 9))])
def test_tap3_at_zero_repeats_the_two_tap_figures(taps, codes):
    # code 0, or a slice without tap-3 (LSB 0), gives every figure bit for bit as two codes did
    pulse = smooth_pulse(THIRD)
    two = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    for phase in (MAIN_AT, MAIN_AT + UI / 8):
        assert crossing_spread(pulse, UI, phase, codes, taps) == crossing_spread(pulse, UI, phase, (37, 12), two)
        assert crossing_spread(pulse, UI, phase, codes, taps, prbs(7)) == \
            crossing_spread(pulse, UI, phase, (37, 12), two, prbs(7))
        assert peak_distortion_height(pulse, UI, phase, codes, taps) == \
            peak_distortion_height(pulse, UI, phase, (37, 12), two)
        assert stat_eye(pulse, UI, phase, codes, taps, 1e-3, 1e-12) == \
            stat_eye(pulse, UI, phase, (37, 12), two, 1e-3, 1e-12)


# ---------------------------------------------------------------
# Crossing spread
# ---------------------------------------------------------------

def ramp_pulse(height=0.2, plateau=0.02, half_width=0.3, at=6.5):
    """Triangle of one UI a side at 2 UI and a flat step of ISI about `at` UI (6.2 to 6.8 UI).

    At the edge after bit 0 the ramp gives 2 height tau / UI, and only the bit
    four before bit 0 reaches the plateau, so the crossings sit at
    tau = -(UI / 2 height) (f1 w1 - ((1 - f1) w1 + f2 w2) a[-1] - (1 - f2) w2 a[-2] + plateau a[-4]).
    At 4.5 UI the plateau falls on a[-2] instead.
    """
    dt = UI / 128
    t = dt * np.arange(int(8 * UI / dt) + 1)
    triangle = height * np.clip(1 - np.abs(t - 2 * UI) / UI, 0, None)
    step = plateau * (np.abs(t - at * UI) < half_width * UI)
    return t, triangle + step


@pytest.mark.parametrize("codes, fraction1, fraction2, spread", [
    ((0, 0), 1.0, 1.0, 0.10),           # plateau alone, B / A
    ((10, -10), 0.5, 1.0, 0.10),        # the unsettled half of tap-1 cancels tap-2
    ((10, 10), 0.5, 1.0, 0.20),         # the same with tap-2 of the other sign
    ((10, -10), 1.0, 1.0, 0.15),        # tap-2 alone against a[-1]
    ((10, -10), 0.5, 0.25, 0.175),      # a quarter of tap-2 against a[-1], the rest on a[-2]
    ((0, 10), 1.0, 0.25, 0.15),         # tap-2 split between a[-1] and a[-2], none of it lost
])
def test_crossing_spread_every_history(codes, fraction1, fraction2, spread):
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=fraction1, tap2_edge_fraction=fraction2)
    assert crossing_spread(ramp_pulse(), UI, 2 * UI, codes, taps) == pytest.approx(spread, abs=2e-3)


@pytest.mark.parametrize("fractions", [(1.0, 0.25, 1.0), (0.6, 0.25, 0.75), (1.0, 1.0, 0.25)])
def test_held_responses_split_each_tap_between_its_bits(fractions):
    # tap-n holds f d[new] + (1 - f) d[previous] over the whole window
    responses = held(fractions, UI)
    for tap, fraction in enumerate(fractions, start=1):
        for previous in (-1, 1):
            for new in (-1, 1):
                level = responses.level(tap, previous, new, np.array([0.0, UI / 2, UI]))
                assert level == pytest.approx([fraction * new + (1 - fraction) * previous] * 3, abs=1e-15)
    assert responses.edge_levels()[1][0][1] == pytest.approx(2 * fractions[1] - 1, abs=1e-15)


@pytest.mark.parametrize("codes, fraction2, fraction3, spread", [
    ((0, 0, 0), 1.0, 1.0, 0.10),            # plateau on a[-2] alone
    ((0, 0, 40), 1.0, 1.0, 0.0),            # tap-3 settled cancels it
    ((0, 0, 80), 1.0, 1.0, 0.10),           # twice the weight
    ((0, 0, -40), 1.0, 1.0, 0.20),          # the other sign
    ((0, 0, 40), 1.0, 0.25, 0.15),          # three quarters of tap-3 left on a[-3]
    ((0, 10, 40), 0.25, 0.75, 0.05),        # a[-1], a[-2], a[-3] of -2.5, -2.5, -5 mV
    ((0, 10, 40), 0.75, 0.25, 0.175),       # a[-1], a[-2], a[-3] of -7.5, 12.5, -15 mV
])
def test_crossing_spread_with_tap3(codes, fraction2, fraction3, spread):
    # the ramp gives 0.4 V/UI, so the spread over every history is 2 sum |q_n| / 0.4 UI
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap2_edge_fraction=fraction2, tap3_lsb=0.5e-3,
                tap3_edge_fraction=fraction3)
    pulse = ramp_pulse(at=4.5)
    assert crossing_spread(pulse, UI, 2 * UI, codes, taps) == pytest.approx(spread, abs=2e-3)
    if spread in (0.0, 0.10):
        assert crossing_spread(pulse, UI, 2 * UI, codes, taps, prbs(7)) == pytest.approx(spread, abs=2e-3)


def test_edge_terms_need_three_ui_after_the_edge_only_with_tap3():
    t, p = ramp_pulse(at=4.5)
    short = (t[t <= 5.4 * UI], p[t <= 5.4 * UI])
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap3_lsb=0.5e-3)
    with pytest.raises(ValueError, match="three UI"):
        crossing_spread(short, UI, 2 * UI, (0, 0, 40), taps)
    assert crossing_spread(short, UI, 2 * UI, (0, 0, 0), taps) == pytest.approx(0.10, abs=2e-3)


def test_edge_terms_need_two_ui_after_the_edge():
    t, p = ramp_pulse()
    short = (t[t <= 4.4 * UI], p[t <= 4.4 * UI])
    with pytest.raises(ValueError):
        crossing_spread(short, UI, 2 * UI, (10, 20), Taps(tap1_lsb=2e-3, tap2_lsb=1e-3))


def test_crossing_spread_over_a_pattern():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    pulse = ramp_pulse()

    # 0001: the rising edge follows a[-1] = a[-4] = 0 and the falling one a[-1] = 0, a[-4] = 1,
    # so the crossings sit at +0.075 and +0.025 UI
    assert crossing_spread(pulse, UI, 2 * UI, (0, 10), taps, np.array([0, 0, 0, 1] * 4)) == \
        pytest.approx(0.05, abs=2e-3)
    assert crossing_spread(pulse, UI, 2 * UI, (0, 10), taps, prbs(7)) == pytest.approx(0.15, abs=2e-3)


def test_crossing_spread_closed_edge_and_bad_pattern():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    closed = ramp_pulse(plateau=0.25, half_width=0.9)
    assert crossing_spread(closed, UI, 2 * UI, (0, 0), taps) == 1.0
    with pytest.raises(ValueError):
        crossing_spread(ramp_pulse(), UI, 2 * UI, (0, 0), taps, np.ones(16))


# ---------------------------------------------------------------
# Zero forcing against the edge rule
# ---------------------------------------------------------------

@pytest.mark.parametrize("knots, expected", [(CURSORS, (30, 20)), (NEGATIVE, (10, -10))])
def test_zero_forcing_cancels_h1_and_h2(knots, expected):
    # h1 and h2 sit on knots 2 and 4; the LSBs differ, so a swap shows
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    result = compare(smooth_pulse(knots), UI, MAIN_AT, (0, 0), taps)
    zero = result.zero_forcing
    assert zero.weights == pytest.approx((knots[2], knots[4]), abs=1e-9)
    assert zero.codes == expected
    assert result.saturated == (False, False)
    assert zero.worst_eye_height == pytest.approx(2 * (knots[0] - abs(knots[-2])), abs=1e-6)


def test_zero_forcing_codes_clip_with_flag():
    taps = Taps(tap1_lsb=0.5e-3, tap2_lsb=1e-3)
    assert zero_forcing_codes(0.060, -0.020, taps) == ((63, -20), (True, False))
    assert zero_forcing_codes(-0.020, 0.080, Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)) == ((-10, 63), (False, True))
    assert zero_forcing_codes(0.0307, 0.0195, Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)) == ((15, 20), (False, False))


@pytest.mark.parametrize("codes, ratios, height", [
    ((40, 25), (400 / 3, 125.0), 2 * (0.200 - 0.010 - 0.020 - 0.005)),     # edge rule above
    ((24, 15), (80.0, 75.0), 2 * (0.200 - 0.010 - 0.012 - 0.005)),         # edge rule below
])
def test_rule_against_zero_forcing(codes, ratios, height):
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    result = compare(smooth_pulse(CURSORS), UI, MAIN_AT, codes, taps)
    assert result.ratio_pct == pytest.approx(ratios, abs=0.01)
    assert result.rule.weights == pytest.approx((2e-3 * codes[0], 1e-3 * codes[1]))
    assert result.rule.worst_eye_height == pytest.approx(height, abs=1e-6)
    assert result.zero_forcing.worst_eye_height == pytest.approx(0.380, abs=1e-6)
    assert result.rule.worst_eye_height < result.zero_forcing.worst_eye_height


def test_ratio_sign_and_zero_reference():
    assert ratio_pct(-0.08, -0.06) == pytest.approx(400 / 3)
    assert ratio_pct(0.03, -0.06) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        ratio_pct(0.01, 0.0)


def test_comparison_spreads_share_the_edge_fraction():
    # tap-1 partly settled at the edge moves both spreads, as in crossing_spread itself
    pulse = smooth_pulse(CURSORS)
    codes = (37, 12)
    spreads = {}
    for fraction in (1.0, 0.8):
        taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3, tap1_edge_fraction=fraction)
        result = compare(pulse, UI, MAIN_AT, codes, taps)
        assert result.rule.edge_jitter_all == crossing_spread(pulse, UI, MAIN_AT, codes, taps)
        assert result.rule.edge_jitter == crossing_spread(pulse, UI, MAIN_AT, codes, taps, prbs(7))
        assert result.zero_forcing.edge_jitter_all == crossing_spread(pulse, UI, MAIN_AT, (30, 20), taps)
        assert result.zero_forcing.edge_jitter == crossing_spread(pulse, UI, MAIN_AT, (30, 20), taps, prbs(7))
        spreads[fraction] = (result.rule.edge_jitter_all, result.zero_forcing.edge_jitter_all)
    assert spreads[1.0][0] != spreads[0.8][0] and spreads[1.0][1] != spreads[0.8][1]


def test_zero_forcing_of_three_taps():
    # h1, h2 and h3 sit on knots 2, 4 and 6, with LSBs of 2, 1 and 0.5 mV
    result = compare(smooth_pulse(THIRD), UI, MAIN_AT, (40, 25, 30), TAP3)
    zero = result.zero_forcing
    assert zero.weights == pytest.approx((0.060, 0.020, 0.012), abs=1e-9)
    assert zero.codes == (30, 20, 24)
    assert result.saturated == (False, False, False)
    assert zero.worst_eye_height == pytest.approx(2 * (0.200 - 0.010), abs=1e-6)
    assert result.rule.codes == (40, 25, 30)
    assert result.rule.weights == pytest.approx((0.080, 0.025, 0.015))
    assert result.ratio_pct == pytest.approx((400 / 3, 125.0, 125.0), abs=0.01)
    assert result.rule.worst_eye_height == pytest.approx(2 * (0.200 - 0.010 - 0.020 - 0.005 - 0.003), abs=1e-6)


def test_two_tap_comparison_leaves_h3():
    # tap-3 held at 0: two codes as before, h3 stays in both eyes
    result = compare(smooth_pulse(THIRD), UI, MAIN_AT, (30, 20), Taps(tap1_lsb=2e-3, tap2_lsb=1e-3))
    assert result.zero_forcing.codes == (30, 20) and len(result.ratio_pct) == 2
    assert result.zero_forcing.worst_eye_height == pytest.approx(2 * (0.200 - 0.010 - 0.012), abs=1e-6)


def test_zero_forcing_codes_clip_tap3_with_flag():
    assert zero_forcing_codes(0.060, 0.020, TAP3, 0.040) == ((30, 20, 63), (False, False, True))
    assert zero_forcing_codes(0.060, 0.020, TAP3, -0.0121) == ((30, 20, -24), (False, False, False))


def test_three_tap_comparison_needs_the_third_cursor():
    # the record of smooth_pulse ends at 24 UI, so a phase 2.5 UI before it has no h3
    with pytest.raises(ValueError, match="3 post-cursors"):
        compare(smooth_pulse(THIRD), UI, 24 * UI - 2.5 * UI, (0, 0, 0), TAP3)


@pytest.mark.parametrize("phase", [-UI, 30 * UI, 24 * UI - 1.5 * UI])
def test_comparison_phase_outside_the_record_raises(phase):
    # the record of smooth_pulse ends at 24 UI, so the last phase has no second post-cursor
    with pytest.raises(ValueError):
        compare(smooth_pulse(CURSORS), UI, phase, (0, 0), Taps(tap1_lsb=2e-3, tap2_lsb=1e-3))


# ---------------------------------------------------------------
# Phase
# ---------------------------------------------------------------

@pytest.mark.parametrize("heights, index", [([0.1, 0.3, 0.2], 1), ([0.2, 0.3, 0.1], 1),
                                            ([0.3, 0.1, 0.2], 0), ([0.2, 0.1, 0.3], 2)])
def test_best_index_either_order(heights, index):
    assert best_index(heights) == index


@pytest.mark.parametrize("heights", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_best_index_rejects_garbage(heights):
    with pytest.raises(ValueError):
        best_index(heights)


def test_phase_scan_covers_the_peak_ui():
    pulse = smooth_pulse(CURSORS)
    phases = scan_phases(pulse, UI, 16)
    assert len(phases) == 16
    assert phases[8] == pytest.approx(MAIN_AT, abs=UI / 128)
    assert phases[0] == pytest.approx(MAIN_AT - UI / 2, abs=UI / 128)
    assert np.allclose(np.diff(phases), UI / 16)


def test_choose_phase_keeps_the_largest_adapted_eye():
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    scan = choose_phase(smooth_pulse(CURSORS), UI, taps, prbs(7, 16384), 16, steps=4, noise_sigma=1e-3)
    assert scan.heights[scan.index] == scan.heights.max()
    assert scan.phase == scan.phases[scan.index]
    assert len(scan.records) == 4


# ---------------------------------------------------------------
# Slicer threshold and trim sign
# ---------------------------------------------------------------

def deck_threshold_mv(threshold_at_zero, code, lsb):
    """The slicer deck's switching point: a positive code lowers it by code x LSB."""
    return threshold_at_zero - code * lsb


def test_slicer_threshold_follows_the_deck():
    blocks = dict(BLOCKS, slicer_offset_mv=2.0, slicer_trim_lsb_mv=1.5)
    assert run.slicer_threshold_mv(blocks, 0) == 2.0
    assert run.slicer_threshold_mv(blocks, 4) == pytest.approx(-4.0)
    assert run.slicer_threshold_mv(blocks, -4) == pytest.approx(8.0)


def test_logic_trims_thresholds_of_both_signs_to_zero(tmp_path):
    # rx_logic in Icarus through the closed loop; a search with the opposite sign ends near
    # 2 LSB on the wrong side and leaves 6 mV
    lsb = 1.56
    thresholds = {"DE": 3.0, "DO": -3.0, "EE": -3.0, "EO": 3.0}
    result = run_on_model(smooth_pulse(), UI, MAIN_AT, Taps(2e-3, 1e-3), noise_sigma=0.5e-3,
                          ui_count=1024, slicer_thresholds_mv=thresholds, trim_lsb_mv=lsb,
                          run_dir=tmp_path)
    assert result["final_state"] == "RUN" and not result["cal_fail"]
    for name, threshold in thresholds.items():
        code = result["trims"][name]
        assert abs(deck_threshold_mv(threshold, code, lsb)) <= lsb, (name, code)
        assert np.sign(code) == np.sign(threshold)


def test_eye_offsets_follow_the_trimmed_threshold():
    blocks = dict(BLOCKS, slicer_offset_mv=3.0, slicer_trim_lsb_mv=1.5, summer_offset_mv=0.5)
    offsets = run.eye_offsets(blocks, {"DE": 2, "DO": -1, "EE": 0, "EO": 0})
    # DE switches at 3 - 3 = 0 mV, DO at 4.5 mV, against a summer output 0.5 mV high
    assert offsets["DE"] == pytest.approx(0.5e-3)
    assert offsets["DO"] == pytest.approx(-4.0e-3)


def test_data_eye_averages_the_error_rates_of_de_and_do():
    pulse = smooth_pulse({-1: 0.0, 0: 0.010, 1: 0.0})
    taps = Taps(2e-3, 1e-3)
    eye = run.data_eye(pulse, MAIN_AT, (0, 0), taps, 2e-3, 0.0, {"DE": 0.0, "DO": -4e-3})
    # a lone 10 mV cursor: DE errs at 5 sigma, DO at 3 sigma on ones and 7 on zeros
    de = ndtr(-5.0)
    do = 0.5 * (ndtr(-3.0) + ndtr(-7.0))
    assert eye.log10_ber == pytest.approx(np.log10(0.5 * (de + do)), abs=0.01)
    single = stat_eye(pulse, UI, MAIN_AT, (0, 0), taps, 2e-3, 0.0, offset=-4e-3)
    assert eye.height_at_ber == pytest.approx(single.height_at_ber)


# main 100 mV, h1 80 mV, h2 60 mV: without feedback 0 0 1 and 1 1 0 are decided wrongly,
# and h2 alone leaves the eye open
LONG_TAIL = {-2: 0.0, -1: 0.05, 0: 0.100, 1: 0.090, 2: 0.080, 3: 0.070, 4: 0.060, 5: 0.020, 6: 0.0}
LEVEL_BLOCKS = dict(slicer_offset_mv=0.0, slicer_trim_lsb_mv=1.0)
NO_TRIM = {"DE": 0, "DO": 0, "EE": 0, "EO": 0}


def test_decision_errors_of_unequalised_isi():
    a = 2.0 * prbs(7, 127 * dfe.WORD_BITS) - 1
    y = 0.100 * a + 0.080 * np.roll(a, 1) + 0.060 * np.roll(a, 2)
    expected = int(np.count_nonzero(np.sign(y) != a))
    wrong = run.decision_errors(smooth_pulse(LONG_TAIL), MAIN_AT, (0, 0), Taps(2e-3, 1e-3),
                                LEVEL_BLOCKS, NO_TRIM, 0.0)
    assert wrong == expected == 32 * 16


@pytest.mark.parametrize("codes, errors", [((40, 60), 0), ((40, 0), 0), ((-40, -60), None)])
def test_decision_errors_follow_the_held_codes(codes, errors):
    wrong = run.decision_errors(smooth_pulse(LONG_TAIL), MAIN_AT, codes, Taps(2e-3, 1e-3),
                                LEVEL_BLOCKS, NO_TRIM, 0.0)
    if errors is None:
        assert wrong > 32 * 16
    else:
        assert wrong == errors


def test_decision_errors_see_the_trimmed_threshold():
    pulse, taps = smooth_pulse(LONG_TAIL), Taps(2e-3, 1e-3)
    high = dict(LEVEL_BLOCKS, slicer_offset_mv=150.0)
    assert run.decision_errors(pulse, MAIN_AT, (40, 60), taps, high, NO_TRIM, 0.0) > 0
    trims = dict(NO_TRIM, DE=150, DO=150)
    assert run.decision_errors(pulse, MAIN_AT, (40, 60), taps, high, trims, 0.0) == 0
    assert run.decision_errors(pulse, MAIN_AT, (40, 60), taps, high, NO_TRIM, 0.150) == 0


def test_mean_log10_far_below_double_range():
    assert mean_log10([-2.0, -4.0]) == pytest.approx(np.log10(0.5 * (1e-2 + 1e-4)))
    assert mean_log10([-4000.0, -4000.0]) == pytest.approx(-4000.0)
    assert mean_log10([-4000.0, -5000.0]) == pytest.approx(-4000.0 - np.log10(2))
    with pytest.raises(ValueError):
        mean_log10([])


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

BLOCKS = {"tap1_lsb_mv": 2.0, "tap2_lsb_mv": 1.0, "tap1_at_edge_pct": 100.0, "tap2_at_edge_pct": 100.0,
          "slicer_noise_sigma_mv": 1.0, "slicer_offset_mv": -3.1, "slicer_trim_lsb_mv": 1.2,
          "summer_offset_mv": 0.4, "tap3_lsb_mv": 0.5, "tap3_at_edge_pct": 100.0}
DECKS = {"frontend_noise_mv": 0.8, "clk_rj_cki_ps": 0.15, "summer_cal_offset_mv": 2.0}


def write_inputs(tmp_path, blocks, knots=CURSORS):
    """Step, block figures and tap responses that hold the blocks' settled shares."""
    write_step(tmp_path / "step.csv", *step_from_pulse(*smooth_pulse(knots), UI))
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    shares = [min(blocks.get(f"tap{tap}_at_edge_pct", 100) / 100, 1.0) if isinstance(
        blocks.get(f"tap{tap}_at_edge_pct", 100), (int, float)) else 1.0 for tap in (1, 2, 3)]
    (tmp_path / "tap_responses.json").write_text(as_json(held(shares, UI)))
    return ["--step", str(tmp_path / "step.csv"), "--blocks", str(tmp_path / "blocks.json"),
            "--out", str(tmp_path / "codes.json"), "--tap-responses", str(tmp_path / "tap_responses.json")]


def test_run_writes_codes_and_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv(run.SIGNOFF_VARIABLE, str(tmp_path))
    assert run.main(write_inputs(tmp_path, BLOCKS | DECKS, THIRD)) == 0
    codes = json.loads((tmp_path / "codes.json").read_text())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert codes["tap1_code"] == pytest.approx(float(printed["c1_target_mv"]) / 2, abs=2)
    assert codes["tap2_code"] == pytest.approx(float(printed["c2_target_mv"]) / 1, abs=2)
    # the logic's search leaves every trimmed threshold within one LSB of the CAL input,
    # the summer output in CAL of the noise deck
    assert sorted(codes["trim_codes"]) == ["DE", "DO", "EE", "EO"]
    for code in codes["trim_codes"].values():
        left = run.slicer_threshold_mv(BLOCKS, code) - DECKS["summer_cal_offset_mv"]
        assert abs(left) <= BLOCKS["slicer_trim_lsb_mv"]
        assert code < -2
    assert abs(codes["cki_phase_s"] - MAIN_AT) <= UI / 2
    assert codes["cki_phase_s"] * 1e12 == pytest.approx(float(printed["cki_phase_ps"]), rel=1e-5)
    assert set(printed) == {
        "tap1_code", "tap2_code", "tap1_saturated", "tap2_saturated", "tap_converge_ui",
        "model_eye_height_mv", "model_eye_width_ui", "model_log10_ber", "model_decision_errors",
        "model_noise_sigma_mv",
        "model_frontend_noise_mv", "model_jitter_rms_ps", "model_cal_input_mv", "cki_phase_ps", "prbs15_code_delta", "c1_target_mv", "c2_target_mv",
        "model_offset_mv", "pulse_settle_ui", "model_edge_jitter_ui", "model_edge_jitter_all_ui",
        "adapt_timeout", "trim_de_code", "trim_do_code", "trim_ee_code", "trim_eo_code", "logic_seconds",
        "tap1_mv", "tap2_mv", "zf_tap1_mv", "zf_tap2_mv", "zf_tap1_code", "zf_tap2_code",
        "zf_tap1_saturated", "zf_tap2_saturated", "tap1_over_zf_pct", "tap2_over_zf_pct",
        "worst_eye_height_mv", "zf_worst_eye_height_mv", "zf_edge_jitter_ui", "zf_edge_jitter_all_ui",
        "model_tap1_edge_fraction", "model_tap2_edge_fraction",
        "tap3_code", "tap3_saturated", "c3_target_mv", "tap3_mv", "zf_tap3_mv", "zf_tap3_code",
        "zf_tap3_saturated", "model_tap3_edge_fraction", "tap3_over_zf_pct", "model_taps",
        "model_log10_ber_random", "model_dj_ui", "model_edge_rise_ui", "model_edge_fall_ui",
        "model_edge_rise_minus_fall_ui", "model_tap_responses"}
    assert printed["model_tap_responses"] == "1"

    # the BER's deterministic jitter is the spread over every history, and it costs
    assert float(printed["model_dj_ui"]) == pytest.approx(float(printed["model_edge_jitter_all_ui"]), rel=1e-5)
    assert codes["log10_ber"] > codes["log10_ber_random"]
    assert printed["adapt_timeout"] == "0"
    assert printed["model_decision_errors"] == "0" and codes["decision_errors"] == 0
    assert float(printed["model_offset_mv"]) == pytest.approx(0.4)
    assert codes["settle_ui"] == int(printed["pulse_settle_ui"])
    assert 0 < float(printed["model_edge_jitter_ui"]) <= float(printed["model_edge_jitter_all_ui"]) < 1
    assert float(printed["model_eye_height_mv"]) == pytest.approx(codes["model_eye_height_mv"], rel=1e-5)
    assert float(printed["model_noise_sigma_mv"]) == pytest.approx(np.hypot(1.0, 0.8), rel=1e-5)
    assert float(printed["model_frontend_noise_mv"]) == pytest.approx(0.8)
    assert float(printed["model_jitter_rms_ps"]) == pytest.approx(0.15)
    assert float(printed["model_cal_input_mv"]) == pytest.approx(2.0)
    assert codes["jitter_rms_ps"] == pytest.approx(0.15)

    # zero forcing of the cursors one and two UI after the chosen phase
    pulse = pulse_from_step(*load_step(tmp_path / "step.csv"), UI)
    h1, h2 = np.interp(codes["cki_phase_s"] + UI * np.array([1, 2]), *pulse)
    assert float(printed["zf_tap1_mv"]) == pytest.approx(h1 * 1e3, rel=1e-5)
    assert float(printed["zf_tap2_mv"]) == pytest.approx(h2 * 1e3, rel=1e-5)
    assert (codes["zf_tap1_code"], codes["zf_tap2_code"]) == (round(h1 / 2e-3), round(h2 / 1e-3))
    assert float(printed["tap1_mv"]) == pytest.approx(2.0 * codes["tap1_code"], rel=1e-5)
    assert float(printed["tap2_over_zf_pct"]) == pytest.approx(100 * codes["tap2_code"] * 1e-3 / h2, rel=1e-5)
    assert float(printed["zf_worst_eye_height_mv"]) == pytest.approx(codes["zf_worst_eye_height_mv"], rel=1e-5)
    assert float(printed["zf_edge_jitter_ui"]) == pytest.approx(codes["zf_edge_jitter_ui"], rel=1e-5)

    # tap-3 on the edge-instant cursor 2.5 UI after the phase, zero forcing on h3 three UI after it
    c3, h3 = np.interp(codes["cki_phase_s"] + UI * np.array([2.5, 3]), *pulse)
    assert float(printed["c3_target_mv"]) == pytest.approx(c3 * 1e3, rel=1e-5)
    assert codes["tap3_code"] == pytest.approx(c3 / 0.5e-3, abs=3)
    assert (printed["model_taps"], codes["taps"]) == ("3", 3)
    assert printed["tap3_saturated"] == "0" and codes["tap3_saturated"] is False
    assert codes["tap3_mv"] == pytest.approx(0.5 * codes["tap3_code"], rel=1e-9)
    assert float(printed["zf_tap3_mv"]) == pytest.approx(h3 * 1e3, rel=1e-5)
    assert codes["zf_tap3_code"] == round(h3 / 0.5e-3) and codes["zf_tap3_saturated"] is False
    assert codes["tap3_over_zf_pct"] == pytest.approx(100 * codes["tap3_mv"] * 1e-3 / h3, rel=1e-9)
    assert float(printed["model_tap3_edge_fraction"]) == codes["tap3_edge_fraction"] == 1.0
    assert int(printed["prbs15_code_delta"]) == codes["prbs15_code_delta"]


def two_tap_reference():
    """codes.json and traces of the model of commit 5365ca1, before tap-3, on the CURSORS step."""
    case = json.loads((CASES / "two_tap_run.json").read_text())
    return case["codes"], expand(case["tap1_trace"]), expand(case["tap2_trace"])


def test_two_tap_run_repeats_the_earlier_codes(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv(run.SIGNOFF_VARIABLE, str(tmp_path))
    args = write_inputs(tmp_path, BLOCKS | DECKS) + ["--taps", "2", "--trace", str(tmp_path / "trace.json")]
    assert run.main(args) == 0
    codes = json.loads((tmp_path / "codes.json").read_text())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    reference, tap1_trace, tap2_trace = two_tap_reference()

    # every key of the earlier run, bit for bit but the spreads, which take the summer's
    # offset of 0.4 mV since, and the BER, which has taken the deterministic jitter since
    spreads = {key for key in reference if "edge_jitter" in key}
    assert {key: codes[key] for key in reference if key not in spreads | {"log10_ber"}} == \
        {key: value for key, value in reference.items() if key not in spreads | {"log10_ber"}}
    for key in spreads:
        assert codes[key] == pytest.approx(reference[key], abs=0.005)
    assert codes["log10_ber_random"] == reference["log10_ber"]
    trace = json.loads((tmp_path / "trace.json").read_text())
    assert trace["tap1_trace"] == tap1_trace.tolist() and trace["tap2_trace"] == tap2_trace.tolist()
    assert set(trace["tap3_trace"]) == {0}

    # tap-3 held at zero, and no zero forcing of h3
    assert (codes["taps"], codes["tap3_code"], codes["tap3_saturated"], codes["tap3_mv"]) == (2, 0, False, 0.0)
    assert (printed["model_taps"], printed["tap3_code"], printed["tap3_mv"]) == ("2", "0", "0")
    assert not [key for key in codes if key.startswith("zf_tap3") or key == "tap3_over_zf_pct"]
    assert not [key for key in printed if key.startswith("zf_tap3") or key == "tap3_over_zf_pct"]
    assert "c3_target_mv" in printed and "model_tap3_edge_fraction" in printed


@pytest.mark.parametrize("key", sorted(BLOCKS))
def test_run_missing_block_key_raises(tmp_path, key):
    blocks = {name: value for name, value in BLOCKS.items() if name != key}
    with pytest.raises(KeyError, match=key):
        run.main(write_inputs(tmp_path, blocks))


@pytest.mark.parametrize("key", run.TAP3_FIGURES)
def test_two_tap_run_still_needs_the_tap3_figures(tmp_path, key):
    blocks = {name: value for name, value in BLOCKS.items() if name != key}
    with pytest.raises(KeyError, match=key):
        run.main(write_inputs(tmp_path, blocks) + ["--taps", "2"])


@pytest.mark.parametrize("value", [0.0, -0.5, "half"])
def test_garbled_tap3_lsb_raises(tmp_path, value):
    (tmp_path / "blocks.json").write_text(json.dumps(BLOCKS | {"tap3_lsb_mv": value}))
    with pytest.raises(ValueError, match="tap3_lsb_mv"):
        run.load_blocks(tmp_path / "blocks.json")


@pytest.mark.parametrize("tap1_pct, tap2_pct, fractions", [
    (85.7, 23.0, (0.857, 0.230)),
    (100.8, 103.0, (1.0, 1.0)),
    (91.5, 60.0, (0.915, 0.600)),
])
def test_tap_model_takes_each_settled_share(tap1_pct, tap2_pct, fractions):
    taps = run.tap_model(dict(BLOCKS, tap1_at_edge_pct=tap1_pct, tap2_at_edge_pct=tap2_pct))
    assert (taps.tap1_edge_fraction, taps.tap2_edge_fraction) == pytest.approx(fractions, abs=1e-12)


def test_tap_model_rejects_a_negative_share():
    with pytest.raises(ValueError, match="tap2_edge_fraction"):
        run.tap_model(dict(BLOCKS, tap2_at_edge_pct=-5.0))
    with pytest.raises(ValueError, match="tap3_edge_fraction"):
        run.tap_model(dict(BLOCKS, tap3_at_edge_pct=-5.0))


@pytest.mark.parametrize("tap3_pct, fraction", [(64.7, 0.647), (104.0, 1.0)])
def test_tap_model_of_three_and_two_taps(tap3_pct, fraction):
    blocks = dict(BLOCKS, tap2_at_edge_pct=23.0, tap3_lsb_mv=0.6, tap3_at_edge_pct=tap3_pct)
    taps = run.tap_model(blocks)
    assert (taps.count, taps.tap3_lsb, taps.tap3_edge_fraction) == (3, pytest.approx(0.6e-3), pytest.approx(fraction))
    assert taps.tap2_edge_fraction == pytest.approx(0.23)
    two = run.tap_model(blocks, 2)
    assert (two.count, two.tap3_lsb) == (2, 0.0)
    assert (two.tap1_lsb, two.tap2_lsb, two.tap2_edge_fraction) == (taps.tap1_lsb, taps.tap2_lsb, taps.tap2_edge_fraction)
    two_old = run.tap_model({key: value for key, value in blocks.items() if key not in run.TAP3_FIGURES}, 2)
    assert two_old.count == 2
    with pytest.raises(ValueError):
        run.tap_model(blocks, 4)


def test_recorded_taps_of_a_run_before_tap3(tmp_path):
    blocks = {key: value for key, value in BLOCKS.items() if key not in run.TAP3_FIGURES}
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    taps, figures = run.recorded_taps({"tap1_code": 3, "tap2_code": 4}, tmp_path / "blocks.json")
    assert taps.count == 2 and figures["tap1_lsb_mv"] == 2.0

    # a run that wrote tap3_code needs the tap-3 figures and a tap count
    with pytest.raises(KeyError, match="tap3_lsb_mv"):
        run.recorded_taps({"tap3_code": 0, "taps": 3}, tmp_path / "blocks.json")
    (tmp_path / "blocks.json").write_text(json.dumps(BLOCKS))
    assert run.recorded_taps({"tap3_code": 5, "taps": 3}, tmp_path / "blocks.json")[0].count == 3
    assert run.recorded_taps({"tap3_code": 0, "taps": 2}, tmp_path / "blocks.json")[0].count == 2
    for count in (None, True, 4, "3"):
        with pytest.raises(ValueError, match="taps"):
            run.recorded_taps({"tap3_code": 0, "taps": count}, tmp_path / "blocks.json")


def test_run_garbled_block_value_raises(tmp_path):
    with pytest.raises(ValueError):
        run.main(write_inputs(tmp_path, dict(BLOCKS, tap1_lsb_mv="two")))


@pytest.mark.parametrize("key", sorted(DECKS))
def test_signed_off_run_without_a_deck_figure_fails(tmp_path, monkeypatch, key):
    monkeypatch.setenv(run.SIGNOFF_VARIABLE, str(tmp_path))
    blocks = {name: value for name, value in (BLOCKS | DECKS).items() if name != key}
    with pytest.raises(KeyError, match=key):
        run.main(write_inputs(tmp_path, blocks))


@pytest.mark.parametrize("key, value", [("frontend_noise_mv", "0.9"), ("frontend_noise_mv", -0.9),
                                        ("clk_rj_cki_ps", 0.0), ("clk_rj_cki_ps", None),
                                        ("summer_cal_offset_mv", "high"), ("clk_rj_cki_ps", float("nan"))])
def test_garbled_deck_figure_raises(tmp_path, key, value):
    (tmp_path / "blocks.json").write_text(json.dumps(BLOCKS | DECKS | {key: value}))
    with pytest.raises(ValueError, match=key):
        run.load_blocks(tmp_path / "blocks.json")


def test_standalone_run_takes_the_defaults_only_where_figures_lack():
    frontend, jitter, assumed = run.design_noise(BLOCKS, 1.0, 1.0, signed_off=False)
    assert (frontend, jitter) == (1.0, 1.0)
    assert sorted(assumed) == sorted(DECKS)
    frontend, jitter, assumed = run.design_noise(BLOCKS | DECKS, 1.0, 1.0, signed_off=False)
    assert (frontend, jitter, assumed) == (0.8, 0.15, [])
    assert run.cal_input_mv(BLOCKS) == 0.4 and run.cal_input_mv(BLOCKS | DECKS) == 2.0
    with pytest.raises(KeyError):
        run.design_noise(BLOCKS, 1.0, 1.0, signed_off=True)


# ---------------------------------------------------------------
# Training plot
# ---------------------------------------------------------------

def test_training_plot_from_model_trace(tmp_path, capsys):
    # the shares differ from the defaults, so the printed fractions show what the model applied
    blocks = dict(BLOCKS, tap1_at_edge_pct=104.0, tap2_at_edge_pct=95.0, tap3_at_edge_pct=80.0)
    args = write_inputs(tmp_path, blocks, THIRD) + ["--trace", str(tmp_path / "trace.json")]
    assert run.main(args) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_tap1_edge_fraction"]) == 1.0
    assert float(printed["model_tap2_edge_fraction"]) == pytest.approx(0.95)
    assert float(printed["model_tap3_edge_fraction"]) == pytest.approx(0.80)
    codes = json.loads((tmp_path / "codes.json").read_text())
    assert (codes["tap1_edge_fraction"], codes["tap2_edge_fraction"], codes["tap3_edge_fraction"]) == \
        pytest.approx((1.0, 0.95, 0.80))
    traces, dead_zone = plot_training.load_trace(tmp_path / "trace.json")
    assert sorted(traces) == [1, 2, 3] and dead_zone == run.DEAD_ZONE
    assert all(trace.size == run.ADAPT_UI // dfe.WORD_BITS + 1 for trace in traces.values())
    assert traces[3][-1] == codes["tap3_code"] != 0
    assert plot_training.main([str(tmp_path / "trace.json"), str(tmp_path / "trace.png")]) == 0
    assert 0 < (tmp_path / "trace.png").stat().st_size < 100_000


def test_training_plot_of_a_trace_before_tap3(tmp_path):
    (tmp_path / "trace.json").write_text(json.dumps({"tap1_trace": [0, 1, 2], "tap2_trace": [0, -1, -1],
                                                     "dead_zone": 32}))
    traces, _ = plot_training.load_trace(tmp_path / "trace.json")
    assert sorted(traces) == [1, 2] and traces[2].tolist() == [0, -1, -1]
    assert plot_training.main([str(tmp_path / "trace.json"), str(tmp_path / "trace.png")]) == 0


@pytest.mark.parametrize("trace", [
    [],
    {"tap1_trace": [1, 2], "tap2_trace": [1], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 64], "dead_zone": 32},
    {"tap1_trace": [1, 2.5], "tap2_trace": [1, 2], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 2]},
    {"tap2_trace": [1, 2], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 2], "tap3_trace": [1], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 2], "tap3_trace": [1, -64], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 2], "tap3_trace": [], "dead_zone": 32},
    {"tap1_trace": [1, 2], "tap2_trace": [1, 2], "tap3_trace": None, "dead_zone": 32},
])
def test_training_plot_garbled_trace_raises(tmp_path, trace):
    (tmp_path / "trace.json").write_text(json.dumps(trace))
    with pytest.raises(ValueError):
        plot_training.load_trace(tmp_path / "trace.json")


def test_ber_with_dj_takes_the_worst_instant_across_the_spread():
    pulse = smooth_pulse(THIRD)
    taps = Taps(tap1_lsb=2e-3, tap2_lsb=1e-3)
    offsets = {"DE": 1e-3, "DO": -2e-3}
    codes = (20, 8)
    centre = run.data_eye(pulse, MAIN_AT, codes, taps, 1e-3, 1e-12, offsets).log10_ber
    assert run.ber_with_dj(pulse, MAIN_AT, codes, taps, 1e-3, 1e-12, offsets, 0.0) == pytest.approx(centre, abs=1e-9)

    # the worse end of a 0.3 UI spread, found whichever side it lies on
    dj = 0.3 * UI
    ends = [run.join_data_slicers([margin_scan(pulse, UI, MAIN_AT, codes, taps, 1e-3, 1e-12, [shift],
                                               offset=offset).log10_ber for offset in offsets.values()],
                                  [[0.0], [0.0]])[0][0] for shift in (-dj / 2, dj / 2)]
    assert ends[0] != pytest.approx(ends[1], abs=0.5)
    assert run.ber_with_dj(pulse, MAIN_AT, codes, taps, 1e-3, 1e-12, offsets, dj) >= max(ends) - 1e-9
    assert run.ber_with_dj(pulse, MAIN_AT, codes, taps, 1e-3, 1e-12, offsets, dj) > centre
    with pytest.raises(ValueError):
        run.ber_with_dj(pulse, MAIN_AT, codes, taps, 1e-3, 1e-12, offsets, -dj)
