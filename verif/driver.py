# ---------------------------------------------------------------
# driver.py  --  cocotb access to rx_logic: words, registers, codes
# ---------------------------------------------------------------
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model.calibration import cal_word
from model.dfe import WORD_BITS, sample_stream, slice_word

CK200_NS = 5
STATES   = ("RESET", "CAL", "ADAPT", "RUN", "FAIL")

# register addresses
CTRL          = 0x00
STATUS        = 0x01
DEAD_ZONE     = 0x02
CAL_SAMPLES   = 0x03
CAL_TIMEOUT   = 0x04
BLANK         = 0x05
ADAPT_LENGTH  = 0x06
ADAPT_SETTLE  = 0x07
CODE_BASE     = 0x08
OVR_BASE      = 0x10
PRBS_ERRORS   = 0x18

CODE_NAMES    = ("TAP1", "TAP2", "DE", "DO", "EE", "EO", "TAP3")
TAP_NAMES     = ("TAP1", "TAP2", "TAP3")
RESTART       = 0x0001
PRBS_CLEAR    = 0x0002
OVR_ENABLE    = 0x8000

# words of a step's blank that pass before the bench sees the new state
BENCH_LEAD_WORDS = 1


def pack(bits):
    """Bits 0/1, earliest first, as an integer with bit i = bits[i]."""
    return int(sum(int(b) << i for i, b in enumerate(bits)))


def unpack(value, width=WORD_BITS):
    return [(value >> i) & 1 for i in range(width)]


def to_signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


class Logic:
    """rx_logic under cocotb. Words go in at word slots, two CK200 falling edges a word."""

    def __init__(self, dut):
        self.dut = dut
        self.pins = {
            "TAP1": (dut.TAP1S, dut.TAP1), "TAP2": (dut.TAP2S, dut.TAP2), "TAP3": (dut.TAP3S, dut.TAP3),
            "DE": (dut.TRIMS_DE, dut.TRIM_DE), "DO": (dut.TRIMS_DO, dut.TRIM_DO),
            "EE": (dut.TRIMS_EE, dut.TRIM_EE), "EO": (dut.TRIMS_EO, dut.TRIM_EO),
        }

    async def reset(self):
        dut = self.dut
        dut.RSTN.value = 0
        dut.D.value = 0
        dut.E.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.CK200, CK200_NS, unit="ns").start()
        await Timer(4 * CK200_NS, unit="ns")
        await FallingEdge(dut.CK200)
        dut.RSTN.value = 1
        for _ in range(8):
            await FallingEdge(dut.CK200)

    # ---- registers
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.CK100)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.CK100)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.CK100)
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.CK100)
        dut.reg_read.value = 0
        return int(dut.reg_rdata.value.to_unsigned())

    # ---- outputs
    def code(self, name):
        sign, magnitude = self.pins[name]
        value = int(magnitude.value.to_unsigned())
        return -value if int(sign.value) else value

    def codes(self):
        return {name: self.code(name) for name in CODE_NAMES}

    def state(self):
        return STATES[int(self.dut.state.value.to_unsigned())]

    def flag(self, name):
        return bool(int(getattr(self.dut, name).value))

    # ---- words
    async def align(self):
        """Wait for a word slot: a CK200 falling edge with CK100 low."""
        while True:
            await FallingEdge(self.dut.CK200)
            if not int(self.dut.CK100.value):
                return

    async def send(self, d, e):
        """Drive one word (integers, bit i = D[i]) from a word slot to the next."""
        dut = self.dut
        dut.D.value = d & 0xFF
        dut.E.value = e & 0xFF
        await FallingEdge(dut.CK200)
        dut.D.value = (d >> 8) & 0xFF
        dut.E.value = (e >> 8) & 0xFF
        await FallingEdge(dut.CK200)


class AdaptStream:
    """Words of model.dfe.adapt, built one at a time from the codes in effect.

    The noise draws, their order and every decision's arithmetic (slice_word) are those
    of adapt(), so the same codes give the same bits.
    """

    def __init__(self, pulse, ui, phase, taps, bits, noise_sigma=0.0, seed=1, offset=0.0,
                 slicer_thresholds=None):
        a, data, edge = sample_stream(pulse, ui, phase, bits, noise_sigma, seed, offset, slicer_thresholds)
        self.words = a.size // WORD_BITS
        self.data = data.tolist()
        self.edge = edge.tolist()
        self.taps = taps
        self.history = (a[-1], a[-2], a[-3])

    def word(self, index, code1, code2, code3=0):
        weights = self.taps.weights((code1, code2, code3))
        decisions, samples, self.history = slice_word(self.data, self.edge, index * WORD_BITS,
                                                      weights, self.taps, self.history)
        return pack([1 if d > 0 else 0 for d in decisions]), pack([1 if y > 0 else 0 for y in samples])


