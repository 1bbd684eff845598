#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py  --  block benches, model and transistor lane at one corner
# ----------------------------------------------------------------------------
"""Command bench of signoff: `lane.py blocks` or `lane.py lane`.

blocks runs the block decks and the slice's step response at the corner, builds
the model from them and adapts on it. lane does the same and then runs the whole
transistor lane with the model's codes and compares the bits.
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from benches import fixture  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Decks that the model needs run in both benches, the others in blocks only. The deserialiser's
# own bench takes 10 to 16 minutes a corner, so it is a make target (make deser); the lane checks
# the same alignment on its own words at every corner.
MODEL_DECKS = ["summer_tb.sp", "slicer_tb.sp", "tap1_loop.sp"]
BLOCKS_ONLY = ["frontend_tb.sp", "clkbuf_tb.sp"]
WORKERS = 2


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder and ngspice
# ----------------------------------------------------------------------------

def prepare(run):
    """Put header, cells, start-up file and the top-level netlists in the run folder."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source.is_file():
            raise BenchError(f"missing {source}")
        if source.resolve() != (run / name).resolve():
            shutil.copy(source, run / name)

    init = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    (run / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    shutil.copy(ROOT / "spice" / "rx_slice.spice", run / "rx_slice.spice")
    shutil.copy(ROOT / "channel" / "channel.spice", run / "channel.spice")


def ngspice(run, deck_name):
    """Run one deck in the run folder; return its figures. Any ngspice error fails."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / (deck_name + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|no such vector|timestep too small", line, re.I)
           and not line.lstrip().startswith("*")]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or log[-800:]
        raise BenchError(f"ngspice {deck_name} failed (exit {result.returncode}):\n{tail}")
    return parse_figures(result.stdout)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

def block_benches(run, decks):
    for deck in decks:
        shutil.copy(ROOT / "benches" / deck, run / deck)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda deck: ngspice(run, deck), decks))

    figures = {}
    for deck, result in zip(decks, results):
        if not result:
            raise BenchError(f"{deck} printed no figure")
        emit(result)
        figures.update(result)

    return figures


def step_response(run, corner):
    """Step response of the whole slice at the summer output, clock ripple removed."""
    vdd = corner["vdd"]
    decks = {"step": fixture.step_deck(vdd, step=True), "flat": fixture.step_deck(vdd, step=False)}
    for name, text in decks.items():
        (run / f"{name}.sp").write_text(text)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda name: ngspice(run, f"{name}.sp"), decks))
    waves = {name: measure.read_wrdata(run / f"{name}.dat", ["sump", "sumn", "ckip", "cki"])
             for name in decks}
    latency = fixture.clock_latency(waves["flat"], vdd)

    step, flat = waves["step"], waves["flat"]
    grid = np.arange(fixture.STEP_AT - 4 * fixture.UI, step["time"][-1], fixture.UI / 64)
    ys = np.interp(grid, step["time"], step["sump"] - step["sumn"])
    yf = np.interp(grid, flat["time"], flat["sump"] - flat["sumn"])
    settled = (flat["time"] > fixture.STEP_AT) & (flat["time"] < fixture.STEP_AT + 8e-9)
    baseline = float(np.mean((flat["sump"] - flat["sumn"])[settled]))
    s = ys - yf + baseline
    t = grid - fixture.STEP_AT
    lines = ["time_s,volts"] + [f"{a:.6e},{b:.6e}" for a, b in zip(t, s)]
    (run / "step.csv").write_text("\n".join(lines) + "\n")

    result = {
        "clock_latency_ps": latency * 1e12,
        "step_baseline_mv": baseline * 1e3,
        "step_final_mv": float(s[-1]) * 1e3,
        "summer_out_cm_v": float(np.mean((flat["sump"] + flat["sumn"])[settled]) / 2),
    }
    emit(result)
    return result


def run_model(run, blocks):
    (run / "blocks.json").write_text(json.dumps(blocks, indent=1, sort_keys=True))
    result = subprocess.run([sys.executable, "-m", "model.run", "--step", str(run / "step.csv"),
                             "--blocks", str(run / "blocks.json"), "--out", str(run / "codes.json")],
                            cwd=ROOT, capture_output=True, text=True)
    (run / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("model failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    figures = parse_figures(result.stdout)
    emit(figures)
    return json.loads((run / "codes.json").read_text())


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------

def lane(run, corner, codes, latency, bits_total):
    vdd = corner["vdd"]
    sent = measure.prbs7(bits_total)
    (run / "lane.sp").write_text(fixture.lane_deck(vdd, sent, codes, latency))
    ngspice(run, "lane.sp")
    names = ["sump", "sumn", "cki", "ck200", "ivdd"] + fixture.WORD_NODES
    wave = measure.read_wrdata(run / "lane.dat", names)
    result = fixture.judge_lane(wave, sent, codes, vdd)
    emit(result)
    return result


# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--bits", type=int, default=fixture.LANE_BITS)
    args = parser.parse_args()

    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    try:
        prepare(run)
        blocks = block_benches(run, MODEL_DECKS + (BLOCKS_ONLY if args.bench == "blocks" else []))
        step = step_response(run, corner)
        blocks.update(step)
        codes = run_model(run, blocks)
        if args.bench == "lane":
            lane(run, corner, codes, step["clock_latency_ps"] * 1e-12, args.bits)
    except (BenchError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
