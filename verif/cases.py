# ---------------------------------------------------------------
# cases.py  --  self-checking cases of rx_logic around the model
# ---------------------------------------------------------------
import cocotb
import numpy as np

from model.calibration import calibrate
from model.dfe import WORD_BITS, Taps, accumulate, adapt, word_votes
from model.prbs import prbs
from model.synthetic import smooth_pulse
from verif.closed_loop import LOOP_LATENCY_WORDS
from verif.driver import (ADAPT_LENGTH, ADAPT_SETTLE, BENCH_LEAD_WORDS, BLANK, CAL_SAMPLES,
                          CAL_TIMEOUT, CODE_BASE, CODE_NAMES, CTRL, DEAD_ZONE, OVR_BASE, PRBS_CLEAR,
                          PRBS_ERRORS, STATUS, TAP_NAMES, AdaptAfterCal, CalStream, Logic, configure,
                          override_word, pack, run_sequence, tap3_hold, unpack)

UI        = 625e-12
MAIN_AT   = 4 * UI
SLICERS   = ("DE", "DO", "EE", "EO")
LSB_MV    = 1.5
CAL_SEED  = (7, 1)

# synthetic pulses on the half-UI grid, volts
CURSORS  = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
            3: 0.035, 4: 0.020, 5: 0.001, 6: 0.0}
NEGATIVE = {-4: 0.0, -3: 0.0005, -2: 0.005, -1: 0.140, 0: 0.200, 1: 0.100, 2: 0.020,
            3: -0.015, 4: -0.010, 5: -0.001, 6: 0.0}

# long tails for tap-3, p(5T/2) of +18 and -16 mV
TAIL          = {-4: 0.0, -3: 0.0005, -2: 0.010, -1: 0.090, 0: 0.200, 1: 0.130, 2: 0.060,
                 3: 0.035, 4: 0.025, 5: 0.018, 6: 0.008, 7: 0.002, 8: 0.0}
NEGATIVE_TAIL = {-4: 0.0, -3: 0.0005, -2: 0.005, -1: 0.140, 0: 0.200, 1: 0.100, 2: 0.020,
                 3: -0.015, 4: -0.018, 5: -0.016, 6: -0.008, 7: -0.002, 8: 0.0}
TAP3_OVR      = OVR_BASE + CODE_NAMES.index("TAP3")
TAP3_CODE     = CODE_BASE + CODE_NAMES.index("TAP3")


# ---------------------------------------------------------------
# References
# ---------------------------------------------------------------

def all_trims_overridden(codes=(0, 0, 0, 0)):
    return {OVR_BASE + 2 + i: override_word(code) for i, code in enumerate(codes)}


def reference_trace(words, dead_zone, latency=LOOP_LATENCY_WORDS, limit=63):
    """Codes in effect during each directed word, then the final codes, by word_votes and accumulate."""
    codes = [0, 0, 0]
    accumulators = [0, 0, 0]
    applied = [tuple(codes)] * (latency + 1)
    trace = []

    # the bench's blank words ahead of ADAPT are zeros
    d_before = [-1.0, -1.0, -1.0]
    e_before = 0.0
    for d, e in words:
        trace.append(applied[0])
        d_bits = [2.0 * b - 1 for b in unpack(d)]
        e_bits = [2.0 * b - 1 for b in unpack(e)]
        votes = word_votes(np.array(d_before + d_bits), np.array([e_before] + e_bits[:-1]))
        for tap in range(3):
            codes[tap], accumulators[tap], _, _ = accumulate(codes[tap], accumulators[tap], votes[tap],
                                                             dead_zone, limit)
        applied = applied[1:] + [tuple(codes)]
        d_before, e_before = d_bits[-3:], e_bits[-1]
    trace.append(tuple(codes))
    return trace


def rtl_trace(seen):
    final = tuple(seen["final_codes"][name] for name in TAP_NAMES)
    return [tuple(codes) for codes in seen["adapt_codes"]] + [final]


def code_path(values):
    path = [values[0]]
    for value in values[1:]:
        if value != path[-1]:
            path.append(value)
    return path


async def train(dut, knots, taps, words, thresholds_mv, noise=2e-3, seed=3, dead_zone=32, extra=None):
    """Reset, configure and run one whole sequence on the model."""
    logic = Logic(dut)
    await logic.reset()
    registers = {DEAD_ZONE: dead_zone, ADAPT_LENGTH: words} | tap3_hold(taps)
    registers.update(extra or {})
    await configure(logic, registers)
    cal = CalStream(thresholds_mv, LSB_MV, noise * 1e3, CAL_SEED)
    stream = AdaptAfterCal(logic, thresholds_mv, LSB_MV, smooth_pulse(knots), UI, MAIN_AT, taps,
                           prbs(7, words * WORD_BITS), noise_sigma=noise, seed=seed)
    seen = await run_sequence(logic, cal=cal, adapt=stream)
    return logic, seen, stream


