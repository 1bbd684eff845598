# ----------------------------------------------------------------------------
# test_channel.py  --  board trace model, fit and pulse checks
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest
import skrf
from skrf.vectorFitting import VectorFitting

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))

import fit_channel  # noqa: E402
import make_channel  # noqa: E402
import pulse_check  # noqa: E402


def synthetic(s21, f_stop=20e9, step=10e6):
    """Matched 2-port with the given S21(f) on a uniform grid from DC."""
    frequency = skrf.Frequency(0, f_stop, int(round(f_stop / step)) + 1, unit="Hz")
    s = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21(frequency.f)
    return skrf.Network(frequency=frequency, s=s, z0=50)


def write_s2p(path, network):
    make_channel.write_touchstone(network, path, 1.0)
    return path


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------
def test_loss_at_800mhz_is_14db():
    network = make_channel.load_touchstone()
    assert make_channel.loss_db(network, 800e6) == pytest.approx(14.0, abs=0.1)


def test_loss_rises_with_frequency():
    network = make_channel.load_touchstone()
    losses = [make_channel.loss_db(network, f) for f in (200e6, 800e6, 1600e6)]
    assert losses[0] < losses[1] < losses[2]
    assert 3.0 < losses[0] < 10.0


def test_model_is_reciprocal_and_passive():
    network = make_channel.load_touchstone()
    assert np.allclose(network.s[:, 1, 0], network.s[:, 0, 1])
    gain = np.linalg.svd(network.s, compute_uv=False)
    assert gain.max() <= 1.0


# ----------------------------------------------------------------------------
# Channel family
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("losses", [(10.0, 24.0), (24.0, 10.0)])
def test_loss_solver_meets_the_asked_loss(tmp_path, losses):
    lengths = []
    for loss in losses:
        path = tmp_path / f"loss_{loss:g}.s2p"
        assert make_channel.main(["--loss", str(loss), "--out", str(path)]) == 0
        network = make_channel.load_touchstone(path)
        assert make_channel.loss_db(network, make_channel.F_LOSS) == pytest.approx(loss, abs=0.05)
        lengths.append(make_channel.solve_length(loss))
    assert (lengths[0] < lengths[1]) == (losses[0] < losses[1])


@pytest.mark.parametrize("argv", [["--loss", "14"], []])
def test_loss_of_14db_reproduces_the_project_file(tmp_path, argv):
    path = tmp_path / "board_trace.s2p"
    assert make_channel.main(argv + ["--out", str(path)]) == 0
    assert path.read_bytes() == make_channel.TOUCHSTONE.read_bytes()


@pytest.mark.parametrize("loss", ["0.1", "80"])
def test_loss_beyond_the_trace_lengths_is_refused(tmp_path, capsys, loss):
    path = tmp_path / "out.s2p"
    assert make_channel.main(["--loss", loss, "--out", str(path)]) == 2
    assert "lies outside" in capsys.readouterr().err
    assert not path.exists()


def test_missing_touchstone_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_channel.load_touchstone(tmp_path / "absent.s2p")


@pytest.mark.parametrize("text", [
    "",
    "# HZ S RI R 50\n",
    "# HZ S RI R 50\n5e6 0.1 0.0 0.8 zero 0.8 0.0 0.1 0.0\n",
    "! truncated\n# HZ S RI R 50\n5e6 0.1 0.0 0.8 0.0\n1e7 0.1\n",
])
def test_garbled_touchstone_raises(tmp_path, text):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(ValueError):
        make_channel.load_touchstone(path)


def test_active_touchstone_raises(tmp_path):
    network = synthetic(lambda f: 1.5 * np.ones_like(f))
    with pytest.raises(ValueError):
        make_channel.load_touchstone(write_s2p(tmp_path / "gain.s2p", network))


# ----------------------------------------------------------------------------
# Reference pulse and delay
# ----------------------------------------------------------------------------
def test_through_pulse_is_half_the_source():
    network = synthetic(lambda f: np.ones_like(f))
    t, v = pulse_check.reference_pulse(network)
    above = t[v > 0.25]
    assert v.max() == pytest.approx(0.5, abs=0.01)
    assert above[0] == pytest.approx(1.04e-9, abs=10e-12)
    assert above[-1] - above[0] == pytest.approx(625e-12, abs=15e-12)


def test_delayed_pulse_moves_later():
    delay = 3e-9
    network = synthetic(lambda f: 0.8 * np.exp(-2j * np.pi * f * delay))
    t, v = pulse_check.reference_pulse(network)
    _, value = pulse_check.peak(t, v)
    assert value == pytest.approx(0.4, abs=0.01)
    assert t[v > 0.2][0] == pytest.approx(1.04e-9 + delay, abs=10e-12)


def test_bulk_delay_known_answer():
    delay = 5e-9
    network = synthetic(lambda f: 0.5 * np.exp(-2j * np.pi * f * delay))
    found = fit_channel.bulk_delay(network)
    assert found == pytest.approx(delay * fit_channel.DELAY_MARGIN, rel=1e-4)


