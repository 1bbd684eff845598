# ----------------------------------------------------------------------------
# test_cpu_shares.py  --  CPU of each bench from a sign-off's run folders
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_shares  # noqa: E402


def run_folder(root, path, text):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_known_sums(tmp_path):
    run_folder(tmp_path, "lane/spec/slicer/tt_sample_1", "offset_after_trim_mv = 1\nbench_cpu_s = 10.5\n")
    run_folder(tmp_path, "lane/spec/slicer/ss_sample_2", "bench_cpu_s = 4.5\n")
    run_folder(tmp_path, "lane/spec/lane/tt", "bench_cpu_s = 300\n")
    run_folder(tmp_path, "summer/faults/clkbuf_ckid_rppd/run/spec/summer_tap1/tt", "bench_cpu_s=60\n")
    run_folder(tmp_path, "summer/faults/clkbuf_ckid_rppd/run/spec/summer_tap1/ss", "bench_cpu_s=30\n")
    found = cpu_shares.shares(tmp_path)
    assert found == {("lane", "spec", "slicer"): (15.0, 2), ("lane", "spec", "lane"): (300.0, 1),
                     ("summer", "faults", "clkbuf_ckid_rppd"): (90.0, 2)}


def test_table_largest_first(tmp_path, capsys):
    run_folder(tmp_path, "lane/spec/blocks/tt", "bench_cpu_s = 60\n")
    run_folder(tmp_path, "lane/spec/lane/tt", "bench_cpu_s = 180\n")
    assert cpu_shares.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "lane" in lines[1].split()[2] and lines[1].split()[-1] == "75%"
    assert lines[2].split()[2] == "blocks" and lines[2].split()[-1] == "25%"
    assert lines[-1].split()[-1] == "4.0"


def test_log_without_the_figure_fails(tmp_path):
    run_folder(tmp_path, "lane/spec/lane/tt", "bench_cpu_s = 180\n")
    run_folder(tmp_path, "lane/spec/lane/ss", "lane.py: ngspice failed\n")
    with pytest.raises(ValueError, match="0 lines of bench_cpu_s"):
        cpu_shares.shares(tmp_path)


def test_garbled_and_doubled_figures_fail(tmp_path):
    run_folder(tmp_path, "lane/spec/lane/tt", "bench_cpu_s = 1\nbench_cpu_s = 2\n")
    with pytest.raises(ValueError, match="2 lines"):
        cpu_shares.shares(tmp_path)


def test_empty_sign_off_fails(tmp_path, capsys):
    assert cpu_shares.main([str(tmp_path)]) == 1
    assert "no command log" in capsys.readouterr().err


def test_own_cpu_counts_children():
    before = cpu_shares.bench_cpu_seconds()
    import subprocess
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cpu_shares.bench_cpu_seconds() > before
