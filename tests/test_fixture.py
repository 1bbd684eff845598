# ----------------------------------------------------------------------------
# test_fixture.py  --  lane deck pieces and lane figures
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

import measure
from benches import fixture

UI = fixture.UI
VDD = 1.2


def square(t, first_rise, period, vdd=VDD, edge=20e-12):
    """Clock with 50 % rising points at first_rise + k period."""
    phase = np.mod(t - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def test_driver_pwl_launches_transitions_at_bit_starts():
    lines = fixture._driver_pwl([-1, 1, 1, -1], 1e-9)
    points = [float(x) for x in re.search(r"PWL\((.*)\)", lines[0]).group(1).split()]
    times, levels = points[0::2], points[1::2]
    assert times[1] == pytest.approx(1e-9 + UI)
    assert times[2] == pytest.approx(1e-9 + UI + fixture.DATA_EDGE)
    assert levels[1] == pytest.approx(0.5) and levels[2] == pytest.approx(1.3)
    assert times[3] == pytest.approx(1e-9 + 3 * UI)
    assert levels[4] == pytest.approx(0.5)


def test_driver_sides_are_complementary():
    p, n = fixture._driver_pwl([1, -1], 0.0)
    vp = [float(x) for x in re.search(r"PWL\((.*)\)", p).group(1).split()][1::2]
    vn = [float(x) for x in re.search(r"PWL\((.*)\)", n).group(1).split()][1::2]
    assert np.allclose(np.array(vp) + np.array(vn), 2 * fixture.DRIVER_CM)
    assert vp[0] - vn[0] == pytest.approx(2 * fixture.DRIVER_SWING)


def clock_delays(lines):
    delays = {}
    for line in lines:
        if line.startswith("V"):
            name = line.split()[0][1:]
            delays[name] = float(re.search(r"PULSE\(\S+ \S+ (\S+)", line).group(1))
    return delays


def test_clock_phases_in_quadrature():
    delays = clock_delays(fixture._clocks(3.3e-9))
    half = fixture.CLOCK_EDGE / 2
    period = 2 * UI

    def wrapped(x):
        return (x + period / 2) % period - period / 2

    assert wrapped(delays["ckip"] + half - 3.3e-9) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckqp"] - delays["ckip"] - UI / 2) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckin"] - delays["ckip"] - UI) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckqn"] - delays["ckip"] - 1.5 * UI) == pytest.approx(0, abs=1e-15)


def test_codes_drive_sign_and_magnitude():
    lines = fixture._codes_sources({"tap1_code": -5, "tap2_code": 6,
                                    "trim_codes": {"DE": 1, "DO": 0, "EE": 0, "EO": -63}})
    text = "\n".join(lines)
    assert "Vtap1s tap1s 0 {vdd}" in text
    assert "Vtap1_0 tap1_0 0 {vdd}" in text and "Vtap1_2 tap1_2 0 {vdd}" in text
    assert "Vtap1_1 tap1_1 0 {0}" in text
    assert "Vtap2s tap2s 0 {0}" in text
    assert "Vtap2_1 tap2_1 0 {vdd}" in text and "Vtap2_0 tap2_0 0 {0}" in text
    assert "Vtrimseo trimseo 0 {vdd}" in text and "Vtrimeo_5 trimeo_5 0 {vdd}" in text


# ----------------------------------------------------------------------------
# Clock latency
# ----------------------------------------------------------------------------

def latency_wave(delay):
    t = np.arange(0, 12e-9, 2e-12)
    return {"time": t, "ckip": square(t, 0.4e-9, 2 * UI), "cki": square(t, 0.4e-9 + delay, 2 * UI)}


@pytest.mark.parametrize("delay", [120e-12, 277e-12])
def test_clock_latency_known_answer(delay):
    assert fixture.clock_latency(latency_wave(delay), VDD) == pytest.approx(delay, abs=2e-12)