def model_record(knots, taps, words, stream, noise=2e-3, seed=3, dead_zone=32, **options):
    return adapt(smooth_pulse(knots), UI, MAIN_AT, taps, prbs(7, words * WORD_BITS), dead_zone,
                 noise_sigma=noise, seed=seed, latency=LOOP_LATENCY_WORDS,
                 slicer_thresholds=stream.thresholds, **options)


def check_equal_traces(seen, record):
    trace = rtl_trace(seen)
    model = list(zip(record.tap1_trace.tolist(), record.tap2_trace.tolist(), record.tap3_trace.tolist()))
    assert len(trace) == len(model), f"{len(trace)} RTL words against {len(model)} in the model"
    for index, (ours, theirs) in enumerate(zip(trace, model)):
        assert ours == theirs, f"word {index}: RTL codes {ours}, model {theirs}"


# ---------------------------------------------------------------
# Cases
# ---------------------------------------------------------------

@cocotb.test()
async def a_adaptation_matches_model(dut):
    """Adaptation from reset, code trace equal to model.dfe.adapt word for word."""
    taps = Taps(2e-3, 1e-3, tap1_edge_fraction=0.9)
    thresholds = {"DE": 4.0, "DO": -2.5, "EE": 6.2, "EO": -9.1}
    words = 2048
    _, seen, stream = await train(dut, CURSORS, taps, words, thresholds)
    assert seen["final_state"] == "RUN"
    record = model_record(CURSORS, taps, words, stream)
    check_equal_traces(seen, record)
    assert 10 <= seen["final_codes"]["TAP1"] <= 40 and 5 <= seen["final_codes"]["TAP2"] <= 40


@cocotb.test()
async def b_negative_targets(dut):
    """Negative edge-rule targets give negative codes, sign pins high, equal to the model."""
    taps = Taps(2e-3, 1e-3)
    thresholds = dict.fromkeys(SLICERS, 0.0)
    words = 4096
    logic, seen, stream = await train(dut, NEGATIVE, taps, words, thresholds)
    record = model_record(NEGATIVE, taps, words, stream)
    check_equal_traces(seen, record)
    code1, code2 = seen["final_codes"]["TAP1"], seen["final_codes"]["TAP2"]
    assert code1 < -5 and code2 < -5, (code1, code2)
    assert not seen["tap1_saturated"] and not seen["tap2_saturated"]
    assert int(dut.TAP1S.value) == 1 and int(dut.TAP1.value.to_unsigned()) == -code1
    assert int(dut.TAP2S.value) == 1 and int(dut.TAP2.value.to_unsigned()) == -code2


@cocotb.test()
async def c_word_boundary_votes(dut):
    """Transitions on every word boundary carry their votes, random words agree with the reference."""
    # only boundary transitions: words alternate all-zero and all-one, E = D
    boundary = [(0xFFFF, 0xFFFF) if index % 2 else (0x0000, 0x0000) for index in range(256)]
    rng = np.random.default_rng(11)
    random_words = [(int(d), int(e)) for d, e in rng.integers(0, 1 << 16, size=(1024, 2))]

    finals = []
    for words, dead_zone in ((boundary, 4), (random_words, 8)):
        logic = Logic(dut)
        await logic.reset()
        registers = {DEAD_ZONE: dead_zone, ADAPT_LENGTH: len(words)}
        registers.update(all_trims_overridden())
        await configure(logic, registers)
        seen = await run_sequence(logic, directed=words)
        assert seen["final_state"] == "RUN"
        expected = reference_trace(words, dead_zone)
        trace = rtl_trace(seen)
        assert trace == expected, next(f"word {i}: RTL {a}, reference {b}"
                                       for i, (a, b) in enumerate(zip(trace, expected)) if a != b)
        finals.append(trace[-1])

    # 255 boundary votes of +1 on each tap, one step for every four
    assert finals[0] == (63, 63, 63), finals[0]


