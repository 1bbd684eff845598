# ----------------------------------------------------------------------------
# fixture.py  --  lane decks and the lane's figures
# ----------------------------------------------------------------------------
import numpy as np

import measure

UI = 625e-12
BITRATE = 1.0 / UI
DATA_EDGE = 100e-12         # 80 ps 10-90 %, as a linear ramp
CLOCK_EDGE = 50e-12         # 40 ps 10-90 %
DRIVER_CM = 0.9
DRIVER_SWING = 0.4          # per side, open circuit; 800 mVppd into 100 ohm
IREF = 100e-6

STEP_AT = 3e-9
STEP_STOP = STEP_AT + 10e-9 + 32 * UI   # the channel alone delays by about 8.6 ns

LANE_BITS = 184
DATA_START = 0.5e-9
RESET_RELEASE = 4e-9
COMPARE_FROM = 22e-9        # channel delay, settling and deserialiser latency
EDGE_CHECK_MV = 20.0        # edge samples closer to threshold than this are not judged

WORD_NODES = [f"d_{i}" for i in range(8)] + [f"e_{i}" for i in range(8)]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def _codes_sources(codes):
    """DC sources for tap, trim, CAL and their nodes, as the logic will drive them."""
    lines = []

    def word(prefix, sign_node, value):
        magnitude = min(abs(int(value)), 63)
        lines.append(f"V{sign_node} {sign_node} 0 {{{'vdd' if value < 0 else 0}}}")
        for bit in range(6):
            level = "vdd" if (magnitude >> bit) & 1 else "0"
            lines.append(f"V{prefix}_{bit} {prefix}_{bit} 0 {{{level}}}")

    word("tap1", "tap1s", codes.get("tap1_code", 0))
    word("tap2", "tap2s", codes.get("tap2_code", 0))
    trims = codes.get("trim_codes", {})
    for slicer in ("de", "do", "ee", "eo"):
        word(f"trim{slicer}", f"trims{slicer}", trims.get(slicer.upper(), 0))
    return lines


def _slice_instance():
    taps = " ".join(f"tap{n}s " + " ".join(f"tap{n}_{i}" for i in range(5, -1, -1)) for n in (1, 2))
    trims = " ".join(f"trims{s} " + " ".join(f"trim{s}_{i}" for i in range(5, -1, -1))
                     for s in ("de", "do", "ee", "eo"))
    words = " ".join(f"d_{i}" for i in range(7, -1, -1)) + " " + " ".join(f"e_{i}" for i in range(7, -1, -1))
    return (f"Xslice padp padn ckip ckin ckqp ckqn iref cal rstn {taps} {trims} {words} "
            "ck200 sump sumn vdd 0 rx_slice")


def _clocks(first_edge):
    """Bench clocks through 50 ohm; first_edge is CKIP's first 50 % rising point."""
    period = 2 * UI
    width = UI - CLOCK_EDGE
    lines = []
    for name, shift in (("ckip", 0.0), ("ckqp", UI / 2), ("ckin", UI), ("ckqn", 1.5 * UI)):
        delay = (first_edge + shift - CLOCK_EDGE / 2) % period + period
        lines.append(f"V{name} {name}_s 0 PULSE(0 {{vdd}} {delay:.5e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {width:.5e} {period:.5e})")
        lines.append(f"R{name} {name}_s {name} 50")
        lines.append(f"C{name} {name} 0 20f")
    return lines


def _driver_pwl(levels, start):
    """Differential driver: symbol levels (+-1) launched at start + n UI."""
    points_p = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = start + n * UI
            points_p += [(t, levels[n - 1]), (t + DATA_EDGE, levels[n])]
    p = " ".join(f"{t:.5e} {DRIVER_CM + DRIVER_SWING * a:.4f}" for t, a in points_p)
    n = " ".join(f"{t:.5e} {DRIVER_CM - DRIVER_SWING * a:.4f}" for t, a in points_p)
    return [f"Vdrvp drvp 0 PWL({p})", f"Vdrvn drvn 0 PWL({n})"]


