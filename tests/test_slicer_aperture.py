# ---------------------------------------------------------------
# test_slicer_aperture.py  --  sampling delay deck on a stand-in slicer
# ---------------------------------------------------------------
import pathlib
import shutil

import pytest

import stand_in
from benches.lane import BenchError, ngspice

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "aperture"
DECK  = "slicer_aperture.sp"


def run_deck(tmp_path, changes=()):
    return stand_in.run_deck(tmp_path, CASES, DECK, "cells.spice", changes)


def test_delay_of_a_known_slicer(tmp_path):
    # 20 ps after the clock, a 3.5 mV threshold is 5 ps of a 0.7 mV/ps ramp
    figures = run_deck(tmp_path)
    assert figures["slicer_sampling_delay_ps"] == pytest.approx(20.0, abs=1.5)
    assert figures["slicer_sampling_delay_rise_ps"] == pytest.approx(15.0, abs=1.5)
    assert figures["slicer_sampling_delay_fall_ps"] == pytest.approx(25.0, abs=1.5)
    assert figures["slicer_ck_rise_ps"] == pytest.approx(40.0, abs=1.0)


def test_small_threshold_searches_about_the_first_flip(tmp_path):
    # 1.4 mV puts rise and fall 4 ps apart, inside the narrow second search
    figures = run_deck(tmp_path, [("3.5m", "1.4m")])
    assert figures["slicer_sampling_delay_rise_ps"] == pytest.approx(18.0, abs=1.5)
    assert figures["slicer_sampling_delay_fall_ps"] == pytest.approx(22.0, abs=1.5)


def test_later_delay_moves_the_figure(tmp_path):
    figures = run_deck(tmp_path, [("TD=20p", "TD=40p")])
    assert figures["slicer_sampling_delay_ps"] == pytest.approx(40.0, abs=1.5)


def test_slicer_beyond_the_search_fails(tmp_path):
    with pytest.raises(BenchError, match="did not bracket"):
        run_deck(tmp_path, [("TD=20p", "TD=200p")])


def test_slicer_whose_y_nodes_never_move_fails(tmp_path):
    level = [("BYP  YP   VSS V = V(VDD) * (1", "BYP  YP   VSS V = V(VDD) * (1 + 0 *"),
             ("BYN  YN   VSS V = V(VDD) * (1", "BYN  YN   VSS V = V(VDD) * (1 + 0 *")]
    with pytest.raises(BenchError, match="did not bracket"):
        run_deck(tmp_path, level)


def test_slicer_whose_latch_never_sets_fails(tmp_path):
    latch = [("BQP  QP   VSS V = V(VDD) * 0.5 * (1 + tanh((V(H2) - 3.5m) / 0.2m))",
              "BQP  QP   VSS V = V(VDD) * 0.5"),
             ("BQN  QN   VSS V = V(VDD) * 0.5 * (1 - tanh((V(H2) - 3.5m) / 0.2m))",
              "BQN  QN   VSS V = V(VDD) * 0.5")]
    with pytest.raises(BenchError, match="sampling instant measurement failed"):
        run_deck(tmp_path, latch)


def test_deck_without_cells_fails(tmp_path):
    shutil.copy(CASES / "header.spice", tmp_path / "header.spice")
    shutil.copy(ROOT / "benches" / DECK, tmp_path / DECK)
    with pytest.raises(BenchError):
        ngspice(tmp_path, DECK)
