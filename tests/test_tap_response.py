# ----------------------------------------------------------------------------
# test_tap_response.py  --  tap responses on synthetic tap1_loop waveforms
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import tap_response  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
FIRST_CKI = 0.5e-9
EDGE = 40e-12
CKQ_DELAY = 0.25 * PERIOD + 7e-12
VDD = 1.2
STEP = 2e-12

# the deck's stream: DE and DO of cycles 1 to 5
BITS = [1, 1, -1, -1, 1, 1, -1, -1, 1, 1]

# tap, file, volts of d = +1 (negative code raises the output), record end
TAPS = {"tap1": ("tap1_wave.dat", 0.052, 7.1e-9),
        "tap2": ("tap2_wave.dat", 0.024, 4.8e-9),
        "tap3": ("tap3_wave.dat", -0.040, 7.1e-9)}
LAGS = {"tap1": 1, "tap2": 2, "tap3": 3}

DELAY = 150e-12
SETTLE = 40e-12
DIP = 0.3
DIP_TIME = 45e-12


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def clock(t, first, delay=0.0):
    """Rail-to-rail clock of one period, rising at first + delay, high for half a period."""
    phase = np.mod(t - first - delay + EDGE / 2, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - UI) / EDGE, 0, 1)
    return VDD * (rising - falling)


def bump(x, time=DIP_TIME):
    """Dip shape of height 1 at x = time."""
    x = np.maximum(x, 0.0)
    return (x / time) * np.exp(1 - x / time)


def shape(pair, x, dips=((DIP, DIP_TIME),)):
    """Tap value a time x after the start of its response, from pair[0] to pair[1]."""
    before, after = pair
    if before != after:
        return after + (before - after) * np.exp(-np.maximum(x, 0.0) / SETTLE)
    held = np.ones_like(x) * after
    for depth, time in dips:
        held = held - after * depth * bump(x, time)
    return held


