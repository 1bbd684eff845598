#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# explain_jitter.py  --  lane crossing spread with one effect taken out
# ----------------------------------------------------------------------------
"""Rerun a finished lane run with one circuit effect removed at a time.

The lane's edge jitter counts every crossing of the summer output, while the model's
counts the channel's ISI with the taps at their settled shares. Each case here reruns
the lane deck of a run folder with one change and prints the lane's crossing spread
beside the model's for the same codes, so the difference can be split between the
edge slicers' kickback and each tap. `make lane-explain CORNER=ss`.
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import fixture, lane  # noqa: E402
from model.eye import crossing_spread  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.pulse import pulse_from_step  # noqa: E402
from model.run import UI, load_step, recorded_taps  # noqa: E402

DECK_FILES = ["lane_tb.sp", "rx_slice.spice", "cells.spice", "header.spice", "channel.spice",
              ".spiceinit", "stimulus.inc", "clocks.inc", "codes.inc"]
EDGE_SLICERS = {"XSEE": "CKQ", "XSEO": "CKQB"}
CASES = ["edge_slicers_held", "tap1_off", "tap3_off", "taps_off"]
TAP_CODES = ("tap1_code", "tap2_code", "tap3_code")


def hold_edge_slicers(text):
    """rx_slice.spice with the edge slicers' clock pins tied to VSS, so they never fire."""
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in EDGE_SLICERS:
            if len(fields) < 4 or fields[3] != EDGE_SLICERS[fields[0]]:
                raise lane.BenchError(f"rx_slice.spice: {fields[0]} is not clocked by "
                                      f"{EDGE_SLICERS[fields[0]]}")
            fields[3] = "VSS"
            lines[number] = " ".join(fields)
            found[fields[0]] = found.get(fields[0], 0) + 1
    if found != {name: 1 for name in EDGE_SLICERS}:
        raise lane.BenchError(f"rx_slice.spice: expected one each of {sorted(EDGE_SLICERS)}, "
                              f"found {found}")
    return "\n".join(lines) + "\n"


def case_codes(codes, case):
    """The run's codes with the taps that the case takes out set to zero."""
    changed = dict(codes)
    if case in ("tap1_off", "taps_off"):
        changed["tap1_code"] = 0
    if case in ("tap3_off", "taps_off"):
        changed["tap3_code"] = 0
    if case == "taps_off":
        changed["tap2_code"] = 0
    return changed


def run_cases(codes):
    """Cases worth a lane deck. tap3_off repeats the run as it was when tap-3 ran at code 0."""
    if codes.get("tap3_code", 0) == 0:
        return [case for case in CASES if case != "tap3_off"]
    return list(CASES)


def supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", header, re.M)
    if not match:
        raise lane.BenchError("header.spice: no .param vdd")
    return float(match.group(1))


def run_case(run, out, case, codes, vdd):
    folder = out / case
    folder.mkdir(parents=True, exist_ok=True)
    for name in DECK_FILES:
        source = run / name
        if not source.is_file():
            raise lane.BenchError(f"{source}: no such file, so the run folder is not a finished lane run")
        shutil.copy(source, folder / name)
    if case == "edge_slicers_held":
        (folder / "rx_slice.spice").write_text(hold_edge_slicers((run / "rx_slice.spice").read_text()))
    changed = case_codes(codes, case)
    fixture.write_codes(folder, changed)

    _, cpu = lane.ngspice(folder, "lane_tb.sp")
    sent = measure.prbs7(fixture.lane_bits(codes))
    wave = measure.read_wrdata(folder / "lane.dat", fixture.LANE_NODES)
    words = fixture.lane_words(wave, sent, changed, vdd)
    result = fixture.judge_lane(wave, sent, changed, vdd, words)
    return changed, result, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a finished lane run (spec/lane/CORNER of signoff)")
    parser.add_argument("--out", required=True, help="folder for the cases' decks and waveforms")
    parser.add_argument("-j", "--jobs", type=int, default=len(CASES))
    args = parser.parse_args(argv)

    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        codes = json.loads((run / "codes.json").read_text())
        taps, _ = recorded_taps(codes, run / "blocks.json")
        vdd = supply((run / "header.spice").read_text())
        figures = lane.parse_figures((run / lane.FIGURES_FILE).read_text())
        if "edge_jitter_ui" not in figures:
            raise lane.BenchError(f"{run}: no edge_jitter_ui, so the lane deck did not finish")
        t, s = load_step(run / "step.csv")
        pulse = pulse_from_step(t, s, UI)
        phase = codes["cki_phase_s"]

        def model_spread(case_codes_):
            taps_codes = tuple(case_codes_.get(key, 0) for key in TAP_CODES)
            return crossing_spread(pulse, UI, phase, taps_codes, taps, prbs(7))

        cases = run_cases(codes)
        if "tap3_off" not in cases:
            print("explain_jitter.py: tap-3 ran at code 0, so tap3_off would repeat the run and is "
                  "not run", file=sys.stderr)

        lane.emit({"as_run_lane_edge_jitter_ui": figures["edge_jitter_ui"],
                   "as_run_model_edge_jitter_ui": model_spread(codes)})
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = {case: pool.submit(run_case, run, out, case, codes, vdd) for case in cases}
            for case in cases:
                changed, result, cpu = jobs[case].result()
                lane.emit({f"{case}_lane_edge_jitter_ui": result["edge_jitter_ui"],
                           f"{case}_model_edge_jitter_ui": model_spread(changed),
                           f"{case}_prbs_errors": result["prbs_errors"],
                           f"{case}_cpu_s": cpu})
    except (lane.BenchError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"explain_jitter.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
