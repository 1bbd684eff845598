# ---------------------------------------------------------------
# test_logic.py  --  closed-loop runner of the logic on the model
# ---------------------------------------------------------------
import numpy as np
import pytest

from model.dfe import Taps, adapt, converge_index
from model.prbs import prbs
from model.synthetic import smooth_pulse
from verif.closed_loop import LOOP_LATENCY_WORDS, run_on_model

UI       = 625e-12
MAIN_AT  = 4 * UI
SLICERS  = ("DE", "DO", "EE", "EO")
THRESHOLDS = {"DE": 5.0, "DO": -3.0, "EE": 12.0, "EO": -20.0}
LSB_MV   = 1.5

# p(5T/2) of 18 mV for tap-3
TAIL = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
        3: 0.035, 4: 0.025, 5: 0.018, 6: 0.008, 7: 0.002, 8: 0.0}


def test_run_on_model_equals_the_model(tmp_path):
    pulse = smooth_pulse()
    taps = Taps(2e-3, 1e-3, tap1_edge_fraction=0.9, tap2_edge_fraction=0.8)
    result = run_on_model(pulse, UI, MAIN_AT, taps, noise_sigma=2e-3, seed=3, ui_count=8192,
                          dead_zone=32, slicer_thresholds_mv=THRESHOLDS, trim_lsb_mv=LSB_MV,
                          run_dir=tmp_path)
    assert result["final_state"] == "RUN" and not result["cal_fail"]

    # every trimmed threshold within one LSB of the zero CAL input, a positive code lowering it
    for name in SLICERS:
        assert abs(THRESHOLDS[name] - result["trims"][name] * LSB_MV) <= LSB_MV
    assert result["trims"]["EE"] > 0 > result["trims"]["EO"]

    trimmed = [(THRESHOLDS[name] - result["trims"][name] * LSB_MV) * 1e-3 for name in SLICERS]
    record = adapt(pulse, UI, MAIN_AT, taps, prbs(7, 8192), 32, noise_sigma=2e-3, seed=3,
                   latency=LOOP_LATENCY_WORDS, slicer_thresholds=trimmed)
    assert np.array_equal(result["tap1_trace"], record.tap1_trace)
    assert np.array_equal(result["tap2_trace"], record.tap2_trace)
    assert (result["tap1_code"], result["tap2_code"]) == (record.tap1_code, record.tap2_code)
    assert result["converge_ui"] == converge_index(record.tap1_trace, record.tap2_trace) * 16
    assert result["tap1_code"] > 10 and result["tap2_code"] > 10

    # no tap-3 in the model, so the logic's TAP3 is held at 0
    assert result["tap3_code"] == 0 and not result["tap3_trace"].any()
    assert not result["tap3_saturated"]


def test_run_on_model_adapts_tap3_as_the_model(tmp_path):
    pulse = smooth_pulse(TAIL)
    taps = Taps(2e-3, 1e-3, tap3_lsb=1e-3, tap3_edge_fraction=0.8)
    result = run_on_model(pulse, UI, MAIN_AT, taps, noise_sigma=2e-3, seed=3, ui_count=16384,
                          dead_zone=32, run_dir=tmp_path)
    assert result["final_state"] == "RUN"
    trimmed = [-result["trims"][name] * 1.5e-3 for name in SLICERS]
    record = adapt(pulse, UI, MAIN_AT, taps, prbs(7, 16384), 32, noise_sigma=2e-3, seed=3,
                   latency=LOOP_LATENCY_WORDS, slicer_thresholds=trimmed)
    for tap in ("tap1", "tap2", "tap3"):
        assert np.array_equal(result[f"{tap}_trace"], getattr(record, f"{tap}_trace")), tap
    assert result["converge_ui"] == record.converge_ui
    assert result["tap3_code"] > 10 and not result["tap3_saturated"]


def test_run_on_model_threshold_beyond_range_fails(tmp_path):
    thresholds = dict(THRESHOLDS, DO=-150.0)
    result = run_on_model(smooth_pulse(), UI, MAIN_AT, Taps(2e-3, 1e-3), noise_sigma=1e-3,
                          ui_count=1024, slicer_thresholds_mv=thresholds, trim_lsb_mv=LSB_MV,
                          run_dir=tmp_path)
    assert result["cal_fail"] and result["final_state"] == "FAIL"
    assert result["trims"]["DO"] == -63


@pytest.mark.parametrize("options", [
    dict(ui_count=8),
    dict(ui_count=16 * 65536),
    dict(slicer_thresholds_mv={"DE": 0.0, "DO": 0.0, "EE": 0.0}),
    dict(trim_lsb_mv=0.0),
])
def test_run_on_model_rejects_bad_arguments(tmp_path, options):
    with pytest.raises(ValueError):
        run_on_model(smooth_pulse(), UI, MAIN_AT, Taps(2e-3, 1e-3), run_dir=tmp_path, **options)