def edges():
    """Deciding edge of each bit: CKI rise of its cycle for DE, CKIB rise for DO."""
    return [FIRST_CKI + (m // 2) * PERIOD + (m % 2) * UI for m in range(len(BITS))]


def tap_wave(lag, volts, stop, dips=((DIP, DIP_TIME),), large_delay=0.0):
    """Summer output of one tap on the stream, each UI's response starting DELAY after its edge.

    large_delay moves the responses of CKI cycle 3 (the deck's 150 mV decision and its repeat).
    """
    t = np.arange(0.0, stop + STEP / 2, STEP)
    value = np.full_like(t, float(BITS[0]))
    instants = edges()
    for m, edge in enumerate(instants):
        if m - lag < 0:
            continue
        pair = (BITS[m - lag], BITS[m - lag + 1])
        inside = t >= edge
        late = large_delay if m in (4, 5) else 0.0
        value[inside] = shape(pair, t[inside] - edge - DELAY - late, dips)
    return t, volts * value


def expected(pair, tau, shift=0.0):
    return shape(pair, tau + shift - DELAY)


def write_wave(path, t, columns, names=None):
    names = names or ["v(sump)-v(sumn)", "v(cki)", "v(ckib)", "v(ckq)", "v(ckqb)"]
    table = np.column_stack([t] + list(columns))
    lines = [" ".join(f"{name:<16}" for name in ["time"] + names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, clock_shift=0.0, volts=None, dips=((DIP, DIP_TIME),), names=None, stops=None,
              swap_clocks=False, large_delay=0.0):
    volts = volts or {}
    stops = stops or {}
    for tap, (file, default, stop) in TAPS.items():
        t, v = tap_wave(LAGS[tap], volts.get(tap, default), stops.get(tap, stop), dips,
                        large_delay if tap == "tap1" else 0.0)
        cki = clock(t, FIRST_CKI, clock_shift)
        ckib = clock(t, FIRST_CKI + UI, clock_shift)
        ckq = clock(t, FIRST_CKI + CKQ_DELAY, clock_shift)
        ckqb = clock(t, FIRST_CKI + UI + CKQ_DELAY, clock_shift)
        if swap_clocks:
            cki, ckib = ckib, cki
        write_wave(folder / file, t, [v, cki, ckib, ckq, ckqb], names)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_stream_pairs_follow_the_deck():
    assert tap_response.decisions() == BITS
    found = {tap: tap_response.tap_edges(entry[2], entry[3]) for tap, entry in tap_response.TAPS.items()}
    assert [(clock, cycle) for clock, cycle, _ in found["tap1"]] == [
        ("ckib", 2), ("cki", 5), ("cki", 2), ("ckib", 5)]
    assert {pair: clock for clock, _, pair in found["tap1"]} == {
        (-1, -1): "ckib", (-1, 1): "cki", (1, -1): "cki", (1, 1): "ckib"}
    assert {pair: clock for clock, _, pair in found["tap2"]} == {
        (-1, -1): "cki", (-1, 1): "ckib", (1, -1): "ckib", (1, 1): "cki"}
    assert {pair: clock for clock, _, pair in found["tap3"]} == {
        (-1, -1): "ckib", (-1, 1): "cki", (1, -1): "cki", (1, 1): "ckib"}


def test_known_responses(tmp_path):
    result, figures = tap_response.responses(write_run(tmp_path))
    tau = np.array(result["tau_s"])
    assert tau.size == 81
    assert tau[0] == pytest.approx(-UI / 8) and tau[-1] == pytest.approx(9 * UI / 8)
    assert np.diff(tau) == pytest.approx(np.full(80, UI / 64))
    assert result["ui_s"] == UI
    assert result["ckq_after_cki_s"] == pytest.approx(CKQ_DELAY, abs=0.2e-12)
    assert result["ckqb_after_ckib_s"] == pytest.approx(CKQ_DELAY, abs=0.2e-12)

    for tap, (_, volts, _) in TAPS.items():
        entry = result[tap]
        assert entry["step_mv"] == pytest.approx(2e3 * volts, rel=0.01)
        assert sorted(entry["pairs"]) == ["-1,-1", "-1,1", "1,-1", "1,1"]
        for key, curve in entry["pairs"].items():
            pair = tuple(int(value) for value in key.split(","))
            assert len(curve) == 81
            assert np.max(np.abs(np.array(curve) - expected(pair, tau))) < 0.01, (tap, key)
        assert figures[f"{tap}_rise_at_ckq"] == pytest.approx(
            float(expected((-1, 1), np.array([CKQ_DELAY]))[0]), abs=0.01)
        assert figures[f"{tap}_fall_at_ckq"] == pytest.approx(
            float(expected((1, -1), np.array([CKQ_DELAY]))[0]), abs=0.01)
        assert figures[f"{tap}_repeat_high_dip_pct"] == pytest.approx(100 * DIP, abs=1)
        assert figures[f"{tap}_repeat_low_dip_pct"] == pytest.approx(100 * DIP, abs=1)
    assert result["tap1"]["code"] == -23 and result["tap1"]["input_mv"] == 150
    assert result["tap3"]["code"] == 63 and "input_mv" not in result["tap3"]


def test_the_file_is_written(tmp_path):
    write_run(tmp_path)
    assert tap_response.main([str(tmp_path)]) == 0
    result = json.loads((tmp_path / "tap_responses.json").read_text())
    assert list(result) == ["ui_s", "tau_s", "ckq_after_cki_s", "ckqb_after_ckib_s", "tap1", "tap2", "tap3"]
    assert list(result["tap2"]) == ["code", "step_mv", "pairs"]


def test_a_later_clock_moves_the_response(tmp_path):
    shift = 30e-12
    result, figures = tap_response.responses(write_run(tmp_path, clock_shift=shift))
    tau = np.array(result["tau_s"])
    rise = np.array(result["tap1"]["pairs"]["-1,1"])
    assert np.max(np.abs(rise - expected((-1, 1), tau, shift))) < 0.01
    assert np.max(np.abs(rise - expected((-1, 1), tau))) > 0.3
    assert result["ckq_after_cki_s"] == pytest.approx(CKQ_DELAY, abs=0.2e-12)


@pytest.mark.parametrize("tap", ["tap1", "tap3"])
def test_a_swapped_sign_fails(tmp_path, tap):
    volts = {tap: -TAPS[tap][1]}
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        tap_response.responses(write_run(tmp_path, volts=volts))


def test_a_small_step_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="tap2_wave.dat: settled step 4.0 mV"):
        tap_response.responses(write_run(tmp_path, volts={"tap2": 0.002}))


@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_the_deepest_of_two_dips_counts(tmp_path, first, second):
    dips = ((first, 40e-12), (second, 150e-12))
    result, figures = tap_response.responses(write_run(tmp_path, dips=dips))
    x = np.array(result["tau_s"]) - DELAY
    deepest = np.max(first * bump(x, 40e-12) + second * bump(x, 150e-12))
    assert deepest > 0.4
    assert figures["tap1_repeat_high_dip_pct"] == pytest.approx(100 * deepest, abs=0.1)
    assert figures["tap1_repeat_low_dip_pct"] == pytest.approx(100 * deepest, abs=0.1)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_a_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tap2_wave.dat").unlink()
    with pytest.raises(measure.MeasureError, match="tap2_wave.dat: no such file"):
        tap_response.responses(tmp_path)
    assert tap_response.main([str(tmp_path)]) == 1


def test_a_missing_column_fails(tmp_path):
    names = ["v(sump)-v(sumn)", "v(cki)", "v(ckib)", "v(ckp)", "v(ckqb)"]
    with pytest.raises(measure.MeasureError, match=r"missing column v\(ckq\)"):
        tap_response.responses(write_run(tmp_path, names=names))


def test_a_file_without_names_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tap3_wave.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="no line of vector names"):
        tap_response.responses(tmp_path)


def test_a_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tap1_wave.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        tap_response.responses(tmp_path)


def test_a_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="runs off the record"):
        tap_response.responses(write_run(tmp_path, stops={"tap1": 6.6e-9}))


