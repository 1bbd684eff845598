# ----------------------------------------------------------------------------
# test_explain_jitter.py  --  cases, inversion and wander fit of the jitter split
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import test_fixture as synthetic  # noqa: E402
from benches import explain_jitter, fixture, lane  # noqa: E402

UI = fixture.UI


def test_edge_slicers_lose_their_clocks_only():
    text = (ROOT / "spice" / "rx_slice.spice").read_text()
    held = explain_jitter.hold_edge_slicers(text)
    changed = [(a, b) for a, b in zip(text.splitlines(), held.splitlines()) if a != b]
    assert len(changed) == 2
    for before, after in changed:
        name = before.split()[0]
        assert after.split()[3] == "VSS"
        assert before.split()[3] == {"XSEE": "CKQ", "XSEO": "CKQB"}[name]
        assert after.split()[:3] == before.split()[:3] and after.split()[4:] == before.split()[4:]
    # the data slicers keep CKI and CKIB
    assert "XSDE SUMP SUMN CKI " in held and "XSDO SUMP SUMN CKIB " in held


def test_missing_or_doubled_edge_slicer_fails():
    text = (ROOT / "spice" / "rx_slice.spice").read_text()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("XSEO"))
    with pytest.raises(lane.BenchError, match="expected one each"):
        explain_jitter.hold_edge_slicers(missing)
    doubled = text + "\n" + next(line for line in text.splitlines() if line.startswith("XSEE"))
    with pytest.raises(lane.BenchError, match="expected one each"):
        explain_jitter.hold_edge_slicers(doubled)
    swapped = text.replace("XSEE SUMP SUMN CKQ ", "XSEE SUMP SUMN CKQB")
    with pytest.raises(lane.BenchError, match="not clocked by CKQ"):
        explain_jitter.hold_edge_slicers(swapped)


def test_cases_zero_only_their_taps():
    codes = {"tap1_code": -25, "tap2_code": -41, "tap3_code": 7, "trim_de": 3}
    for case in ("as_run", "data_inverted", "edge_slicers_held"):
        assert explain_jitter.case_codes(codes, case) == codes
    assert explain_jitter.case_codes(codes, "tap1_off") == codes | {"tap1_code": 0}
    assert explain_jitter.case_codes(codes, "tap2_off") == codes | {"tap2_code": 0}
    assert explain_jitter.case_codes(codes, "tap3_off") == codes | {"tap3_code": 0}
    assert explain_jitter.case_codes(codes, "taps_off") == codes | {"tap1_code": 0, "tap2_code": 0, "tap3_code": 0}
    assert codes["tap1_code"] == -25 and codes["tap3_code"] == 7


@pytest.mark.parametrize("codes, skipped", [({"tap3_code": -3}, []), ({"tap3_code": 0}, ["tap3_off"]),
                                            ({}, ["tap3_off"]), ({"tap2_code": 0, "tap3_code": 2}, ["tap2_off"])])
def test_tap_cases_run_only_where_the_tap_moved(codes, skipped):
    cases = explain_jitter.run_cases({"tap1_code": -25, "tap2_code": -41} | codes)
    assert cases == [case for case in explain_jitter.CASES if case not in skipped]
    assert cases[:3] == ["as_run", "data_inverted", "edge_slicers_held"]


def test_chosen_cases_keep_their_order():
    codes = {"tap1_code": -25, "tap2_code": -41, "tap3_code": 0}
    assert explain_jitter.run_cases(codes, ["taps_off", "as_run", "tap3_off"]) == ["as_run", "taps_off"]
    with pytest.raises(lane.BenchError, match="unknown cases"):
        explain_jitter.run_cases(codes, ["as_run", "tap4_off"])


# ----------------------------------------------------------------------------
# Inverted data
# ----------------------------------------------------------------------------

def test_inverted_bits():
    assert list(explain_jitter.inverted([1, 0, 0, 1, 1])) == [0, 1, 1, 0, 0]
    assert list(explain_jitter.case_bits([1, 0, 0], "as_run")) == [1, 0, 0]
    assert list(explain_jitter.case_bits([1, 0, 0], "data_inverted")) == [0, 1, 1]
    for bad in ([1, 2, 0], [], None, [0.5]):
        with pytest.raises(measure.MeasureError):
            explain_jitter.inverted(bad)


def test_inverted_stimulus_is_the_mirror_of_the_lanes(tmp_path):
    # both sides swap after DATA_START, and the idle level before it stays
    codes = {"cki_phase_s": 9.4e-9, "settle_ui": 5}
    sent = measure.prbs7(fixture.lane_bits(codes))
    plain = fixture.lane_stimulus(sent, codes).splitlines()
    mirror = fixture.lane_stimulus(explain_jitter.inverted(sent), codes).splitlines()
    assert plain[:2] == mirror[:2]
    p, n = (dict(line.split(None, 1) for line in lines[2:]) for lines in (plain, mirror))
    assert p["Vdrvp"].replace("drvp", "drvn") == n["Vdrvn"]
    assert p["Vdrvn"].replace("drvn", "drvp") == n["Vdrvp"]


