# ---------------------------------------------------------------
# test_adapt.py  --  tap-3 vote, edge share and adaptation
# ---------------------------------------------------------------
import numpy as np
import pytest

from model import dfe
from model.dfe import Taps, adapt, converge_index, slice_word, word_votes
from model.prbs import prbs
from model.synthetic import smooth_pulse

UI      = 625e-12
MAIN_AT = 4 * UI

# synthetic pulses on the half-UI grid, volts, with a long tail for tap-3
TAIL = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
        3: 0.035, 4: 0.025, 5: 0.018, 6: 0.008, 7: 0.002, 8: 0.0}
NEGATIVE_TAIL = {-4: 0.0, -3: 0.0005, -2: 0.005, -1: 0.140, 0: 0.200, 1: 0.100, 2: 0.020,
                 3: -0.015, 4: -0.018, 5: -0.016, 6: -0.008, 7: -0.002, 8: 0.0}


def rule_targets(knots):
    """c1 = p(T/2) - p(-T/2), c2 = p(3T/2), c3 = p(5T/2) at the edge instant."""
    return knots[1] - knots[-1], knots[3], knots[5]


def three_taps(**options):
    return Taps(**(dict(tap1_lsb=2e-3, tap2_lsb=1e-3, tap3_lsb=1e-3) | options))


def run_adapt(knots, taps, **options):
    return adapt(smooth_pulse(knots), UI, MAIN_AT, taps, prbs(15, 65536), 16, noise_sigma=2e-3,
                 seed=3, **options)


# ---------------------------------------------------------------
# Vote
# ---------------------------------------------------------------

@pytest.mark.parametrize("transition", [0, 5])
@pytest.mark.parametrize("older", [1.0, -1.0])
@pytest.mark.parametrize("edge", [1.0, -1.0])
def test_vote3_takes_the_sign_of_the_bit_two_before(transition, older, edge):
    # D[i] = +1, D[i+1] = -1, the edge between them E[i], all else a run of -1 but D[i-2]
    d = -np.ones(19)
    d[transition + 3] = 1.0
    d[transition + 1] = older
    e = np.zeros(16)
    e[transition + 1] = edge
    votes = word_votes(d, e)
    assert votes[2] == edge * older
    assert votes[:2] == (edge, -edge)


def test_late_crossing_counts_every_transition_once():
    # D[-3] .. D[3] = +1 +1 -1 +1 -1 +1 -1, edge samples at i = 0 and 1 only, both late
    d = np.array([1, 1, -1, 1, -1, 1, -1] + [-1] * 12, dtype=float)
    e = np.zeros(16)
    e[1] = 1.0     # E[0], after D[0] = +1
    e[2] = -1.0    # E[1], after D[1] = -1
    # vote3: E[0] D[-2] + E[1] D[-1] = 1 - (-1)
    assert word_votes(d, e) == (2, -2, 2)


def test_votes_need_three_bits_of_history():
    with pytest.raises(ValueError):
        word_votes(np.ones(18), np.ones(16))


def test_swapped_vote3_sign_runs_away(monkeypatch):
    def swapped(d, e):
        vote1, vote2, vote3 = word_votes(d, e)
        return vote1, vote2, -vote3

    monkeypatch.setattr(dfe, "word_votes", swapped)
    record = run_adapt(TAIL, three_taps())
    assert record.tap3_code == -63 and record.tap3_saturated


# ---------------------------------------------------------------
# Edge sample
# ---------------------------------------------------------------

@pytest.mark.parametrize("fraction3", [0.25, 1.0])
@pytest.mark.parametrize("order", [(1.0, -1.0), (-1.0, 1.0)])
def test_edge_sample_carries_the_settled_share_of_tap3(fraction3, order):
    # tap-3 alone at 20 mV steps from d[k-3] to d[k-2] at the first bit:
    # sample = -w3 (f3 d[k-2] + (1 - f3) d[k-3])
    taps = three_taps(tap3_edge_fraction=fraction3)
    bits = np.array([1, -1, 1, 1, -1, -1, 1, -1, -1, -1, 1, 1, 1, -1, 1, -1], dtype=float)
    before2, before3 = order
    decisions, samples, history = slice_word(0.2 * bits, np.zeros(16), 0, (0.0, 0.0, 0.020), taps,
                                             (1.0, before2, before3))
    assert decisions == bits.tolist() and history == (-1.0, 1.0, -1.0)
    expected = -0.020 * (fraction3 * before2 + (1 - fraction3) * before3)
    assert samples[0] == pytest.approx(expected, abs=1e-12)

    # every bit, all three taps, the edge slicer 1 mV off the summer output
    taps = three_taps(tap1_edge_fraction=0.6, tap2_edge_fraction=0.8, tap3_edge_fraction=fraction3)
    full = np.concatenate([[before3, before2, 1.0], bits])
    now, last, second, third = full[3:], full[2:-1], full[1:-2], full[:-3]
    feedback = (0.010 * (0.6 * now + 0.4 * last) + 0.005 * (0.8 * last + 0.2 * second)
                + 0.020 * (fraction3 * second + (1 - fraction3) * third))
    _, samples, _ = slice_word(0.2 * bits, np.full(16, -1e-3), 0, (0.010, 0.005, 0.020), taps,
                               (1.0, before2, before3))
    assert samples == pytest.approx(-1e-3 - feedback, abs=1e-12)


