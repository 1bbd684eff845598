# ----------------------------------------------------------------------------
# test_explain_jitter.py  --  deck edits of the lane's jitter cases
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import explain_jitter, lane  # noqa: E402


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
    assert explain_jitter.case_codes(codes, "edge_slicers_held") == codes
    assert explain_jitter.case_codes(codes, "tap1_off") == codes | {"tap1_code": 0}
    assert explain_jitter.case_codes(codes, "tap3_off") == codes | {"tap3_code": 0}
    assert explain_jitter.case_codes(codes, "taps_off") == codes | {"tap1_code": 0, "tap2_code": 0, "tap3_code": 0}
    assert codes["tap1_code"] == -25 and codes["tap3_code"] == 7


@pytest.mark.parametrize("codes, tap3_case", [({"tap3_code": -3}, True), ({"tap3_code": 0}, False), ({}, False)])
def test_tap3_case_runs_only_where_tap3_moved(codes, tap3_case):
    cases = explain_jitter.run_cases(dict(codes, tap1_code=-25, tap2_code=-41))
    assert ("tap3_off" in cases) == tap3_case
    assert [case for case in cases if case != "tap3_off"] == ["edge_slicers_held", "tap1_off", "taps_off"]


def test_supply_from_the_corner_header():
    assert explain_jitter.supply("* ss\n.temp 125\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(lane.BenchError, match="no .param vdd"):
        explain_jitter.supply("* ss\n.temp 125\n")


def test_unfinished_run_folder_fails(tmp_path, capsys):
    assert explain_jitter.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "explain_jitter.py:" in capsys.readouterr().err