def test_a_missing_clock_edge_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="CKI rising edge 5 not found"):
        tap_response.responses(write_run(tmp_path, stops={"tap1": 5.3e-9}))


def test_swapped_clocks_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not within one UI"):
        tap_response.responses(write_run(tmp_path, swap_clocks=True))


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def stub_lane(monkeypatch, tmp_path, waves=True):
    from benches import lane
    calls = []

    def block_benches(run, decks, model_only=False):
        calls.append("block_benches")
        if waves:
            write_run(run)
        return {}

    def step_response(run, corner):
        calls.append("step_response")
        return {"clock_latency_ps": 300.0}

    def run_model(run, blocks, taps=None):
        calls.append("run_model")
        return {}

    monkeypatch.setattr(lane, "prepare", lambda run, channel: (run / lane.FIGURES_FILE).write_text(""))
    monkeypatch.setattr(lane, "block_benches", block_benches)
    monkeypatch.setattr(lane, "step_response", step_response)
    monkeypatch.setattr(lane, "run_model", run_model)
    monkeypatch.setattr(lane, "lane", lambda *args: calls.append("lane"))
    monkeypatch.setattr(lane, "yield_to_lanes", lambda: None)
    monkeypatch.setattr(lane, "print_bench_cpu", lambda: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return lane, calls


@pytest.mark.parametrize("bench", ["blocks", "lane"])
def test_both_benches_write_the_responses(tmp_path, monkeypatch, bench):
    lane, calls = stub_lane(monkeypatch, tmp_path)
    assert lane.main([bench]) == 0
    assert calls[:3] == ["block_benches", "step_response", "run_model"]
    result = json.loads((tmp_path / "tap_responses.json").read_text())
    assert len(result["tap1"]["pairs"]["1,1"]) == 81
    figures = lane.parse_figures((tmp_path / lane.FIGURES_FILE).read_text())
    rise = float(expected((-1, 1), np.array([CKQ_DELAY]))[0])
    assert figures["tap1_rise_at_ckq"] == pytest.approx(rise, abs=0.01)
    assert figures["ckq_after_cki_ps"] == pytest.approx(CKQ_DELAY * 1e12, abs=0.2)


def test_a_bench_without_wave_files_fails(tmp_path, monkeypatch, capsys):
    lane, calls = stub_lane(monkeypatch, tmp_path, waves=False)
    assert lane.main(["blocks"]) == 1
    assert "tap1_wave.dat: no such file" in capsys.readouterr().err
    assert calls == ["block_benches"]


def test_tap1_takes_the_large_decision(tmp_path):
    # a 150 mV decision 20 ps earlier: the rise and the high repeat are its own, and the fall
    # and the low repeat are the 30 mV ones moved by the same amount, mirrored
    result, figures = tap_response.responses(write_run(tmp_path, large_delay=-20e-12))
    tau = tap_response.TAU
    pairs = {pair: np.array(result["tap1"]["pairs"][f"{pair[0]},{pair[1]}"]) for pair in tap_response.PAIRS}
    for pair in ((-1, 1), (1, 1)):
        assert np.allclose(pairs[pair], expected(pair, tau, shift=20e-12), atol=0.01)
    for pair in ((1, -1), (-1, -1)):
        mirror = (-pair[0], -pair[1])
        moved = expected(pair, tau) - (expected(mirror, tau, shift=20e-12) - expected(mirror, tau))
        assert np.allclose(pairs[pair], moved, atol=0.01)
    assert figures["tap1_rise_30mv_at_ckq"] == pytest.approx(
        float(np.interp(figures["ckq_after_cki_ps"] * 1e-12, tau, expected((-1, 1), tau))), abs=0.01)
    assert figures["tap1_rise_at_ckq"] > figures["tap1_rise_30mv_at_ckq"]