@cocotb.test()
async def d_calibration_of_four_slicers(dut):
    """All four slicers within one LSB, code paths equal to model.calibration.OffsetSearch."""
    thresholds = {"DE": 12.3, "DO": -7.7, "EE": 30.2, "EO": -44.1}
    noise_mv = 1.0
    logic = Logic(dut)
    await logic.reset()
    await configure(logic, {ADAPT_LENGTH: 4})
    blank = int(dut.u_regs.blank.value.to_unsigned())
    cal = CalStream(thresholds, LSB_MV, noise_mv, CAL_SEED)
    seen = await run_sequence(logic, cal=cal, directed=[])
    assert seen["final_state"] == "RUN" and not seen["cal_fail"]

    searches, trace = calibrate(thresholds, LSB_MV, noise_mv, CAL_SEED,
                                first_skip=blank - BENCH_LEAD_WORDS)
    for name in SLICERS:
        final = seen["final_codes"][name]
        assert abs(thresholds[name] - final * LSB_MV) <= LSB_MV, f"{name}: trim {final}"
        ours = code_path([trims[name] for trims in seen["cal_trims"]] + [final])
        theirs = code_path([codes[name] for codes in trace])
        assert ours == theirs, f"{name}: RTL path {ours}, reference {theirs}"
        assert not searches[name].failed


@cocotb.test()
async def e_threshold_beyond_range_fails(dut):
    """A threshold beyond the trim range sets CAL_FAIL and ends in FAIL, never RUN."""
    thresholds = {"DE": 3.0, "DO": -2.0, "EE": 120.0, "EO": 1.0}
    logic = Logic(dut)
    await logic.reset()
    await configure(logic, {ADAPT_LENGTH: 4})
    seen = await run_sequence(logic, cal=CalStream(thresholds, LSB_MV, 1.0, CAL_SEED), directed=[],
                              tail_words=64)
    assert seen["final_state"] == "FAIL"
    assert "RUN" not in seen["states"] and "ADAPT" not in seen["states"]
    assert seen["cal_fail"] and seen["trim_failed"]["EE"]
    assert seen["final_codes"]["EE"] == 63
    searches, _ = calibrate(thresholds, LSB_MV, 1.0, CAL_SEED)
    assert searches["EE"].failed


@cocotb.test()
async def f_adaptation_time_out(dut):
    """Codes still moving at the end of ADAPT set the flag and the link goes to RUN."""
    taps = Taps(1e-3, 0.5e-3)
    thresholds = dict.fromkeys(SLICERS, 0.0)
    extra = {ADAPT_SETTLE: 32} | all_trims_overridden()
    _, seen, _ = await train(dut, CURSORS, taps, 64, thresholds, dead_zone=16, extra=extra)
    late = [codes[0] for codes in seen["adapt_codes"][-32:]]
    assert max(late) - min(late) >= 3, "the case needs codes still moving at the end"
    assert seen["final_state"] == "RUN"
    assert seen["adapt_timeout"]

    # the same with both taps held still settles in time
    extra |= {OVR_BASE: override_word(0), OVR_BASE + 1: override_word(0)}
    _, seen, _ = await train(dut, CURSORS, taps, 64, thresholds, dead_zone=16, extra=extra)
    assert seen["final_state"] == "RUN"
    assert not seen["adapt_timeout"]


