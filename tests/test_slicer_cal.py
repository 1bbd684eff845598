# ----------------------------------------------------------------------------
# test_slicer_cal.py  --  slicer calibration bench, measurement and timing
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest

from benches import slicer_cal
from benches.slicer_cal import (BOUNDARY_AT, FIRST_EDGE, INPUT_READ, PERIOD, SAMPLE_AT,
                                BenchError, NotCrossed, Sequencer, Sources, calibrate,
                                code_bits, instance, memory_thresholds, offset_from, search,
                                subckt_ports)
from model.calibration import BLANK_WORDS, OffsetSearch

VDD = 1.2


def slicer(levels, after_zero, after_one, previous=0):
    """Silent slicer with memory: it switches at after_zero or after_one by its last decision."""
    decisions = []
    for level in levels:
        threshold = after_one if previous else after_zero
        previous = 1 if level > threshold else 0
        decisions.append(previous)
    return decisions


def ramp(low, high, count):
    return [low + (high - low) * k / (count - 1) for k in range(count)]


# ----------------------------------------------------------------------------
# Switching points with memory
# ----------------------------------------------------------------------------

def up_and_down(after_zero, after_one):
    rising = ramp(-6e-3, 6e-3, 49)
    falling = ramp(6e-3, -6e-3, 49)
    up = slicer(rising, after_zero, after_one)
    down = slicer(falling, after_zero, after_one, previous=up[-1])
    return [(rising, up, 0), (falling, down, up[-1])]


@pytest.mark.parametrize("after_zero, after_one", [(-1.0e-3, 3.0e-3), (3.0e-3, -1.0e-3)])
def test_switching_points_in_both_orders(after_zero, after_one):
    found = memory_thresholds(up_and_down(after_zero, after_one))
    assert found[0] == pytest.approx(after_zero, abs=0.26e-3)
    assert found[1] == pytest.approx(after_one, abs=0.26e-3)


def test_one_rising_ramp_serves_where_a_one_raises_the_point():
    levels = ramp(-6e-3, 6e-3, 49)
    after_zero, after_one, gap = memory_thresholds([(levels, slicer(levels, -1.0e-3, 3.0e-3), 0)])
    assert after_zero == pytest.approx(-1.0e-3, abs=0.13e-3)
    assert after_one == pytest.approx(3.0e-3, abs=0.26e-3)
    assert gap == pytest.approx(0.25e-3)


def test_one_rising_ramp_misses_the_point_after_a_one_below():
    levels = ramp(-6e-3, 6e-3, 49)
    with pytest.raises(NotCrossed, match="after a one"):
        memory_thresholds([(levels, slicer(levels, 3.0e-3, -1.0e-3), 0)])


@pytest.mark.parametrize("points, gap", [
    ([(-2.0, 0), (0.0, 1), (0.5, 0), (0.6, 1), (1.0, 1)], 1.0),
    ([(-0.5, 0), (0.0, 1), (0.5, 0), (0.6, 1), (2.5, 1)], 1.0),
])
def test_resolution_is_the_larger_gap_in_both_orders(points, gap):
    levels = [x * 1e-3 for x, _ in points]
    decisions = [d for _, d in points]
    assert memory_thresholds([(levels, decisions, 0)])[2] == pytest.approx(gap * 1e-3)


def test_ramps_that_never_switch_are_not_crossed():
    levels = ramp(-6e-3, -2e-3, 17)
    with pytest.raises(NotCrossed):
        memory_thresholds([(levels, slicer(levels, -1.0e-3, 3.0e-3), 0)])


@pytest.mark.parametrize("levels", [
    [-2.0, 0.5, -0.5, 9.0, 8.0, 1.0],      # zeros and ones overlap after a zero
    [-2.0, -0.1, 0.1, 8.0, 9.0, 1.0],      # and after a one
])
def test_overlap_of_zeros_and_ones_is_the_uncertainty(levels):
    decisions = [0, 0, 1, 1, 0, 1]
    found = memory_thresholds([([x * 1e-3 for x in levels], decisions, 0)])
    assert found == pytest.approx((0.0, 8.5e-3, 0.5e-3), abs=1e-9)