def test_clock_latency_without_edges_fails():
    wave = latency_wave(100e-12)
    wave["cki"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        fixture.clock_latency(wave, VDD)


# ----------------------------------------------------------------------------
# Whole-lane figures on a synthetic lane
# ----------------------------------------------------------------------------

def synthetic_lane(sent, phase, latency_bits, flip=None, amplitude=0.2):
    """Summer output as a smoothed NRZ of the sent bits, words as an ideal deserialiser."""
    step = 5e-12
    t = np.arange(0, fixture.DATA_START + len(sent) * UI + phase, step)
    symbols = np.where(np.asarray(sent) == 1, 1.0, -1.0)
    index = np.clip(np.floor((t - fixture.DATA_START - phase + UI / 2) / UI).astype(int), 0, len(sent) - 1)
    level = symbols[index]
    kernel = np.ones(int(100e-12 / step)) / int(100e-12 / step)
    v = amplitude * np.convolve(level, kernel, mode="same")

    wave = {"time": t, "sump": 0.85 + v / 2, "sumn": 0.85 - v / 2,
            "ivdd": np.full_like(t, -8e-3), "cki": square(t, fixture.DATA_START + phase, 2 * UI)}
    ck200 = square(t, 1e-9, 8 * UI)
    wave["ck200"] = ck200

    # Word k holds bits (k - latency_bits/8) * 8 ... + 7, changing on the falling CK200 edge
    received = np.asarray(sent).copy()
    if flip is not None:
        received[flip] ^= 1
    word_index = np.floor((t - 1e-9 - 4 * UI) / (8 * UI)).astype(int)
    for i in range(8):
        bit = word_index * 8 + i - latency_bits
        valid = (bit >= 0) & (bit < len(sent))
        wave[f"d_{i}"] = np.where(valid, received[np.clip(bit, 0, len(sent) - 1)] * VDD, 0.0)
        edge = np.where(received[np.clip(bit, 0, len(sent) - 1)] != received[np.clip(bit + 1, 0, len(sent) - 1)],
                        received[np.clip(bit + 1, 0, len(sent) - 1)], received[np.clip(bit, 0, len(sent) - 1)])
        wave[f"e_{i}"] = np.where(valid, edge * VDD, 0.0)
    return wave


def test_judge_lane_clean():
    sent = measure.prbs7(fixture.LANE_BITS)
    codes = {"cki_phase_s": 9.4e-9, "model_eye_height_mv": 300.0}
    figures = fixture.judge_lane(synthetic_lane(sent, 9.4e-9, 16), sent, codes, VDD)
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] >= 127
    assert figures["eye_height_mv"] == pytest.approx(400, rel=0.02)
    assert figures["model_eye_error_pct"] == pytest.approx(25, rel=0.05)
    assert figures["energy_pj_per_bit"] == pytest.approx(8e-3 * VDD * UI * 1e12 + 100e-6 * VDD * UI * 1e12,
                                                         rel=1e-3)


def test_judge_lane_counts_one_flipped_bit():
    sent = measure.prbs7(fixture.LANE_BITS)
    codes = {"cki_phase_s": 9.4e-9, "model_eye_height_mv": 400.0}
    figures = fixture.judge_lane(synthetic_lane(sent, 9.4e-9, 16, flip=150), sent, codes, VDD)
    assert figures["prbs_errors"] == 1


def test_judge_lane_without_words_fails():
    sent = measure.prbs7(fixture.LANE_BITS)
    wave = synthetic_lane(sent, 9.4e-9, 16)
    wave["ck200"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        fixture.judge_lane(wave, sent, {"cki_phase_s": 9.4e-9, "model_eye_height_mv": 1.0}, VDD)


# ----------------------------------------------------------------------------
# Bench runner
# ----------------------------------------------------------------------------

def test_parse_figures_takes_only_whole_figure_lines():
    from benches import lane
    text = "tap1_loop_ps = 278.6\ntpd = 5.4e-11 targ= 1.7e-10\nnote: x = 3\n eye_height_mv = -1.5e+01 \n"
    assert lane.parse_figures(text) == {"tap1_loop_ps": 278.6, "eye_height_mv": -15.0}


def test_ngspice_failure_raises(tmp_path):
    from benches import lane
    (tmp_path / "bad.sp").write_text("* bad deck\nR1 a 0 1k\nV1 a 0 nosuchvalue(\n.op\n.end\n")
    with pytest.raises(lane.BenchError):
        lane.ngspice(tmp_path, "bad.sp")


def test_ngspice_figures_known_answer(tmp_path):
    from benches import lane
    (tmp_path / "div.sp").write_text("* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n"
                                     ".control\nop\necho \"divider_v = $&v(b)\"\n.endc\n.end\n")
    assert lane.ngspice(tmp_path, "div.sp") == {"divider_v": pytest.approx(0.9)}
