#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# explain_jitter.py  --  lane crossing spread with one effect taken out
# ----------------------------------------------------------------------------
"""Rerun a finished lane run with one change at a time and split its crossing spread.

The lane's edge jitter counts every crossing of the summer output, while the model's
counts the channel's ISI with the taps at their settled shares. Each case reruns the
lane deck of a run folder with one change (the data inverted, the edge slicers held,
a tap at code 0) and prints the lane's crossings beside the model's spread for the
same codes and bits, so the difference can be split between the circuit, the edge
slicers' kickback and each tap. `make lane-explain CORNER=ss`.
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import fixture, lane  # noqa: E402
from measure.error import as_bits, as_vector, same_length  # noqa: E402
from model.eye import crossing_spread  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.pulse import pulse_from_step  # noqa: E402
from model.responses import load_responses  # noqa: E402
from model.run import UI, load_step, recorded_taps  # noqa: E402

DECK_FILES = ["lane_tb.sp", "rx_slice.spice", "cells.spice", "header.spice", "channel.spice",
              ".spiceinit", "stimulus.inc", "clocks.inc", "codes.inc"]
EDGE_SLICERS = {"XSEE": "CKQ", "XSEO": "CKQB"}
CASES = ["as_run", "data_inverted", "edge_slicers_held", "tap1_off", "tap2_off", "tap3_off", "taps_off"]
TAP_CODES = ("tap1_code", "tap2_code", "tap3_code")
HISTORY_BITS = 16
MIN_FIT = 16


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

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
    for number, key in enumerate(TAP_CODES, start=1):
        if case in (f"tap{number}_off", "taps_off"):
            changed[key] = 0
    return changed


def run_cases(codes, wanted=None):
    """Cases worth running, in CASES order. tapN_off repeats the run where tap-N ran at code 0."""
    wanted = list(CASES) if wanted is None else list(wanted)
    unknown = sorted(set(wanted) - set(CASES))
    if unknown:
        raise lane.BenchError(f"unknown cases {unknown}; the cases are {CASES}")
    idle = {f"tap{number}_off" for number, key in enumerate(TAP_CODES, start=1) if codes.get(key, 0) == 0}
    return [case for case in CASES if case in wanted and case not in idle]


def inverted(sent):
    """Every bit of sent inverted."""
    return 1 - as_bits(sent, "sent")


def case_bits(sent, case):
    return inverted(sent) if case == "data_inverted" else np.asarray(sent)


def supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", header, re.M)
    if not match:
        raise lane.BenchError("header.spice: no .param vdd")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Baseline wander
# ----------------------------------------------------------------------------

def decided_bits(sent, received, index):
    """The sent bits with every bit that the lane decided put in its place."""
    decided = as_bits(sent, "sent").copy()
    received = as_bits(received, "received")
    index = as_vector(index, "index")
    same_length(received, index, "received, index")
    inside = (index >= 0) & (index < decided.size)
    decided[index[inside].astype(int)] = received[inside]
    return decided


def history_means(bits, edges, count=HISTORY_BITS):
    """Mean symbol (+-1) of the count bits up to and including bit k, for each edge k."""
    symbols = 2.0 * as_bits(bits, "bits") - 1.0
    edges = np.asarray(as_vector(edges, "edges"), dtype=int)
    if count < 1:
        raise measure.MeasureError(f"history of {count} bits")
    if np.any(edges - count + 1 < 0) or np.any(edges >= symbols.size):
        raise measure.MeasureError(f"edges {edges.min()} to {edges.max()} need bits outside "
                                   f"0 to {symbols.size - 1} for a history of {count}")
    sums = np.concatenate([[0.0], np.cumsum(symbols)])
    return (sums[edges + 1] - sums[edges + 1 - count]) / count


def wander_fit(phase, direction, history):
    """Fit of each crossing's direction-signed phase to the mean of the bits before it.

    A wander of the summer output's baseline moves rising crossings one way and falling
    ones the other, so the phase is fitted by least squares as a common offset, plus the
    direction (+1 rising, -1 falling) times a split and times the slope on the history's
    mean. The offset is fitted too because a sampling clock off the crossings' centre
    would otherwise turn into a split of alternating sign. Returns the correlation of the
    direction-signed phase (offset removed) with the history, the slope in UI per unit of
    mean, and the peak-to-peak spread of the phases with the fitted wander about the
    history's average taken out.
    """
    phase = as_vector(phase, "phase", MIN_FIT)
    direction = as_vector(direction, "direction", MIN_FIT)
    history = as_vector(history, "history", MIN_FIT)
    same_length(phase, direction, "phase, direction")
    same_length(phase, history, "phase, history")
    if not np.all(np.abs(direction) == 1):
        raise measure.MeasureError("direction: values other than +1 and -1")
    if np.ptp(history) == 0 or np.ptp(direction) == 0:
        raise measure.MeasureError("wander fit: the history or the directions do not vary")

    terms = np.column_stack([np.ones_like(phase), direction, direction * history])
    (offset, _, slope), _, rank, _ = np.linalg.lstsq(terms, phase, rcond=None)
    if rank < 3:
        raise measure.MeasureError("wander fit: the history follows the direction alone")
    signed = direction * (phase - offset)
    if np.ptp(signed) == 0:
        raise measure.MeasureError("wander fit: the phases do not vary")
    correlation = float(np.corrcoef(history, signed)[0, 1])
    removed = phase - direction * slope * (history - history.mean())
    return correlation, float(slope), float(np.ptp(removed))


def split_parts(as_run, data_inverted):
    """Rising-minus-falling split of the summer output, into the circuit's and the pattern's.

    Inverting every bit turns each rising crossing into a falling one with a mirrored
    history, so a split made by the pattern changes sign, while one made by the circuit
    (an offset, unequal rising and falling edges) keeps it. Both splits are rising minus
    falling in their own run. Returns (circuit, pattern).
    """
    return (as_run + data_inverted) / 2, (as_run - data_inverted) / 2


def judge_case(wave, sent, codes, vdd):
    """Lane figures of one case and the wander fit of its crossings in the compared window."""
    words = fixture.lane_words(wave, sent, codes, vdd)
    figures = fixture.judge_lane(wave, sent, codes, vdd, words)
    _, received, _, index, _, _ = words

    t = wave["time"]
    v = wave["sump"] - wave["sumn"]
    window = (t > figures["window_start_ns"] * 1e-9) & (t < figures["window_stop_ns"] * 1e-9)
    edge_clock = fixture.DATA_START + codes["cki_phase_s"] + UI / 2
    edge, phase, direction = measure.edge_phases(t[window], v[window], UI, edge_clock)
    history = history_means(decided_bits(sent, received, index), edge)
    correlation, slope, spread = wander_fit(phase, direction, history)
    figures.update(wander_correlation=correlation, wander_slope_ui=slope, wander_removed_jitter_ui=spread)
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(run, out, case, codes, sent, vdd):
    """Figures of one case and its deck's CPU seconds; as_run reads the run's own waveform."""
    changed = case_codes(codes, case)
    bits = case_bits(sent, case)
    if case == "as_run":
        wave = measure.read_wrdata(run / "lane.dat", fixture.LANE_NODES)
        figures = lane.parse_figures((run / lane.FIGURES_FILE).read_text())
        return changed, judge_case(wave, bits, changed, vdd), figures["lane_cpu_s"]

    folder = out / case
    folder.mkdir(parents=True, exist_ok=True)
    for name in DECK_FILES:
        shutil.copy(run / name, folder / name)
    if case == "edge_slicers_held":
        (folder / "rx_slice.spice").write_text(hold_edge_slicers((run / "rx_slice.spice").read_text()))
    if case == "data_inverted":
        (folder / "stimulus.inc").write_text(fixture.lane_stimulus(bits, codes))
    fixture.write_codes(folder, changed)

    _, cpu = lane.ngspice(folder, "lane_tb.sp")
    wave = measure.read_wrdata(folder / "lane.dat", fixture.LANE_NODES)
    return changed, judge_case(wave, bits, changed, vdd), cpu


def check_run(run, codes, sent):
    """The run folder holds a finished lane deck whose stimulus this fixture would write."""
    for name in DECK_FILES + ["lane.dat", "codes.json", "blocks.json", "step.csv", lane.FIGURES_FILE]:
        if not (run / name).is_file():
            raise lane.BenchError(f"{run / name}: no such file, so the run folder is not a finished lane run")
    figures = lane.parse_figures((run / lane.FIGURES_FILE).read_text())
    if "edge_jitter_ui" not in figures or "lane_cpu_s" not in figures:
        raise lane.BenchError(f"{run}: no edge_jitter_ui or lane_cpu_s, so the lane deck did not finish")
    if (run / "stimulus.inc").read_text() != fixture.lane_stimulus(sent, codes):
        raise lane.BenchError(f"{run}/stimulus.inc is not the one this fixture writes for the run's "
                              f"codes, so the run is of another lane window")


def print_table(rows, split):
    """The figures of every case in one table, after the figures themselves."""
    columns = [("lane_edge_jitter_ui", "lane UI", 7, ".3f"), ("model_edge_jitter_ui", "model UI", 8, ".3f"),
               ("edge_mean_rise_ui", "rise UI", 8, "+.4f"), ("edge_mean_fall_ui", "fall UI", 8, "+.4f"),
               ("edge_rise_minus_fall_ui", "split UI", 8, "+.4f"), ("summer_mean_mv", "mean mV", 7, "+.2f"),
               ("wander_correlation", "corr", 6, "+.2f"), ("wander_slope_ui", "slope UI", 8, "+.4f"),
               ("wander_removed_jitter_ui", "rest UI", 7, ".3f"), ("prbs_errors", "errors", 6, ".0f"),
               ("cpu_s", "CPU s", 6, ".0f")]
    print(f"{'case':<18}" + "".join(f" {title:>{width}}" for _, title, width, _ in columns))
    for case, figures in rows.items():
        print(f"{case:<18}" + "".join(f" {format(figures[key], form):>{width}}" for key, _, width, form in columns))
    if split is not None:
        print(f"split kept by the circuit {split[0]:+.4f} UI, by the pattern {split[1]:+.4f} UI")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a finished lane run (spec/lane/CORNER of signoff)")
    parser.add_argument("--out", required=True, help="folder for the cases' decks and waveforms")
    parser.add_argument("--cases", nargs="*", help=f"cases to run (default all: {' '.join(CASES)})")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        codes = json.loads((run / "codes.json").read_text())
        sent = measure.prbs7(fixture.lane_bits(codes))
        check_run(run, codes, sent)
        taps, blocks = recorded_taps(codes, run / "blocks.json")
        offset = blocks["summer_offset_mv"] * 1e-3
        responses = None
        if (run / lane.RESPONSES_FILE).is_file():
            responses = load_responses(run / lane.RESPONSES_FILE)
        else:
            print(f"explain_jitter.py: {run} holds no {lane.RESPONSES_FILE}, so the model's taps "
                  f"hold their settled shares at the edge", file=sys.stderr)
        vdd = supply((run / "header.spice").read_text())
        t, s = load_step(run / "step.csv")
        pulse = pulse_from_step(t, s, UI)
        phase = codes["cki_phase_s"]

        def model_spread(changed, case):
            taps_codes = tuple(changed.get(key, 0) for key in TAP_CODES)
            return crossing_spread(pulse, UI, phase, taps_codes, taps, case_bits(prbs(7), case),
                                   responses, offset)

        cases = run_cases(codes, args.cases or None)
        skipped = [case for case in (args.cases or CASES) if case not in cases]
        if skipped:
            print(f"explain_jitter.py: {', '.join(skipped)} would repeat the run, whose code is 0 "
                  f"there, and is not run", file=sys.stderr)

        rows = {}
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            jobs = {case: pool.submit(run_case, run, out, case, codes, sent, vdd) for case in cases}
            for case in cases:
                changed, result, cpu = jobs[case].result()
                row = {key: result[key] for key in ("edge_mean_rise_ui", "edge_mean_fall_ui",
                                                    "edge_rise_minus_fall_ui", "summer_mean_mv",
                                                    "wander_correlation", "wander_slope_ui",
                                                    "wander_removed_jitter_ui", "prbs_errors")}
                row = {"lane_edge_jitter_ui": result["edge_jitter_ui"],
                       "model_edge_jitter_ui": model_spread(changed, case)} | row | {"cpu_s": cpu}
                lane.emit({f"{case}_{key}": value for key, value in row.items()})
                rows[case] = row

        split = None
        if "as_run" in rows and "data_inverted" in rows:
            split = split_parts(rows["as_run"]["edge_rise_minus_fall_ui"],
                                rows["data_inverted"]["edge_rise_minus_fall_ui"])
            lane.emit({"split_circuit_ui": split[0], "split_pattern_ui": split[1]})
        print_table(rows, split)
    except (lane.BenchError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"explain_jitter.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
