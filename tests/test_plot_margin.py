# ---------------------------------------------------------------
# test_plot_margin.py  --  margin scan and bathtub plot tests
# ---------------------------------------------------------------
import json

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import plot_margin, run
from model.dfe import Taps
from model.eye import margin_scan
from model.pulse import load_step, pulse_from_step
from model.synthetic import smooth_pulse, step_from_pulse, write_step

UI = 625e-12
MAIN_AT = 4 * UI

# h3 12 mV, so tap-3 has a cursor to adapt to
CURSORS = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
           3: 0.035, 4: 0.020, 5: 0.016, 6: 0.012, 7: 0.004, 8: 0.0}
BLOCKS = {"tap1_lsb_mv": 2.0, "tap2_lsb_mv": 1.0, "tap1_at_edge_pct": 100.0, "tap2_at_edge_pct": 100.0,
          "slicer_noise_sigma_mv": 1.0, "slicer_offset_mv": -3.1, "slicer_trim_lsb_mv": 1.2,
          "summer_offset_mv": 0.4, "tap3_lsb_mv": 0.5, "tap3_at_edge_pct": 100.0}


def triangle():
    dt = UI / 128
    t = dt * np.arange(int(12 * UI / dt))
    return t, 0.2 * np.clip(1 - np.abs(t - MAIN_AT) / UI, 0, None)


# ---------------------------------------------------------------
# Margin scan
# ---------------------------------------------------------------

def test_margin_scan_of_a_triangle():
    # A shift x UI leaves main 0.2 (1 - |x|) and one neighbour of 0.2 |x| against it.
    sigma = 0.020
    shifts = UI * np.array([-0.25, 0.0, 0.1, 0.25])
    result = margin_scan(triangle(), UI, MAIN_AT, (0, 0), Taps(2e-3, 1e-3), sigma, 0.0, shifts)

    x = np.abs(shifts / UI)
    main, neighbour = 0.2 * (1 - x), 0.2 * x
    ber = 0.5 * (ndtr(-(main - neighbour) / sigma) + ndtr(-(main + neighbour) / sigma))
    assert result.log10_ber == pytest.approx(np.log10(ber), abs=0.01)
    assert result.log10_ber[1] == pytest.approx(-23.12, abs=0.01)

    # the inner level alone sets the height at 1e-12, twice the level less its tail
    inner = main - neighbour
    assert result.heights[[0, 3]] == pytest.approx(2 * (inner[[0, 3]] + sigma * ndtri(2e-12)), abs=2e-4)
    assert result.heights[1] == pytest.approx(2 * (0.2 + sigma * ndtri(1e-12)), abs=2e-4)


def test_margin_scan_rejects_bad_input():
    with pytest.raises(ValueError):
        margin_scan(triangle(), UI, MAIN_AT, (0, 0), Taps(2e-3, 1e-3), 1e-3, 0.0, [])
    with pytest.raises(ValueError):
        margin_scan(triangle(), UI, MAIN_AT, (0, 0), Taps(2e-3, 1e-3), -1e-3, 0.0, [0.0])


def test_clip_holds_the_floor():
    shown, below = plot_margin.clip([-3.0, -40.0, -4800.0, -41.0], floor=-40.0)
    assert shown.tolist() == [-3.0, -40.0, -40.0, -40.0]
    assert below.tolist() == [False, False, True, True]


# ---------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    write_step(folder / "step.csv", *step_from_pulse(*smooth_pulse(CURSORS), UI))
    (folder / "blocks.json").write_text(json.dumps(BLOCKS))
    assert run.main(["--step", str(folder / "step.csv"), "--blocks", str(folder / "blocks.json"),
                     "--out", str(folder / "codes.json")]) == 0
    return folder


def copy_run(source, target, **changes):
    for name in ("step.csv", "blocks.json"):
        (target / name).write_bytes((source / name).read_bytes())
    codes = json.loads((source / "codes.json").read_text())
    codes.update(changes)
    (target / "codes.json").write_text(json.dumps(codes))
    return target


