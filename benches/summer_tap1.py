#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# summer_tap1.py  --  tap-1 settling of the summer, command bench
# ----------------------------------------------------------------------------
"""Command bench of signoff/summer.toml.

The summer comes from $SIGNOFF_NETLIST, extracted once drawn, and its neighbours from their
schematics in spice/. Every value printed as `name = number` is a figure.
"""
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from measure.error import as_time, as_vector  # noqa: E402
from benches.cpu_shares import print_bench_cpu  # noqa: E402
from benches.lane import BenchError, emit, ngspice, stage, yield_to_lanes  # noqa: E402

NEIGHBOURS = ["bias", "clkbuf", "slicer", "slicebuf", "tap2", "tap3"]
NEIGHBOURS_FILE = "neighbours.spice"
DECK = "summer_tap1.sp"
WAVES = "summer_tap1.dat"
NODES = ["vdd", "cki", "ckib", "ckid", "ckidb", "dep", "den", "dop", "don", "sump", "sumn"]
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]

FINAL_AFTER = 600e-12
BAND = 0.1
MIN_STEP = 0.05

# tap-1 steps of the deck's stimulus: selection, CKI cycle, input (mV)
STEPS = [("de", 2, -30), ("de", 3, 30), ("de", 4, -150),
         ("do", 5, -30), ("do", 6, 30), ("do", 7, -150)]

# clock edge, select copy, latch outputs
SELECTIONS = {
    "de": ("cki", "ckid", "dep", "den"),
    "do": ("ckib", "ckidb", "dop", "don"),
}


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def neighbours(run):
    """Write the schematics of the summer's neighbours into one include file."""
    parts = []
    for cell in NEIGHBOURS:
        path = ROOT / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"missing {path}")
        parts.append(path.read_text())
    (run / NEIGHBOURS_FILE).write_text("\n".join(parts) + "\n")


def prepare(environ):
    for name in ENVIRONMENT:
        if not environ.get(name):
            raise BenchError(f"{name} is not set, so the bench was not started by signoff")
    run = pathlib.Path(environ["SIGNOFF_DIR"])
    if not run.is_dir():
        raise BenchError(f"missing run folder {run}")
    stage(run)
    neighbours(run)
    shutil.copy(ROOT / "benches" / DECK, run / DECK)
    return run


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def first_crossing(t, v, level, after, what, directions=(1, -1)):
    """First crossing of level after `after`, as (time, +1 rising or -1 falling)."""
    best = None
    for direction in directions:
        times = measure.crossings(t, v, level, direction)
        times = times[times > after]
        if times.size and (best is None or times[0] < best[0]):
            best = (float(times[0]), direction)
    if best is None:
        kind = "rising edge" if directions == (1,) else "crossing"
        raise measure.MeasureError(f"{what}: no {kind} of {level:.3f} V after "
                                   f"{after * 1e12:.1f} ps")
    return best


def first_rise(t, v, level, after, what):
    return first_crossing(t, v, level, after, what, directions=(1,))[0]


def data_crossing(t, p, n, after, level, what="latch"):
    """Zero crossing of P - N after `after`, the decision (+1 for P high) and the P to N skew.

    The skew is P's mid-swing crossing less N's. Before the crossing the latch must hold the
    other decision with at least `level` between its outputs.
    """
    t = as_time(t)
    difference = as_vector(p, f"{what} P") - as_vector(n, f"{what} N")
    try:
        start, decision = first_crossing(t, difference, 0.0, after, f"{what} P - N")
    except measure.MeasureError:
        raise measure.MeasureError(f"{what}: P and N do not cross each other after "
                                   f"{after * 1e12:.1f} ps") from None
    held = float(measure.sample(t, difference, [after])[0])
    if held * decision > -level:
        raise measure.MeasureError(f"{what}: P - N was {held * 1e3:.0f} mV before the crossing, "
                                   f"not a held decision")
    tp, _ = first_crossing(t, p, level, after, f"{what} P")
    tn, _ = first_crossing(t, n, level, after, f"{what} N")
    return start, decision, tp - tn


