# ----------------------------------------------------------------------------
# test_layout.py  --  device patterns and kit checks of the summer layout
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import summer  # noqa: E402


def test_pair_is_abba_with_dummies():
    array = summer.pair(3.0, 0.13, ("OUTP", "OUTN"), ("DEP", "DEN"), "TPE", 4)
    assert array.gates == ["dummy", "DEP", "DEP", "DEN", "DEN", "DEN", "DEN", "DEP", "DEP", "dummy"]
    assert array.strips == ["TPE", "TPE", "OUTP", "TPE", "OUTN", "TPE", "OUTN", "TPE", "OUTP", "TPE", "TPE"]
    assert (array.top_net, array.bottom_net) == ("DEP", "DEN")
    assert array.straps == ["OUTP", "TPE", "OUTN"]


def test_pair_halves_are_equal():
    array = summer.pair(5.0, 0.13, ("OUTN", "OUTP"), ("INP", "INN"), "TAIL", 12)
    assert array.gates.count("INP") == array.gates.count("INN") == 12
    assert array.strips.count("OUTN") == array.strips.count("OUTP") == 6


def test_device_strips_alternate():
    array = summer.device("nmos", "B3", "IB_TAP", "VSS", 24.0, 1.0, 8)
    assert array.strips == ["VSS", "B3"] * 4 + ["VSS"]
    assert array.finger_w == pytest.approx(3.0)
    odd = summer.device("nmos", "IB_TAP", "IB_TAP", "VSS", 27.0, 1.0, 9)
    assert odd.strips[-1] == "IB_TAP" and len(odd.strips) == 10


@pytest.mark.parametrize("width, fingers", [(14.4, 3), (9.6, 2), (7.2, 2), (4.8, 1), (3.6, 1), (0.3, 1)])
def test_switch_fingers(width, fingers):
    array = summer.switch("TP", "P5", "B5", width)
    assert len(array.gates) == fingers
    assert array.finger_w * fingers == pytest.approx(width)


def test_array_needs_one_strip_more_than_fingers():
    with pytest.raises(ValueError):
        summer.Array("nmos", 1.0, 0.13, ["A", "B"], ["G", "G"])


def test_missing_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="IHP SG13G2 kit was not found under PDK_ROOT"):
        summer.load_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        summer.load_kit()
