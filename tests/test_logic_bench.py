# ---------------------------------------------------------------
# test_logic_bench.py  --  result readers of the logic bench
# ---------------------------------------------------------------
import pytest

from benches.logic import case_names, read_reset, read_results

EXPECTED = ["a_first", "b_second", "c_third"]


def results(cases):
    rows = []
    for name, outcome in cases:
        inner = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>"}[outcome]
        rows.append(f"<testcase classname='verif.cases' name='{name}'>{inner}</testcase>")
    return "<testsuites><testsuite name='all'>" + "".join(rows) + "</testsuite></testsuites>"


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_all_passed(tmp_path):
    path = write(tmp_path, results([(name, "pass") for name in EXPECTED]))
    assert read_results(path, EXPECTED) == (3, [])


@pytest.mark.parametrize("order", [EXPECTED, EXPECTED[::-1]])
def test_failures_and_errors_counted_in_either_order(tmp_path, order):
    outcome = {"a_first": "fail", "b_second": "pass", "c_third": "error"}
    path = write(tmp_path, results([(name, outcome[name]) for name in order]))
    run, failed = read_results(path, EXPECTED)
    assert run == 3
    assert sorted(failed) == ["a_first", "c_third"]


def test_case_that_did_not_run_is_a_failure(tmp_path):
    path = write(tmp_path, results([("a_first", "pass"), ("c_third", "pass")]))
    assert read_results(path, EXPECTED) == (2, ["b_second"])


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>",
                                  "<testsuites><testcase/></testsuites>"])
def test_garbled_results_raise(tmp_path, text):
    with pytest.raises(ValueError):
        read_results(write(tmp_path, text), EXPECTED)


def test_unknown_case_raises(tmp_path):
    path = write(tmp_path, results([(name, "pass") for name in EXPECTED + ["z_other"]]))
    with pytest.raises(ValueError):
        read_results(path, EXPECTED)


def test_missing_results_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_results(tmp_path / "none.xml", EXPECTED)


def test_reset_counts():
    text = "reset_checks = 409\nreset_unknown_outputs = 3\nunknown output bit 62\n"
    assert read_reset(text) == 3
    assert read_reset("reset_unknown_outputs = 0\nreset_checks = 2\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 409\n",
    "reset_unknown_outputs = 0\n",
    "reset_checks = 0\nreset_unknown_outputs = 0\n",
    "reset_checks = 9\nreset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "reset_checks = 9\nreset_unknown_outputs = x\n",
])
def test_incomplete_reset_printout_raises(text):
    with pytest.raises(ValueError):
        read_reset(text)


def test_case_names_from_source():
    source = "@cocotb.test()\nasync def a_one(dut):\n    pass\n\n@cocotb.test()\nasync def b_two(dut):\n"
    assert case_names(source) == ["a_one", "b_two"]
    with pytest.raises(ValueError):
        case_names("def helper():\n    pass\n")