def settle_time(t, v, edge, start, final_at, band=BAND):
    """Time from start to the last exit of v from the band around v(final_at), and the step.

    The step runs from v(edge) to v(final_at), and the band is band times its size on each
    side of the final value.
    """
    t = as_time(t)
    v = as_vector(v, "v")
    if not edge <= start < final_at:
        raise measure.MeasureError(f"settle_time: start {start * 1e12:.1f} ps is not between "
                                   f"the edge and the final instant")
    initial, final = measure.sample(t, v, [edge, final_at])
    step = float(final - initial)
    half = band * abs(step)
    if half <= 0:
        raise measure.MeasureError("settle_time: the output did not step")

    inner = (t > start) & (t < final_at)
    times = np.concatenate(([start], t[inner], [final_at]))
    error = np.concatenate((measure.sample(t, v, [start]), v[inner], [final])) - final
    outside = np.abs(error) > half
    if not outside[0]:
        raise measure.MeasureError("settle_time: the output was already within the band "
                                   "when the data input crossed")

    # interpolate the last exit, at the band edge on the side it left from
    last = int(np.flatnonzero(outside)[-1])
    edge_level = np.sign(error[last]) * half
    fraction = (error[last] - edge_level) / (error[last] - error[last + 1])
    leaves = times[last] + fraction * (times[last + 1] - times[last])
    return float(leaves - start), step


def tap1_case(wave, selection, cycle, millivolts, level):
    """Settling, select lag and step size of one tap-1 step."""
    clock, select, p_name, n_name = SELECTIONS[selection]
    t = wave["time"]
    rises = measure.crossings(t, wave["cki"], level, 1)
    if rises.size < cycle:
        raise measure.MeasureError(f"CKI: {rises.size} rising edges, need {cycle}")
    edge = float(rises[cycle - 1])
    if selection != "de":
        edge = first_rise(t, wave[clock], level, edge, clock.upper())

    label = f"{selection.upper()} cycle {cycle}"
    start, decision, skew = data_crossing(t, wave[p_name], wave[n_name], edge, level, label)
    selected = first_rise(t, wave[select], level, edge, select.upper())
    settle, step = settle_time(t, wave["sump"] - wave["sumn"], edge, start, edge + FINAL_AFTER)

    # d = +1 with a positive code pulls OUTP - OUTN down
    wanted = 1 if millivolts > 0 else -1
    if decision != wanted:
        raise measure.MeasureError(f"{label}: the latch decided {decision:+d} on "
                                   f"{millivolts:+d} mV")
    if np.sign(step) != -decision:
        raise measure.MeasureError(f"{label}: the tap-1 step has the wrong sign")
    if abs(step) < MIN_STEP:
        raise measure.MeasureError(f"{label}: tap-1 step of {step * 1e3:.1f} mV, "
                                   f"need {MIN_STEP * 1e3:.0f}")
    return {"settle": settle, "lag": selected - start, "step": abs(step), "skew": skew}


def tap1_figures(wave, steps=STEPS):
    """Figures of each selection and input size, and the worst settling, tap1_settle_ps."""
    missing = [name for name in ["time"] + NODES if name not in wave]
    if missing:
        raise measure.MeasureError(f"waveform lacks {', '.join(missing)}")
    level = float(wave["vdd"][0]) / 2

    groups = {}
    for selection, cycle, millivolts in steps:
        case = tap1_case(wave, selection, cycle, millivolts, level)
        groups.setdefault(f"{selection}{abs(millivolts)}", []).append(case)

    figures = {}
    for name, cases in groups.items():
        figures[f"tap1_settle_{name}_ps"] = max(case["settle"] for case in cases) * 1e12
        figures[f"ckid_lag_{name}_ps"] = max(case["lag"] for case in cases) * 1e12
        figures[f"tap1_step_{name}_mv"] = min(case["step"] for case in cases) * 1e3
    every = [case for cases in groups.values() for case in cases]
    figures["ckid_lag_max_ps"] = max(case["lag"] for case in every) * 1e12
    figures["latch_skew_max_ps"] = max(abs(case["skew"]) for case in every) * 1e12
    figures["tap1_settle_ps"] = max(case["settle"] for case in every) * 1e12
    return figures


# ----------------------------------------------------------------------------

def main():
    yield_to_lanes()
    try:
        run = prepare(os.environ)
        _, cpu = ngspice(run, DECK)
        wave = measure.read_wrdata(run / WAVES, NODES)
        figures = tap1_figures(wave)
        figures["summer_tap1_cpu_s"] = cpu
        emit(figures, run)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"summer_tap1: {error}", file=sys.stderr)
        print("summer_tap1: measurement failed", file=sys.stderr)
        return 1
    finally:
        print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
