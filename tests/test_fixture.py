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
# Deck include files
# ----------------------------------------------------------------------------

def test_driver_pwl_launches_transitions_at_bit_starts():
    lines = fixture.driver_pwl([-1, 1, 1, -1], 1e-9)
    points = [float(x) for x in re.search(r"PWL\((.*)\)", lines[0]).group(1).split()]
    times, levels = points[0::2], points[1::2]
    assert times[1] == pytest.approx(1e-9 + UI)
    assert times[2] == pytest.approx(1e-9 + UI + fixture.DATA_EDGE)
    assert levels[1] == pytest.approx(0.5) and levels[2] == pytest.approx(1.3)
    assert times[3] == pytest.approx(1e-9 + 3 * UI)
    assert levels[4] == pytest.approx(0.5)
    assert f"DC {fixture.DRIVER_CM}" in lines[0]


def test_driver_sides_are_complementary():
    p, n = fixture.driver_pwl([1, -1], 0.0)
    vp = [float(x) for x in re.search(r"PWL\((.*)\)", p).group(1).split()][1::2]
    vn = [float(x) for x in re.search(r"PWL\((.*)\)", n).group(1).split()][1::2]
    assert np.allclose(np.array(vp) + np.array(vn), 2 * fixture.DRIVER_CM)
    assert vp[0] - vn[0] == pytest.approx(2 * fixture.DRIVER_SWING)


def pwl_points(line):
    points = [float(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return np.array(points[0::2]), np.array(points[1::2])


@pytest.mark.parametrize("first", [1, 0])
def test_lane_driver_starts_at_electrical_idle(tmp_path, first):
    # both sides at DRIVER_CM until DATA_START, then the first bit's full level
    codes = {"cki_phase_s": 9.4e-9, "settle_ui": 5}
    fixture.lane_includes(tmp_path, [first, 1 - first, 1 - first, first], codes, 200e-12)
    lines = (tmp_path / "stimulus.inc").read_text().splitlines()
    (tp, vp), (tn, vn) = [pwl_points(line) for line in lines if line.startswith(("Vdrvp", "Vdrvn"))]
    assert np.array_equal(tp, tn)
    differential = vp - vn
    assert tp[0] == 0.0 and vp[0] == pytest.approx(fixture.DRIVER_CM) and vn[0] == pytest.approx(fixture.DRIVER_CM)
    assert np.interp(fixture.DATA_START, tp, differential) == pytest.approx(0.0)
    sign = 1 if first else -1
    assert np.interp(fixture.DATA_START + fixture.DATA_EDGE, tp, differential) == \
        pytest.approx(sign * 2 * fixture.DRIVER_SWING)
    assert np.interp(fixture.DATA_START + 1.5 * UI, tp, differential) == pytest.approx(-sign * 2 * fixture.DRIVER_SWING)


def test_step_driver_still_starts_at_the_low_level(tmp_path):
    fixture.step_includes(tmp_path, 8.594667e-9)
    lines = (tmp_path / "stimulus.inc").read_text().splitlines()
    (tp, vp), (_, vn) = [pwl_points(line) for line in lines if line.startswith(("Vdrvp", "Vdrvn"))]
    assert vp[0] - vn[0] == pytest.approx(-2 * fixture.DRIVER_SWING)
    assert vp[-1] - vn[-1] == pytest.approx(2 * fixture.DRIVER_SWING)


@pytest.mark.parametrize("settle, first", [(3, 64), (8, 64), (64, 64), (90, 90), (90.0, 90)])
def test_window_first_bit_known_answer(settle, first):
    assert fixture.window_first_bit({"settle_ui": settle}) == first
    assert fixture.lane_bits({"settle_ui": settle}) == first + fixture.COMPARED_BITS + fixture.TAIL_UI


@pytest.mark.parametrize("codes", [{}, {"settle_ui": None}, {"settle_ui": "8"}, {"settle_ui": -1},
                                   {"settle_ui": float("nan")}, {"settle_ui": True}])
def test_window_first_bit_without_settle_fails(codes):
    with pytest.raises(measure.MeasureError, match="settle_ui"):
        fixture.window_first_bit(codes)


def test_clock_phases_in_quadrature():
    delays = fixture.clock_delays(3.3e-9)
    half = fixture.CLOCK_EDGE / 2
    period = 2 * UI

    def wrapped(x):
        return (x + period / 2) % period - period / 2

    assert wrapped(delays["ckip"] + half - 3.3e-9) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckqp"] - delays["ckip"] - UI / 2) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckin"] - delays["ckip"] - UI) == pytest.approx(0, abs=1e-15)
    assert wrapped(delays["ckqn"] - delays["ckip"] - 1.5 * UI) == pytest.approx(0, abs=1e-15)