def _deck(title, vdd, driver, codes, first_clock, reset_at, stop, saves, data_file):
    lines = [f"* {title}",
             ".include header.spice",
             ".include cells.spice",
             ".include rx_slice.spice",
             ".include channel.spice",
             "",
             "* ---- supplies and static controls",
             "Vdd vdd 0 {vdd}",
             f"Iref 0 iref {IREF:.3e}",
             "Vcal cal 0 0",
             f"Vrstn rstn 0 PWL(0 0 {reset_at:.4e} 0 {reset_at + 50e-12:.4e} {{vdd}})"]
    lines += _codes_sources(codes)
    lines += ["", "* ---- driver, far pads, channel"]
    lines += driver
    lines += ["Rdrvp drvp farp 50", "Rdrvn drvn farn 50",
              "Cfarp farp 0 200f", "Cfarn farn 0 200f",
              "Xchp farp padp channel", "Xchn farn padn channel"]
    lines += ["", "* ---- clocks"]
    lines += _clocks(first_clock)
    lines += ["", "* ---- slice", _slice_instance(), "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 10p {stop:.5e}",
              f"wrdata {data_file} " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Step response and lane decks
# ----------------------------------------------------------------------------

def step_deck(vdd, step):
    levels = [-1, 1] if step else [-1, -1]
    driver = _driver_pwl(levels, STEP_AT - UI)
    name = "step" if step else "flat"
    return _deck(f"slice {name} response, taps at zero", vdd, driver, {}, 0.4e-9, 1e-9,
                 STEP_STOP, ["sump", "sumn", "ckip", "xslice.cki"], f"{name}.dat")


def clock_latency(wave, vdd):
    """Bench CKIP 50 % rising to the slicers' CKI 50 % rising."""
    rising_pin = rising_edges(wave["time"], wave["ckip"], vdd / 2)
    rising_inner = rising_edges(wave["time"], wave["cki"], vdd / 2)
    late = rising_pin[rising_pin > 2e-9]
    if len(late) < 3 or len(rising_inner) < 3:
        raise measure.MeasureError("too few clock edges for the latency")
    delays = []
    for edge in late:
        after = rising_inner[rising_inner > edge]
        if len(after):
            delays.append(after[0] - edge)
    delay = float(np.median(delays))
    if not 0 < delay < 2 * UI:
        raise measure.MeasureError(f"clock latency {delay} s out of range")
    return delay


def lane_deck(vdd, sent, codes, latency):
    levels = [1 if b else -1 for b in sent]
    driver = _driver_pwl(levels, DATA_START)
    sample = DATA_START + codes["cki_phase_s"]
    stop = DATA_START + len(sent) * UI
    saves = ["sump", "sumn", "xslice.cki", "ck200", "vdd#branch"] + WORD_NODES
    return _deck("transistor lane, PRBS7 through pads and channel", vdd, driver, codes,
                 sample - latency, RESET_RELEASE, stop, saves, "lane.dat")


# ----------------------------------------------------------------------------
# Lane figures
# ----------------------------------------------------------------------------

def rising_edges(t, v, level):
    return measure.crossings(t, v, level, direction=1)


def capture_words(wave, vdd, start):
    """D and E words at the CK200 rising edges after start; column 0 is D_0 or E_0."""
    edges = rising_edges(wave["time"], wave["ck200"], vdd / 2)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise measure.MeasureError("fewer than 4 CK200 edges in the compared window")
    data = np.array([[np.interp(t, wave["time"], wave[f"d_{i}"]) for i in range(8)] for t in edges])
    edge = np.array([[np.interp(t, wave["time"], wave[f"e_{i}"]) for i in range(8)] for t in edges])
    bits = [measure.levels_to_bits(words.ravel(), vdd).reshape(words.shape) for words in (data, edge)]
    return bits[0], bits[1]


def judge_lane(wave, sent, codes, vdd):
    t = wave["time"]
    v = wave["sump"] - wave["sumn"]
    phase = codes["cki_phase_s"]
    figures = {}

    # ---- bits through the deserialiser
    data_words, edge_words = capture_words(wave, vdd, COMPARE_FROM)
    received = measure.bits_from_words(data_words)
    edges = measure.bits_from_words(edge_words)
    # Every captured bit must be compared, so a short overlap cannot win on a PRBS repeat
    if len(received) > len(sent):
        raise measure.MeasureError("more bits captured than sent")
    shift, errors, compared = measure.align(sent, received, len(sent) - len(received))
    figures["prbs_errors"] = errors
    figures["prbs_bits"] = compared

    # ---- eye at the summer output, at the data instants of the compared bits
    index = np.arange(shift, shift + len(received))
    index = index[(index >= 0) & (index < len(sent))]
    instants = DATA_START + phase + index * UI
    inside = instants < t[-1] - UI
    instants, index = instants[inside], index[inside]
    bits = np.asarray(sent)[index]
    figures["eye_height_mv"] = measure.eye_height(t, v, instants, bits) * 1e3
    figures["eye_width_ui"] = measure.eye_width(t, v, instants, bits, UI)

    window = (t > instants[0]) & (t < instants[-1])
    crossings = measure.crossings(t[window], v[window])
    figures["edge_jitter_ui"] = measure.edge_jitter_pp(crossings, UI, DATA_START + phase + UI / 2)

    # ---- edge bits against the summer output at the edge instants
    edge_instants = instants + UI / 2
    first = index - shift
    keep = (first < len(edges)) & (edge_instants < t[-1])
    level = measure.sample(t, v, edge_instants[keep]) * 1e3
    judged = np.abs(level) > EDGE_CHECK_MV
    expected = (level > 0).astype(int)
    figures["edge_bits_checked"] = int(np.count_nonzero(judged))
    figures["edge_bit_errors"] = int(np.count_nonzero(edges[first[keep]][judged] != expected[judged]))

    # ---- energy from VDD and the reference current
    supply = -wave["ivdd"]
    energy = measure.energy_pj_per_bit(t, supply, vdd, instants[0], instants[-1], BITRATE)
    figures["energy_pj_per_bit"] = energy + IREF * vdd / BITRATE * 1e12

    # ---- model against transistors
    figures["model_eye_error_pct"] = measure.model_error_pct(codes["model_eye_height_mv"],
                                                             figures["eye_height_mv"])
    return figures
