# ----------------------------------------------------------------------------
# test_measure.py  --  known answers and bad inputs for measure
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import (MeasureError, align, bits_from_words, crossings,
                     drawn_current, edge_errors, edge_jitter_pp, edge_mean,
                     edge_phases, edge_split, energy_pj_per_bit, eye_height,
                     eye_width, levels_to_bits, model_error_pct, prbs7,
                     read_wrdata, sample, sampled_mean)

CASES = pathlib.Path(__file__).parent / "cases"
UI = 625e-12


def nrz(bits, ui, rise, high, low, shift=0.0):
    """Trapezoid NRZ with linear edges centred on the bit boundaries.

    The edge at boundary k moves by +shift for odd k and -shift for even k.
    """
    times = [0.0]
    values = [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * ui + (shift if k % 2 else -shift)
        times += [centre - rise / 2, centre + rise / 2]
        values += [values[-1], high if bits[k] else low]
    times.append(len(bits) * ui)
    values.append(values[-1])
    return np.array(times), np.array(values)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------
def test_wrdata_pairs_with_names():
    data = read_wrdata(CASES / "wrdata_pairs.txt", ["a", "b", "i"])
    assert set(data) == {"time", "a", "b", "i"}
    assert data["time"].size == 62
    row = np.flatnonzero(np.isclose(data["time"], 5.1072e-10, rtol=1e-9,
                                    atol=0.0))[0]
    assert data["a"][row] == pytest.approx(0.51072)
    assert data["b"][row] == pytest.approx(0.110769353)

    # 1 kohm from a to b, branch current negative while delivering
    assert np.allclose(data["i"], -(data["a"] - data["b"]) / 1e3, atol=1e-9)
    assert data["i"][-1] < 0


def test_wrdata_single_scale_matches_pairs():
    pairs = read_wrdata(CASES / "wrdata_pairs.txt", ["a", "b", "i"])
    single = read_wrdata(CASES / "wrdata_single.txt", ["a", "b", "i"])
    for name in pairs:
        assert np.array_equal(pairs[name], single[name])


def test_wrdata_without_names(tmp_path):
    lines = (CASES / "wrdata_pairs.txt").read_text().splitlines()[1:]
    path = tmp_path / "plain.txt"
    path.write_text("\n".join(lines) + "\n")
    data = read_wrdata(path, ["a", "b", "i"])
    assert data["b"][-1] == pytest.approx(0.482452242)


def test_wrdata_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(out)\n 0.0 1.5\n 1.0e-12 -0.5\n")
    data = read_wrdata(path, ["out"])
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["out"].tolist() == [1.5, -0.5]
    with pytest.raises(MeasureError):
        read_wrdata(path, ["time"])
    with pytest.raises(MeasureError):
        read_wrdata(path, "out")


def garbled(tmp_path, edit):
    lines = (CASES / "wrdata_single.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:5] + [" 1.0e-12  abc  0.0  0.0"] + lines[5:],
    lambda lines: lines[:5] + [lines[5] + " 0.0"] + lines[6:],
    lambda lines: lines[:5] + [lines[7], lines[6], lines[5]] + lines[8:],
    lambda lines: lines[:2],
    lambda lines: [line.rsplit(None, 1)[0] for line in lines],
    lambda lines: [" time v(a)"] + lines[1:],
    lambda lines: [],
], ids=["text", "ragged", "time_backwards", "one_row", "short_columns",
        "header_width", "empty"])
def test_wrdata_garbled_raises(tmp_path, edit):
    with pytest.raises(MeasureError):
        read_wrdata(garbled(tmp_path, edit), ["a", "b", "i"])


def test_wrdata_wrong_count_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_pairs.txt", ["a", "b"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_single.txt", ["a", "b", "i", "j"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_single.txt", [])


def test_wrdata_time_columns_disagree(tmp_path):
    lines = (CASES / "wrdata_pairs.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "9.9e-10"
    lines[10] = " ".join(fields)
    path = tmp_path / "skewed.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b", "i"])


# ----------------------------------------------------------------------------
# prbs7 and bits
# ----------------------------------------------------------------------------
def test_prbs7_first_bits():
    # b[k] = b[k-6] xor b[k-7] from seven ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == expected
    assert prbs7(16).dtype == np.int8