def test_plot_from_a_model_run(model_run, tmp_path):
    out = tmp_path / "bathtub.png"
    assert plot_margin.main([str(model_run), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 100_000

    loaded = plot_margin.load_run(model_run)
    codes = json.loads((model_run / "codes.json").read_text())
    assert loaded["codes"] == (codes["tap1_code"], codes["tap2_code"], codes["tap3_code"])
    assert loaded["taps"].count == 3 and codes["tap3_code"] != 0
    result = plot_margin.scan(loaded)
    assert result.shifts.size == plot_margin.STEPS + 1
    assert result.shifts[[0, -1]] == pytest.approx([-UI / 2, UI / 2])
    assert result.log10_ber[0] > -1.0 and result.log10_ber[plot_margin.STEPS // 2] < -12


def test_default_output_is_under_build():
    assert plot_margin.DEFAULT_OUT.relative_to(plot_margin.ROOT).parts[0] == "build"


def fails_with(capsys, folder, text):
    assert plot_margin.main([str(folder), "--out", str(folder / "out.png")]) == 1
    assert text in capsys.readouterr().err
    assert not (folder / "out.png").exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    fails_with(capsys, tmp_path / "absent", "no such run folder")


def test_missing_codes_fails(model_run, tmp_path, capsys):
    copy_run(model_run, tmp_path)
    (tmp_path / "codes.json").unlink()
    fails_with(capsys, tmp_path, "no codes.json")


@pytest.mark.parametrize("changes, text", [
    ({"tap1_code": "forty"}, "tap1_code"),
    ({"tap2_code": True}, "tap2_code"),
    ({"tap3_code": 2.5}, "tap3_code"),
    ({"tap3_code": None}, "tap3_code"),
    ({"taps": 5}, "taps"),
    ({"cki_phase_s": None}, "cki_phase_s"),
    ({"trim_codes": {"DO": 1}}, "trim_codes.DE"),
    ({"trim_codes": 3}, "trim_codes"),
])
def test_garbled_codes_fail(model_run, tmp_path, capsys, changes, text):
    fails_with(capsys, copy_run(model_run, tmp_path, **changes), text)


def test_codes_not_json_fail(model_run, tmp_path, capsys):
    copy_run(model_run, tmp_path)
    (tmp_path / "codes.json").write_text("tap1_code = 30\n")
    fails_with(capsys, tmp_path, "codes.json")


def test_garbled_step_fails(model_run, tmp_path, capsys):
    copy_run(model_run, tmp_path)
    (tmp_path / "step.csv").write_text("time,volts\n0,0\n")
    fails_with(capsys, tmp_path, "step.csv")


@pytest.mark.parametrize("key", ["tap1_code", "tap3_code"])
def test_codes_of_another_run_fail(model_run, tmp_path, capsys, key):
    codes = json.loads((model_run / "codes.json").read_text())
    copy_run(model_run, tmp_path, **{key: codes[key] - 5})
    fails_with(capsys, tmp_path, "log10 BER at the chosen phase")


def older_run(source, target):
    """A run folder as the model wrote it before tap-3: no tap3_code, taps or tap-3 figures."""
    (target / "step.csv").write_bytes((source / "step.csv").read_bytes())
    blocks = {key: value for key, value in BLOCKS.items() if key not in run.TAP3_FIGURES}
    (target / "blocks.json").write_text(json.dumps(blocks))
    trims = {"DE": 1, "DO": -2, "EE": 0, "EO": 0}
    pulse = pulse_from_step(*load_step(target / "step.csv"), UI)
    eye = run.data_eye(pulse, MAIN_AT, (30, 20), run.tap_model(blocks, 2), 1e-3, 1e-12,
                       run.eye_offsets(blocks, trims))
    codes = {"tap1_code": 30, "tap2_code": 20, "cki_phase_s": MAIN_AT, "noise_sigma_mv": 1.0,
             "jitter_rms_ps": 1.0, "log10_ber": eye.log10_ber, "trim_codes": trims}
    (target / "codes.json").write_text(json.dumps(codes))
    return target


def test_plot_from_a_run_before_tap3(model_run, tmp_path):
    folder = older_run(model_run, tmp_path)
    loaded = plot_margin.load_run(folder)
    assert loaded["codes"] == (30, 20, 0) and loaded["taps"].count == 2
    assert plot_margin.main([str(folder), "--out", str(tmp_path / "out.png")]) == 0


def test_run_with_tap3_code_needs_the_tap3_figures(model_run, tmp_path, capsys):
    folder = older_run(model_run, tmp_path)
    codes = json.loads((folder / "codes.json").read_text())
    (folder / "codes.json").write_text(json.dumps(codes | {"tap3_code": 0, "taps": 2}))
    assert plot_margin.main([str(folder), "--out", str(folder / "out.png")]) == 1
    assert "tap3_lsb_mv" in capsys.readouterr().err