@cocotb.test()
async def g_prbs7_checker(dut):
    """Lock, exact count of injected errors, loss of lock, clear and saturation."""
    logic = Logic(dut)
    await logic.reset()
    await logic.align()
    pattern = prbs(7, 127 * WORD_BITS).reshape(-1, WORD_BITS)
    errors = dut.u_prbs.errors
    index = 0

    async def send(flips=0, count=1):
        nonlocal index
        for _ in range(count):
            word = pack(pattern[index % 127])
            mask = (1 << flips) - 1 if flips < WORD_BITS else 0xFFFF
            await logic.send(word ^ (mask << 3 if flips <= 8 else mask), 0)
            index += 1

    # a word is checked two word slots after it is sent
    await send(count=5)
    assert logic.flag("prbs_lock")
    await send(count=20)
    assert int(errors.value.to_unsigned()) == 0

    # single words with 3, 1 and 7 errors
    await send(flips=3)
    await send(count=4)
    await send(flips=1)
    await send(flips=7)
    await send(count=4)
    assert logic.flag("prbs_lock")
    assert int(errors.value.to_unsigned()) == 11

    # eight errors in one word lose the lock, not counted, and the lock returns
    await send(flips=8)
    await send(count=2)
    assert not logic.flag("prbs_lock")
    await send(count=3)
    assert logic.flag("prbs_lock")
    assert int(errors.value.to_unsigned()) == 11

    # register read while words keep coming
    read = cocotb.start_soon(logic.read(PRBS_ERRORS))
    await send(count=4)
    assert await read == 11

    # clear, then saturate at 65535 with 7 errors a word
    clear = cocotb.start_soon(logic.write(CTRL, PRBS_CLEAR))
    await send(count=4)
    await clear
    assert int(errors.value.to_unsigned()) == 0
    await send(flips=7, count=65535 // 7 + 4)
    assert int(errors.value.to_unsigned()) == 65535
    await send(flips=7, count=4)
    assert int(errors.value.to_unsigned()) == 65535 and logic.flag("prbs_lock")


@cocotb.test()
async def h_register_overrides(dut):
    """Register defaults, overrides on every code, loops held while overridden."""
    logic = Logic(dut)
    await logic.reset()
    defaults = {DEAD_ZONE: 32, CAL_SAMPLES: 256, CAL_TIMEOUT: 128, BLANK: 4, ADAPT_LENGTH: 8192,
                ADAPT_SETTLE: 4096}
    for address, value in defaults.items():
        assert await logic.read(address) == value, f"register {address:#x}"

    codes = {"TAP1": -20, "TAP2": 7, "DE": 5, "DO": -64, "EE": 0, "EO": -1, "TAP3": -33}
    pins = {"TAP1": -20, "TAP2": 7, "DE": 5, "DO": -63, "EE": 0, "EO": -1, "TAP3": -33}
    registers = {OVR_BASE + i: override_word(codes[name]) for i, name in enumerate(CODE_NAMES)}
    registers[ADAPT_LENGTH] = 64
    await configure(logic, registers)
    rng = np.random.default_rng(5)
    words = [(int(d), int(e)) for d, e in rng.integers(0, 1 << 16, size=(64, 2))]
    seen = await run_sequence(logic, directed=words)
    assert seen["final_state"] == "RUN"
    assert seen["final_codes"] == pins, seen["final_codes"]
    for i, name in enumerate(CODE_NAMES):
        assert await logic.read(OVR_BASE + i) == override_word(codes[name])
        assert await logic.read(CODE_BASE + i) == 0, f"{name} loop code moved while overridden"

    # releasing the override shows the loop's own code
    await logic.write(OVR_BASE, 0)
    await logic.align()
    assert logic.codes()["TAP1"] == 0 and logic.codes()["TAP2"] == 7


@cocotb.test()
async def i_tap3_matches_model(dut):
    """Three taps from reset, code traces equal to model.dfe.adapt word for word."""
    taps = Taps(2e-3, 1e-3, tap1_edge_fraction=0.9, tap3_lsb=1e-3, tap3_edge_fraction=0.85)
    thresholds = {"DE": -3.0, "DO": 5.5, "EE": -7.4, "EO": 10.1}
    words = 2048
    _, seen, stream = await train(dut, TAIL, taps, words, thresholds)
    assert seen["final_state"] == "RUN"
    record = model_record(TAIL, taps, words, stream)
    check_equal_traces(seen, record)
    assert 15 <= seen["final_codes"]["TAP3"] <= 30, seen["final_codes"]
    assert not seen["tap3_saturated"]


@cocotb.test()
async def j_negative_tap3_target(dut):
    """A negative p(5T/2) gives a negative tap-3 code, sign pin high, equal to the model."""
    taps = Taps(2e-3, 1e-3, tap3_lsb=1e-3)
    thresholds = dict.fromkeys(SLICERS, 0.0)
    words = 2048
    logic, seen, stream = await train(dut, NEGATIVE_TAIL, taps, words, thresholds)
    record = model_record(NEGATIVE_TAIL, taps, words, stream)
    check_equal_traces(seen, record)
    code3 = seen["final_codes"]["TAP3"]
    assert code3 < -10, code3
    assert not seen["tap3_saturated"]
    assert int(dut.TAP3S.value) == 1 and int(dut.TAP3.value.to_unsigned()) == -code3
    assert await logic.read(TAP3_CODE) == code3 & 0xFFFF


@cocotb.test()
async def k_tap3_hold(dut):
    """TAP3 held at a written code while tap-1 and tap-2 adapt, equal to the model with tap-3 held."""
    taps = Taps(2e-3, 1e-3, tap3_lsb=1e-3)
    thresholds = dict.fromkeys(SLICERS, 0.0)
    words = 1024
    logic, seen, stream = await train(dut, TAIL, taps, words, thresholds,
                                      extra={TAP3_OVR: override_word(9)})
    record = model_record(TAIL, taps, words, stream, start=(0, 0, 9), held=(3,))
    check_equal_traces(seen, record)
    assert all(codes[2] == 9 for codes in rtl_trace(seen))
    assert seen["final_codes"]["TAP1"] > 10 and seen["final_codes"]["TAP2"] > 10
    assert await logic.read(TAP3_CODE) == 0, "tap-3 loop code moved while overridden"
    status = await logic.read(STATUS)
    assert not status >> 12 & 1

    # releasing the override shows the loop's own code, still 0
    await logic.write(TAP3_OVR, 0)
    await logic.align()
    assert logic.code("TAP3") == 0