@pytest.mark.parametrize("sign, echo", [(1, 0.1), (-1, 0.0)])
def test_echo_ahead_known_answer(sign, echo):
    delay, lead = 5e-9, 2e-9
    network = synthetic(lambda f: 0.5 * np.exp(-2j * np.pi * f * delay)
                        * (1 + 0.1 * np.exp(sign * 2j * np.pi * f * lead)))
    td = fit_channel.bulk_delay(network)
    found, found_lead = fit_channel.echo_ahead(network, td)
    assert found == pytest.approx(echo, abs=0.005)
    if echo:
        assert found_lead == pytest.approx(td - (delay - lead), abs=0.02e-9)


def test_reference_pulse_rejects_gap_at_dc():
    frequency = skrf.Frequency(1e9, 20e9, 1901, unit="Hz")
    network = skrf.Network(frequency=frequency, s=np.zeros((1901, 2, 2)), z0=50)
    with pytest.raises(ValueError):
        pulse_check.reference_pulse(network)


# ----------------------------------------------------------------------------
# Compare helpers
# ----------------------------------------------------------------------------
def bumps(first, second):
    t = np.linspace(0, 10e-9, 2001)
    v = (first * np.exp(-((t - 3e-9) / 0.2e-9) ** 2)
         + second * np.exp(-((t - 7e-9) / 0.2e-9) ** 2))
    return t, v


@pytest.mark.parametrize("first, second, expected", [(0.3, 0.1, 3e-9), (0.1, 0.3, 7e-9)])
def test_peak_picks_larger_bump(first, second, expected):
    time, value = pulse_check.peak(*bumps(first, second))
    assert time == pytest.approx(expected, abs=10e-12)
    assert value == pytest.approx(max(first, second), rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [(0.05, -0.02, 3e-9), (0.02, -0.05, 7e-9)])
def test_worst_difference_picks_larger_error(first, second, expected):
    t, reference = bumps(0.0, 0.0)
    _, error = bumps(first, second)
    coarse = t[::4]
    time, worst = pulse_check.worst_difference(coarse, (reference + error)[::4], t, reference)
    assert time == pytest.approx(expected, abs=25e-12)
    assert worst == pytest.approx(0.05, rel=0.02)


def test_compare_helpers_reject_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pulse_check.peak(t, np.ones(5))
    with pytest.raises(ValueError):
        pulse_check.peak(t, np.full(11, np.nan))
    with pytest.raises(ValueError):
        pulse_check.worst_difference(t, np.zeros(11), t + 5e-9, np.zeros(11))


# ----------------------------------------------------------------------------
# Fitted netlist in ngspice
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def figures():
    return pulse_check.check(folder=ROOT / "build" / "dev" / "channel_test")


def test_fitted_pulse_matches_fft(figures):
    assert figures["worst_difference_percent"] < pulse_check.LIMIT_PERCENT
    assert figures["peak_fit_mv"] == pytest.approx(figures["peak_fft_mv"], rel=0.03)
    assert figures["peak_time_fit_ns"] == pytest.approx(figures["peak_time_fft_ns"], abs=0.02)


@pytest.mark.parametrize("label", ["200mhz", "800mhz", "1600mhz"])
def test_fitted_loss_matches_touchstone(figures, label):
    fit = figures[f"loss_fit_{label}_db"]
    assert fit == pytest.approx(figures[f"loss_s2p_{label}_db"], abs=pulse_check.AC_LIMIT_DB)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulse_check.run_deck(tmp_path, tmp_path / "channel.spice")


# ----------------------------------------------------------------------------
# Passivity of a grown fit
# ----------------------------------------------------------------------------
def through_model(gain, corner=1e9):
    """Matched through path gain / (1 + s / 2 pi corner), one real pole."""
    fitted = VectorFitting(None)
    pole = 2 * np.pi * corner
    fitted.poles = np.array([-pole + 0j])
    fitted.residues = np.array([[0j], [gain * pole + 0j], [gain * pole + 0j], [0j]])
    fitted.constant_coeff = np.zeros(4)
    fitted.proportional_coeff = np.zeros(4)
    return fitted


def test_passivity_enforced_on_a_through_gain_above_one():
    fitted = through_model(1.02)
    assert len(fitted.passivity_test()) > 0
    assert fit_channel.enforce_passivity(fitted, np.arange(0.0, 6e9 + 1, 10e6))
    dc = fit_channel.model_response(fitted, [0.0], 0.0)[0]
    assert dc[1, 0].real == pytest.approx(fit_channel.SIGMA_TARGET, abs=1e-3)
    assert abs(dc[0, 0]) < 1e-6


def test_passive_model_is_left_alone():
    fitted = through_model(0.9)
    assert fit_channel.enforce_passivity(fitted, np.arange(0.0, 6e9 + 1, 10e6))
    assert fitted.residues[1, 0] == pytest.approx(0.9 * 2 * np.pi * 1e9, rel=1e-12)
