# ---------------------------------------------------------------
# test_frontend_fit.py  --  CTLE zero and pole fit of frontend_tb
# ---------------------------------------------------------------
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "frontend_tb.sp"
START = "* CTLE transfer from the termination nodes"
END = "* end of fit"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def fit_lines():
    text = DECK.read_text()
    if START not in text or END not in text:
        raise AssertionError("frontend_tb.sp has lost its fit markers")
    return text[text.index(START):text.index(END)]


def network(r1, c1, r2, r3, c3):
    """Lead-lag, buffer and RC on each side: a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))."""
    lines = []
    for side in ("P", "N"):
        lines += [f"R1{side} IN{side} A{side} {r1}", f"C1{side} IN{side} A{side} {c1}",
                  f"R2{side} A{side} 0 {r2}", f"E{side} B{side} 0 A{side} 0 1",
                  f"R3{side} B{side} OUT{side} {r3}", f"C3{side} OUT{side} 0 {c3}"]
    return lines


def run_fit(tmp_path, lines):
    deck = ["* zero and pole fit, known answer",
            "VP INP 0 dc 0 ac 0.5",
            "VN INN 0 dc 0 ac 0.5 180"] + lines + [".control", fit_lines(), ".endc", ".end"]
    (tmp_path / "fit.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_fit_recovers_zero_and_poles(tmp_path):
    r1, c1, r2, r3, c3 = 1000.0, 0.6366e-12, 250.0, 100.0, 0.3979e-12
    figures = run_fit(tmp_path, network(r1, c1, r2, r3, c3))
    zero = 1 / (2 * math.pi * r1 * c1) / 1e6
    pole1 = zero * (r1 + r2) / r2
    pole2 = 1 / (2 * math.pi * r3 * c3) / 1e6
    assert figures["ctle_zero_mhz"] == pytest.approx(zero, rel=0.01)
    assert figures["ctle_pole1_mhz"] == pytest.approx(pole1, rel=0.01)
    assert figures["ctle_pole2_mhz"] == pytest.approx(pole2, rel=0.02)
    assert figures["ctle_dc_gain_db"] == pytest.approx(20 * math.log10(r2 / (r1 + r2)), abs=0.05)
    assert figures["ctle_boost_db"] == pytest.approx(
        20 * math.log10(abs((1 + 0.8j * 1e3 / zero) / ((1 + 0.8j * 1e3 / pole1) * (1 + 0.8j * 1e3 / pole2)))),
        abs=0.05)


def test_lower_pole_is_pole1_in_both_orders(tmp_path):
    # the output pole below the lead-lag pole
    r1, c1, r2, r3, c3 = 1000.0, 0.6366e-12, 100.0, 200.0, 0.8e-12
    figures = run_fit(tmp_path, network(r1, c1, r2, r3, c3))
    lead_lag = 1 / (2 * math.pi * r1 * c1) * (r1 + r2) / r2 / 1e6
    output = 1 / (2 * math.pi * r3 * c3) / 1e6
    assert figures["ctle_pole1_mhz"] == pytest.approx(min(lead_lag, output), rel=0.02)
    assert figures["ctle_pole2_mhz"] == pytest.approx(max(lead_lag, output), rel=0.02)


def test_missing_output_fails(tmp_path):
    deck = ["* fit without an output", "VP INP 0 dc 0 ac 0.5", "VN INN 0 dc 0 ac 0.5 180",
            "RP INP 0 50", "RN INN 0 50", ".control", fit_lines(), ".endc", ".end"]
    (tmp_path / "fit.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert re.search(r"no such vector|error", result.stdout + result.stderr, re.I)
