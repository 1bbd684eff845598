# ----------------------------------------------------------------------------
# test_crossed.py  --  figures and failures of the crossed-corner runner
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402

FAKE_NGSPICE = """#!/bin/sh
echo "tap1_loop_ps = 359.5"
echo "tap1_at_edge_pct = 6.3e1"
echo "cycle 3 step 0.05 V loop 359 ps"
{extra}
exit {code}
"""


def fake_ngspice(folder, monkeypatch, extra="", code=0):
    tool = folder / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(FAKE_NGSPICE.format(extra=extra, code=code))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")


# ---- figure lines
def test_figures_read_as_printed():
    text = "tap1_loop_ps = 359.5\nslicer_lsb_mv = -1.5e-1\n  ckid_delay_ps=12\n"
    assert crossed.parse_figures(text) == {"tap1_loop_ps": 359.5, "slicer_lsb_mv": -0.15,
                                        "ckid_delay_ps": 12.0}


def test_garbled_figure_lines_ignored():
    text = "tap1_loop_ps = 3.5.9\nloop = 12 ps\n = 4\ncycle 3 step 0.05 V\n"
    assert crossed.parse_figures(text) == {}


# ---- failure lines
@pytest.mark.parametrize("line", ["Error: 2 measurements failed",
                                  "cycle 4: a measurement failed",
                                  "slicer_tb: threshold search did not bracket at code 5 sign 1",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_failure_lines_caught(line):
    assert crossed.failures_of(f"tap1_loop_ps = 1\n{line}\n") == [line]


def test_comment_and_clean_lines_pass():
    assert crossed.failures_of("* a failed measure keeps its value\nckid_delay_ps = 3\n") == []


# ---- whole runs with a stand-in ngspice
def test_figures_printed_before_failure(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, extra='echo "Error: 1 measurements failed"')
    bad = crossed.run_deck(tmp_path, "tap1_loop.sp")
    out = capsys.readouterr().out
    assert "tap1_loop_ps = 359.5" in out and "tap1_at_edge_pct = 63" in out
    assert bad == ["Error: 1 measurements failed"]


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, code=1)
    assert crossed.run_deck(tmp_path, "tap1_loop.sp")[0] == "ngspice exit 1"


def test_deck_with_no_figure_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\necho done\n")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    assert crossed.run_deck(tmp_path, "clkbuf_tb.sp") == ["clkbuf_tb.sp printed no figure"]


def test_missing_deser_waveforms_fail(tmp_path):
    bad = crossed.check_deser(tmp_path)
    assert len(bad) == 1 and bad[0].startswith("deser_check exit 1")


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert crossed.main(["crossed.py", "clkbuf_tb.sp"]) == 1


def test_unknown_deck_refused():
    assert crossed.main(["crossed.py", "lane_tb.sp"]) == 2
    assert crossed.main(["crossed.py"]) == 2