class CalStream:
    """CAL words of model.calibration.cal_word, one rng for the whole step."""

    def __init__(self, thresholds_mv, lsb_mv, noise_mv, seed, input_mv=0.0):
        self.thresholds_mv = thresholds_mv
        self.lsb_mv = lsb_mv
        self.noise_mv = noise_mv
        self.input_mv = input_mv
        self.rng = np.random.default_rng(seed)

    def word(self, trims):
        d, e = cal_word(self.thresholds_mv, trims, self.lsb_mv, self.noise_mv, self.rng, self.input_mv)
        return pack(d), pack(e)


class AdaptAfterCal:
    """AdaptStream built at the start of ADAPT, with the slicer thresholds that the trims leave."""

    def __init__(self, logic, thresholds_mv, lsb_mv, pulse, ui, phase, taps, bits, **options):
        self.logic = logic
        self.thresholds_mv = thresholds_mv
        self.lsb_mv = lsb_mv
        self.arguments = (pulse, ui, phase, taps, bits)
        self.options = options
        self.stream = None
        self.thresholds = None

    def build(self):
        if self.stream is None:
            trims = self.logic.codes()
            self.thresholds = [(self.thresholds_mv[name] - trims[name] * self.lsb_mv) * 1e-3
                               for name in ("DE", "DO", "EE", "EO")]
            self.stream = AdaptStream(*self.arguments, slicer_thresholds=self.thresholds, **self.options)
        return self.stream

    @property
    def words(self):
        return self.build().words

    def word(self, index, code1, code2, code3=0):
        return self.build().word(index, code1, code2, code3)


def override_word(code):
    return OVR_ENABLE | (code & 0x7F)


def tap3_hold(taps):
    """TAP3 override at code 0 for a slice whose tap-3 is held at zero (taps.tap3_lsb 0)."""
    return {} if taps.count == 3 else {OVR_BASE + CODE_NAMES.index("TAP3"): override_word(0)}


async def configure(logic, registers, restart=True):
    for address, value in registers.items():
        await logic.write(address, value)
    if restart:
        await logic.write(CTRL, RESTART)
    await logic.align()


async def run_sequence(logic, cal=None, adapt=None, directed=None, tail_words=8, max_words=200000):
    """Drive words from a word slot until RUN or FAIL has held for tail_words words.

    cal is a CalStream for CAL words, adapt an AdaptStream or directed a list of (d, e)
    words for ADAPT. ADAPT votes start blank - BENCH_LEAD_WORDS words after the bench
    first sees the state, so that many zero words go first. Returns what was seen.
    """
    seen = {"states": [], "cal_trims": [], "adapt_codes": [], "adapt_words": 0}
    state_before = None
    adapt_index = None
    tail = 0
    for _ in range(max_words):
        state = logic.state()
        seen["states"].append(state)
        codes = logic.codes()
        d = e = 0
        if state == "CAL" and cal is not None:
            trims = {name: codes[name] for name in ("DE", "DO", "EE", "EO")}
            seen["cal_trims"].append(trims)
            d, e = cal.word(trims)
        elif state == "ADAPT":
            if state_before != "ADAPT":
                blank = int(logic.dut.u_regs.blank.value.to_unsigned())
                adapt_index = -(blank - BENCH_LEAD_WORDS)
            source = adapt.words if adapt is not None else len(directed or [])
            if 0 <= adapt_index < source:
                tap_codes = tuple(codes[name] for name in TAP_NAMES)
                seen["adapt_codes"].append(tap_codes)
                if adapt is not None:
                    d, e = adapt.word(adapt_index, *tap_codes)
                else:
                    d, e = directed[adapt_index]
                seen["adapt_words"] += 1
            adapt_index += 1
        elif state in ("RUN", "FAIL"):
            tail += 1
            if tail > tail_words:
                break
        state_before = state
        await logic.send(d, e)
    else:
        raise RuntimeError(f"no RUN or FAIL within {max_words} words")
    seen["final_state"] = logic.state()
    seen["final_codes"] = logic.codes()
    seen["cal_fail"] = logic.flag("cal_fail")
    seen["adapt_timeout"] = logic.flag("adapt_timeout")
    status = await logic.read(STATUS)
    seen["tap1_saturated"] = bool(status >> 5 & 1)
    seen["tap2_saturated"] = bool(status >> 6 & 1)
    seen["tap3_saturated"] = bool(status >> 12 & 1)
    seen["trim_failed"] = {name: bool(status >> (8 + i) & 1) for i, name in enumerate(("DE", "DO", "EE", "EO"))}
    return seen