def offset_nrz(bits, offset, edge=0.4):
    """NRZ of bits at +-0.25 V plus offset, with linear edges of edge UI centred on the boundaries."""
    t = [0.0]
    v = [0.25 if bits[0] else -0.25]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t += [(k - edge / 2) * UI, (k + edge / 2) * UI]
            v += [v[-1], 0.25 if bits[k] else -0.25]
    t.append(len(bits) * UI)
    v.append(v[-1])
    return np.array(t), np.array(v) + offset


def test_split_parts_known_answer_in_both_orders():
    assert explain_jitter.split_parts(0.010, -0.006) == pytest.approx((0.002, 0.008))
    assert explain_jitter.split_parts(-0.006, 0.010) == pytest.approx((0.002, -0.008))


def test_offset_split_stays_with_the_circuit():
    # a +25 mV offset on 2 mV/ps edges moves rising crossings 12.5 ps early and falling ones
    # 12.5 ps late, with the data as sent and inverted alike: -0.04 UI, all of it the circuit's
    bits = measure.prbs7(127)
    runs = [measure.edge_split(*offset_nrz(pattern, 0.025), UI)[2]
            for pattern in (bits, explain_jitter.inverted(bits))]
    circuit, pattern = explain_jitter.split_parts(*runs)
    assert circuit == pytest.approx(-0.04, abs=1e-6)
    assert pattern == pytest.approx(0.0, abs=1e-6)


def test_pattern_split_changes_sign_with_the_data():
    # a smoothed NRZ with no offset is exactly mirrored by the inverted data
    bits = measure.prbs7(127)
    t = np.arange(0, 127 * UI, UI / 64)

    def smoothed(pattern):
        symbols = 2.0 * np.asarray(pattern)[np.minimum((t / UI).astype(int), 126)] - 1
        return np.convolve(symbols, np.exp(-np.arange(200) / 60.0), mode="full")[:t.size]

    runs = [measure.edge_split(t, smoothed(pattern), UI)[2] for pattern in (bits, explain_jitter.inverted(bits))]
    circuit, pattern = explain_jitter.split_parts(*runs)
    assert circuit == pytest.approx(0.0, abs=1e-9)
    assert pattern == pytest.approx(runs[0], abs=1e-9) and abs(runs[0]) > 1e-3


# ----------------------------------------------------------------------------
# Baseline wander fit
# ----------------------------------------------------------------------------

def test_history_means_known_answer():
    bits = [1, 1, 0, 0, 1, 0, 1, 1]
    assert explain_jitter.history_means(bits, [1, 2, 3, 7], count=2) == pytest.approx([1.0, 0.0, -1.0, 1.0])
    assert explain_jitter.history_means(bits, [3, 7], count=4) == pytest.approx([0.0, 0.5])


@pytest.mark.parametrize("edges, count", [([0], 2), ([2], 4), ([8], 2), ([3], 0)])
def test_history_outside_the_bits_fails(edges, count):
    with pytest.raises(measure.MeasureError):
        explain_jitter.history_means([1, 1, 0, 0, 1, 0, 1, 1], edges, count=count)


def test_decided_bits_take_the_lanes_decisions():
    sent = [1, 1, 0, 0, 1, 0]
    decided = explain_jitter.decided_bits(sent, received=[0, 1, 1, 0], index=[-1, 1, 2, 9])
    assert list(decided) == [1, 1, 1, 0, 1, 0]
    with pytest.raises(measure.MeasureError):
        explain_jitter.decided_bits(sent, received=[0, 1], index=[1])


def wander_case(slope, half_split=0.004, offset=0.01, count=64, seed=3):
    generator = np.random.default_rng(seed)
    direction = np.where(generator.random(count) < 0.5, 1, -1)
    history = generator.integers(-8, 9, count) / 8
    phase = offset + direction * (half_split + slope * history)
    return phase, direction, history


@pytest.mark.parametrize("slope, offset", [(-0.012, 0.01), (0.006, 0.0), (0.006, -0.03)])
def test_wander_fit_known_answer(slope, offset):
    # phases made of an offset, a split and a wander leave the split once the wander is out
    phase, direction, history = wander_case(slope, offset=offset)
    correlation, fitted, spread = explain_jitter.wander_fit(phase, direction, history)
    assert correlation == pytest.approx(np.sign(slope), abs=1e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert spread == pytest.approx(2 * abs(0.004 + slope * history.mean()), abs=1e-9)
    assert spread < 0.5 * np.ptp(phase)


def test_wander_fit_with_noise_keeps_the_noise():
    phase, direction, history = wander_case(-0.012, half_split=0.0, offset=0.0)
    noise = 0.002 * np.where(np.arange(history.size) % 2, 1, -1)
    correlation, fitted, spread = explain_jitter.wander_fit(phase + noise, direction, history)
    assert -1 < correlation < -0.9
    assert fitted == pytest.approx(-0.012, abs=5e-4)
    kept = noise - direction * 0.012 * history.mean()
    assert spread == pytest.approx(np.ptp(kept), abs=5e-4)


def test_wander_fit_bad():
    phase, direction, history = wander_case(-0.012)
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase[:8], direction[:8], history[:8])
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase, direction[:-1], history)
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase, direction * 2, history)
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase, direction, np.zeros_like(history))
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase, np.ones_like(direction), history)
    phase[5] = np.nan
    with pytest.raises(measure.MeasureError):
        explain_jitter.wander_fit(phase, direction, history)


