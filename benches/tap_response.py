#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tap_response.py  --  each tap's response at the summer output
# ----------------------------------------------------------------------------
"""Tap responses in time from the waveforms of tap1_loop.sp, for the model.

`tap_response.py RUN_FOLDER` reads the deck's wave files in the folder, writes
tap_responses.json beside them and prints its figures.
"""
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches.fixture import UI  # noqa: E402
from model.responses import PAIRS, grid, pair_key  # noqa: E402

OUTPUT = "tap_responses.json"
COLUMNS = {"sum": "v(sump)-v(sumn)", "cki": "v(cki)", "ckib": "v(ckib)", "ckq": "v(ckq)",
           "ckqb": "v(ckqb)"}
TAU = grid(UI)
SETTLED_AFTER = 600e-12
PAIR_NAMES = {(-1, 1): "rise", (1, -1): "fall", (1, 1): "repeat_high", (-1, -1): "repeat_low"}

# DE inputs of the deck by CKI rising edge, each decision repeated by DO
INPUTS_MV = [30, -30, 150, -10, 30]
FIRST_EDGE = 2

# tap, wave file, code, delay in bits, CKI cycles whose edges are read
TAPS = {
    "tap1": ("tap1_wave.dat", -23, 1, [2, 5]),
    "tap2": ("tap2_wave.dat", -23, 2, [2, 3]),
    "tap3": ("tap3_wave.dat",  63, 3, [3, 4]),
}

# Tap-1's latch time follows the input. The lane's data samples lie beyond the eye's
# half height (157 to 180 mV), so the model takes tap-1 at the deck's 150 mV decision,
# CKI cycle 3 and the DO repeat after it. The deck has no falling 150 mV decision, so the
# fall and the low repeat are the 30 mV ones moved by what the larger input moves the
# rise and the high repeat, mirrored.
TAP1_INPUT_MV = 150
TAP1_LARGE_CYCLE = 3

# A settled step under |code| times this is missing. It is half the step at a little
# under the least LSB of the three corners.
LEAST_LSB_MV = {"tap1": 1.8, "tap2": 0.9, "tap3": 0.5}


# ----------------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------------

def read_wave(path):
    """The deck's columns of one wave file by their short names, with time."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = next((line.split() for line in lines if line.strip()), [])
    if not header or header[0].lower() != "time":
        raise measure.MeasureError(f"{path}: no line of vector names (set wr_vecnames)")
    missing = [name for name in COLUMNS.values() if name not in header[1:]]
    if missing:
        raise measure.MeasureError(f"{path}: missing column {', '.join(missing)}")

    table = measure.read_wrdata(path, header[1:])
    wave = {short: table[name] for short, name in COLUMNS.items()}
    wave["time"] = table["time"]
    return wave


def clock_rises(wave, name, what):
    """50 % rising crossings of one clock, its rails taken from the record."""
    low, high = np.percentile(wave[name], [5, 95])
    if high - low < 0.5:
        raise measure.MeasureError(f"{what}: {name.upper()} swings {high - low:.2f} V, not a clock")
    return measure.crossings(wave["time"], wave[name], 0.5 * (low + high), direction=1)


# ----------------------------------------------------------------------------
# Decisions and edges
# ----------------------------------------------------------------------------

def decisions():
    """Decided bits in order DE, DO of CKI cycle 1, then of cycle 2 and on."""
    bits = []
    for amplitude in INPUTS_MV:
        bits += [int(np.sign(amplitude))] * 2
    return bits


def tap_edges(lag, cycles):
    """(clock, CKI cycle, pair) at the first edge of each pair among the cycles' edges.

    At the deciding edge of bit m the tap steps from d[m - lag] to d[m - lag + 1].
    """
    bits = decisions()
    found = {}
    for cycle in cycles:
        for offset, clock in enumerate(("cki", "ckib")):
            m = 2 * (cycle - 1) + offset
            if m - lag < 0 or cycle < FIRST_EDGE:
                continue
            pair = (bits[m - lag], bits[m - lag + 1])
            found.setdefault(pair, (clock, cycle, pair))
    missing = [pair for pair in PAIRS if pair not in found]
    if missing:
        raise measure.MeasureError(f"CKI cycles {cycles} give no pair {missing}")
    return [found[pair] for pair in PAIRS]


def edge_time(wave, clock, cycle, what):
    """The CKI rise of a cycle, or the first CKIB rise after it."""
    rises = clock_rises(wave, "cki", what)
    if rises.size < cycle:
        raise measure.MeasureError(f"{what}: CKI rising edge {cycle} not found "
                                   f"({rises.size} in the record)")
    start = rises[cycle - 1]
    if clock == "cki":
        return float(start)
    later = clock_rises(wave, "ckib", what)
    later = later[later > start]
    if not later.size or later[0] - start > 2 * UI:
        raise measure.MeasureError(f"{what}: no CKIB rising edge within 2 UI of CKI edge {cycle}")
    return float(later[0])


def clock_delay(wave, late, early, what):
    """Mean of each rise of `late` less the rise of `early` before it, from CKI cycle 2 on."""
    starts = clock_rises(wave, early, what)
    if starts.size < FIRST_EDGE:
        raise measure.MeasureError(f"{what}: {early.upper()} has {starts.size} rising edges")
    starts = starts[FIRST_EDGE - 1:]
    ends = clock_rises(wave, late, what)
    ends = ends[ends > starts[0]]
    if not ends.size:
        raise measure.MeasureError(f"{what}: no {late.upper()} rise after {early.upper()}")
    delays = ends - starts[np.searchsorted(starts, ends) - 1]
    delay = float(np.mean(delays))
    if not 0 < delay < UI:
        raise measure.MeasureError(f"{what}: {late.upper()} rises {delay * 1e12:.0f} ps after "
                                   f"{early.upper()}, not within one UI")
    return delay


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def sample(wave, instants, what):
    instants = np.asarray(instants, dtype=float)
    t = wave["time"]
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise measure.MeasureError(f"{what}: window {instants.min() * 1e9:.3f} to "
                                   f"{instants.max() * 1e9:.3f} ns runs off the record "
                                   f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return np.interp(instants, t, wave["sum"])


def tap_response(wave, tap, code, lag, cycles, what):
    """Step in mV and g(tau) of each pair, normalised to the settled levels.

    With a negative code d = +1 raises v(sump) - v(sumn), with a positive code it
    lowers it.
    """
    edges = {pair: edge_time(wave, clock, cycle, f"{what} {clock.upper()} cycle {cycle}")
             for clock, cycle, pair in tap_edges(lag, cycles)}

    high = float(sample(wave, [edges[(-1, 1)] + SETTLED_AFTER], what)[0])
    low = float(sample(wave, [edges[(1, -1)] + SETTLED_AFTER], what)[0])
    step = high - low
    if np.sign(step) != -np.sign(code):
        raise measure.MeasureError(f"{what}: the step of d = +1 is {step * 1e3:+.1f} mV, the "
                                   f"wrong sign for code {code:+d}")
    least = abs(code) * LEAST_LSB_MV[tap]
    if abs(step) * 1e3 < least:
        raise measure.MeasureError(f"{what}: settled step {abs(step) * 1e3:.1f} mV, less than "
                                   f"{least:.1f} mV at code {code:+d}")

    middle = 0.5 * (high + low)
    pairs = {}
    for pair, edge in edges.items():
        pairs[pair] = (sample(wave, edge + TAU, what) - middle) / (high - middle)
    return step * 1e3, pairs, (middle, high)


def large_decision(wave, pairs, levels, what):
    """Tap-1's pairs for the 150 mV decision, from the 30 mV pairs and levels of tap_response."""
    middle, high = levels
    rise = (sample(wave, edge_time(wave, "cki", TAP1_LARGE_CYCLE, what) + TAU, what) - middle) / (high - middle)
    repeat = (sample(wave, edge_time(wave, "ckib", TAP1_LARGE_CYCLE, what) + TAU, what) - middle) / (high - middle)
    return {(-1, 1): rise, (1, 1): repeat,
            (1, -1): pairs[(1, -1)] - (rise - pairs[(-1, 1)]),
            (-1, -1): pairs[(-1, -1)] - (repeat - pairs[(1, 1)])}


