# ----------------------------------------------------------------------------
# test_touchstone.py  --  measured channel files through the channel tools
# ----------------------------------------------------------------------------
import pathlib
import pickle
import subprocess
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "channel"
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(CASES))

import fit_channel  # noqa: E402
import make_cases  # noqa: E402
import make_channel  # noqa: E402
import make_long_trace  # noqa: E402
import pulse_check  # noqa: E402
import touchstone_file  # noqa: E402
from touchstone_file import TouchstoneError, load_touchstone  # noqa: E402

DC_THROUGH = 0.8537            # exact |S21| at DC of board_trace.s2p
MEASURED = CASES / "measured.s2p"
LONG_TRACE = CASES / "long_trace.s2p"


@pytest.fixture(scope="module")
def length():
    return make_channel.solve_length()


# ----------------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------------
def test_committed_cases_match_their_generator(tmp_path):
    made = make_cases.write_cases(tmp_path) + make_long_trace.write_cases(tmp_path)
    assert sorted(path.name for path in made) == sorted(path.name for path in CASES.glob("*.s2p"))
    for path in made:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name


# ----------------------------------------------------------------------------
# Grid and DC point
# ----------------------------------------------------------------------------
def test_project_file_goes_through_unchanged():
    raw = touchstone_file.read_network(touchstone_file.TOUCHSTONE)
    network = load_touchstone()
    assert np.array_equal(network.f, raw.f)
    assert np.array_equal(network.s, raw.s)


def test_file_without_dc_is_extrapolated():
    raw = touchstone_file.read_network(MEASURED)
    network = load_touchstone(MEASURED)
    assert network.f[0] == 0.0
    assert np.allclose(np.diff(network.f), 10e6, rtol=1e-9)
    assert np.allclose(network.s[1:], raw.s, rtol=0.0, atol=1e-12)
    dc = network.s[0]
    assert np.all(dc.imag == 0)
    assert dc[1, 0].real + dc[0, 0].real == pytest.approx(1.0, abs=1e-9)

    # a straight line in f through 10 and 20 MHz would give 0.816
    assert dc[1, 0].real == pytest.approx(DC_THROUGH, abs=0.015)


@pytest.mark.parametrize("forward, backward", [(0.80, 0.70), (0.70, 0.80)])
def test_dc_point_known_answer(forward, backward):
    f = np.arange(1, 11) * 10e6
    s = np.zeros((len(f), 2, 2), dtype=complex)
    root = np.sqrt(f / 1e6)
    s[:, 1, 0] = forward - 0.02 * root + 1e-4 * root ** 2
    s[:, 0, 1] = backward - 0.02 * root + 1e-4 * root ** 2
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)
    dc = touchstone_file.dc_point("synthetic.s2p", network)
    assert dc[1, 0] == dc[0, 1] == pytest.approx(0.75, abs=1e-6)
    assert dc[0, 0] == dc[1, 1] == pytest.approx(0.25, abs=1e-6)


def test_offset_grid_is_interpolated(length):
    network = load_touchstone(CASES / "offset_grid.s2p")
    assert network.f[0] == 0.0
    assert np.allclose(np.diff(network.f), 10e6, rtol=1e-9)

    # interior points against the model itself
    band = (network.f >= 100e6) & (network.f <= 3e9)
    exact = make_cases.measured(network.f[band], length, noise=0.0)
    assert np.max(np.abs(network.s[band] - exact.s)) < 2e-3


# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------
def test_file_below_fit_band_is_refused():
    path = CASES / "below_band.s2p"
    with pytest.raises(TouchstoneError) as caught:
        load_touchstone(path)
    message = str(caught.value)
    assert str(path) in message
    assert "stops at 5.99 GHz" in message and "up to 6 GHz" in message


@pytest.mark.parametrize("name, words", [
    ("late_start.s2p", "starts at 45 MHz"),
    ("coarse_step.s2p", "steps by up to 25 MHz below 6 GHz"),
])
def test_grid_too_far_from_dc_is_refused(name, words):
    with pytest.raises(TouchstoneError, match=words):
        load_touchstone(CASES / name)


def test_complex_dc_point_is_refused():
    with pytest.raises(TouchstoneError, match="DC point that is not real"):
        load_touchstone(CASES / "complex_dc.s2p")


