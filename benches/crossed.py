#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossed.py  --  one block deck at one crossed corner
# ----------------------------------------------------------------------------
"""Command bench of benches/crossed.toml: `crossed.py DECK`.

Every figure is printed before a failure is reported, so that a corner that
misses still leaves its numbers in the log.
"""
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import check_kit  # noqa: E402
from benches.lane import BenchError, parse_figures, stage  # noqa: E402

DECKS = ["frontend_tb.sp", "summer_tb.sp", "slicer_tb.sp", "slicer_aperture.sp", "clkbuf_tb.sp",
         "tap1_loop.sp", "deser_tb.sp"]
FAILURE = re.compile(r"\berror\b|\bfailed\b|no such vector|timestep too small|did not bracket", re.I)


def prepare(run, deck):
    stage(run)
    shutil.copy(ROOT / "benches" / deck, run / deck)


def failures_of(text):
    return [line.strip() for line in text.splitlines()
            if FAILURE.search(line) and not line.lstrip().startswith("*")]


def run_deck(run, deck):
    """Run the deck, print its figures and CPU seconds; return the failure lines."""
    env = dict(os.environ, PDK=check_kit.KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run / (deck + ".log")).write_text(log)

    for name, value in parse_figures(result.stdout).items():
        print(f"{name} = {value:.6g}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"ngspice_cpu_s = {cpu:.1f}")

    bad = failures_of(log)
    if result.returncode != 0:
        bad.insert(0, f"ngspice exit {result.returncode}")
    if not parse_figures(result.stdout):
        bad.append(f"{deck} printed no figure")
    return bad


def check_deser(run):
    """Decode the deserialiser's words; return the failure lines."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "deser_check.py"),
                             str(run / "deser_tb.dat")], capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        return [f"deser_check exit {result.returncode}: {result.stderr.strip()}"]
    return []


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        print(f"usage: crossed.py {{{'|'.join(DECKS)}}}", file=sys.stderr)
        return 2
    deck = argv[1]
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])

    try:
        prepare(run, deck)
    except BenchError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    bad = run_deck(run, deck)
    if deck == "deser_tb.sp" and not bad:
        bad += check_deser(run)
    sys.stdout.flush()

    if bad:
        print(f"crossed: {deck} at {os.environ.get('SIGNOFF_CORNER', '?')} failed:", file=sys.stderr)
        for line in bad[:10]:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