def value_at(tau, curve, instant):
    return float(np.interp(instant, tau, curve))


def dip_pct(pair, curve):
    """Deepest excursion of a repeat toward the other level, in per cent of the tap."""
    return float(np.max(1.0 - pair[1] * curve) * 100.0)


def responses(run):
    """The file's content and the figures, from the wave files in run."""
    run = pathlib.Path(run)
    waves = {tap: read_wave(run / entry[0]) for tap, entry in TAPS.items()}

    reference = waves["tap1"]
    ckq = clock_delay(reference, "ckq", "cki", "tap1_wave.dat")
    ckqb = clock_delay(reference, "ckqb", "ckib", "tap1_wave.dat")
    result = {"ui_s": UI, "tau_s": [float(value) for value in TAU],
              "ckq_after_cki_s": ckq, "ckqb_after_ckib_s": ckqb}
    figures = {"ckq_after_cki_ps": ckq * 1e12, "ckqb_after_ckib_ps": ckqb * 1e12}

    for tap, (file, code, lag, cycles) in TAPS.items():
        step, pairs, levels = tap_response(waves[tap], tap, code, lag, cycles, file)
        entry = {"code": code}
        if tap == "tap1":
            for pair in PAIRS:
                figures[f"tap1_{PAIR_NAMES[pair]}_30mv_at_ckq"] = value_at(TAU, pairs[pair], ckq)
            pairs = large_decision(waves[tap], pairs, levels, file)
            entry["input_mv"] = TAP1_INPUT_MV
        entry["step_mv"] = step
        entry["pairs"] = {pair_key(*pair): [float(value) for value in pairs[pair]] for pair in PAIRS}
        result[tap] = entry

        figures[f"{tap}_step_mv"] = step
        for pair in PAIRS:
            figures[f"{tap}_{PAIR_NAMES[pair]}_at_ckq"] = value_at(TAU, pairs[pair], ckq)
        for pair in ((1, 1), (-1, -1)):
            figures[f"{tap}_{PAIR_NAMES[pair]}_dip_pct"] = dip_pct(pair, pairs[pair])
    return result, figures


def write(run):
    """Write tap_responses.json into run and return the figures."""
    result, figures = responses(run)
    (pathlib.Path(run) / OUTPUT).write_text(json.dumps(result, indent=1) + "\n")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: tap_response.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = write(argv[0])
    except (measure.MeasureError, OSError) as error:
        print(f"tap_response.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