@pytest.mark.parametrize("levels, decisions, previous", [
    ([0.0, 1e-3], [0], 0),
    ([0.0, 1e-3, 2e-3], [0, 2, 1], 0),
    ([0.0, math.nan, 2e-3], [0, 1, 1], 0),
    ([0.0, None, 2e-3], [0, 1, 1], 0),
    ([0.0], [1], 0),
    ([0.0, 1e-3], [0, 1], 5),
])
def test_garbled_ramps_fail(levels, decisions, previous):
    with pytest.raises(BenchError):
        memory_thresholds([(levels, decisions, previous)])


def test_no_ramp_fails():
    with pytest.raises(BenchError):
        memory_thresholds([])


# ----------------------------------------------------------------------------
# Offset sign
# ----------------------------------------------------------------------------

def test_offset_is_the_zero_level_less_the_switching_point():
    # The slicer needs +3 mV at its input to switch, so its effective offset is -3 mV.
    offset, hysteresis = offset_from(0.5e-3, 2.5e-3, 4.5e-3)
    assert offset == pytest.approx(-3.0e-3)
    assert hysteresis == pytest.approx(1.0e-3)
    offset, hysteresis = offset_from(0.5e-3, 4.5e-3, 2.5e-3)
    assert offset == pytest.approx(-3.0e-3)
    assert hysteresis == pytest.approx(-1.0e-3)


@pytest.mark.parametrize("values", [(math.nan, 0.0, 0.0), (0.0, None, 0.0), (0.0, 0.0, math.inf)])
def test_offset_of_a_missing_level_fails(values):
    with pytest.raises(BenchError):
        offset_from(*values)


# ----------------------------------------------------------------------------
# Trim word and deck
# ----------------------------------------------------------------------------

def test_trim_word_of_a_negative_code():
    levels = code_bits(-5, VDD)
    assert levels["vtrims"] == VDD
    assert [levels[f"vtrim_{bit}"] for bit in range(6)] == [VDD, 0.0, VDD, 0.0, 0.0, 0.0]


def test_trim_word_of_a_positive_code():
    levels = code_bits(34, VDD)
    assert levels["vtrims"] == 0.0
    assert [levels[f"vtrim_{bit}"] for bit in range(6)] == [0.0, VDD, 0.0, 0.0, 0.0, VDD]


@pytest.mark.parametrize("code", [64, -64, 1.5])
def test_trim_word_out_of_range_fails(code):
    with pytest.raises(BenchError):
        code_bits(code, VDD)


def test_ports_with_continuation_lines():
    text = ".subckt tap2 DEP DEN\n+ CKIE CKIEB VDD VSS w=1u\nM1 a b c d nmos\n.ends\n"
    assert subckt_ports(text) == {"tap2": ["DEP", "DEN", "CKIE", "CKIEB", "VDD", "VSS"]}


def test_instance_wires_by_port_name():
    line = instance("slicer", ["INP", "INN", "CK", "QP", "QN", "VDD", "VSS"])
    assert line == "XSLICER SUMP SUMN CKI DEP DEN VDD 0 slicer"


def test_tap3_takes_the_buffered_decisions_and_its_own_bias():
    line = instance("tap3", ["DEB", "DOB", "CKIE", "CKIEB", "TAP3S", "TAP3_0", "IB_TAP", "OUTP", "OUTN",
                             "VDD", "VSS"])
    assert line == "XTAP3 DEB DOB CKIE CKIEB TAP3S TAP3_0 IB_TAP3 SUMP SUMN VDD 0 tap3"


def test_deck_drives_every_port_of_the_project_cells():
    root = pathlib.Path(__file__).resolve().parents[1]
    cells = "\n".join((root / "spice" / f"{cell}.spice").read_text()
                      for cell in ("bias", "term", "ctle", "summer", "tap2", "tap3", "slicer", "slicebuf"))
    text = slicer_cal.deck(cells, 1e-9)
    assert "XTAP3 DEB DOB CKIE CKIEB" in text and "VDOB DOB 0 {vdd}" in text


def test_instance_with_an_undriven_port_fails():
    with pytest.raises(BenchError, match="SPARE"):
        instance("summer", ["INP", "SPARE"])