def test_judge_case_finds_a_wander_on_a_synthetic_lane():
    # 30 mV times the mean of the last 16 bits on 4 mV/ps edges: -0.012 UI per unit of mean
    codes = synthetic.lane_codes(9.4e-9)
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = synthetic.synthetic_lane(sent, 9.4e-9, 3e-9)
    first = fixture.DATA_START + 9.4e-9
    bit = np.clip(np.floor((wave["time"] - first) / UI).astype(int), 15, len(sent) - 1)
    means = explain_jitter.history_means(sent, np.arange(15, len(sent)))
    wander = 0.03 * means[bit - 15]
    wave["sump"] = wave["sump"] + wander / 2
    wave["sumn"] = wave["sumn"] - wander / 2
    figures = explain_jitter.judge_case(wave, sent, codes, synthetic.VDD)
    assert figures["wander_correlation"] < -0.99
    assert figures["wander_slope_ui"] == pytest.approx(-0.012, abs=2e-4)
    assert figures["wander_removed_jitter_ui"] < 0.1 * figures["edge_jitter_ui"]

    # the same wander on the inverted data gives the same slope
    mirror = explain_jitter.inverted(sent)
    wave = synthetic.synthetic_lane(mirror, 9.4e-9, 3e-9)
    wander = 0.03 * explain_jitter.history_means(mirror, np.arange(15, len(sent)))[bit - 15]
    wave["sump"] = wave["sump"] + wander / 2
    wave["sumn"] = wave["sumn"] - wander / 2
    figures = explain_jitter.judge_case(wave, mirror, codes, synthetic.VDD)
    assert figures["wander_slope_ui"] == pytest.approx(-0.012, abs=2e-4)


def test_supply_from_the_corner_header():
    assert explain_jitter.supply("* ss\n.temp 125\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(lane.BenchError, match="no .param vdd"):
        explain_jitter.supply("* ss\n.temp 125\n")


def test_unfinished_run_folder_fails(tmp_path, capsys):
    assert explain_jitter.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "explain_jitter.py:" in capsys.readouterr().err


def finished_run(folder, codes, stimulus_codes):
    for name in explain_jitter.DECK_FILES + ["lane.dat", "blocks.json", "step.csv"]:
        (folder / name).write_text("")
    (folder / "codes.json").write_text("{}")
    (folder / lane.FIGURES_FILE).write_text("edge_jitter_ui = 0.03\nlane_cpu_s = 640\n")
    sent = measure.prbs7(fixture.lane_bits(stimulus_codes))
    (folder / "stimulus.inc").write_text(fixture.lane_stimulus(sent, stimulus_codes))
    return measure.prbs7(fixture.lane_bits(codes))


def test_run_of_another_window_fails(tmp_path):
    codes = {"cki_phase_s": 9.4e-9, "settle_ui": 5}
    sent = finished_run(tmp_path, codes, codes)
    explain_jitter.check_run(tmp_path, codes, sent)
    sent = finished_run(tmp_path, codes, codes | {"settle_ui": 90})
    with pytest.raises(lane.BenchError, match="another lane window"):
        explain_jitter.check_run(tmp_path, codes, sent)
    (tmp_path / "lane.dat").unlink()
    with pytest.raises(lane.BenchError, match="lane.dat: no such file"):
        explain_jitter.check_run(tmp_path, codes, sent)


def test_table_holds_every_case(capsys):
    row = {"lane_edge_jitter_ui": 0.0311, "model_edge_jitter_ui": 0.0198, "edge_mean_rise_ui": 0.0088,
           "edge_mean_fall_ui": -0.0069, "edge_rise_minus_fall_ui": 0.0157, "summer_mean_mv": -4.19,
           "wander_correlation": -0.89, "wander_slope_ui": -0.0264, "wander_removed_jitter_ui": 0.0164,
           "prbs_errors": 0, "cpu_s": 541.0}
    explain_jitter.print_table({"as_run": row, "taps_off": row | {"prbs_errors": 2}}, (0.0004, -0.0014))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[0] == "case" and len(lines) == 4
    assert lines[1].split() == ["as_run", "0.031", "0.020", "+0.0088", "-0.0069", "+0.0157", "-4.19",
                                "-0.89", "-0.0264", "0.016", "0", "541"]
    assert lines[2].split()[0] == "taps_off" and lines[2].split()[-2] == "2"
    assert lines[3] == "split kept by the circuit +0.0004 UI, by the pattern -0.0014 UI"
