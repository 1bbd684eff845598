# ----------------------------------------------------------------------------
# test_deser_check.py  --  known answers and bad inputs for deser_check
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deser_check  # noqa: E402
from measure import MeasureError, prbs7  # noqa: E402

VDD = 1.2
PERIOD = 5e-9
STEP = 5e-12
RAMP = 20e-12
LAUNCH = 100e-12
WORDS = 5


def ramp_wave(time, changes, levels):
    """Levels switching with a linear RAMP starting at each change time."""
    wave = np.full(time.size, float(levels[0]))
    for at, old, new in zip(changes, levels[:-1], levels[1:]):
        fraction = np.clip((time - at) / RAMP, 0.0, 1.0)
        wave = np.where(time >= at, old + (new - old) * fraction, wave)
    return wave


def write_bench(path, shifts, edge_mangle=None, flip=None):
    """Synthetic deser_tb.dat, words launched LAUNCH after each CK200 fall."""
    time = np.arange(0.0, (WORDS + 1.5) * PERIOD, STEP)
    data = np.tile(prbs7(127), 3)
    edge = np.tile(deser_check.edge_pattern(127), 3)
    columns = {"vref": np.full(time.size, VDD),
               "valid": np.where(time > 0.2 * PERIOD, VDD, 0.0)}
    for instance, shift in enumerate(shifts, start=1):
        rises = np.arange(WORDS + 1) * PERIOD + 0.5 * PERIOD
        clock_changes = np.sort(np.concatenate([rises, rises + 0.5 * PERIOD]))
        clock_levels = [0.0] + [VDD if index % 2 == 0 else 0.0
                                for index in range(clock_changes.size)]
        columns[f"ck200_{instance}"] = ramp_wave(time, clock_changes, clock_levels)

        # word w is on the outputs from the fall ahead of rise w
        launches = rises[:-1] + 0.5 * PERIOD + LAUNCH
        for kind, source in (("d", data), ("e", edge)):
            for bit in range(8):
                levels = [source[shift + bit + 8 * word] for word in range(WORDS + 1)]
                if kind == "e" and edge_mangle:
                    levels = [source[shift + edge_mangle(bit) + 8 * word]
                              for word in range(WORDS + 1)]
                if flip == (kind, bit, instance):
                    levels[2] = 1 - levels[2]
                columns[f"{kind}_{bit}_{instance}"] = ramp_wave(
                    time, launches, [VDD * level for level in levels])

    names = deser_check.names()
    table = np.column_stack([time] + [columns[name] for name in names])
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, table, fmt="%.6e", header=header, comments="")
    return path


def test_known_answer(tmp_path):
    path = write_bench(tmp_path / "deser_tb.dat", [0, 13, 40, 77])
    figures = deser_check.check(path)
    assert figures["deser_errors"] == 0
    assert figures["deser_edge_errors"] == 0
    assert figures["deser_words"] == 4 * (WORDS + 1)
    # clock and outputs share the ramp, so half a period less the launch
    expected = (0.5 * PERIOD - LAUNCH) * 1e12
    assert figures["deser_setup_margin_ps"] == pytest.approx(expected, abs=2.0)


def test_one_data_error_counted(tmp_path):
    path = write_bench(tmp_path / "deser_tb.dat", [0, 13, 40, 77], flip=("d", 3, 2))
    figures = deser_check.check(path)
    assert figures["deser_errors"] == 1
    assert figures["deser_edge_errors"] == 0


def test_reversed_edge_order_caught(tmp_path):
    path = write_bench(tmp_path / "deser_tb.dat", [0, 13, 40, 77],
                       edge_mangle=lambda bit: 7 - bit)
    assert deser_check.check(path)["deser_edge_errors"] > 0


def test_stale_edge_caught(tmp_path):
    # every edge bit taken two UI early, the hazard of a short retiming chain
    path = write_bench(tmp_path / "deser_tb.dat", [10, 23, 50, 87],
                       edge_mangle=lambda bit: bit - 2)
    assert deser_check.check(path)["deser_edge_errors"] > 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        deser_check.check(tmp_path / "absent.dat")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "deser_check.py"),
                             str(tmp_path / "absent.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "deser_errors" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_bench(tmp_path / "deser_tb.dat", [0, 13, 40, 77])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        deser_check.check(path)


def test_wrong_vector_order_fails(tmp_path):
    path = write_bench(tmp_path / "deser_tb.dat", [0, 13, 40, 77])
    text = path.read_text().replace("v(d_7_1) v(d_6_1)", "v(d_6_1) v(d_7_1)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        deser_check.check(path)
