# ---------------------------------------------------------------
# test_ctle_scan.py  --  CTLE scan pulse, netlists and files
# ---------------------------------------------------------------
import json

import numpy as np
import pytest

from benches import ctle_scan
from benches.ctle_scan import ScanError, ctle_variant, pulse_from_response, read_ac
from model.synthetic import smooth_pulse

UI = 625e-12

CTLE_TEXT = """.subckt ctle INP INN VCM CAL OUTP OUTN IB VDD VSS
XRS    SP    SN    VSS   rppd w=2u l=3.04u b=0 m=1
XCS    SP    SN    cap_cmim w=26u l=26u
XRLP   VDD   OUTP  VSS   rppd w=4u l=3.95u b=0 m=1
XRLN   VDD   OUTN  VSS   rppd w=4u l=3.95u b=0 m=1
.ends ctle
"""


# ---------------------------------------------------------------
# Pulse from an AC response
# ---------------------------------------------------------------

def test_flat_response_gives_the_driver_bit():
    f = np.arange(0, 10.24e9 + 1, 8e6)
    t, p = pulse_from_response(f, np.ones_like(f, dtype=complex))
    centre = (UI + ctle_scan.DRIVER_EDGE) / 2
    assert np.interp(centre, t, p) == pytest.approx(0.8, rel=0.01)
    assert np.trapezoid(p, t) == pytest.approx(0.8 * UI, rel=0.01)
    assert np.interp(centre + UI, t, p) == pytest.approx(0.0, abs=0.01)


def test_delay_moves_the_pulse_later():
    f = np.arange(0, 10.24e9 + 1, 8e6)
    h = 0.5 * np.exp(-2j * np.pi * f * 2e-9)
    t, p = pulse_from_response(f, h)
    centroid = np.trapezoid(t * p, t) / np.trapezoid(p, t)
    assert centroid == pytest.approx(2e-9 + (UI + ctle_scan.DRIVER_EDGE) / 2, abs=UI / 32)
    assert np.interp(centroid, t, p) == pytest.approx(0.4, rel=0.01)


def test_response_must_start_at_dc():
    f = np.arange(1e6, 10.24e9, 8e6)
    with pytest.raises(ValueError):
        pulse_from_response(f, np.ones_like(f, dtype=complex))


# ---------------------------------------------------------------
# Netlists and files
# ---------------------------------------------------------------

def test_variant_replaces_each_size():
    text = ctle_variant(CTLE_TEXT, 6.5, 22.0, 4.1)
    assert "XRS    SP    SN    VSS   rppd w=2u l=6.500u" in text
    assert "cap_cmim w=22.000u l=22.000u" in text
    assert text.count("l=4.100u") == 2


def test_variant_fails_without_degeneration():
    with pytest.raises(ScanError):
        ctle_variant(CTLE_TEXT.replace("XRS", "XRX"), 6.5, 22.0, 4.1)


def test_slice_without_deserialiser_drops_its_lines():
    text = "XCTLE a b ctle\nXDES a b\n+ c d deser\nCcw_X x 0 1f\n"
    assert ctle_scan.slice_without_deserialiser(text) == "XCTLE a b ctle\nCcw_X x 0 1f\n"
    with pytest.raises(ScanError):
        ctle_scan.slice_without_deserialiser("XCTLE a b ctle\n")


def test_slice_ports_follow_continuation_lines():
    text = "* top\n.subckt rx_slice PADP PADN CKIP\n+ TAP1S TAP1_0\n+ SUMP VDD VSS\nXA a b c\n.ends\n"
    ports = ctle_scan.slice_ports(text)
    assert ports == ["PADP", "PADN", "CKIP", "TAP1S", "TAP1_0", "SUMP", "VDD", "VSS"]
    assert ctle_scan.slice_instance(ports) == "Xslice padp padn ckip tap1s tap1_0 sump vdd 0 rx_slice"
    with pytest.raises(ScanError):
        ctle_scan.slice_ports("* no subcircuit\n")


def test_deck_refuses_a_port_without_source():
    ports = ["PADP", "PADN", "NEWPIN", "VDD", "VSS"]
    with pytest.raises(ScanError, match="newpin"):
        ctle_scan.scan_deck(ports, 2.0, 6.0, 4.0, 3.95)


