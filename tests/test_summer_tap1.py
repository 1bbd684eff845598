# ----------------------------------------------------------------------------
# test_summer_tap1.py  --  known answers and bad inputs for summer_tap1
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import summer_tap1  # noqa: E402
from benches.lane import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 1.25e-9
FIRST_EDGE = 0.5e-9
EDGE = 10e-12
LATCH = 150e-12
STEP = 1e-12
TAP1 = 0.15

# input signs of the deck's stimulus, DE then DO of each cycle
SIGNS = [1, 1, -1, -1, 1, 1, -1, 1, 1, -1, -1, 1, 1, -1]


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------
def ringing(sign):
    """Step at 100 ps that overshoots to 1.2, rings to 0.8 and settles at 1.0."""
    t = np.arange(0, 700e-12, STEP)
    v = np.interp(t, np.array([0, 100, 200, 300, 400, 700]) * 1e-12, [0.0, 0.0, 1.2, 0.8, 1.0, 1.0])
    return t, sign * v


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_is_the_last_exit_not_the_first_crossing(sign):
    t, v = ringing(sign)

    # 90% first at 175 ps, back out at 275 ps, in for good at 350 ps
    settle, step = summer_tap1.settle_time(t, v, 50e-12, 120e-12, 650e-12)
    assert settle == pytest.approx(230e-12, abs=0.1e-12)
    assert step == pytest.approx(sign * 1.0)


def test_settle_of_a_first_order_step():
    tau = 40e-12
    t = np.arange(0, 800e-12, STEP)
    v = 0.3 - 0.2 * (1 - np.exp(-np.clip(t - 100e-12, 0, None) / tau))
    settle, step = summer_tap1.settle_time(t, v, 0.0, 100e-12, 700e-12)
    assert settle == pytest.approx(tau * math.log(10), abs=0.5e-12)
    assert step == pytest.approx(-0.2, rel=1e-3)


def test_settle_fails_when_already_inside_the_band():
    t, v = ringing(1)
    with pytest.raises(MeasureError, match="already within the band"):
        summer_tap1.settle_time(t, v, 50e-12, 400e-12, 650e-12)


def test_settle_fails_on_a_flat_output():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="did not step"):
        summer_tap1.settle_time(t, np.zeros(2), 0.0, 0.1e-9, 0.6e-9)


# ----------------------------------------------------------------------------
# data_crossing
# ----------------------------------------------------------------------------
def latch(time, at, rising, edge=EDGE):
    fraction = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


@pytest.mark.parametrize("p_at, n_at", [(100e-12, 130e-12), (130e-12, 100e-12)])
def test_data_crossing_is_where_p_meets_n(p_at, n_at):
    # 40 ps ramps 30 ps apart meet halfway, 15 ps before the later mid-swing crossing
    t = np.arange(0, 300e-12, STEP)
    p, n = latch(t, p_at, True, 40e-12), latch(t, n_at, False, 40e-12)
    start, decision, skew = summer_tap1.data_crossing(t, p, n, 0.0, VDD / 2)
    assert start == pytest.approx(115e-12, abs=0.1e-12)
    assert decision == 1
    assert skew == pytest.approx(p_at - n_at, abs=0.1e-12)


def test_data_crossing_of_a_falling_decision():
    t = np.arange(0, 300e-12, STEP)
    p, n = latch(t, 100e-12, False, 40e-12), latch(t, 140e-12, True, 40e-12)
    start, decision, skew = summer_tap1.data_crossing(t, p, n, 0.0, VDD / 2)
    assert start == pytest.approx(120e-12, abs=0.1e-12)
    assert decision == -1
    assert skew == pytest.approx(-40e-12, abs=0.1e-12)


def test_data_crossing_fails_when_p_and_n_move_together():
    t = np.arange(0, 300e-12, STEP)
    with pytest.raises(MeasureError, match="do not cross"):
        summer_tap1.data_crossing(t, latch(t, 100e-12, True), latch(t, 120e-12, True),
                                  0.0, VDD / 2)


