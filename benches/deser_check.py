#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deser_check.py  --  word, alignment and setup check of the deser bench
# ----------------------------------------------------------------------------
"""Decode the deser bench waveforms and print its figures.

Every instance's words are sampled at the rising edges of its CK200 while
the bench's VALID level is high. Data words are aligned once against the
PRBS7 that the bench sends, and the edge bits are then checked at the same
offset, so that an edge word shifted against its data word is counted.
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (MeasureError, align, crossings, levels_to_bits,  # noqa: E402
                     lfsr7, prbs7, read_wrdata)

INSTANCES = 4
WIDTH = 8
PATTERN_LENGTH = 254
WINDOW = 5e-9


def edge_pattern(n, seed=0x7F):
    """Edge bits of the bench, x^7 + x^4 + 1, b[k] = b[k-4] xor b[k-7]."""
    return lfsr7(n, 4, seed, "edge_pattern")


def names():
    """Vector order of the bench's wrdata line."""
    result = ["vref", "valid"]
    for instance in range(1, INSTANCES + 1):
        result.append(f"ck200_{instance}")
        result += [f"d_{bit}_{instance}" for bit in range(WIDTH - 1, -1, -1)]
        result += [f"e_{bit}_{instance}" for bit in range(WIDTH - 1, -1, -1)]
    return result


def sample(time, values, at):
    return np.interp(at, time, values)


def check_instance(waves, instance, vdd):
    """Words, data errors, edge errors and worst setup margin of one instance."""
    time = waves["time"]
    clock = waves[f"ck200_{instance}"]
    valid = waves["valid"]
    edges = crossings(time, clock, 0.5 * vdd, direction=+1)
    edges = edges[sample(time, valid, edges) > 0.5 * vdd]
    if edges.size < 3:
        raise MeasureError(f"instance {instance}: {edges.size} CK200 edges while valid")

    # words, earliest bit first
    data_words = []
    edge_words = []
    margin = np.inf
    for at in edges:
        data_words.append([levels_to_bits([sample(time, waves[f"d_{bit}_{instance}"], at)],
                                          vdd)[0] for bit in range(WIDTH)])
        edge_words.append([levels_to_bits([sample(time, waves[f"e_{bit}_{instance}"], at)],
                                          vdd)[0] for bit in range(WIDTH)])

        # setup, last output crossing ahead of this edge
        for kind in "de":
            for bit in range(WIDTH):
                wave = waves[f"{kind}_{bit}_{instance}"]
                times = crossings(time, wave, 0.5 * vdd)
                times = times[(times < at) & (times > at - WINDOW)]
                if times.size:
                    margin = min(margin, at - times.max())

    data = np.array(data_words, dtype=np.int8).reshape(-1)
    edge = np.array(edge_words, dtype=np.int8).reshape(-1)
    sent = np.tile(prbs7(127), PATTERN_LENGTH // 127 + 1)
    shift, data_errors, compared = align(sent, data, 127)
    if compared != data.size:
        raise MeasureError(f"instance {instance}: {compared} of {data.size} bits compared")
    expected = np.tile(edge_pattern(127), PATTERN_LENGTH // 127 + 1)[shift:shift + edge.size]
    edge_errors = int(np.count_nonzero(edge != expected))
    return len(edges), data_errors, edge_errors, margin


def check(path):
    """Figures of the deser bench from its wrdata file."""
    path = pathlib.Path(path)
    expected = names()
    waves = read_wrdata(path, expected)
    header = path.read_text(errors="replace").split("\n", 1)[0].split()
    if header and header[0].lower() == "time":
        found = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header[1:]]
        if found != expected:
            raise MeasureError(f"{path}: vectors {found[:4]}... differ from {expected[:4]}...")
    vdd = float(np.max(waves["vref"]))
    if not 1.0 < vdd < 1.4:
        raise MeasureError(f"{path}: supply of {vdd:.3f} V")

    words = data_errors = edge_errors = 0
    margin = np.inf
    for instance in range(1, INSTANCES + 1):
        count, errors, edge_count, setup = check_instance(waves, instance, vdd)
        words += count
        data_errors += errors
        edge_errors += edge_count
        margin = min(margin, setup)
    if not np.isfinite(margin):
        raise MeasureError(f"{path}: no output transition ahead of a CK200 edge")
    return {
        "deser_errors": data_errors,
        "deser_edge_errors": edge_errors,
        "deser_words": words,
        "deser_setup_margin_ps": margin * 1e12,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: deser_check.py deser_tb.dat", file=sys.stderr)
        return 2
    try:
        figures = check(argv[1])
    except MeasureError as error:
        print(f"deser_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
