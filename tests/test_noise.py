# ---------------------------------------------------------------
# test_noise.py  --  noise and jitter decks on stand-in cells
# ---------------------------------------------------------------
import math
import pathlib
import shutil

import pytest

import stand_in
from benches.lane import BenchError, ngspice

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "noise"
KT      = 1.380649e-23 * 300.15

# stand-in front end: 20 ohm and 1 pF a side, the deck's 12 fF of wire, a 20 ps slicer window
SUMMER_R   = 20.0
SUMMER_C   = 1e-12 + 12e-15
WINDOW     = 20e-12

# stand-in clock stage: 15 mA into 1 pF, a 1 kohm resistor to mid-rail as its only noise
STAGE_I    = 15e-3
STAGE_C    = 1e-12
STAGE_R    = 1e3
MID        = 0.6


def run_deck(tmp_path, deck, cells, change=None):
    return stand_in.run_deck(tmp_path, CASES, deck, cells, [change] if change else [])


# ---------------------------------------------------------------
# Front-end noise
# ---------------------------------------------------------------

def averaged_variance(variance, correlation, window):
    """Variance of an RC-filtered noise averaged over a window, the sinc^2-weighted integral."""
    x = window / correlation
    return variance * 2 * (x - 1 + math.exp(-x)) / x ** 2


def test_frontend_noise_of_a_known_rc(tmp_path):
    figures = run_deck(tmp_path, "frontend_noise.sp", "frontend_cells.spice")
    flat = 2 * KT / SUMMER_C
    weighted = averaged_variance(flat, SUMMER_R * SUMMER_C, WINDOW)
    assert figures["frontend_noise_window_ps"] == pytest.approx(20.0, abs=0.2)
    # the sweep stops at 500 GHz, which leaves 1 % of the flat RC spectrum out
    assert figures["frontend_noise_unweighted_mv"] == pytest.approx(math.sqrt(flat) * 1e3, rel=0.01)
    assert figures["frontend_noise_mv"] == pytest.approx(math.sqrt(weighted) * 1e3, rel=0.01)
    pole = 1 / (2 * math.pi * SUMMER_R * SUMMER_C)
    density = math.sqrt(2 * 4 * KT * SUMMER_R / (1 + (1e9 / pole) ** 2))
    assert figures["frontend_noise_1g_nv_rthz"] == pytest.approx(density * 1e9, rel=0.01)


def test_frontend_cal_offset_has_the_summer_sign(tmp_path):
    figures = run_deck(tmp_path, "frontend_noise.sp", "frontend_cells.spice")
    assert figures["summer_cal_offset_mv"] == pytest.approx(5.0, abs=1e-3)


def test_frontend_without_a_slicer_window_fails(tmp_path):
    stuck = ("EXP XP VSS VDD CKD 1", "EXP XP VSS VDD 0 1")
    with pytest.raises(BenchError, match="integration time measurement failed"):
        run_deck(tmp_path, "frontend_noise.sp", "frontend_cells.spice", stuck)


def test_frontend_without_cells_fails(tmp_path):
    shutil.copy(CASES / "header.spice", tmp_path / "header.spice")
    shutil.copy(ROOT / "benches" / "frontend_noise.sp", tmp_path / "frontend_noise.sp")
    with pytest.raises(BenchError):
        ngspice(tmp_path, "frontend_noise.sp")


# ---------------------------------------------------------------
# Clock jitter
# ---------------------------------------------------------------

def stage_jitter():
    """A stage ramps from the rail at STAGE_I less its resistor's current; its noise current
    4 kT / R, gathered over the ramp to mid-rail, moves the crossing by charge / STAGE_I."""
    delay = STAGE_R * STAGE_C * math.log(1 + MID / (STAGE_I * STAGE_R))
    charge = math.sqrt(4 * KT / STAGE_R * delay / 2)
    return charge / STAGE_I


def test_jitter_of_a_known_chain(tmp_path):
    figures = run_deck(tmp_path, "clkbuf_jitter.sp", "clkbuf_cells.spice")
    # six stages add in power; the input's own 7 ps turn-over lengthens each ramp by about 5 %
    expected = math.sqrt(6) * stage_jitter() * 1e12
    assert figures["clk_rj_cki_ps"] == pytest.approx(expected, rel=0.05)
    assert figures["clk_rj_ckq_ps"] == pytest.approx(expected, rel=0.05)


def test_jitter_falls_with_the_drive(tmp_path):
    base = run_deck(tmp_path, "clkbuf_jitter.sp", "clkbuf_cells.spice")
    stronger = ("BD VSS Y I=0.015", "BD VSS Y I=0.030")
    faster = run_deck(tmp_path, "clkbuf_jitter.sp", "clkbuf_cells.spice", stronger)
    # twice the drive halves the ramp, and the jitter goes as sqrt(ramp) / drive
    ratio = faster["clk_rj_cki_ps"] / base["clk_rj_cki_ps"]
    assert ratio == pytest.approx(1 / (2 * math.sqrt(2)), rel=0.08)


def test_jitter_of_a_stage_that_never_switches_fails(tmp_path):
    dead = ("XI3P  I2P   I3P   VDD VSS stage", "RI3P  I3P   VDD 1k")
    with pytest.raises(BenchError, match=r"exit 1\)(.|\n)*out of interval"):
        run_deck(tmp_path, "clkbuf_jitter.sp", "clkbuf_cells.spice", dead)