def test_prbs7_period():
    bits = prbs7(3 * 127, seed=0x35)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))

    # recurrence holds across the seed
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_bad_seed():
    for seed in (0, 128, -1, 1.5):
        with pytest.raises(MeasureError):
            prbs7(10, seed=seed)
    with pytest.raises(MeasureError):
        prbs7(-1)


def test_bits_from_words_order():
    words = np.zeros((2, 8), dtype=int)
    words[0, 0] = 1
    words[1, 7] = 1
    words[1, 1] = 1
    assert bits_from_words(words).tolist() == (
        [1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 0, 0, 0, 0, 0, 1])


def test_bits_from_words_bad():
    with pytest.raises(MeasureError):
        bits_from_words(np.zeros((2, 7)))
    with pytest.raises(MeasureError):
        bits_from_words(np.zeros(16))
    with pytest.raises(MeasureError):
        bits_from_words(np.full((1, 8), 2))
    with pytest.raises(MeasureError):
        bits_from_words(None)


def test_levels_to_bits():
    vdd = 1.2
    levels = [0.0, 1.2, 0.35, 0.85, 0.02, 1.19]
    assert levels_to_bits(levels, vdd).tolist() == [0, 1, 0, 1, 0, 1]
    for level in (0.37, 0.6, 0.83):
        with pytest.raises(MeasureError):
            levels_to_bits([0.0, level, 1.2], vdd)
    with pytest.raises(MeasureError):
        levels_to_bits([0.0, np.nan], vdd)
    with pytest.raises(MeasureError):
        levels_to_bits([0.0, 1.2], 0.0)


def test_align_shift_and_errors():
    sent = prbs7(400)
    received = sent[5:205].copy()
    received[[3, 50, 199]] ^= 1
    assert align(sent, received, max_shift=20) == (5, 3, 200)


def test_align_picks_fewest_errors_either_order():
    sent = np.array(prbs7(60).tolist() + [0] * 40, dtype=np.int8)
    late = sent[30:60].copy()
    late[:2] ^= 1
    assert align(sent, late, 40)[:2] == (30, 2)

    early = sent[2:32].copy()
    early[:2] ^= 1
    assert align(sent, early, 40)[:2] == (2, 2)


def test_align_tie_takes_smallest_shift():
    sent = prbs7(400)
    received = sent[10:110]
    assert align(sent, received, max_shift=200) == (10, 0, 100)


def test_align_too_short():
    with pytest.raises(MeasureError):
        align(prbs7(40), prbs7(15), 5)
    with pytest.raises(MeasureError):
        align(prbs7(20), prbs7(20), -1)
    with pytest.raises(MeasureError):
        align(prbs7(40), [0, 1, 2] * 10, 5)


def test_edge_errors():
    data = [0, 0, 1, 1, 0, 1]
    assert edge_errors(data, [0, 1, 1, 0, 0]) == (3, 0)
    assert edge_errors(data, [0, 0, 1, 1, 1]) == (3, 0)
    assert edge_errors(data, [1, 1, 0, 0, 0]) == (3, 2)
    assert edge_errors(data, [1, 1, 1, 0, 0, 1]) == (3, 1)
    with pytest.raises(MeasureError):
        edge_errors(data, [0, 0, 0])
    with pytest.raises(MeasureError):
        edge_errors([1], [])


# ----------------------------------------------------------------------------
# crossings and jitter
# ----------------------------------------------------------------------------
def test_crossings_triangle():
    ns = 1e-9
    t = np.arange(9) * ns
    v = np.array([-1.0, 1.0, 3.0, 1.0, -1.0, -3.0, -1.0, 1.0, 3.0])
    assert np.allclose(crossings(t, v) / ns, [0.5, 3.5, 6.5])
    assert np.allclose(crossings(t, v, direction=1) / ns, [0.5, 6.5])
    assert np.allclose(crossings(t, v, direction=-1) / ns, [3.5])
    assert np.allclose(crossings(t, v, level=2.0) / ns, [1.5, 2.5, 7.5])


