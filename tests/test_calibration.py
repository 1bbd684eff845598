# ---------------------------------------------------------------
# test_calibration.py  --  slicer offset search reference
# ---------------------------------------------------------------
import numpy as np
import pytest

from model.calibration import OffsetSearch, cal_word, calibrate, ones_by_slicer


def search_on(threshold_mv, lsb_mv=1.0, **options):
    """Noise-free slicer on a zero input: every decision is 1 when 0 > threshold - code x LSB."""
    search = OffsetSearch(**options)
    codes = [search.code]
    while not search.done:
        switching = threshold_mv - search.code * lsb_mv
        search.update(search.samples if 0 > switching else 0)
        codes.append(search.code)
    return search, codes


# ---------------------------------------------------------------
# Search steps
# ---------------------------------------------------------------

@pytest.mark.parametrize("threshold, final", [(10.5, 10), (-10.5, -10), (3.5, 3), (-25.5, -25)])
def test_search_brings_the_threshold_to_zero(threshold, final):
    search, codes = search_on(threshold)
    assert search.code == final
    assert not search.failed
    assert abs(threshold - search.code) <= 1.0
    assert search.flips == 2


def test_search_steps_one_lsb_against_the_majority():
    search = OffsetSearch(samples=256)
    search.update(200)
    assert search.code == -1
    search.update(10)
    assert search.code == 0
    assert search.steps == 2 and search.flips == 1 and not search.done


def test_search_step_count_and_code_path():
    search, codes = search_on(-10.5)
    # 11 steps down, one up, one more that sees the second flip
    assert codes == [0, -1, -2, -3, -4, -5, -6, -7, -8, -9, -10, -11, -10, -10]
    assert search.steps == 13


def test_tie_stops_at_the_measured_code():
    search = OffsetSearch(samples=256)
    search.update(0)
    search.update(128)
    assert search.done and not search.failed
    assert search.code == 1


@pytest.mark.parametrize("threshold, rail", [(70.0, 63), (-70.0, -63)])
def test_threshold_beyond_range_fails_at_the_rail(threshold, rail):
    search, _ = search_on(threshold)
    assert search.failed and search.done
    assert search.code == rail
    assert search.steps == 64


def test_time_out_fails():
    search, _ = search_on(-30.5, timeout_steps=5)
    assert search.failed and search.done
    assert search.code == -5 and search.steps == 5


def test_limit_is_the_given_one():
    search, _ = search_on(-20.5, limit=15)
    assert search.failed and search.code == -15


@pytest.mark.parametrize("ones", [-1, 257, 12.5, True, "3"])
def test_garbled_count_raises(ones):
    with pytest.raises((ValueError, TypeError)):
        OffsetSearch(samples=256).update(ones)


def test_update_after_stop_raises():
    search, _ = search_on(2.5)
    with pytest.raises(RuntimeError):
        search.update(0)


@pytest.mark.parametrize("options", [dict(samples=0), dict(limit=0), dict(timeout_steps=0),
                                     dict(start=64)])
def test_bad_settings_raise(options):
    with pytest.raises(ValueError):
        OffsetSearch(**options)


# ---------------------------------------------------------------
# CAL words and the four-slicer run
# ---------------------------------------------------------------

def test_cal_word_maps_slicers_to_bit_positions():
    thresholds = {"DE": -50.0, "DO": 50.0, "EE": 50.0, "EO": -50.0}
    trims = dict.fromkeys(thresholds, 0)
    d, e = cal_word(thresholds, trims, 1.0, 1.0, np.random.default_rng(1))
    assert d.tolist() == [1, 0] * 8
    assert e.tolist() == [0, 1] * 8
    assert ones_by_slicer(d, e) == {"DE": 8, "DO": 0, "EE": 0, "EO": 8}


def test_cal_word_trim_sign():
    # a positive code lowers the threshold, as the slicer deck measures
    thresholds = dict.fromkeys(("DE", "DO", "EE", "EO"), 5.0)
    trims = {"DE": 10, "DO": 0, "EE": 0, "EO": 10}
    d, e = cal_word(thresholds, trims, 1.0, 0.1, np.random.default_rng(1))
    assert ones_by_slicer(d, e) == {"DE": 8, "DO": 0, "EE": 0, "EO": 8}


def test_cal_word_input_moves_every_slicer():
    thresholds = dict.fromkeys(("DE", "DO", "EE", "EO"), 5.0)
    trims = {"DE": 0, "DO": 0, "EE": 2, "EO": 4}
    d, e = cal_word(thresholds, trims, 1.0, 0.1, np.random.default_rng(1), input_mv=3.5)
    assert ones_by_slicer(d, e) == {"DE": 0, "DO": 0, "EE": 8, "EO": 8}


def test_cal_word_draws_do_not_depend_on_the_levels():
    trims = dict.fromkeys(("DE", "DO", "EE", "EO"), 0)
    first = cal_word(dict.fromkeys(trims, 0.0), trims, 1.0, 1.0, np.random.default_rng(4))
    second = cal_word(dict.fromkeys(trims, 0.0), trims, 1.0, 1.0, np.random.default_rng(4), input_mv=1e-9)
    assert all(np.array_equal(a, b) for a, b in zip(first, second))


def test_calibrate_all_four_within_one_lsb():
    thresholds = {"DE": 12.3, "DO": -7.7, "EE": 30.2, "EO": -44.1}
    lsb = 1.5
    searches, trace = calibrate(thresholds, lsb, 1.0, seed=5)
    for name, search in searches.items():
        assert not search.failed
        assert abs(thresholds[name] - search.code * lsb) <= lsb
    assert searches["DE"].code > 0 > searches["EO"].code
    assert trace[-1] == {name: search.code for name, search in searches.items()}


def test_calibrate_follows_the_cal_input():
    thresholds = dict.fromkeys(("DE", "DO", "EE", "EO"), 2.0)
    searches, _ = calibrate(thresholds, 1.5, 0.5, seed=5, input_mv=-9.0)
    for search in searches.values():
        assert not search.failed
        assert abs(2.0 - search.code * 1.5 - (-9.0)) <= 1.5


def test_calibrate_flags_a_threshold_beyond_range():
    thresholds = {"DE": 0.0, "DO": 0.0, "EE": 120.0, "EO": 0.0}
    searches, _ = calibrate(thresholds, 1.5, 1.0, seed=5)
    assert searches["EE"].failed and searches["EE"].code == 63
    assert not searches["DE"].failed


def test_calibrate_rejects_samples_off_the_word():
    with pytest.raises(ValueError):
        calibrate(dict.fromkeys(("DE", "DO", "EE", "EO"), 0.0), 1.0, 1.0, seed=1, samples=100)