def test_codes_drive_sign_and_magnitude():
    levels = fixture.code_levels({"tap1_code": -5, "tap2_code": 6,
                                  "trim_codes": {"DE": 1, "DO": 0, "EE": 0, "EO": -63}})
    assert levels["tap1s"] == 1 and [levels[f"tap1_{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 0]
    assert levels["tap2s"] == 0 and [levels[f"tap2_{i}"] for i in range(6)] == [0, 1, 1, 0, 0, 0]
    assert levels["trimseo"] == 1 and all(levels[f"trimeo_{i}"] for i in range(6))
    assert levels["trimsde"] == 0 and levels["trimde_0"] == 1
    assert levels["tap3s"] == 0 and not any(levels[f"tap3_{i}"] for i in range(6))
    assert len(levels) == 7 * 7


def test_tap3_code_drives_its_own_bits():
    levels = fixture.code_levels({"tap2_code": 9, "tap3_code": -34})
    assert levels["tap3s"] == 1 and [levels[f"tap3_{i}"] for i in range(6)] == [0, 1, 0, 0, 0, 1]
    assert levels["tap2s"] == 0 and [levels[f"tap2_{i}"] for i in range(6)] == [1, 0, 0, 1, 0, 0]


def test_every_code_node_of_the_slice_has_a_source_in_the_lane_decks():
    text = (fixture.pathlib.Path(__file__).resolve().parents[1] / "spice" / "rx_slice.spice").read_text()
    ports = " ".join(line.lstrip("+") for line in text.split(".subckt rx_slice")[1].split("\n*")[0].splitlines())
    codes = [port.lower() for port in ports.split() if port.startswith(("TAP", "TRIM"))]
    for deck in ("lane_tb.sp", "step_tb.sp"):
        deck_text = (fixture.pathlib.Path(__file__).resolve().parents[1] / "benches" / deck).read_text()
        sources = {line.split()[1] for line in deck_text.splitlines() if line.startswith("V")}
        assert set(codes) <= sources and set(codes) <= set(fixture.code_levels({}))
        assert "tap3_5" in codes


def test_includes_hold_parameters_and_sources(tmp_path):
    codes = {"tap1_code": 3, "cki_phase_s": 9.4e-9, "settle_ui": 30}
    fixture.lane_includes(tmp_path, [1, 0, 1, 1], codes, 200e-12)
    text = {name: (tmp_path / name).read_text() for name in ("stimulus.inc", "clocks.inc", "codes.inc")}
    stop = float(re.search(r"stop_time = (\S+)", text["stimulus.inc"]).group(1))
    assert stop == pytest.approx(fixture.DATA_START + 9.4e-9 + (64 + 127 + fixture.TAIL_UI) * UI)
    assert ".param tap1_0 = 1" in text["codes.inc"] and ".param tap1_2 = 0" in text["codes.inc"]
    delay = float(re.search(r"ckip_delay = (\S+)", text["clocks.inc"]).group(1))
    first = fixture.DATA_START + 9.4e-9 - 200e-12
    assert (delay + fixture.CLOCK_EDGE / 2 - first) % (2 * UI) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("line, delay", [("T1 A 0 near 0 z0=50 td=8594.667p rel=10", 8.594667e-9),
                                         ("Tline a 0 b 0 td=12.5n z0=50", 12.5e-9)])
def test_channel_delay_known_answer(tmp_path, line, delay):
    (tmp_path / "channel.spice").write_text(f".subckt channel A B\n{line}\nR1 near B 1\n.ends\n")
    assert fixture.channel_delay(tmp_path / "channel.spice") == pytest.approx(delay)
    launch = fixture.step_launch(delay)
    assert fixture.step_stop(delay) == pytest.approx(launch + delay + fixture.STEP_TAIL_UI * UI)


@pytest.mark.parametrize("text", ["R1 a b 1\n", "T1 a 0 b 0 td=1n\nT2 b 0 c 0 td=1n\n", "T1 a 0 b 0 td=-1n\n"])
def test_channel_delay_garbled_fails(tmp_path, text):
    (tmp_path / "channel.spice").write_text(text)
    with pytest.raises(measure.MeasureError):
        fixture.channel_delay(tmp_path / "channel.spice")
    with pytest.raises(measure.MeasureError):
        fixture.channel_delay(tmp_path / "absent.spice")


# ----------------------------------------------------------------------------
# Step record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay, launch", [(8.594667e-9, 6.75e-9), (20e-9, 6.75e-9), (2e-9, 13.0e-9)])
def test_step_launch_known_answer(delay, launch):
    # whole clock periods after STEP_AT, with the record start and ripple window settled
    assert fixture.step_launch(delay) == pytest.approx(launch)
    assert fixture.step_launch(delay) - fixture.STEP_LEAD_UI * UI >= fixture.STEP_SETTLED
    window = fixture.step_launch(delay) + delay - UI - fixture.RIPPLE_PERIODS * 2 * UI
    assert window >= fixture.STEP_SETTLED


def step_wave(delay, ripple=0.01, start_up=None, stop=None):
    """Baseline, a clock ripple of period 2 UI, and a known exponential step at the summer."""
    launch = fixture.step_launch(delay)
    t = np.arange(0, stop or fixture.step_stop(delay), 1e-12)
    phase = np.mod(t, 2 * UI) / (2 * UI)
    periodic = ripple * (np.sin(2 * np.pi * phase) + 0.5 * np.cos(6 * np.pi * phase))
    rise = np.clip(t - launch - delay, 0, None)
    step = 0.4 * (1 - np.exp(-rise / 150e-12))
    v = -0.2 + periodic + step
    if start_up is not None:
        size, end = start_up
        v = v + size * np.clip(1 - t / end, 0, None)
    wave = {"time": t, "sump": 0.85 + v / 2, "sumn": 0.85 - v / 2}
    return wave, launch, step


@pytest.mark.parametrize("delay, lead_ui", [(8.594667e-9, fixture.STEP_LEAD_UI), (6.1e-9, 7.24),
                                             (2e-9, 13.8)])
def test_step_record_known_answer(delay, lead_ui):
    # a short channel starts the record early enough for the ripple window of 16 UI
    wave, launch, step = step_wave(delay)
    t, record, baseline, cm, flat = fixture.step_record(wave, delay)
    expected = -0.2 + np.interp(t + launch, wave["time"], step)
    assert t[0] == pytest.approx(-lead_ui * UI, abs=UI / 32)
    assert t[-1] >= delay + fixture.STEP_TAIL_UI * UI - UI / 64
    assert np.max(np.abs(record - expected)) < 2e-5
    assert baseline == pytest.approx(-0.2, abs=2e-5)
    assert cm == pytest.approx(0.85)
    assert flat < 1e-5


def test_step_record_unsettled_fails():
    # a start-up transient that reaches into the record is not taken for ripple
    delay = 8.594667e-9
    wave, _, _ = step_wave(delay, start_up=(0.05, 6e-9))
    with pytest.raises(measure.MeasureError, match="not settled"):
        fixture.step_record(wave, delay)


def test_step_record_short_run_fails():
    delay = 8.594667e-9
    wave, _, _ = step_wave(delay, stop=fixture.step_stop(delay) - 2 * UI)
    with pytest.raises(measure.MeasureError, match="before the record's end"):
        fixture.step_record(wave, delay)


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

def synthetic_lane(sent, phase, latency, flip=None, amplitude=0.2, wander=None, shift=0.0,
                   skew=0.0, edge_at=None):
    """Summer output as a smoothed NRZ of the sent bits, words as an ideal deserialiser.

    Bit n is sampled at DATA_START + phase + n UI and sits in the word whose capture
    edge follows that instant by latency or more. wander = (volts, seconds) adds a
    decaying offset from the arrival of the first bit, a start-up transient. shift
    delays the summer output, CKQ and CKQB rise skew before the edge instants, and
    edge_at, when given, makes each edge bit the sign of the summer output edge_at
    after its clock edge, as an edge slicer with that sampling delay would.
    """
    step = 5e-12
    sent = np.asarray(sent)
    first = fixture.DATA_START + phase
    t = np.arange(0, first + (len(sent) + 2) * UI, step)
    symbols = np.where(sent == 1, 1.0, -1.0)
    index = np.clip(np.floor((t - shift - first + UI / 2) / UI).astype(int), 0, len(sent) - 1)
    kernel = np.ones(int(100e-12 / step)) / int(100e-12 / step)
    v = amplitude * np.convolve(symbols[index], kernel, mode="same")
    if wander is not None:
        size, decay = wander
        arrival = t - first + UI / 2
        v = v + np.where(arrival > 0, size * np.exp(-np.clip(arrival, 0, None) / decay), 0.0)

    wave = {"time": t, "sump": 0.85 + v / 2, "sumn": 0.85 - v / 2,
            "ivdd": np.full_like(t, -8e-3), "cki": square(t, first, 2 * UI),
            "ckq": square(t, first + UI / 2 - skew, 2 * UI), "ckqb": square(t, first + 1.5 * UI - skew, 2 * UI)}
    wave["ck200"] = square(t, 1e-9, 8 * UI)

    # word m is captured at 1 ns + 8 m UI and changes at the falling edge before it
    received = sent.copy()
    if flip is not None:
        received[flip] ^= 1
    if edge_at is None:
        following = np.append(received[1:], received[-1])
        edge_bits = np.where(received != following, following, received)
    else:
        instants = first + (np.arange(len(sent)) + 0.5) * UI - skew + edge_at
        edge_bits = (np.interp(instants, t, v) > 0).astype(int)
    last0 = int(np.floor((1e-9 - latency - first) / UI))
    word = np.floor((t - 1e-9 + 4 * UI) / (8 * UI)).astype(int)
    for i in range(8):
        bit = np.clip(last0 + 8 * word - 7 + i, 0, len(sent) - 1)
        wave[f"d_{i}"] = received[bit] * VDD
        wave[f"e_{i}"] = edge_bits[bit] * VDD
    return wave


def lane_codes(phase, settle=30, model=300.0, spread=0.05):
    return {"cki_phase_s": phase, "settle_ui": settle, "model_eye_height_mv": model, "edge_jitter_ui": spread}


def judge(wave, sent, codes):
    return fixture.judge_lane(wave, sent, codes, VDD, fixture.lane_words(wave, sent, codes, VDD))


def run_synthetic(phase, latency, settle=30, spread=0.05, **options):
    codes = lane_codes(phase, settle, spread=spread)
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = synthetic_lane(sent, phase, latency, **options)
    return judge(wave, sent, codes)


def test_judge_lane_clean():
    figures = run_synthetic(9.4e-9, 3e-9)
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] >= 127
    assert figures["eye_height_mv"] == pytest.approx(400, rel=0.02)
    assert figures["model_eye_error_pct"] == pytest.approx(25, rel=0.05)
    assert figures["edge_jitter_ui"] < 0.01
    assert figures["model_jitter_error_ui"] == pytest.approx(0.05 - figures["edge_jitter_ui"], abs=1e-12)
    assert abs(figures["edge_mean_ui"]) < 0.005
    assert figures["energy_pj_per_bit"] == pytest.approx(8e-3 * VDD * UI * 1e12 + 100e-6 * VDD * UI * 1e12,
                                                         rel=1e-3)
    assert figures["window_first_bit"] == 64
    assert figures["window_start_ns"] == pytest.approx((fixture.DATA_START + 9.4e-9 + 64 * UI) * 1e9)


def test_model_jitter_error_counts_either_side():
    lane = run_synthetic(9.4e-9, 3e-9, spread=0.0)["edge_jitter_ui"]
    assert run_synthetic(9.4e-9, 3e-9, spread=0.0)["model_jitter_error_ui"] == pytest.approx(lane, abs=1e-12)
    assert run_synthetic(9.4e-9, 3e-9, spread=lane + 0.03)["model_jitter_error_ui"] == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("phase, latency", [(9.4e-9, 3e-9), (14.1e-9, 3e-9), (14.1e-9, 12e-9), (3.2e-9, 6e-9)])
def test_judge_lane_follows_channel_delay_and_latency(phase, latency):
    # a longer channel or a later deserialiser moves the compare start with it
    figures = run_synthetic(phase, latency)
    assert figures["prbs_errors"] == 0
    assert latency / UI <= figures["deser_latency_ui"] < latency / UI + 8
    assert figures["compare_start_ns"] > (fixture.DATA_START + phase + 64 * UI) * 1e9


def fewest_compared(latency_ui):
    """Fewest bits compared over the eight word alignments, the run cut at the lane's stop."""
    counts = []
    for start in np.arange(0, 8) * UI:
        codes = lane_codes(9.4e-9 + start)
        sent = measure.prbs7(fixture.lane_bits(codes))
        wave = synthetic_lane(sent, 9.4e-9 + start, latency_ui * UI)
        keep = wave["time"] <= fixture.lane_stop(codes)
        wave = {name: values[keep] for name, values in wave.items()}
        counts.append(judge(wave, sent, codes)["prbs_bits"])
    return min(counts)


@pytest.mark.parametrize("latency_ui, fewest", [(3.5, 137), (9.3, 131), (12.9, 127), (14.9, 125)])
def test_lane_tail_known_answer(latency_ui, fewest):
    # the deserialiser measures 10.0 to 10.9 UI, and 13.8 UI still leaves 127 bits compared
    assert fewest_compared(latency_ui) == fewest


def test_judge_lane_counts_one_flipped_bit():
    assert run_synthetic(9.4e-9, 3e-9, flip=120)["prbs_errors"] == 1


@pytest.mark.parametrize("flip, errors", [(10, 0), (63, 0), (64, 1)])
def test_judge_lane_ignores_errors_in_the_preamble(flip, errors):
    # bits 0 to 63 are the preamble, whatever the pulse's settle_ui
    assert run_synthetic(9.4e-9, 3e-9, settle=5, flip=flip)["prbs_errors"] == errors


def test_judge_lane_late_settle_moves_the_window():
    figures = run_synthetic(9.4e-9, 3e-9, settle=90, flip=80)
    assert figures["window_first_bit"] == 90 and figures["prbs_errors"] == 0
    assert figures["window_start_ns"] == pytest.approx((fixture.DATA_START + 9.4e-9 + 90 * UI) * 1e9)


def window_mean(phase, settle, wander):
    """Mean of the start-up term at the data instants of the compared bits."""
    codes = lane_codes(phase, settle)
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = synthetic_lane(sent, phase, 3e-9)
    _, _, _, index, _, compared = fixture.lane_words(wave, sent, codes, VDD)
    size, decay = wander
    return 1e3 * size * np.mean(np.exp(-(index[compared] + 0.5) * UI / decay))


def test_judge_lane_start_up_transient_of_known_length():
    # 300 mV decaying over 6 UI is gone by the end of the preamble even where the pulse
    # settles at 2 UI; decaying over 30 UI it leaves about 35 mV at bit 64, which moves
    # rising crossings early and falling ones late by about 9 ps
    fast = run_synthetic(9.4e-9, 3e-9, settle=2, wander=(0.3, 6 * UI))
    slow = run_synthetic(9.4e-9, 3e-9, settle=2, wander=(0.3, 30 * UI))
    assert fast["window_first_bit"] == 64
    assert fast["edge_jitter_ui"] < 0.01
    assert fast["eye_height_mv"] == pytest.approx(400, rel=0.02)
    assert slow["edge_jitter_ui"] > 0.02
    assert slow["summer_mean_mv"] - fast["summer_mean_mv"] == \
        pytest.approx(window_mean(9.4e-9, 2, (0.3, 30 * UI)), rel=0.01)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_judge_lane_rise_and_fall_known_answer(offset):
    # a steady 20 mV offset on 4 mV/ps edges: rising crossings 5 ps early, falling 5 ps late
    codes = lane_codes(9.4e-9)
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = synthetic_lane(sent, 9.4e-9, 3e-9, wander=(offset, 1.0))
    figures = judge(wave, sent, codes)
    _, _, _, index, _, compared = fixture.lane_words(wave, sent, codes, VDD)
    symbols = 2.0 * sent[index[compared]] - 1
    sign = np.sign(offset)
    assert figures["edge_rise_minus_fall_ui"] == pytest.approx(-sign * 10e-12 / UI, abs=1e-3)
    assert figures["edge_mean_rise_ui"] - figures["edge_mean_ui"] == pytest.approx(-sign * 5e-12 / UI, abs=1e-3)
    assert figures["edge_mean_fall_ui"] - figures["edge_mean_ui"] == pytest.approx(sign * 5e-12 / UI, abs=1e-3)
    assert figures["summer_mean_mv"] == pytest.approx(1e3 * offset + 200 * np.mean(symbols), abs=0.01)


# ----------------------------------------------------------------------------
# Edge bits at the edge slicers' sampling instants
# ----------------------------------------------------------------------------

def edge_case(shift=0.0, skew=5e-12, edge_at=20e-12, settle=30):
    codes = lane_codes(9.4e-9, settle)
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = synthetic_lane(sent, 9.4e-9, 3e-9, shift=shift, skew=skew, edge_at=edge_at)
    return wave, sent, codes


def judge_edges(wave, sent, codes, sampling_delay):
    words = fixture.lane_words(wave, sent, codes, VDD)
    return fixture.judge_edges(wave, words, codes, VDD, sampling_delay)


def compared_transitions(wave, sent, codes):
    """Compared edges whose bits differ on either side, inside the run."""
    _, _, _, index, _, compared = fixture.lane_words(wave, sent, codes, VDD)
    index = index[compared]
    index = index[fixture.DATA_START + codes["cki_phase_s"] + (index + 1) * UI < wave["time"][-1]]
    return len(index), int(np.count_nonzero(sent[index] != sent[np.minimum(index + 1, len(sent) - 1)]))


def test_edge_bits_clean_known_answer():
    # crossings at the nominal edge instants, sampled 15 ps after them at 4 mV/ps: all judged
    wave, sent, codes = edge_case()
    count, _ = compared_transitions(wave, sent, codes)
    figures = judge_edges(wave, sent, codes, 20e-12)
    assert figures == {"edge_bits_checked": count, "edge_bit_errors": 0}


def test_edge_bits_at_the_nominal_instant_are_not_judged():
    # at the crossing itself a transition sits inside the dead band, as in the old check
    wave, sent, codes = edge_case(skew=0.0, edge_at=0.0)
    count, transitions = compared_transitions(wave, sent, codes)
    figures = judge_edges(wave, sent, codes, 0.0)
    assert figures == {"edge_bits_checked": count - transitions, "edge_bit_errors": 0}


def test_edge_bits_half_ui_slip_caught():
    # edge slicers that sample half a UI early return the data bit before each transition
    wave, sent, codes = edge_case(edge_at=20e-12 - UI / 2)
    _, transitions = compared_transitions(wave, sent, codes)
    figures = judge_edges(wave, sent, codes, 20e-12)
    assert transitions > 30
    assert figures["edge_bit_errors"] == transitions


def test_edge_bits_swapped_slicers_caught():
    # EE and EO swapped in the word: every edge bit that differs from its neighbour's is wrong
    wave, sent, codes = edge_case()
    count, _ = compared_transitions(wave, sent, codes)
    _, _, clean, _, _, compared = fixture.lane_words(wave, sent, codes, VDD)
    for i in range(0, 8, 2):
        wave[f"e_{i}"], wave[f"e_{i + 1}"] = wave[f"e_{i + 1}"], wave[f"e_{i}"]
    _, _, swapped, _, _, _ = fixture.lane_words(wave, sent, codes, VDD)
    moved = int(np.count_nonzero(clean[compared][:count] != swapped[compared][:count]))
    figures = judge_edges(wave, sent, codes, 20e-12)
    assert moved > 20
    assert figures["edge_bit_errors"] == moved


@pytest.mark.parametrize("told, errors", [(20e-12, False), (40e-12, True), (10e-12, False)])
def test_edge_bits_sampling_delay_known_answer(told, errors):
    # crossings 25 ps after the nominal instants and slicers that sample 15 ps after them:
    # twice the delay puts the check past the crossing, half of it stays before
    wave, sent, codes = edge_case(shift=25e-12)
    _, transitions = compared_transitions(wave, sent, codes)
    figures = judge_edges(wave, sent, codes, told)
    assert figures["edge_bit_errors"] == (transitions if errors else 0)


def test_edge_bits_without_sampling_delay_fail():
    wave, sent, codes = edge_case()
    with pytest.raises(measure.MeasureError, match=fixture.SAMPLING_DELAY):
        judge_edges(wave, sent, codes, None)
    with pytest.raises(measure.MeasureError, match="out of range"):
        judge_edges(wave, sent, codes, float("nan"))


def test_edge_bits_with_clocks_off_their_instants_fail():
    wave, sent, codes = edge_case(skew=UI / 2)
    with pytest.raises(measure.MeasureError, match="CKQ"):
        judge_edges(wave, sent, codes, 20e-12)
    wave, sent, codes = edge_case()
    wave["ckqb"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="no rising edge on CKQB"):
        judge_edges(wave, sent, codes, 20e-12)


def test_judge_lane_without_words_fails():
    sent = measure.prbs7(fixture.lane_bits(lane_codes(9.4e-9)))
    wave = synthetic_lane(sent, 9.4e-9, 3e-9)
    wave["ck200"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        judge(wave, sent, lane_codes(9.4e-9))


def test_judge_lane_words_out_of_latency_bounds_fail():
    sent = measure.prbs7(fixture.lane_bits(lane_codes(9.4e-9)))
    wave = synthetic_lane(sent, 9.4e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        judge(wave, sent, lane_codes(9.4e-9 + 45 * UI))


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
    figures, cpu = lane.ngspice(tmp_path, "div.sp")
    assert figures == {"divider_v": pytest.approx(0.9)}
    assert cpu >= 0


def test_missing_kit_is_named(tmp_path):
    from benches import lane
    with pytest.raises(lane.BenchError, match="IHP SG13G2 kit was not found under PDK_ROOT"):
        lane.kit_init(str(tmp_path / "nokit"))
    with pytest.raises(lane.BenchError, match="PDK_ROOT is not set"):
        lane.kit_init(None)


def test_lane_main_without_kit_fails_cleanly(tmp_path, monkeypatch, capsys):
    from benches import lane
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lane.main(["lane"]) == 1
    assert "IHP SG13G2 kit was not found under PDK_ROOT" in capsys.readouterr().err


def test_print_figures(tmp_path, capsys):
    from benches import lane
    with pytest.raises(lane.BenchError):
        lane.print_figures(tmp_path)
    (tmp_path / lane.FIGURES_FILE).write_text("")
    with pytest.raises(lane.BenchError):
        lane.print_figures(tmp_path)
    (tmp_path / lane.FIGURES_FILE).write_text("tap1_code = 12\nprbs_errors = 0\n")
    lane.print_figures(tmp_path)
    assert capsys.readouterr().out == "tap1_code = 12\nprbs_errors = 0\n"


def test_run_deck_without_kit_says_so(tmp_path, monkeypatch):
    from benches import run_deck
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="IHP SG13G2 kit was not found under PDK_ROOT"):
        run_deck.prepare(tmp_path / "run", "tt")


def test_step_slice_swaps_only_the_deserialiser():
    from benches import lane
    text = (fixture.pathlib.Path(lane.ROOT) / "spice" / "rx_slice.spice").read_text()
    changed = lane.step_slice(text)
    before, after = text.splitlines(), changed.splitlines()
    assert len(before) == len(after)
    differ = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(differ) == 1
    assert differ[0][0].split()[-1] == "deser" and differ[0][1].split()[-1] == lane.STEP_DESER
    assert differ[0][0].split()[:-1] == differ[0][1].split()[:-1]


@pytest.mark.parametrize("text", ["XA a b slicer\n", "XA a b deser\nXB c d\n+ e deser\n", ""])
def test_step_slice_without_one_deserialiser_fails(text):
    from benches import lane
    with pytest.raises(lane.BenchError, match="one instance of deser"):
        lane.step_slice(text)


def test_copy_deck_model_only_switch(tmp_path):
    from benches import lane
    lane.copy_deck(tmp_path, "summer_tb.sp")
    full = (tmp_path / "summer_tb.sp").read_text()
    lane.copy_deck(tmp_path, "summer_tb.sp", model_only=True)
    model = (tmp_path / "summer_tb.sp").read_text()
    assert "\nset model = 0\n" in full and "\nset model = 1\n" not in full
    assert model == full.replace("\nset model = 0\n", "\nset model = 1\n")
    lane.copy_deck(tmp_path, "tap1_loop.sp", model_only=True)
    assert (tmp_path / "tap1_loop.sp").read_text() == (lane.ROOT / "benches" / "tap1_loop.sp").read_text()


def test_copy_deck_without_its_switch_fails(tmp_path, monkeypatch):
    from benches import lane
    monkeypatch.setitem(lane.MODEL_ONLY, "tap1_loop.sp", ("set model = 0", "set model = 1"))
    with pytest.raises(lane.BenchError, match="expected one line"):
        lane.copy_deck(tmp_path, "tap1_loop.sp", model_only=True)


def subcircuits(text):
    """Each subcircuit of a netlist as name -> (ports, instance lines), continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def test_step_deck_uses_the_deserialisers_input_stage():
    """The step deck's stand-in holds the deserialiser's own input stage and no device of its own."""
    from benches import lane
    step = subcircuits((lane.ROOT / "benches" / "step_tb.sp").read_text())
    library = subcircuits((lane.ROOT / "spice" / "deser.spice").read_text())
    assert "deser_input" in library and "deser_input" not in step

    deser_ports, deser_lines = library["deser"]
    step_ports, step_lines = step[lane.STEP_DESER]
    assert step_ports == deser_ports
    assert lane.STEP_DESER in lane.step_slice((lane.ROOT / "spice" / "rx_slice.spice").read_text())

    # one instance of the stage in each, inputs, clocks and supplies on the same ports
    stage_ports = library["deser_input"][0]
    step_instances = [words for words in step_lines if words[0].upper().startswith("X")]
    assert len(step_instances) == 1
    for lines in (deser_lines, step_instances):
        stages = [words for words in lines if words[-1] == "deser_input"]
        assert len(stages) == 1 and len(stages[0]) == len(stage_ports) + 2
        wired = dict(zip(stage_ports, stages[0][1:-1]))
        for port in ("DE", "DO", "EE", "EO", "CKI", "CKIB", "VDD", "VSS"):
            assert wired[port] == port

    # the rest of the stand-in only ties the outputs that it does not build
    others = [words for words in step_lines if not words[0].upper().startswith("X")]
    assert others and all(words[0].upper().startswith("RTIE_") for words in others)