def test_crossings_on_level_samples():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 0.0, 1.0, 0.0, 1.0, -1.0])
    assert np.allclose(crossings(t, v), [1.5, 5.5])
    assert crossings(t, np.zeros(7)).size == 0


def test_crossings_bad():
    with pytest.raises(MeasureError):
        crossings([0.0], [1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [-1.0, 1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [-1.0, 1.0], direction=2)


def test_jitter_known_offsets():
    phases = np.array([0.10, 0.25, 0.12, 0.18, 0.30, 0.15, 0.20, 0.22])
    times = (np.arange(8) * 3 + phases) * UI
    assert edge_jitter_pp(times, UI) == pytest.approx(0.20)
    assert edge_jitter_pp(times[::-1], UI) == pytest.approx(0.20)
    assert edge_jitter_pp(times + 0.4 * UI, UI, t_ref=0.4 * UI) == \
        pytest.approx(0.20)


def test_jitter_wraps():
    phases = np.array([0.95, 0.98, 0.02, 0.05, 0.97, 0.01, 0.99, 0.03])
    times = (np.arange(8) + phases) * UI
    assert edge_jitter_pp(times, UI) == pytest.approx(0.10)

    # the same cluster moved onto the wrap by t_ref
    times = (np.arange(8) + phases - 0.5) * UI + 1e-9
    assert edge_jitter_pp(times, UI, t_ref=1e-9 + 0.5 * UI) == \
        pytest.approx(0.10)


def test_jitter_no_mean_direction():
    phases = np.array([0.0, 0.5] * 4)
    assert edge_jitter_pp((np.arange(8) + phases) * UI, UI) == \
        pytest.approx(0.5)


@pytest.mark.parametrize("shift", [-0.066, 0.066, 0.0])
def test_edge_mean_sign_and_size(shift):
    # crossings spread +-0.05 UI around an edge clock moved by shift, either order
    spread = np.array([-0.05, 0.02, 0.05, -0.02, 0.0, 0.01, -0.01, 0.0])
    times = (np.arange(8) * 2 + 0.5 + shift + spread) * UI + 3e-9
    assert edge_mean(times, UI, 3e-9 + 0.5 * UI) == pytest.approx(shift, abs=1e-4)
    assert edge_mean(times[::-1], UI, 3e-9 + 0.5 * UI) == pytest.approx(shift, abs=1e-4)


def test_edge_mean_bad():
    with pytest.raises(MeasureError):
        edge_mean((np.arange(8) + np.array([0.0, 0.5] * 4)) * UI, UI)
    with pytest.raises(MeasureError):
        edge_mean(np.arange(7) * UI, UI)


# ---- rising and falling crossings apart
def offset_nrz():
    """PRBS7 between +0.3 and -0.2 with 0.4 UI edges: rising crossings 0.04 UI early, falling 0.04 UI late."""
    bits = prbs7(127)
    t, v = nrz(bits, UI, 0.4 * UI, 0.3, -0.2)
    return bits, t, v


def test_edge_split_known_answer():
    _, t, v = offset_nrz()
    rise, fall, split = edge_split(t, v, UI)
    assert rise == pytest.approx(-0.04, abs=1e-6)
    assert fall == pytest.approx(0.04, abs=1e-6)
    assert split == pytest.approx(-0.08, abs=1e-6)

    # inverted data swaps the two, and an edge clock 0.25 UI late moves both early
    assert edge_split(t, -v, UI) == pytest.approx((0.04, -0.04, 0.08), abs=1e-6)
    assert edge_split(t, v, UI, t_ref=0.25 * UI) == pytest.approx((-0.29, -0.21, -0.08), abs=1e-6)


def test_edge_split_wraps_across_the_half_ui():
    # rising at -0.46 UI and falling at +0.46 UI are 0.08 UI apart across the wrap
    _, t, v = offset_nrz()
    rise, fall, split = edge_split(t, v, UI, t_ref=0.5 * UI)
    assert rise == pytest.approx(0.46, abs=1e-6) and fall == pytest.approx(-0.46, abs=1e-6)
    assert split == pytest.approx(-0.08, abs=1e-6)


def test_edge_split_bad():
    t = np.linspace(0, 20 * UI, 401)
    with pytest.raises(MeasureError):
        edge_split(t, np.tanh((t - 10 * UI) / UI), UI)
    with pytest.raises(MeasureError):
        edge_split(t, np.sin(2 * np.pi * t / (2 * UI)), 0.0)
    _, t, v = offset_nrz()
    v[40] = np.nan
    with pytest.raises(MeasureError):
        edge_split(t, v, UI)


def test_edge_phases_known_answer():
    bits, t, v = offset_nrz()
    edge, phase, direction = edge_phases(t, v, UI)
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    assert np.array_equal(edge, changes)
    assert np.array_equal(direction, np.where(bits[changes] == 1, 1, -1))
    assert np.allclose(phase, -0.04 * direction, atol=1e-6)

    # a clock 0.75 UI late names each crossing after the edge before it
    edge, phase, direction = edge_phases(t, v, UI, t_ref=0.75 * UI)
    assert np.array_equal(edge, changes - 1)
    assert np.allclose(phase, 0.25 - 0.04 * direction, atol=1e-6)


def test_edge_phases_bad():
    t = np.linspace(0, 20 * UI, 401)
    with pytest.raises(MeasureError):
        edge_phases(t, np.ones_like(t), UI)
    with pytest.raises(MeasureError):
        edge_phases(t, np.sin(np.pi * t / UI), -UI)
    with pytest.raises(MeasureError):
        edge_phases(t[:-1], np.sin(np.pi * t / UI), UI)


def test_jitter_bad():
    with pytest.raises(MeasureError):
        edge_jitter_pp(np.arange(7) * UI, UI)
    with pytest.raises(MeasureError):
        edge_jitter_pp(np.arange(8) * UI, 0.0)
    with pytest.raises(MeasureError):
        edge_jitter_pp([np.nan] * 8, UI)


# ----------------------------------------------------------------------------
# sample and eye
# ----------------------------------------------------------------------------
def test_sample():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(t, v, [0.25, 1.5, 2.0]), [0.5, 0.0, -2.0])
    with pytest.raises(MeasureError):
        sample(t, v, [2.5])
    with pytest.raises(MeasureError):
        sample(t, v, [-0.1])
    with pytest.raises(MeasureError):
        sample(t, v, [])


def test_sampled_mean_known_answer():
    # 64 ones at +0.3 and 63 zeros at -0.2
    bits, t, v = offset_nrz()
    centres = (np.arange(127) + 0.5) * UI
    assert sampled_mean(t, v, centres) == pytest.approx((64 * 0.3 - 63 * 0.2) / 127, abs=1e-12)
    assert sampled_mean(t, -v, centres) == pytest.approx(-(64 * 0.3 - 63 * 0.2) / 127, abs=1e-12)
    assert sampled_mean(t, v, centres[bits == 1]) == pytest.approx(0.3)


def test_sampled_mean_bad():
    _, t, v = offset_nrz()
    with pytest.raises(MeasureError):
        sampled_mean(t, v, [])
    with pytest.raises(MeasureError):
        sampled_mean(t, v, (np.arange(8) + 0.5) * UI + t[-1])
    with pytest.raises(MeasureError):
        sampled_mean(t, v, [0.5 * UI, np.nan, 2.5 * UI, 3.5 * UI])
    v[:] = np.nan
    with pytest.raises(MeasureError):
        sampled_mean(t, v, (np.arange(8) + 0.5) * UI)


def test_eye_height_two_levels():
    bits = prbs7(127)
    t, v = nrz(bits, UI, 0.2 * UI, 0.3, -0.2)
    centres = (np.arange(127) + 0.5) * UI
    assert eye_height(t, v, centres, bits) == pytest.approx(0.5)


def test_eye_height_worst_in_either_order():
    t = np.arange(8.0)
    bits = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    v = np.array([0.4, 0.5, 0.5, 0.5, -0.5, -0.5, -0.5, -0.1])
    assert eye_height(t, v, t, bits) == pytest.approx(0.5)
    assert eye_height(t, v[::-1], t, bits[::-1]) == pytest.approx(0.5)


def test_eye_height_closed_is_negative():
    t = np.arange(9.0)
    bits = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    v = np.array([0.4, -0.2, 0.5, 0.5, -0.5, 0.1, -0.5, -0.5, 0.0])
    assert eye_height(t, v, np.arange(8.0), bits) == pytest.approx(-0.3)


def test_eye_height_bad():
    t = np.arange(9.0)
    v = np.zeros(9)
    with pytest.raises(MeasureError):
        eye_height(t, v, np.arange(8.0), [1, 1, 1, 0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        eye_height(t, v, np.arange(8.0), [1, 1, 1, 1, 0, 0, 0])
    with pytest.raises(MeasureError):
        eye_height(t, v, np.arange(8.0), [1, 1, 1, 1, 0, 0, 0, 2])


def eye_case(rise, shift):
    bits = prbs7(254)
    t, v = nrz(bits, UI, rise * UI, 0.3, -0.2, shift * UI)
    inner = np.arange(1, 253)
    return t, v, (inner + 0.5) * UI, bits[inner]


@pytest.mark.parametrize("rise", [0.2, 0.4])
def test_eye_width_trapezoid_with_jitter(rise):
    # alternate edges move by +-0.1 UI, so 0.8 UI stays open
    t, v, centres, bits = eye_case(rise, 0.1)
    assert eye_width(t, v, centres, bits, UI) == pytest.approx(0.8, abs=1e-9)
    assert eye_width(t, v, centres, bits, UI, steps=10) == \
        pytest.approx(0.8, abs=1e-9)


def test_eye_width_scan_ends():
    t, v, centres, bits = eye_case(0.3, 0.1)
    assert eye_width(t, v, centres + 0.15 * UI, bits, UI) == \
        pytest.approx(0.75, abs=1e-9)
    assert eye_width(t, v, centres - 0.15 * UI, bits, UI) == \
        pytest.approx(0.75, abs=1e-9)


def test_eye_width_closed():
    t, v, centres, bits = eye_case(0.3, 0.1)
    assert eye_width(t, v, centres, 1 - bits, UI) == 0.0


def test_eye_width_bad():
    t, v, centres, bits = eye_case(0.3, 0.1)
    with pytest.raises(MeasureError):
        eye_width(t, v, centres - 1.2 * UI, bits, UI)
    with pytest.raises(MeasureError):
        eye_width(t, v, centres, bits, -UI)
    with pytest.raises(MeasureError):
        eye_width(t, v, centres, bits[:-1], UI)


# ----------------------------------------------------------------------------
# energy and model agreement
# ----------------------------------------------------------------------------
def test_energy_constant_current():
    t = np.linspace(0.0, 100e-9, 1001)
    branch = np.full(t.size, -2e-3)
    energy = energy_pj_per_bit(t, drawn_current(branch), 1.2, 10e-9, 90e-9,
                               1.6e9)
    assert energy == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, branch, 1.2, 10e-9, 90e-9, 1.6e9)


def test_energy_ramp_window_off_grid():
    t = np.linspace(0.0, 100e-9, 101)
    current = 1e-3 + 1e4 * t
    energy = energy_pj_per_bit(t, current, 1.0, 12.5e-9, 47.3e-9, 1e9)
    mean = 1e-3 + 1e4 * (12.5e-9 + 47.3e-9) / 2
    assert energy == pytest.approx(mean * 1.0 / 1e9 * 1e12)


def test_energy_bad_window():
    t = np.linspace(0.0, 100e-9, 101)
    current = np.full(t.size, 1e-3)
    for start, stop in ((-1e-9, 50e-9), (10e-9, 101e-9), (10e-9, 15e-9)):
        with pytest.raises(MeasureError):
            energy_pj_per_bit(t, current, 1.2, start, stop, 1.6e9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, current[:-1], 1.2, 10e-9, 90e-9, 1.6e9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, current, 1.2, 10e-9, 90e-9, 0.0)


def test_model_error_pct():
    assert model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model_error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    for measured in (0.0, -0.05, np.nan):
        with pytest.raises(MeasureError):
            model_error_pct(0.05, measured)
    with pytest.raises(MeasureError):
        model_error_pct(None, 0.05)
