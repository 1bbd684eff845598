#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  --  logic bench: RTL read, cocotb cases, reset test
# ----------------------------------------------------------------------------
import argparse
import logging
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cpu_shares import print_bench_cpu  # noqa: E402
from verif.closed_loop import TOPLEVEL, build, rtl_sources, simulate  # noqa: E402

TOOLS      = ("iverilog", "vvp", "yosys")
CASES      = ROOT / "verif" / "cases.py"
RESET_TB   = ROOT / "verif" / "reset_tb.sv"
CASE_NAME  = re.compile(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", re.MULTILINE)
COUNT_LINE = re.compile(r"^(reset_checks|reset_unknown_outputs) = (\d+)$", re.MULTILINE)


def case_names(source):
    names = CASE_NAME.findall(source)
    if not names:
        raise ValueError("no cocotb cases found")
    return names


def read_results(path, expected):
    """Cases run to the end and failures from cocotb's results file.

    A case listed in expected but absent from the file did not run, and counts as a failure.
    """
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"{path}: {error}") from error
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name", "")
        if not name:
            raise ValueError(f"{path}: a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name.rsplit(".", 1)[-1]] = failed
    if not outcome:
        raise ValueError(f"{path}: no test cases")
    unknown = sorted(set(outcome) - set(expected))
    if unknown:
        raise ValueError(f"{path}: cases not in the bench: {', '.join(unknown)}")
    missing = [name for name in expected if name not in outcome]
    failed = [name for name in expected if outcome.get(name)]
    return len(outcome), failed + missing


def read_reset(text):
    """Unknown output bits from the reset test's printout; both counts must be there once."""
    counts = {}
    for name, value in COUNT_LINE.findall(text):
        if name in counts:
            raise ValueError(f"{name} printed twice")
        counts[name] = int(value)
    if set(counts) != {"reset_checks", "reset_unknown_outputs"}:
        raise ValueError("reset test printout incomplete")
    if counts["reset_checks"] < 1:
        raise ValueError("reset test made no checks")
    return counts["reset_unknown_outputs"]


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = pathlib.Path(log).read_text()
    if result.returncode:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def check_rtl(out):
    """Read the RTL with Yosys read_slang and count inferred latches after proc."""
    sources = " ".join(str(path) for path in rtl_sources())
    script = (f"read_slang {sources} --top {TOPLEVEL}; proc; check -assert; "
              "tee -o latches.txt select -count t:$dlatch t:$adlatch t:$dlatchsr")
    run(["yosys", "-q", "-p", script], out / "yosys.log", out)
    count = re.search(r"(\d+) objects", (out / "latches.txt").read_text())
    if count is None:
        raise ValueError("latch count missing from the Yosys run")
    return int(count.group(1))


def reset_test(out):
    binary = out / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary)]
        + [str(path) for path in rtl_sources()] + [str(RESET_TB)], out / "reset_build.log", out)
    return read_reset(run(["vvp", "-n", str(binary)], out / "reset.log", out))


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: RTL read, cocotb cases, reset test")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / "bench"))
    args = parser.parse_args(argv)
    logging.basicConfig(stream=sys.stderr, level=logging.WARNING)

    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic: {', '.join(missing)} not found on PATH", file=sys.stderr)
        return 1

    try:
        latches = check_rtl(out)
        expected = case_names(CASES.read_text())
        runner = build(out / "cases_build")
        simulate(runner, out / "cases_build", out / "cases", "verif.cases")
        cases_run, failed = read_results(out / "cases" / "results.xml", expected)
        unknown = reset_test(out)
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    if latches:
        failed.append("rtl_latches")
    for name in failed:
        print(f"logic: {name} failed", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cases_run = {cases_run}")
    print(f"cases_listed = {len(expected)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"rtl_latches = {latches}")
    print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
