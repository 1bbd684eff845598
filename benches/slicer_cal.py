#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slicer_cal.py  --  slicer offset after the trim search, chain in CAL
# ----------------------------------------------------------------------------
"""Command bench `slicer` of signoff, one mismatch sample a run.

Bias, termination, CTLE, summer, tap-2, tap-3 and one data slicer with its
output buffer run in one transient of the shared ngspice library. Python steps the trim
and input sources at the clock boundaries, so the offset search of offset_cal
closes around the circuit.
"""
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import check_kit  # noqa: E402
from benches.cpu_shares import print_bench_cpu  # noqa: E402
from benches.lane import BenchError, stage, yield_to_lanes  # noqa: E402
from benches.ngshared import SharedSpice, SpiceError  # noqa: E402
from model.calibration import TIMEOUT_STEPS, OffsetSearch  # noqa: E402

PERIOD = 1.25e-9            # CKI, 800 MHz
FIRST_EDGE = 2.0e-9         # first rising CKI edge, 50 % point
CLOCK_EDGE = 50e-12         # 40 ps 10-90 %, as a linear ramp
CONTROL_EDGE = 50e-12       # trim, CAL and driver steps
CKID_DELAY = 72e-12
DRIVER_CM = 0.9
IREF = 100e-6
MAX_STEP = 100e-12

SAMPLE_AT = 0.75            # share of a period after the rising edge where QP is read
BOUNDARY_AT = 0.80          # sources change here, in the precharge phase
INPUT_READ = -30e-12        # summer output read this long before a rising edge

# ---- search
SEARCH_SAMPLES = 2          # decisions counted a step
SEARCH_SETTLE = 0           # decisions not counted after every trim step
START_CYCLES = 1

# ---- residual offset in RUN, driver levels open-circuit differential
RAMP_SETTLE = 1
RAMP_STEP = 64e-3 / 24      # driver change a cycle
LEG_CYCLES = 48             # longest leg of the ramp

# transient end, beyond the longest procedure
STOP = FIRST_EDGE + (START_CYCLES + TIMEOUT_STEPS * (SEARCH_SETTLE + SEARCH_SAMPLES)
                     + RAMP_SETTLE + 2 * LEG_CYCLES + 2) * PERIOD