@pytest.mark.parametrize("name, where", [
    ("active_1000mhz.s2p", "1000 MHz"),
    ("active_3000mhz.s2p", "3000 MHz"),
])
def test_active_point_named_at_the_worst_frequency(name, where):
    with pytest.raises(TouchstoneError, match=f"above 1 at {where}"):
        load_touchstone(CASES / name)


# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------
def empty(path):
    path.write_text("\n")


def pickled(path):
    path.write_bytes(pickle.dumps(make_channel.load_touchstone()))


MADE_HERE = {"empty": empty, "pickled": pickled}


@pytest.mark.parametrize("name, words", [
    ("cut_mid_line.s2p", "cut short"),
    ("wrong_columns.s2p", "holds 8 values"),
    ("not_touchstone.s2p", "not a Touchstone file"),
    ("empty", "is empty"),
    ("non_numeric.s2p", "'n/a' is not a number"),
    ("pickled", "binary file"),
])
def test_garbled_file_gets_a_clear_error(tmp_path, name, words):
    path = CASES / name
    if name in MADE_HERE:
        path = tmp_path / "garbled.s2p"
        MADE_HERE[name](path)
    with pytest.raises(TouchstoneError) as caught:
        load_touchstone(path)
    message = str(caught.value)
    assert str(path) in message and words in message
    assert "pickl" not in message.lower()
    assert caught.value.__cause__ is None and caught.value.__context__ is None


def test_conjugated_file_is_refused(tmp_path, monkeypatch, capsys):
    path = CASES / "long_trace_conjugated.s2p"
    with pytest.raises(TouchstoneError, match="looks conjugated"):
        load_touchstone(path)
    out = tmp_path / "conjugated.spice"
    assert run_fit(monkeypatch, path, out, tmp_path / "fit") == 2
    error = capsys.readouterr().err
    assert "phase that rises with frequency (a delay of -13." in error
    assert not out.exists()