def test_data_crossing_fails_without_a_held_decision():
    # both outputs near mid-swing before they part, as a latch that had not decided
    t = np.arange(0, 300e-12, STEP)
    p = 0.55 + 0.5 * latch(t, 100e-12, True) / VDD
    n = 0.60 - 0.5 * latch(t, 100e-12, True) / VDD
    with pytest.raises(MeasureError, match="not a held decision"):
        summer_tap1.data_crossing(t, p, n, 0.0, VDD / 2)


# ----------------------------------------------------------------------------
# tap1_figures on a synthetic bench
# ----------------------------------------------------------------------------
def ramps(time, changes, levels):
    """Levels switching with a linear EDGE centred on each change time."""
    points = [time[0]]
    values = [levels[0]]
    for at, old, new in zip(changes, levels[:-1], levels[1:]):
        points += [at - EDGE / 2, at + EDGE / 2]
        values += [old, new]
    return np.interp(time, points + [time[-1]], values + [levels[-1]])


def clock(time, first_rise):
    changes = first_rise + np.arange(16) * PERIOD / 2
    return ramps(time, changes, [0.0] + [VDD * ((index + 1) % 2) for index in range(16)])


def synthetic(taus, lags, skews=None):
    """Deck waveforms with a first-order summer: taus, lags and N's skews by (selection, cycle)."""
    skews = skews or {}
    time = np.arange(0.0, 9.6e-9, STEP)
    wave = {"time": time, "vdd": np.full(time.size, VDD)}
    wave["cki"] = clock(time, FIRST_EDGE)
    wave["ckib"] = clock(time, FIRST_EDGE + PERIOD / 2)

    # latch outputs, DE on CKI and DO on CKIB
    for selection, offset, first in (("de", 0.0, 0), ("do", PERIOD / 2, 1)):
        changes = FIRST_EDGE + offset + LATCH + np.arange(1, 7) * PERIOD
        decisions = SIGNS[first::2]
        _, _, p_name, n_name = summer_tap1.SELECTIONS[selection]
        wave[p_name] = ramps(time, changes, [VDD * (1 + d) / 2 for d in decisions])
        late = changes + np.array([skews.get((selection, cycle), 0.0) for cycle in range(2, 8)])
        wave[n_name] = ramps(time, late, [VDD * (1 - d) / 2 for d in decisions])

    # select copies, lagging the latch by their own amount in each cycle
    select = np.zeros(time.size)
    for cycle in range(1, 8):
        rise = FIRST_EDGE + (cycle - 1) * PERIOD + LATCH + lags.get(("de", cycle), 0.0)
        fall = rise - lags.get(("de", cycle), 0.0) + PERIOD / 2 + lags.get(("do", cycle), 0.0)
        select = np.where((time >= rise) & (time < fall), 1.0, select)
    wave["ckid"] = VDD * select
    wave["ckidb"] = VDD * (1 - select)

    # tap-1 presents the selected latch, d = +1 pulling OUTP - OUTN down
    target = -TAP1 * np.where(select > 0.5, wave["dep"] - wave["den"],
                              wave["dop"] - wave["don"]) / VDD
    tau = np.full(time.size, 30e-12)
    for (selection, cycle), value in taus.items():
        start = FIRST_EDGE + (cycle - 1) * PERIOD + (PERIOD / 2 if selection == "do" else 0.0)
        tau = np.where((time >= start) & (time < start + PERIOD / 2), value, tau)
    output = np.empty(time.size)
    output[0] = target[0]
    for index in range(1, time.size):
        output[index] = output[index - 1] + (target[index] - output[index - 1]) * (
            1 - math.exp(-STEP / tau[index]))
    wave["sump"] = 0.9 + output / 2
    wave["sumn"] = 0.9 - output / 2
    return wave


def first_order(tau):
    return tau * math.log(10)