class NotCrossed(BenchError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subckt_ports(netlist_text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.upper() for w in words[2:] if "=" not in w]
    return ports


# Nets of the bench for each block's port; ports not listed keep their own name.
WIRING = {
    "bias": {"VSS": "0"},
    "term": {"INP": "RXP", "INN": "RXN", "VSS": "0"},
    "ctle": {"INP": "RXP", "INN": "RXN", "OUTP": "CTP", "OUTN": "CTN", "IB": "IB_CTLE", "VSS": "0"},
    "summer": {"INP": "CTP", "INN": "CTN", "IB_TAP": "IB_TAP1", "OUTP": "SUMP", "OUTN": "SUMN",
               "VSS": "0"},
    "tap2": {"IB_TAP": "IB_TAP2", "OUTP": "SUMP", "OUTN": "SUMN", "VSS": "0"},
    "tap3": {"IB_TAP": "IB_TAP3", "OUTP": "SUMP", "OUTN": "SUMN", "VSS": "0"},
    "slicer": {"INP": "SUMP", "INN": "SUMN", "CK": "CKI", "QP": "DEP", "QN": "DEN", "VSS": "0"},
    "slicebuf": {"INP": "DEP", "INN": "DEN", "OUT": "DEB", "VSS": "0"},
}

TRIM_NETS = ["TRIMS"] + [f"TRIM_{bit}" for bit in range(5, -1, -1)]
TAP_NETS = [f"TAP{n}S" for n in (1, 2, 3)] + [f"TAP{n}_{bit}" for n in (1, 2, 3) for bit in range(6)]
KNOWN_NETS = ({"0", "VDD", "IREF", "RXP", "RXN", "VCM", "CAL", "CTP", "CTN", "SUMP", "SUMN",
               "IB_CTLE", "IB_SUM", "IB_TAP1", "IB_TAP2", "IB_TAP3", "DEP", "DEN", "DOP", "DON",
               "DEB", "DOB", "CKI", "CKID", "CKIDB", "CKIE", "CKIEB"}
              | set(TRIM_NETS) | set(TAP_NETS))

def instance(cell, ports):
    nets = [WIRING[cell].get(port, port) for port in ports]
    unknown = [port for port, net in zip(ports, nets) if net not in KNOWN_NETS]
    if unknown:
        raise BenchError(f"{cell} has ports that the bench does not drive: {', '.join(unknown)}")
    return f"X{cell.upper()} {' '.join(nets)} {cell}"


def clock(name, delay, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    start = delay - CLOCK_EDGE / 2
    return [f"V{name} {name}_S 0 PULSE({low} {high} {start:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{PERIOD / 2 - CLOCK_EDGE:.5e} {PERIOD:.5e})",
            f"R{name} {name}_S {name} 50",
            f"C{name} {name} 0 20f"]


def deck(netlist_text, stop):
    ports = subckt_ports(netlist_text)
    missing = [cell for cell in WIRING if cell not in ports]
    if missing:
        raise BenchError(f"the netlist has no subcircuit {', '.join(missing)}")

    lines = ["* slicer calibration: chain in CAL, trim search, residual offset in RUN",
             ".include header.spice",
             ".include cells.spice",
             "",
             "* ---- supply, reference, static tap codes",
             "VDD VDD 0 {vdd}",
             f"IREF 0 IREF {IREF:.3e}"]
    lines += [f"V{net} {net} 0 0" for net in TAP_NETS]

    lines += ["", "* ---- driver, 50 ohm a side, levels from the bench",
              "VDRVP DRVP 0 DC 0 EXTERNAL",
              "VDRVN DRVN 0 DC 0 EXTERNAL",
              "RDRVP DRVP RXP 50",
              "RDRVN DRVN RXN 50"]

    # The logic drives CAL and the trim word, so each comes through 1 k.
    lines += ["", "* ---- CAL and trim word"]
    for net in ["CAL"] + TRIM_NETS:
        lines += [f"V{net} {net}_S 0 DC 0 EXTERNAL", f"R{net} {net}_S {net} 1k"]

    # Only the clocks that some port takes, since every clock corner costs time steps.
    used = {WIRING[cell].get(port, port) for cell in WIRING for port in ports[cell]}
    lines += ["", "* ---- clocks through 50 ohm"]
    for name, inverted in (("CKI", False), ("CKID", False), ("CKIDB", True), ("CKIE", False),
                           ("CKIEB", True)):
        if name in used:
            delay = FIRST_EDGE + (0.0 if name == "CKI" else CKID_DELAY)
            lines += clock(name, delay, inverted)

    # The DO latch holds a one, so the DO tap pairs and their wire load the summer as in the lane.
    lines += ["", "* ---- DO latch held, as a latch output and its buffer",
              "VDOP DOP_S 0 {vdd}", "RDOP DOP_S DOP 1k",
              "VDON DON_S 0 0", "RDON DON_S DON 1k",
              "VDOB DOB 0 {vdd}"]

    lines += ["", "* ---- chain"]
    for cell in WIRING:
        lines.append(instance(cell, ports[cell]))

    # Wires as in the lane, and the input capacitance of the other three slicers.
    lines += ["", "* ---- loads",
              "Ccw_RXP RXP 0 4f", "Ccw_RXN RXN 0 4f",
              "Ccw_CTP CTP 0 6f", "Ccw_CTN CTN 0 6f",
              "Ccw_SUMP SUMP 0 12f", "Ccw_SUMN SUMN 0 12f",
              "CSLP SUMP 0 15f", "CSLN SUMN 0 15f",
              "Ccw_DEP DEP 0 8f", "Ccw_DEN DEN 0 8f",
              "Ccw_DOP DOP 0 8f", "Ccw_DON DON 0 8f",
              "",
              ".save v(dep) v(sump) v(sumn)",
              f".tran 5p {stop:.4e} 0 {MAX_STEP:.3e}",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurements on the recorded decisions
# ----------------------------------------------------------------------------

def code_bits(code, vdd):
    """Source levels of TRIMS and TRIM_5..0 for a signed code (TRIMS high for negative)."""
    if int(code) != code or abs(code) > 63:
        raise BenchError(f"trim code {code} out of range")
    magnitude = abs(int(code))
    levels = {"vtrims": vdd if code < 0 else 0.0}
    for bit in range(6):
        levels[f"vtrim_{bit}"] = vdd if (magnitude >> bit) & 1 else 0.0
    return levels


def memory_thresholds(segments):
    """Switching points after a zero and after a one, and the larger uncertainty of the two.

    Each segment is (levels, decisions, previous), `previous` being the decision before its
    first. The slicer keeps some memory of its last decision, so every decision is sorted by
    the one before it, and in each class the switching point is halfway between the highest
    zero and the lowest one. The memory reaches a little further back than one decision,
    so zeros and ones of a class can overlap by a fraction of a mV. The uncertainty is half
    the gap between them, or half their overlap.
    """
    points = []
    for levels, decisions, previous in segments:
        if len(levels) != len(decisions) or len(levels) < 2:
            raise BenchError("levels and decisions differ in length or are too short")
        if any(d not in (0, 1) for d in list(decisions) + [previous]):
            raise BenchError("a decision is not 0 or 1")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in levels):
            raise BenchError("a level is missing or not finite")
        points += zip(levels, decisions, [previous] + list(decisions[:-1]))
    if not points:
        raise BenchError("no ramp to read")
    found = []
    spreads = []
    for kind in (0, 1):
        zeros = [x for x, d, b in points if b == kind and d == 0]
        ones = [x for x, d, b in points if b == kind and d == 1]
        if not zeros or not ones:
            raise NotCrossed(f"the levels do not cross the switching point after a {('zero', 'one')[kind]}")
        found.append((max(zeros) + min(ones)) / 2)
        spreads.append(abs(min(ones) - max(zeros)) / 2)
    return found[0], found[1], max(spreads)


def offset_from(zero_output, after_zero, after_one):
    """Effective offset and hysteresis at the slicer input (V).

    A slicer that decides one when its input plus its offset is positive switches at an
    input of minus its offset, so the offset is the zero-input level less the mean of the
    two switching points.
    """
    values = (zero_output, after_zero, after_one)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise BenchError("a level of the offset is missing or not finite")
    return zero_output - (after_zero + after_one) / 2, (after_one - after_zero) / 2


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

class Sources:
    """Piecewise-linear levels of the EXTERNAL sources, appended only in the future."""

    def __init__(self, initial):
        self.segments = {name: [(0.0, level, level, CONTROL_EDGE)] for name, level in initial.items()}

    def level(self, name, moment):
        segments = self.segments[name]
        for start, first, last, edge in reversed(segments):
            if moment >= start:
                share = min(1.0, (moment - start) / edge)
                return first + (last - first) * share
        return segments[0][1]

    def move(self, name, level, start, edge=CONTROL_EDGE):
        present = self.level(name, start)
        self.segments[name].append((start, present, level, edge))


class Sequencer:
    """Runs a procedure (a generator) cycle by cycle on the accepted time points."""

    def __init__(self, procedure, sources, vdd):
        self.sources = sources
        self.vdd = vdd
        self.procedure = procedure(self)
        self.cycle = 0
        self.block_end = None
        self.pending = []
        self.previous = None
        self.finished = False
        self.now = 0.0
        self.boundary = None
        self.code = 0
        self.trace = []
        self._advance(None)

    def rising(self, k):
        return FIRST_EDGE + k * PERIOD

    def set(self, name, level, edge=CONTROL_EDGE):
        start = max(self.boundary if self.boundary is not None else 0.0, self.now) + 1e-12
        self.sources.move(name, level, start, edge)

    def set_code(self, code):
        for name, level in code_bits(code, self.vdd).items():
            self.set(name, level)
        self.code = code

    def set_input(self, level, edge=CONTROL_EDGE):
        self.set("vdrvp", DRIVER_CM + level / 2, edge)
        self.set("vdrvn", DRIVER_CM - level / 2, edge)

    def input_level(self, moment):
        return self.sources.level("vdrvp", moment) - self.sources.level("vdrvn", moment)

    def _advance(self, sent):
        try:
            cycles = self.procedure.send(sent) if sent is not None else next(self.procedure)
        except StopIteration:
            self.finished = True
            return
        first = self.cycle
        self.block_end = first + cycles
        self.pending = [(k, self.rising(k) + SAMPLE_AT * PERIOD, "q") for k in range(first, first + cycles)]
        self.pending += [(k, self.rising(k) + INPUT_READ, "sum") for k in range(first, first + cycles)]
        self.pending.sort(key=lambda item: item[1])
        self.block = {"q": {}, "sum": {}}
        self.boundary = self.rising(self.block_end - 1) + BOUNDARY_AT * PERIOD

    def accepted(self, moment, values):
        self.now = moment
        current = (moment, values["dep"], values["sump"] - values["sumn"])
        if self.previous is not None and not self.finished:
            t0, q0, s0 = self.previous
            while self.pending and self.pending[0][1] <= moment:
                k, at, kind = self.pending.pop(0)
                if at < t0:
                    raise BenchError(f"a reading at {at:.4g} s fell before the block began; "
                                     "MAX_STEP must stay under the time from boundary to reading")
                share = 0.0 if moment == t0 else (at - t0) / (moment - t0)
                first, last = (q0, current[1]) if kind == "q" else (s0, current[2])
                self.block[kind][k] = first + (last - first) * share
        self.previous = current
        if not self.finished and moment >= self.boundary and not self.pending:
            ks = range(self.cycle, self.block_end)
            decisions = [1 if self.block["q"][k] > self.vdd / 2 else 0 for k in ks]
            summer = [self.block["sum"][k] for k in ks]
            levels = [self.input_level(self.rising(k)) for k in ks]
            cal = self.sources.level("vcal", self.rising(self.cycle)) > self.vdd / 2
            for k, d, v, x in zip(ks, decisions, summer, levels):
                self.trace.append((k, self.rising(k), int(cal), self.code, x, v, d))
            self.cycle = self.block_end
            self._advance((decisions, summer, levels))




# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

def search(bench, record):
    """offset_cal's search with the chain in CAL; returns the summer output during it.

    Every step counts two decisions and follows offset_cal's tie, reversal, rail and time-out
    rules. Once the trim has settled, the decisions at one code repeat with a period of one
    or two, so two of them decide what a group of 256 decides, an exact tie included. Next to
    the switching band the trim is still settling for some cycles after a step, and at ss the
    decisions there can repeat with longer periods, so the walk can end a code away from
    offset_cal's. A settle cycle before the counted pair does not cure that.
    """
    bench.set("vcal", bench.vdd)
    bench.set_code(0)
    yield START_CYCLES

    walk = OffsetSearch(samples=SEARCH_SAMPLES, start=0)
    levels = []
    while not walk.done:
        bench.set_code(walk.code)
        decisions, summer, _ = yield SEARCH_SETTLE + SEARCH_SAMPLES
        walk.update(sum(decisions[SEARCH_SETTLE:]))
        levels += summer
    record["trim_code"] = walk.code
    record["search_steps"] = walk.steps
    record["cal_fail"] = int(walk.failed)
    bench.set_code(walk.code)

    # The chain is static in CAL, so its summer output during the search is its zero-input level.
    return sum(levels) / len(levels)


def leg(bench, direction, previous):
    """Ramp the driver one way until a decision repeats the one before it in that direction.

    Going down the leg ends on a zero after a zero, going up on a one after a one. Returns
    the summer outputs and the decisions.
    """
    wanted = 1 if direction > 0 else 0
    present = bench.input_level(max(bench.boundary, bench.now))
    bench.set_input(present + direction * RAMP_STEP * LEG_CYCLES, edge=LEG_CYCLES * PERIOD)
    summer, decisions = [], []
    last = previous
    for _ in range(LEG_CYCLES):
        decided, read, _ = yield 1
        summer += read
        decisions += decided
        if decided[-1] == wanted == last:
            return summer, decisions
        last = decided[-1]
    raise NotCrossed(f"the driver ramp {'up' if direction > 0 else 'down'} found no "
                     f"{('zero after a zero', 'one after a one')[wanted]} in {LEG_CYCLES} cycles")


def residual(bench, record, zero_output, first):
    """Residual offset at the slicer input, chain in RUN, at the code now applied.

    The driver starts at zero and ramps toward one end of the switching band (first = -1
    down, +1 up) until the slicer leaves it there, then turns and ramps through the band to
    its far end. Every decision is taken with the summer output read just before its clock
    edge, so the figure does not depend on the CTLE's slow settling. The offset is the
    summer output at zero input (`zero_output`, read in CAL) less the mean of the summer
    outputs that switch the slicer after a zero and after a one.
    """
    bench.set("vcal", 0.0)
    bench.set_input(0.0)
    decisions, _, _ = yield RAMP_SETTLE

    # the two legs follow each other, so they make one segment
    before = decisions[-1]
    summer, ramped = [], []
    for direction in (first, -first):
        read, decided = yield from leg(bench, direction, ramped[-1] if ramped else before)
        summer += read
        ramped += decided
    after_zero, after_one, resolution = memory_thresholds([(summer, ramped, before)])
    record["offset_v"], record["hysteresis_v"] = offset_from(zero_output, after_zero, after_one)
    record["resolution_v"] = resolution
    record["ramp_cycles"] = len(ramped)


def calibrate(bench, record):
    """Offset search with the chain in CAL, then the residual offset in RUN."""
    zero_output = yield from search(bench, record)

    # A search that walked up ended just above the switching point after a zero, and one
    # that walked down just below the point after a one, so the ramp visits that end first.
    first = 1 if record["trim_code"] < 0 else -1
    yield from residual(bench, record, zero_output, first)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def prepare(run):
    netlist = stage(run, ("set num_threads=1", "set norefvalue", "set ng_nomodcheck"))
    return netlist.read_text()


def simulate(run, netlist_text, vdd, procedure, stop):
    (run / "slicer_cal.sp").write_text(deck(netlist_text, stop))
    initial = {"vdrvp": DRIVER_CM, "vdrvn": DRIVER_CM, "vcal": vdd}
    initial.update(code_bits(0, vdd))
    sources = Sources(initial)
    record = {}
    sequencer = Sequencer(lambda bench: procedure(bench, record), sources, vdd)

    os.chdir(run)
    os.environ["PDK"] = check_kit.KIT
    spice = SharedSpice(sources.level, sequencer.accepted)
    try:
        spice.command("source slicer_cal.sp")
        spice.check()
        spice.run_until(lambda: sequencer.finished)
    finally:
        (run / "slicer_cal.log").write_text("".join(line + "\n" for line in spice.log))
        rows = ["cycle,edge_s,cal,code,driver_v,summer_v,decision"]
        rows += [f"{k},{t:.5e},{c},{code},{x:.6f},{v:.6f},{d}" for k, t, c, code, x, v, d in sequencer.trace]
        (run / "slicer_cal_trace.csv").write_text("\n".join(rows) + "\n")
    if not sequencer.finished:
        raise BenchError(f"the transient ended at {sequencer.now:.4g} s before the procedure")
    record["cycles"] = sequencer.cycle
    return record


def main():
    yield_to_lanes(10)
    run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        record = simulate(run, prepare(run), vdd, calibrate, STOP)
    except (BenchError, SpiceError) as error:
        print(f"slicer_cal.py: {error}", file=sys.stderr)
        return 1

    print(f"offset_after_trim_mv = {abs(record['offset_v']) * 1e3:.4f}")
    print(f"offset_after_trim_signed_mv = {record['offset_v'] * 1e3:.4f}")
    print(f"trim_code = {record['trim_code']}")
    print(f"search_steps = {record['search_steps']}")
    print(f"cal_fail = {record['cal_fail']}")
    print(f"hysteresis_mv = {record['hysteresis_v'] * 1e3:.4f}")
    print(f"offset_resolution_mv = {record['resolution_v'] * 1e3:.4f}")
    print(f"ramp_cycles = {record['ramp_cycles']}")
    print(f"cycles_simulated = {record['cycles']}")
    print_bench_cpu()

    # A failed search ends training in FAIL, so the sample fails whatever offset it left.
    if record["cal_fail"]:
        print("slicer_cal.py: the offset search failed (CAL_FAIL)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
