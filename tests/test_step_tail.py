# ----------------------------------------------------------------------------
# test_step_tail.py  --  step record carried on by the channel's step
# ----------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

import measure
from benches import fixture, lane

UI = fixture.UI
STEP = UI / 64


def channel_wave(tau, final=0.3, stop=fixture.CHANNEL_STEP_RUN, fast=0.0):
    """Differential channel step from -final to final, the share fast within 0.3 ns, the rest on tau."""
    t = STEP * np.arange(-256, int(np.ceil(stop / STEP)) + 1)
    rise = np.clip(t, 0, None)
    c = final * (1 - 2 * ((1 - fast) * np.exp(-rise / tau) + fast * np.exp(-rise / 0.3e-9)))
    return t, c


def write_channel(path, t, c):
    """channel_step.dat as the deck writes it: one time column, a name line, one side's pad."""
    rows = [" time            pad            "]
    rows += [f" {a + fixture.CHANNEL_STEP_AT:.8e} {b / 2:.8e} " for a, b in zip(t, c)]
    path.write_text("\n".join(rows) + "\n")
    return path


def ripple(t, size):
    """Kickback ripple of period 2 UI with a harmonic, zero mean over a clock period."""
    phase = 2 * np.pi * t / (2 * UI)
    return size * (np.sin(phase + 0.4) + 0.6 * np.cos(2 * phase))


def transistor_record(channel, alpha, gain, size=0.0, end_ui=53.75):
    t = STEP * np.arange(-256, int(round(end_ui * 64)) + 1)
    return t, alpha + gain * np.interp(t, *channel) + ripple(t, size)


# ----------------------------------------------------------------------------
# Fit and extension
# ----------------------------------------------------------------------------

def assert_faded(t, s, record, channel, alpha, gain):
    """The record as it was up to its last TAIL_FADE_UI, then blended linearly into the fit."""
    fade = fixture.TAIL_FADE_UI * 64
    assert np.array_equal(record[:len(s) - fade], s[:-fade])
    weight = np.linspace(1.0, 0.0, fade)
    fitted = alpha + gain * np.interp(t[-fade:], *channel)
    assert np.allclose(record[len(s) - fade:len(s)], weight * s[-fade:] + (1 - weight) * fitted, atol=0.3e-3)


@pytest.mark.parametrize("alpha, gain", [(0.002, 0.52), (-0.004, 0.85)])
def test_extend_step_known_answer(alpha, gain):
    # a ripple of 27 mV pp against a tail that moves 4 to 7 mV over the fit would pull a fit
    # to the samples by 30 to 50 %, and the means of whole periods take it out
    channel = channel_wave(47e-9, fast=0.9)
    t, s = transistor_record(channel, alpha, gain, size=0.010)
    extended, record, fitted, final = fixture.extend_step(t, s, channel)
    assert fitted == pytest.approx(gain, rel=0.01)
    assert final == pytest.approx(alpha + gain * 0.3, abs=0.3e-3)
    assert np.array_equal(extended[:len(t)], t)
    assert_faded(t, s, record, channel, alpha, gain)
    assert np.allclose(np.diff(extended), STEP)
    beyond = extended[len(t):]
    assert np.allclose(record[len(s):], alpha + gain * np.interp(beyond, *channel), atol=0.2e-3)


def test_extend_step_stops_at_one_percent_of_the_main_cursor():
    # one pole of 10 UI: the main cursor is G c (1 - exp(-1 / 10)) at t = UI, and the step is
    # 2 G c exp(-t / tau) from its final value, so it ends at 76.5 UI
    tau, final, gain = 10 * UI, 0.3, 0.6
    channel = channel_wave(tau, final)
    t, s = transistor_record(channel, 0.0, gain)
    main = gain * final * (1 - np.exp(-UI / tau))
    assert fixture.main_cursor(s) == pytest.approx(main, rel=1e-9)
    extended, record, _, _ = fixture.extend_step(t, s, channel)
    stop = tau * np.log(2 * gain * final / (fixture.TAIL_FRACTION * main))
    assert stop / UI == pytest.approx(76.5, abs=0.05)
    assert extended[-2] < stop <= extended[-1]
    assert abs(record[-1] - gain * final) < fixture.TAIL_FRACTION * main <= abs(record[-2] - gain * final)


def test_extend_step_leaves_a_settled_record_alone():
    # a pole of 6 UI still moves 2 mV over the fit and leaves 0.05 mV after the record
    channel = channel_wave(6 * UI)
    t, s = transistor_record(channel, 0.001, 0.6)
    extended, record, gain, _ = fixture.extend_step(t, s, channel)
    assert gain == pytest.approx(0.6, rel=1e-6)
    assert np.array_equal(extended, t) and np.allclose(record, s, atol=1e-9)


def test_extend_step_flat_channel_fails():
    channel = channel_wave(2 * UI)
    t, s = transistor_record(channel, 0.001, 0.6)
    with pytest.raises(measure.MeasureError, match="flat over the fit"):
        fixture.extend_step(t, s, channel)