def test_data_decision_subtracts_tap3():
    # 15 mV at the slicer, tap-3 30 mV against d[k-3] = +1 flips the first decision
    data = np.full(16, 0.015)
    _, _, history = slice_word(data, np.zeros(16), 0, (0.0, 0.0, 0.0), three_taps(), (1.0, 1.0, 1.0))
    decisions, _, _ = slice_word(data, np.zeros(16), 0, (0.0, 0.0, 0.030), three_taps(), (1.0, 1.0, 1.0))
    assert history == (1.0, 1.0, 1.0)
    assert decisions[:4] == [-1.0, -1.0, -1.0, 1.0]


# ---------------------------------------------------------------
# Adaptation
# ---------------------------------------------------------------

def test_three_codes_settle_at_rule_targets():
    taps = three_taps()
    c1, c2, c3 = rule_targets(TAIL)
    record = run_adapt(TAIL, taps)
    assert record.tap1_code == pytest.approx(c1 / taps.tap1_lsb, abs=2)
    assert record.tap2_code == pytest.approx(c2 / taps.tap2_lsb, abs=2)
    assert record.tap3_code == pytest.approx(c3 / taps.tap3_lsb, abs=2)
    assert not (record.tap1_saturated or record.tap2_saturated or record.tap3_saturated)
    assert record.tap3_moves >= abs(record.tap3_code)
    assert record.decision_errors == 0


def test_negative_tap3_target_gives_a_negative_code():
    taps = three_taps()
    c3 = rule_targets(NEGATIVE_TAIL)[2]
    assert c3 < 0
    record = run_adapt(NEGATIVE_TAIL, taps)
    assert record.tap3_code == pytest.approx(c3 / taps.tap3_lsb, abs=2)
    assert not record.tap3_saturated


def test_partly_settled_tap3_moves_the_equilibrium():
    # edge sample carries f3 w3 d[k-2] + (1 - f3) w3 d[k-3], so w3 = c3 / f3
    f = 0.8
    taps = three_taps(tap3_edge_fraction=f)
    record = run_adapt(TAIL, taps)
    assert record.tap3_code == pytest.approx(rule_targets(TAIL)[2] / f / taps.tap3_lsb, abs=2)


def test_zero_tap3_lsb_holds_code_zero():
    record = run_adapt(TAIL, Taps(tap1_lsb=2e-3, tap2_lsb=1e-3))
    assert not record.tap3_trace.any()
    assert (record.tap3_code, record.tap3_moves, record.tap3_saturated) == (0, 0, False)

    # the same as tap-3 held at code 0 by its override
    held = run_adapt(TAIL, three_taps(), held=(3,))
    assert np.array_equal(record.tap1_trace, held.tap1_trace)
    assert np.array_equal(record.tap2_trace, held.tap2_trace)


def test_zero_tap3_lsb_refuses_a_tap3_start():
    with pytest.raises(ValueError):
        run_adapt(TAIL, Taps(tap1_lsb=2e-3, tap2_lsb=1e-3), start=(0, 0, 5))


def test_held_tap3_keeps_its_start_code():
    record = run_adapt(TAIL, three_taps(), start=(0, 0, 9), held=(3,))
    assert np.all(record.tap3_trace == 9) and record.tap3_moves == 0
    assert record.tap1_moves > 10 and record.tap2_moves > 10


def test_tap3_target_beyond_range_saturates_with_flag():
    taps = three_taps(tap3_lsb=0.25e-3)
    assert rule_targets(TAIL)[2] / taps.tap3_lsb > 63
    record = run_adapt(TAIL, taps)
    assert record.tap3_code == 63 and record.tap3_saturated
    assert not (record.tap1_saturated or record.tap2_saturated)


def test_two_start_codes_start_tap3_at_zero():
    record = run_adapt(TAIL, three_taps(), start=(5, 5))
    assert record.tap3_trace[0] == 0 and record.tap1_trace[0] == 5


def test_converge_index_takes_every_trace():
    settled = np.array([0, 2, 4, 4, 4, 4])
    late = np.array([0, 1, 2, 3, 4, 5])
    assert converge_index(settled) == 2
    assert converge_index(settled, late) == 4
    assert converge_index(late, settled, np.zeros(6, dtype=int)) == 4


@pytest.mark.parametrize("options", [dict(tap3_lsb=-1e-3), dict(tap3_edge_fraction=1.2)])
def test_taps_reject_bad_tap3_values(options):
    with pytest.raises(ValueError):
        three_taps(**options)