def write_ac(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_ac_returns_complex_columns(tmp_path):
    rows = [[k * 8e6, 1.0, -0.1 * k, 2.0, 0.0, 3.0, 0.5] for k in range(20)]
    write_ac(tmp_path / "ac.dat", rows)
    f, (a, b, c) = read_ac(tmp_path / "ac.dat")
    assert f[3] == pytest.approx(24e6)
    assert a[3] == pytest.approx(1.0 - 0.3j)
    assert c[0] == pytest.approx(3.0 + 0.5j)


@pytest.mark.parametrize("case", ["missing", "columns", "uneven", "text"])
def test_read_ac_rejects_bad_files(tmp_path, case):
    path = tmp_path / "ac.dat"
    rows = [[k * 8e6, 1.0, 0.0, 2.0, 0.0, 3.0, 0.0] for k in range(20)]
    if case == "columns":
        write_ac(path, [row[:5] for row in rows])
    elif case == "uneven":
        rows[7][0] += 1e6
        write_ac(path, rows)
    elif case == "text":
        write_ac(path, rows)
        path.write_text(path.read_text() + "1.6e8 abc 0 0 0 0 0\n")
    with pytest.raises(ScanError):
        read_ac(path)


# ---------------------------------------------------------------
# Taps of the scan
# ---------------------------------------------------------------

def test_scan_taps_state_their_assumed_shares():
    taps = ctle_scan.scan_taps()
    assert (taps.tap1_edge_fraction, taps.tap2_edge_fraction, taps.tap3_edge_fraction) == (0.9, 1.0, 1.0)
    assert (taps.tap1_lsb, taps.tap2_lsb, taps.tap3_lsb) == (2e-3, 1e-3, 0.5e-3)
    assert taps.count == 3
    text = ctle_scan.describe_taps(taps)
    assert "0.9 / 1 / 1 (assumed)" in text and "2 / 1 / 0.5 mV" in text


def test_scan_taps_take_the_shares_of_a_blocks_file(tmp_path):
    # unequal shares in both orders of tap-2 and tap-3, overshoot counted as settled
    path = tmp_path / "blocks.json"
    for shares in ((86.2, 66.0, 40.0), (64.7, 40.0, 66.0), (90.9, 103.0, 101.0)):
        path.write_text(json.dumps(dict(zip(ctle_scan.SHARE_KEYS, shares), tap1_lsb_mv=2.1)))
        taps = ctle_scan.scan_taps(path)
        expected = tuple(min(share / 100, 1.0) for share in shares)
        assert (taps.tap1_edge_fraction, taps.tap2_edge_fraction, taps.tap3_edge_fraction) == \
            pytest.approx(expected, abs=1e-12)
        assert taps.tap1_lsb == 2e-3
        assert f"(from {path})" in ctle_scan.describe_taps(taps, path)


@pytest.mark.parametrize("blocks", [{"tap1_at_edge_pct": 86.2, "tap2_at_edge_pct": 66.0},
                                    {"tap1_at_edge_pct": 86.2, "tap2_at_edge_pct": 66.0, "tap3_at_edge_pct": "x"},
                                    {"tap1_at_edge_pct": 86.2, "tap2_at_edge_pct": -6.0, "tap3_at_edge_pct": 50.0}])
def test_scan_taps_fail_on_a_missing_or_garbled_share(tmp_path, blocks):
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    with pytest.raises((KeyError, ValueError)):
        ctle_scan.scan_taps(tmp_path / "blocks.json")
    assert ctle_scan.main(["--rs", "1", "--cs", "1", "--load", "1", "--blocks", str(tmp_path / "blocks.json"),
                           "--out", str(tmp_path / "scan")]) == 1


def test_scan_refuses_a_table_of_other_columns(tmp_path, capsys):
    (tmp_path / "scan.csv").write_text("corner,rs_l_um,tap1_code,tap2_code\n")
    assert ctle_scan.main(["--rs", "1", "--cs", "1", "--load", "1", "--out", str(tmp_path)]) == 1
    assert "other columns" in capsys.readouterr().err


def test_evaluate_adapts_three_taps():
    # h3 12 mV at the data instant and 16 mV at the edge instant, within reach of 0.5 mV codes
    knots = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
             3: 0.035, 4: 0.020, 5: 0.016, 6: 0.012, 7: 0.004, 8: 0.0}
    taps = ctle_scan.scan_taps()
    row = ctle_scan.evaluate(smooth_pulse(knots), taps, adapt_ui=16384)
    assert set(row) >= {"tap1_at_edge", "tap2_at_edge", "tap3_at_edge", "tap3_code"}
    assert (row["tap1_at_edge"], row["tap2_at_edge"], row["tap3_at_edge"]) == (0.9, 1.0, 1.0)
    assert row["tap3_code"] > 10 and not row["saturated"]
    assert set(row) <= set(ctle_scan.COLUMNS)