def test_extend_step_swapped_sign_fails():
    channel = channel_wave(47e-9, fast=0.9)
    t, s = transistor_record(channel, 0.0, 0.52, size=0.010)
    with pytest.raises(measure.MeasureError, match="not positive"):
        fixture.extend_step(t, -s, channel)
    with pytest.raises(measure.MeasureError):
        fixture.extend_step(t, np.full_like(s, 0.19), channel)


def test_extend_step_into_the_channel_runs_last_fifth_fails():
    # run to 120 ns, the step at 96 ns is still 1.6 mV from its end, over 1 % of a 123 mV cursor
    channel = channel_wave(47e-9, fast=0.9, stop=120e-9)
    t, s = transistor_record(channel, 0.0, 0.52)
    with pytest.raises(measure.MeasureError, match="last fifth"):
        fixture.extend_step(t, s, channel)


@pytest.mark.parametrize("change", ["short", "grid", "uncovered"])
def test_extend_step_bad_inputs_fail(change):
    channel = channel_wave(47e-9, fast=0.9)
    t, s = transistor_record(channel, 0.0, 0.52)
    if change == "short":
        keep = t < 15 * UI
        t, s = t[keep], s[keep]
    elif change == "grid":
        t = t * 1.01
    else:
        channel = (channel[0][channel[0] > 40 * UI], channel[1][channel[0] > 40 * UI])
    with pytest.raises(measure.MeasureError):
        fixture.extend_step(t, s, channel)


# ----------------------------------------------------------------------------
# Channel step waveform
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau, settled", [(47e-9, True), (60e-9, True), (70e-9, False), (150e-9, False)])
def test_channel_step_settling_known_answer(tmp_path, tau, settled):
    # over the last 120 ns a pole of 60 ns moves 0.06 % of the final value, 70 ns 0.17 %
    path = write_channel(tmp_path / "channel_step.dat", *channel_wave(tau))
    if settled:
        t, c = fixture.channel_step(path)
        assert t[0] < 0 and t[-1] == pytest.approx(fixture.CHANNEL_STEP_RUN)
        assert c[-1] == pytest.approx(0.3, rel=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="not settled"):
            fixture.channel_step(path)


def test_channel_step_short_or_negative_fails(tmp_path):
    t, c = channel_wave(47e-9, stop=300e-9)
    with pytest.raises(measure.MeasureError, match="short of"):
        fixture.channel_step(write_channel(tmp_path / "short.dat", t, c))
    t, c = channel_wave(47e-9)
    with pytest.raises(measure.MeasureError, match="not above zero"):
        fixture.channel_step(write_channel(tmp_path / "negative.dat", t, -c))


@pytest.mark.parametrize("text", ["", " time pad\n", " time pad\n 0 0.1\n 1e-9 abc\n 2e-9 0.1\n",
                                  " time pad\n 0 0.1 0.2\n 1e-9 0.1\n"])
def test_channel_step_garbled_file_fails(tmp_path, text):
    (tmp_path / "channel_step.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        fixture.channel_step(tmp_path / "channel_step.dat")
    with pytest.raises(measure.MeasureError, match="no such file"):
        fixture.channel_step(tmp_path / "absent.dat")


# ----------------------------------------------------------------------------
# Channel deck
# ----------------------------------------------------------------------------

def run_channel_deck(folder, channel_text):
    shutil.copy(lane.ROOT / "benches" / lane.CHANNEL_DECK, folder / lane.CHANNEL_DECK)
    (folder / "channel.spice").write_text(channel_text)
    fixture.channel_step_includes(folder)
    lane.ngspice(folder, lane.CHANNEL_DECK)
    return fixture.channel_step(folder / "channel_step.dat")


def test_channel_deck_known_answer(tmp_path):
    # a matched lossless line into 50 ohm: half the open-circuit swing a side, twice that
    # differential, delayed by the line
    t, c = run_channel_deck(tmp_path, ".subckt channel A B\nT1 A 0 B 0 z0=50 td=5n\n.ends channel\n")
    assert c[0] == pytest.approx(-2 * fixture.DRIVER_SWING / 2, rel=1e-4)
    assert c[-1] == pytest.approx(2 * fixture.DRIVER_SWING / 2, rel=1e-4)
    assert np.interp(5.03e-9, t, c) < 0 < np.interp(5.08e-9, t, c)
    assert np.interp(4.99e-9, t, c) < -0.39 and np.interp(5.5e-9, t, c) > 0.39


def test_channel_deck_unsettled_fails(tmp_path):
    # 6 nF across the 25 ohm that the pad sees: a 150 ns pole, still moving at the end
    text = ".subckt channel A B\nR1 A B 1m\nC1 B 0 6n\n.ends channel\n"
    with pytest.raises(measure.MeasureError, match="not settled"):
        run_channel_deck(tmp_path, text)