# ----------------------------------------------------------------------------
# Sources and cycle timing
# ----------------------------------------------------------------------------

def test_source_moves_along_its_edge():
    sources = Sources({"vcal": 0.0})
    sources.move("vcal", 1.2, 1e-9, edge=100e-12)
    assert sources.level("vcal", 0.5e-9) == 0.0
    assert sources.level("vcal", 1.05e-9) == pytest.approx(0.6)
    assert sources.level("vcal", 2e-9) == pytest.approx(1.2)


def run_sequencer(cycles, latch, summer):
    """Feed a sequencer 5 ps points of a latch output and summer output; return what it saw."""
    seen = []

    def procedure(bench):
        seen.append((yield cycles))

    sources = Sources({"vdrvp": 0.9, "vdrvn": 0.9, "vcal": 0.0})
    sequencer = Sequencer(procedure, sources, VDD)
    moment = 0.0
    while not sequencer.finished and moment < FIRST_EDGE + (cycles + 2) * PERIOD:
        sequencer.accepted(moment, {"dep": latch(moment), "sump": summer(moment), "sumn": 0.0})
        moment += 5e-12
    return seen, sequencer


def test_decisions_and_summer_are_read_at_their_instants():
    # The latch output after edge k is valid from 150 ps after it to 150 ps after edge k + 1.
    # The summer output steps by 1 mV at each falling clock edge.
    def cycle_of(moment, shift):
        return math.floor((moment - FIRST_EDGE - shift) / PERIOD)

    def latch(moment):
        return VDD if cycle_of(moment, 150e-12) in (1, 2) else 0.0

    def summer(moment):
        return 1e-3 * cycle_of(moment, -PERIOD / 2)

    seen, sequencer = run_sequencer(4, latch, summer)
    decisions, levels, _ = seen[0]
    assert decisions == [0, 1, 1, 0]
    assert levels == pytest.approx([0.0, 1e-3, 2e-3, 3e-3])
    assert sequencer.finished
    assert SAMPLE_AT < BOUNDARY_AT and INPUT_READ < 0


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_header_fails(tmp_path, monkeypatch):
    from benches.slicer_cal import prepare
    (tmp_path / "cells.spice").write_text(".subckt slicer A B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nothing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BenchError, match="missing"):
        prepare(tmp_path)


def test_netlist_without_a_block_fails():
    from benches.slicer_cal import deck
    with pytest.raises(BenchError, match="ctle"):
        deck(".subckt slicer INP INN CK QP QN VDD VSS\n.ends\n", 1e-9)


# ----------------------------------------------------------------------------
# Procedures on a behavioural chain
# ----------------------------------------------------------------------------

class Chain:
    """Summer and slicer as equations, driving the bench's sequencer as ngspice would.

    The summer output is cal_level in CAL and gain times the driver plus run_level in RUN.
    The slicer decides one when the summer output read before its clock edge is above
    threshold(code) + memory after a one, or threshold(code) - memory after a zero.
    """

    STEP = 10e-12

    def __init__(self, threshold, memory, cal_level=0.0, run_level=0.4e-3, gain=0.35):
        self.threshold = threshold
        self.memory = memory
        self.cal_level = cal_level
        self.run_level = run_level
        self.gain = gain

    def summer(self, sources, moment):
        if sources.level("vcal", moment) > VDD / 2:
            return self.cal_level
        driver = sources.level("vdrvp", moment) - sources.level("vdrvn", moment)
        return self.gain * driver + self.run_level

    def code(self, sources, moment):
        magnitude = sum(1 << bit for bit in range(6)
                        if sources.level(f"vtrim_{bit}", moment) > VDD / 2)
        return -magnitude if sources.level("vtrims", moment) > VDD / 2 else magnitude

    def run(self, procedure):
        initial = {"vdrvp": 0.9, "vdrvn": 0.9, "vcal": VDD}
        initial.update(code_bits(0, VDD))
        sources = Sources(initial)
        record = {}
        sequencer = Sequencer(lambda bench: procedure(bench, record), sources, VDD)
        decisions = []
        moment = 0.0
        while not sequencer.finished:
            edge = FIRST_EDGE + len(decisions) * PERIOD
            if moment >= edge:
                read = edge + INPUT_READ
                level = self.threshold(self.code(sources, read))
                level += self.memory if decisions and decisions[-1] else -self.memory
                decisions.append(int(self.summer(sources, read) > level))
            held = math.floor((moment - FIRST_EDGE - 150e-12) / PERIOD)
            latch = decisions[held] if 0 <= held < len(decisions) else 0
            summer = self.summer(sources, moment)
            sequencer.accepted(moment, {"dep": VDD * latch, "sump": summer / 2, "sumn": -summer / 2})
            moment += self.STEP
        return record


def offset_cal_end(threshold, memory, level=0.0):
    """End of offset_cal's bit-true rule fed by the slicer's own decision sequence."""
    blank = BLANK_WORDS * 8
    walk = OffsetSearch(samples=256)
    previous = 0
    while not walk.done:
        counted = []
        for _ in range(blank + 256):
            switch = threshold(walk.code) + (memory if previous else -memory)
            previous = int(level > switch)
            counted.append(previous)
        walk.update(sum(counted[blank:]))
    return walk.code, int(walk.failed)


def line(at_zero_mv, lsb_mv=1.5):
    return lambda code: (at_zero_mv - lsb_mv * code) * 1e-3


# threshold at code 0 and memory (mV), with the code where the walk ends
CURVES = {
    "positive offset, walks up into the band": (6.2, 2.0, 3),
    "negative offset, walks down into the band": (-7.1, 2.0, -4),
    "inside the band at code 0": (0.7, 2.0, 0),
    "no memory, two reversals": (2.2, 0.0, 1),
    "memory that holds a decision, two reversals": (3.2, -1.0, 1),
}


@pytest.mark.parametrize("name", CURVES)
def test_walk_ends_where_offset_cal_ends(name):
    at_zero, memory, end = CURVES[name]
    record = Chain(line(at_zero), memory * 1e-3).run(search)
    assert offset_cal_end(line(at_zero), memory * 1e-3) == (end, 0)
    assert (record["trim_code"], record["cal_fail"]) == (end, 0)


def test_walk_fails_at_the_rail_as_offset_cal_does():
    record = Chain(line(200.0), 2.0e-3).run(search)
    assert offset_cal_end(line(200.0), 2.0e-3) == (63, 1)
    assert (record["trim_code"], record["cal_fail"], record["search_steps"]) == (63, 1, 64)


def test_walk_of_a_curve_that_alternates_needs_both_decisions(monkeypatch):
    # One decision a step sees the alternation as a reversal and ends a code short.
    monkeypatch.setattr(slicer_cal, "SEARCH_SAMPLES", 1)
    record = Chain(line(6.2), 2.0e-3).run(search)
    assert record["trim_code"] == 2 != offset_cal_end(line(6.2), 2.0e-3)[0]


@pytest.mark.parametrize("at_zero, memory", [(6.2, 2.0), (-7.1, 2.5), (0.7, 1.5)])
def test_residual_known_answer(at_zero, memory):
    # The slicer switches at threshold -+ memory, so its offset is minus the threshold.
    chain = Chain(line(at_zero), memory * 1e-3, cal_level=0.0, run_level=0.6e-3)
    record = chain.run(calibrate)
    threshold = line(at_zero)(record["trim_code"])
    step = chain.gain * slicer_cal.RAMP_STEP
    assert record["offset_v"] == pytest.approx(-threshold, abs=step / 2)
    assert record["hysteresis_v"] == pytest.approx(memory * 1e-3, abs=step / 2)
    assert record["resolution_v"] <= step * 1.01

    # The near end lies within an LSB and the CAL to RUN shift, so the ramp crosses the band
    # about once.
    assert record["ramp_cycles"] <= (2 * memory * 1e-3 + 1.5e-3 + 0.6e-3) / step + 4


def test_residual_beyond_the_ramps_fails():
    chain = Chain(line(6.2), 2.0e-3, cal_level=0.0, run_level=60e-3)
    with pytest.raises(NotCrossed):
        chain.run(calibrate)