def test_figures_known_answer_de_worst():
    taus = {("de", 4): 60e-12, ("do", 6): 45e-12}
    figures = summer_tap1.tap1_figures(synthetic(taus, {}))
    assert figures["tap1_settle_de150_ps"] == pytest.approx(first_order(60e-12) * 1e12, abs=1.5)
    assert figures["tap1_settle_do30_ps"] == pytest.approx(first_order(45e-12) * 1e12, abs=1.5)
    assert figures["tap1_settle_de30_ps"] == pytest.approx(first_order(30e-12) * 1e12, abs=1.5)
    assert figures["tap1_settle_ps"] == pytest.approx(figures["tap1_settle_de150_ps"])
    assert figures["tap1_step_de30_mv"] == pytest.approx(2 * TAP1 * 1e3, rel=0.01)
    assert abs(figures["ckid_lag_max_ps"]) < 1.0


def test_figures_known_answer_do_worst_with_select_lag():
    # DO of cycle 7 waits 40 ps for its select edge, which counts in its settling
    taus = {("de", 2): 45e-12}
    lags = {("do", 7): 40e-12}
    figures = summer_tap1.tap1_figures(synthetic(taus, lags))
    assert figures["ckid_lag_do150_ps"] == pytest.approx(40, abs=0.5)
    assert figures["ckid_lag_max_ps"] == pytest.approx(40, abs=0.5)
    assert figures["tap1_settle_do150_ps"] == pytest.approx(40 + first_order(30e-12) * 1e12,
                                                            abs=1.5)
    assert figures["tap1_settle_de30_ps"] == pytest.approx(first_order(45e-12) * 1e12, abs=1.5)
    assert figures["tap1_settle_ps"] == pytest.approx(figures["tap1_settle_do150_ps"])


@pytest.mark.parametrize("first, second", [(4e-12, -7e-12), (-7e-12, 4e-12)])
def test_latch_skew_is_the_worst_in_both_orders(first, second):
    figures = summer_tap1.tap1_figures(synthetic({}, {}, {("de", 3): first, ("do", 6): second}))
    assert figures["latch_skew_max_ps"] == pytest.approx(7.0, abs=0.1)


def test_figures_fail_on_swapped_latch_outputs():
    wave = synthetic({}, {})
    wave["dep"], wave["den"] = wave["den"], wave["dep"]
    with pytest.raises(MeasureError, match="decided"):
        summer_tap1.tap1_figures(wave)


def test_figures_fail_on_a_missing_node():
    wave = synthetic({}, {})
    del wave["ckid"]
    with pytest.raises(MeasureError, match="ckid"):
        summer_tap1.tap1_figures(wave)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def signoff_environment(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "summer.spice"
    netlist.write_text(".subckt summer a b\n.ends summer\n")
    environ = {"PDK_ROOT": str(tmp_path / "pdk"), "SIGNOFF_DIR": str(run),
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    for name, value in environ.items():
        monkeypatch.setenv(name, value)
    return environ


def test_prepare_stages_the_run_folder(tmp_path, monkeypatch):
    environ = signoff_environment(tmp_path, monkeypatch)
    run = summer_tap1.prepare(environ)
    assert (run / "cells.spice").read_text().startswith(".subckt summer")
    text = (run / "neighbours.spice").read_text()
    for cell in summer_tap1.NEIGHBOURS:
        assert f".subckt {cell} " in text
    assert ".subckt summer " not in text
    assert (run / summer_tap1.DECK).is_file()
    assert "set num_threads=1" in (run / ".spiceinit").read_text()


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    environ = signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_NETLIST", environ["SIGNOFF_NETLIST"] + ".gone")
    assert summer_tap1.main() == 1
    error = capsys.readouterr().err
    assert "missing" in error and "summer.spice.gone" in error
    assert "measurement failed" in error


def test_unset_environment_fails(tmp_path, monkeypatch):
    environ = signoff_environment(tmp_path, monkeypatch)
    del environ["SIGNOFF_HEADER"]
    with pytest.raises(BenchError, match="SIGNOFF_HEADER is not set"):
        summer_tap1.prepare(environ)