@pytest.mark.parametrize("script", ["fit_channel.py", "pulse_check.py"])
def test_scripts_report_a_cut_file_without_traceback(tmp_path, script):
    path = CASES / "cut_mid_line.s2p"
    result = subprocess.run([sys.executable, str(ROOT / "channel" / script),
                             "--touchstone", str(path), "--run-dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith(f"{script}: {path} ends in the middle of line")


# ----------------------------------------------------------------------------
# Fit and pulse check
# ----------------------------------------------------------------------------
def run_fit(monkeypatch, touchstone, out, folder):
    monkeypatch.setattr(sys, "argv", ["fit_channel.py", "--touchstone", str(touchstone),
                                      "--out", str(out), "--run-dir", str(folder)])
    return fit_channel.main()


def test_measured_file_is_fitted_and_passes(tmp_path, monkeypatch):
    out = tmp_path / "measured.spice"
    assert run_fit(monkeypatch, MEASURED, out, tmp_path / "fit") == 0
    figures = pulse_check.check(MEASURED, out, tmp_path / "check")
    assert pulse_check.passed(figures)
    assert figures["loss_s2p_800mhz_db"] == pytest.approx(14.0, abs=0.1)
    assert figures["peak_fit_mv"] == pytest.approx(figures["peak_fft_mv"], rel=0.03)


def only_first_setting(monkeypatch):
    monkeypatch.setattr(fit_channel, "THROUGH_WEIGHTS", (1.0,))
    monkeypatch.setattr(fit_channel, "FIT_STEPS", (10e6,))
    monkeypatch.setattr(fit_channel, "POLE_SETS", ((3, 6),))
    monkeypatch.setattr(fit_channel, "GROWN_PAIRS", ())


def test_fit_that_misses_the_limits_fails(tmp_path, monkeypatch, capsys):
    real_fit = fit_channel.fit

    def low_through(*args):
        fitted = real_fit(*args)
        for index in (1, 2):
            fitted.residues[index] *= 0.8
            fitted.constant_coeff[index] *= 0.8
        return fitted

    only_first_setting(monkeypatch)
    monkeypatch.setattr(fit_channel, "fit", low_through)
    out = tmp_path / "low.spice"
    out.write_text("* previous netlist\n")

    assert run_fit(monkeypatch, MEASURED, out, tmp_path / "fit") == 1
    error = capsys.readouterr().err
    assert "3 real poles and 6 pairs: loss at 200 MHz is 8.4" in error
    assert "limit 0.2 dB" in error and "limit 3.0 %" in error
    assert f"no fit of {MEASURED} passes the pulse check" in error
    assert out.read_text() == "* previous netlist\n"


def test_unfittable_file_fails(tmp_path):
    # An echo 3 ns ahead of the main path has no causal rational fit.
    touchstone = CASES / "acausal.s2p"
    out = tmp_path / "acausal.spice"
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "fit_channel.py"),
                             "--touchstone", str(touchstone), "--out", str(out),
                             "--run-dir", str(tmp_path / "fit")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert f"no fit of {touchstone} passes the pulse check" in result.stderr
    assert "S21 holds an echo of 10.0 % of its impulse peak 2." in result.stderr
    assert "grown order" not in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Long trace, order grown from the data
# ----------------------------------------------------------------------------
def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def test_long_trace_case_known_answer(length):
    network = load_touchstone(LONG_TRACE)
    trace = make_long_trace.solve_length()
    assert make_channel.loss_db(network, 800e6) == pytest.approx(13.5, abs=0.02)
    assert 1.9 < trace < 2.2

    # stripline at eps_r 4, the joints add a few tens of ps
    flight = trace * 2 / make_channel.C0
    assert fit_channel.bulk_delay(network) == pytest.approx(fit_channel.DELAY_MARGIN * flight,
                                                            rel=0.01)


def test_project_file_fits_at_the_first_setting(tmp_path, monkeypatch, capsys):
    assert run_fit(monkeypatch, touchstone_file.TOUCHSTONE, tmp_path / "board.spice",
                   tmp_path / "fit") == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert figures["poles"] == 15 and figures["through_weight"] == 1
    assert captured.err == ""
    assert "Order grown from the data" not in (tmp_path / "board.spice").read_text()


def test_long_trace_is_fitted_at_a_grown_order(tmp_path, monkeypatch, capsys):
    out = tmp_path / "long.spice"
    assert run_fit(monkeypatch, LONG_TRACE, out, tmp_path / "fit") == 0
    captured = capsys.readouterr()
    table = [line for line in captured.err.splitlines() if ": weight " in line]
    assert len(table) == 12
    assert "Order grown from the data" in out.read_text()

    figures = printed(captured.out)
    assert figures["poles"] > 19
    assert figures["s22_error_max"] <= fit_channel.S22_ERROR_MAX
    check = pulse_check.check(LONG_TRACE, out, tmp_path / "check")
    assert pulse_check.passed(check)
    assert check["loss_s2p_800mhz_db"] == pytest.approx(13.5, abs=0.02)
    assert check["loss_fit_800mhz_db"] == pytest.approx(13.5, abs=0.1)
    assert check["peak_fit_mv"] == pytest.approx(check["peak_fft_mv"], rel=0.01)
    assert check["peak_time_fit_ns"] == pytest.approx(check["peak_time_fft_ns"], abs=0.02)


def test_grown_fit_is_stable_and_passive_on_a_dense_grid():
    network = load_touchstone(LONG_TRACE)
    td = fit_channel.bulk_delay(network)
    fitted = fit_channel.grown_fit(network, td, 48)
    assert fitted is not None
    assert np.all(fitted.poles.real < 0)
    assert np.all(fitted.constant_coeff == 0)

    # from 1 Hz, where the series-resistance DC point leaves no margin, to 10 THz
    f = np.unique(np.concatenate([np.geomspace(1.0, 20e6, 2000), np.arange(0.0, 20e9, 1e6),
                                  np.geomspace(20e9, 1e13, 2000)]))
    response = fit_channel.model_response(fitted, f, 0.0)
    assert np.linalg.svd(response, compute_uv=False).max() <= 1.0
    assert fit_channel.fit_error(fitted, network, td)[1, 1] <= fit_channel.S22_ERROR_MAX


@pytest.mark.parametrize("name, worse", [
    ("loss_fit_1600mhz_db", 0.25),
    ("worst_difference_percent", 3.0),
])
def test_misses_names_each_limit(name, worse):
    figures = {"worst_difference_percent": 0.3}
    for f in pulse_check.AC_POINTS:
        label = f"{f / 1e6:.0f}mhz"
        figures[f"loss_fit_{label}_db"] = figures[f"loss_s2p_{label}_db"] = 10.0
    assert pulse_check.misses(figures) == []
    figures[name] = figures[name] + worse if "loss" in name else worse
    missed = pulse_check.misses(figures)
    assert len(missed) == 1
    assert ("1600 MHz" if "loss" in name else "pulse difference") in missed[0]
