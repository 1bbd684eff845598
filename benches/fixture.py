# ----------------------------------------------------------------------------
# fixture.py  --  lane deck data files and the lane's figures
# ----------------------------------------------------------------------------
import math
import pathlib
import re

import numpy as np

import measure

UI             = 625e-12
BITRATE        = 1.0 / UI
DATA_EDGE      = 100e-12    # 80 ps 10-90 %, as a linear ramp
CLOCK_EDGE     = 50e-12     # 40 ps 10-90 %
DRIVER_CM      = 0.9
DRIVER_SWING   = 0.4        # per side, open circuit; 800 mVppd into 100 ohm
IREF           = 100e-6

STEP_AT        = 3e-9       # earliest driver step; later ones keep its phase to the clock
STEP_LEAD_UI   = 4          # record before the driver step
STEP_TAIL_UI   = 40         # transistor record after the channel's delay
STEP_SETTLED   = 4.2e-9     # slice settled from its operating point, clocks running
RIPPLE_PERIODS = 8          # clock periods averaged for the ripple before the step arrives
STEP_FLAT_MV   = 1.0        # rms left on the record before the step arrives
DATA_START     = 0.5e-9     # driver at electrical idle until then
RESET_RELEASE  = 4e-9
PREAMBLE_UI    = 64         # bits sent before the compared window, see window_first_bit
COMPARED_BITS  = 127
MAX_STEP       = 25e-12     # 10 ps print step otherwise; 50 ps rejected three times the steps
LATENCY_UI     = (2, 28)    # last bit of a word sampled to its capture
TAIL_UI        = 20         # run after the compared bits, see lane_bits
EDGE_CHECK_MV  = 20.0       # edge samples closer to threshold than this are not judged

CHANNEL_STEP_AT  = 1e-9     # driver step of channel_step.sp
CHANNEL_STEP_RUN = 600e-9   # channel_step.sp after its driver step, 13 times the fit's slowest pole
CHANNEL_SETTLED  = 1e-3     # largest move over the channel run's last fifth, of its final value
TAIL_FIT_UI      = 20       # record end fitted to the channel's step, whole clock periods
TAIL_FADE_UI     = 8        # record end over which the ripple gives way to the fit
TAIL_FRACTION    = 0.01     # of the main cursor, left between the written record's end and its final value

WORD_NODES     = [f"d_{i}" for i in range(8)] + [f"e_{i}" for i in range(8)]
LANE_NODES     = ["sump", "sumn", "cki", "ck200", "ivdd"] + WORD_NODES + ["ckq", "ckqb"]
STEP_NODES     = ["sump", "sumn", "ckip", "cki"]
CHANNEL_NODES  = ["pad"]
SAMPLING_DELAY = "slicer_sampling_delay_ps"


# ----------------------------------------------------------------------------
# Channel and run lengths
# ----------------------------------------------------------------------------

def channel_delay(path):
    """Bulk delay of the fitted channel, the td of its delay line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = re.findall(r"^T\S*\s.*\btd=([0-9.eE+-]+)([pnu]?)", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: expected one delay line with td=, found {len(found)}")
    value, unit = found[0]
    delay = float(value) * {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6}[unit.lower()]
    if not 0 < delay < 100e-9:
        raise measure.MeasureError(f"{path}: channel delay {delay} s out of range")
    return delay


def step_launch(delay):
    """Driver step, whole clock periods after STEP_AT, once the record can start settled.

    The record starts STEP_LEAD_UI before the step, and the clock ripple is averaged over
    RIPPLE_PERIODS clock periods that end one UI before the step reaches the slice. Both
    must lie after STEP_SETTLED.
    """
    period = 2 * UI
    lead = STEP_SETTLED + STEP_LEAD_UI * UI - STEP_AT
    ripple = STEP_SETTLED + UI + RIPPLE_PERIODS * period - delay - STEP_AT
    return STEP_AT + period * max(0, math.ceil(lead / period), math.ceil(ripple / period))


def step_stop(delay):
    return step_launch(delay) + delay + STEP_TAIL_UI * UI


def window_first_bit(codes):
    """First bit of the compared window: after the preamble, and after the pulse's tail.

    The slice's step response keeps a low-frequency tail of about 75 UI (the channel fit's
    46.8 ns pole). The step record holds it, but in every UI it stays under the share of
    the main cursor that settle_ui looks for. The driver's idle level is the mean of the
    data, so the operating point puts no step into that tail, and the preamble lets the
    part that follows the first bits decay before the window opens.
    """
    settle = codes.get("settle_ui")
    number = (int, float, np.integer, np.floating)
    if isinstance(settle, bool) or not isinstance(settle, number) or not 0 <= settle < 1e4:
        raise measure.MeasureError(f"codes: settle_ui missing or out of range ({settle!r})")
    return max(PREAMBLE_UI, int(settle))


def lane_bits(codes):
    """Bits sampled before the lane stops: preamble, compared bits and a tail.

    The last word captured before the stop holds bits up to the deserialiser's latency
    and one word's wait before it, so TAIL_UI keeps COMPARED_BITS at every word alignment
    for a latency of up to 13.8 UI (10.0 to 10.9 UI measured). A slower deserialiser
    leaves fewer bits compared, which the prbs_bits row catches.
    """
    return window_first_bit(codes) + COMPARED_BITS + TAIL_UI


def lane_stop(codes):
    return DATA_START + codes["cki_phase_s"] + lane_bits(codes) * UI


# ----------------------------------------------------------------------------
# Include files of the decks (data only; the netlist is in the decks)
# ----------------------------------------------------------------------------

def driver_pwl(levels, start, idle=False):
    """Differential driver: symbol levels (+-1) launched at start + n UI.

    Before start the driver sits at the first symbol's level, or with idle at 0 V
    differential, both sides at DRIVER_CM.
    """
    if idle:
        points = [(0.0, 0.0), (start, 0.0), (start + DATA_EDGE, levels[0])]
    else:
        points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = start + n * UI
            points += [(t, levels[n - 1]), (t + DATA_EDGE, levels[n])]
    p = " ".join(f"{t:.5e} {DRIVER_CM + DRIVER_SWING * a:.4f}" for t, a in points)
    n = " ".join(f"{t:.5e} {DRIVER_CM - DRIVER_SWING * a:.4f}" for t, a in points)
    return [f"Vdrvp drvp 0 DC {DRIVER_CM} PWL({p})", f"Vdrvn drvn 0 DC {DRIVER_CM} PWL({n})"]


def clock_delays(first_edge):
    """PULSE delays of CKIP, CKQP, CKIN, CKQN; first_edge is CKIP's first 50 % rising point."""
    period = 2 * UI
    delays = {}
    for name, shift in (("ckip", 0.0), ("ckqp", UI / 2), ("ckin", UI), ("ckqn", 1.5 * UI)):
        delays[name] = (first_edge + shift - CLOCK_EDGE / 2) % period + period
    return delays


def code_levels(codes):
    """Sign and magnitude bits (0 or 1) of every tap and trim code, by node name."""
    levels = {}

    def word(prefix, sign_node, value):
        magnitude = min(abs(int(value)), 63)
        levels[sign_node] = int(value < 0)
        for bit in range(6):
            levels[f"{prefix}_{bit}"] = (magnitude >> bit) & 1

    word("tap1", "tap1s", codes.get("tap1_code", 0))
    word("tap2", "tap2s", codes.get("tap2_code", 0))
    word("tap3", "tap3s", codes.get("tap3_code", 0))
    trims = codes.get("trim_codes", {})
    for slicer in ("de", "do", "ee", "eo"):
        word(f"trim{slicer}", f"trims{slicer}", trims.get(slicer.upper(), 0))
    return levels


def stimulus_text(levels, start, stop, idle=False):
    """stimulus.inc: run length, print step and the driver."""
    lines = [f".param stop_time = {stop:.6e}", f".param max_step = {MAX_STEP:.4e}"]
    lines += driver_pwl(levels, start, idle)
    return "\n".join(lines) + "\n"


def write_includes(folder, levels, start, first_clock, stop, codes, idle=False):
    """stimulus.inc, clocks.inc and codes.inc for lane_tb.sp or step_tb.sp."""
    folder = pathlib.Path(folder)
    (folder / "stimulus.inc").write_text(stimulus_text(levels, start, stop, idle))
    clocks = [f".param reset_at = {RESET_RELEASE:.4e}",
              f".param clock_edge = {CLOCK_EDGE:.4e}",
              f".param clock_width = {UI - CLOCK_EDGE:.5e}",
              f".param clock_period = {2 * UI:.5e}"]
    clocks += [f".param {name}_delay = {delay:.6e}" for name, delay in clock_delays(first_clock).items()]
    (folder / "clocks.inc").write_text("\n".join(clocks) + "\n")
    write_codes(folder, codes)


def write_codes(folder, codes):
    """codes.inc, the tap and trim code bits of codes for lane_tb.sp or step_tb.sp."""
    lines = [f".param {node} = {level}" for node, level in code_levels(codes).items()]
    (pathlib.Path(folder) / "codes.inc").write_text("\n".join(lines) + "\n")


def step_includes(folder, delay):
    """Driver step from -1 to +1 at step_launch, taps at zero."""
    write_includes(folder, [-1, 1], step_launch(delay) - UI, 0.4e-9, step_stop(delay), {})


def channel_step_includes(folder):
    """channel_step.inc: one driver side's step at CHANNEL_STEP_AT and the run length."""
    lines = [f".param launch = {CHANNEL_STEP_AT:.6e}",
             f".param edge = {DATA_EDGE:.4e}",
             f".param swing = {DRIVER_SWING:.4f}",
             f".param stop_time = {CHANNEL_STEP_AT + CHANNEL_STEP_RUN:.6e}",
             f".param max_step = {MAX_STEP:.4e}"]
    (pathlib.Path(folder) / "channel_step.inc").write_text("\n".join(lines) + "\n")


def lane_includes(folder, sent, codes, latency):
    """PRBS run from electrical idle; CKI rises at the data instants of the even bits."""
    sample = DATA_START + codes["cki_phase_s"]
    write_includes(folder, symbols(sent), DATA_START, sample - latency, lane_stop(codes), codes, idle=True)


def lane_stimulus(sent, codes):
    """Text of the lane's stimulus.inc for the bits sent, as lane_includes writes it."""
    return stimulus_text(symbols(sent), DATA_START, lane_stop(codes), idle=True)


def symbols(sent):
    return [1 if bit else -1 for bit in sent]


# ----------------------------------------------------------------------------
# Clock latency of the step run
# ----------------------------------------------------------------------------

def rising_edges(t, v, level):
    return measure.crossings(t, v, level, direction=1)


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


# ----------------------------------------------------------------------------
# Step record
# ----------------------------------------------------------------------------

def step_record(wave, delay):
    """Step response at the summer output with the clock ripple taken out.

    The slice runs from the -1 level, settled, for RIPPLE_PERIODS clock periods before the
    step reaches it. Their average is the ripple, repeated over the whole record and
    subtracted, and its mean is the baseline. Returns time from the driver step on a grid
    of UI / 64, the record, the baseline and the output common mode, or a MeasureError
    when the record before the step's arrival is not flat.
    """
    launch = step_launch(delay)
    step = UI / 64
    period = 128
    t = wave["time"]
    if t[-1] < step_stop(delay) - step:
        raise measure.MeasureError(f"step run ends at {t[-1] * 1e9:.2f} ns, "
                                   f"before the record's end at {step_stop(delay) * 1e9:.2f} ns")
    count = int(math.floor((t[-1] - launch) / step + 1e-6))

    # A channel shorter than about 13 UI brings the step in before STEP_LEAD_UI has passed,
    # so the record then starts earlier, far enough back to hold the whole ripple window.
    lead = max(64 * STEP_LEAD_UI, RIPPLE_PERIODS * period - int(math.floor((delay - UI) / step)) + 1)
    grid = launch + step * np.arange(-lead, count + 1)
    v = np.interp(grid, t, wave["sump"] - wave["sumn"])
    cm = np.interp(grid, t, (wave["sump"] + wave["sumn"]) / 2)

    end = int(np.searchsorted(grid, launch + delay - UI))
    first = end - RIPPLE_PERIODS * period
    if grid[first] < STEP_SETTLED - step / 2:
        raise measure.MeasureError("ripple window starts before the slice has settled")
    periods = v[first:end].reshape(RIPPLE_PERIODS, period)
    baseline = float(periods.mean())
    ripple = periods.mean(axis=0) - baseline
    record = v - ripple[(np.arange(len(grid)) - first) % period]

    flat = record[:end] - baseline
    flat_rms = float(np.sqrt(np.mean(flat ** 2)))
    if flat_rms > STEP_FLAT_MV * 1e-3:
        raise measure.MeasureError(f"summer output not settled before the step arrives: "
                                   f"{flat_rms * 1e3:.2f} mV rms left once the ripple is out")
    return grid - launch, record, baseline, float(cm[first:end].mean()), flat_rms


def channel_step(path):
    """Differential step of the channel at the receiver pads, time from the driver step.

    path is the waveform of channel_step.sp, which drives one side, so the differential
    step is twice its pad voltage. Over the run's last fifth the step may move by
    CHANNEL_SETTLED of its final value at most, or the tail taken from it would be cut short.
    """
    wave = measure.read_wrdata(path, CHANNEL_NODES)
    t = wave["time"] - CHANNEL_STEP_AT
    c = 2 * wave["pad"]
    if t[0] > 0 or t[-1] < CHANNEL_STEP_RUN - UI / 64:
        raise measure.MeasureError(f"channel step run covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns from "
                                   f"the driver step, short of 0 to {CHANNEL_STEP_RUN * 1e9:.0f} ns")
    final = float(c[-1])
    if not final > 0:
        raise measure.MeasureError(f"channel step ends at {final * 1e3:.4g} mV, not above zero")
    moved = float(np.ptp(c[t >= 0.8 * t[-1]]))
    if moved > CHANNEL_SETTLED * final:
        raise measure.MeasureError(f"channel step not settled: it moves {moved / final:.3%} of its final "
                                   f"value over the run's last fifth")
    return t, c


def main_cursor(record):
    """Largest value of the pulse (s(t) - s(t - UI)) / 2 of a record on the grid of UI / 64."""
    before = np.concatenate([np.full(64, record[0]), record[:-64]])
    return float(np.max(record - before)) / 2


def extend_step(t, s, channel):
    """The transistor step record carried on by the channel's own step.

    Below a few MHz the CTLE, summer and termination are flat, so there the slice's step is
    alpha + G c(t), with c the channel's step from channel_step. alpha and G are fitted to
    the means of the clock periods in the record's last TAIL_FIT_UI, so that the 2-UI ripple
    from the slicers' kickback drops out. A fit to the samples themselves lets that ripple
    pull G by several percent. Beyond the record, alpha + G c(t) is written on the same
    grid until it stays within TAIL_FRACTION of the main cursor of its final value.
    Returns the extended time and record, G and the final value.

    The ripple is faded out over the record's last TAIL_FADE_UI, so that the junction leaves
    no step that the pulse would carry for a UI and settle_ui would count.
    """
    step = UI / 64
    tc, c = channel
    if len(t) < 2 or np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise measure.MeasureError("step record is not on a grid of UI / 64")
    count = TAIL_FIT_UI * 64
    if len(t) <= count or t[-count] <= 0:
        raise measure.MeasureError(f"step record holds less than {TAIL_FIT_UI} UI after the driver step")
    if tc[0] > t[-count] or tc[-1] < t[-1]:
        raise measure.MeasureError("channel step does not cover the end of the step record")

    periods = count // 128
    window = np.interp(t[-count:], tc, c).reshape(periods, 128).mean(axis=1)
    if np.ptp(window) < CHANNEL_SETTLED * abs(c[-1]):
        raise measure.MeasureError("channel step flat over the fit, so the slice's gain to it is not defined")
    design = np.column_stack([np.ones(periods), window])
    (alpha, gain), *_ = np.linalg.lstsq(design, s[-count:].reshape(periods, 128).mean(axis=1), rcond=None)
    if not (np.isfinite(gain) and gain > 0):
        raise measure.MeasureError(f"slice gain over the channel's step is {gain:.4g}, not positive")
    final = alpha + gain * c[-1]
    main = main_cursor(s)

    # ripple faded into the fit
    fade = TAIL_FADE_UI * 64
    weight = np.linspace(1.0, 0.0, fade)
    fitted = alpha + gain * np.interp(t[-fade:], tc, c)
    s = np.concatenate([s[:-fade], weight * s[-fade:] + (1 - weight) * fitted])

    grid = t[-1] + step * np.arange(1, int(np.floor((tc[-1] - t[-1]) / step)) + 1)
    tail = alpha + gain * np.interp(grid, tc, c)
    far = np.flatnonzero(np.abs(final - tail) >= TAIL_FRACTION * main)
    if far.size and grid[far[-1]] >= 0.8 * tc[-1]:
        raise measure.MeasureError(f"step still further than {TAIL_FRACTION:.0%} of the main cursor from its "
                                   f"final value in the channel run's last fifth")
    keep = far[-1] + 2 if far.size else 0
    return (np.concatenate([t, grid[:keep]]), np.concatenate([s, tail[:keep]]),
            float(gain), float(final))


# ----------------------------------------------------------------------------
# Lane figures
# ----------------------------------------------------------------------------

def capture_words(wave, vdd, start):
    """Capture times and D, E words at the CK200 rising edges after start; column 0 is D_0 or E_0."""
    edges = rising_edges(wave["time"], wave["ck200"], vdd / 2)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise measure.MeasureError("fewer than 4 CK200 edges after the preamble")
    data = np.array([[np.interp(t, wave["time"], wave[f"d_{i}"]) for i in range(8)] for t in edges])
    edge = np.array([[np.interp(t, wave["time"], wave[f"e_{i}"]) for i in range(8)] for t in edges])
    bits = [measure.levels_to_bits(words.ravel(), vdd).reshape(words.shape) for words in (data, edge)]
    return edges, bits[0], bits[1]


def align_words(captures, received, sent, first_instant, first_bit):
    """Shift s (received bit i is sent bit i + s) with the fewest errors over the compared bits.

    Only shifts that put every word's last bit between LATENCY_UI before its capture
    are tried, so the alignment can't slip by a PRBS period. Returns the shift, the
    sent index of every received bit and the latency of every word in UI.
    """
    count = received.size
    last = np.arange(7, count, 8)
    candidates = []
    for shift in range(-count - 64, len(sent) + 64):
        latency = (captures - first_instant) / UI - (last + shift)
        if np.all((latency > LATENCY_UI[0]) & (latency < LATENCY_UI[1])):
            candidates.append(shift)
    if not candidates:
        raise measure.MeasureError("no word alignment within the deserialiser's latency bounds")

    best = None
    for shift in candidates:
        index = np.arange(count) + shift
        keep = (index >= first_bit) & (index < len(sent))
        if np.count_nonzero(keep) < measure.bits.MIN_COMPARED:
            continue
        errors = int(np.count_nonzero(received[keep] != np.asarray(sent)[index[keep]]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise measure.MeasureError("too few bits after the preamble to compare")
    shift = best[0]
    return shift, np.arange(count) + shift, (captures - first_instant) / UI - (last + shift)


def lane_words(wave, sent, codes, vdd):
    """Received data and edge bits, the sent index of each and which are compared.

    Returns (captures, received, edges, index, latency, compared), which judge_lane and
    judge_edges both take, so that the words are aligned once a run.
    """
    sent = np.asarray(sent)
    first_bit = window_first_bit(codes)
    first_instant = DATA_START + codes["cki_phase_s"]
    start = first_instant + first_bit * UI
    captures, data_words, edge_words = capture_words(wave, vdd, start)
    received = measure.bits_from_words(data_words)
    edges = measure.bits_from_words(edge_words)
    _, index, latency = align_words(captures, received, sent, first_instant, first_bit)
    compared = (index >= first_bit) & (index < len(sent))
    return captures, received, edges, index, latency, compared


def judge_lane(wave, sent, codes, vdd, words):
    """Lane figures of a run; words is lane_words of the same run."""
    t = wave["time"]
    v = wave["sump"] - wave["sumn"]
    sent = np.asarray(sent)
    first_instant = DATA_START + codes["cki_phase_s"]
    figures = {}

    # ---- words, aligned within the deserialiser's latency
    captures, received, _, index, latency, compared = words
    figures["prbs_errors"] = int(np.count_nonzero(received[compared] != sent[index[compared]]))
    figures["prbs_bits"] = int(np.count_nonzero(compared))
    figures["deser_latency_ui"] = float(np.median(latency))

    # ---- window: data instants of the compared bits
    bits_index = index[compared]
    instants = first_instant + bits_index * UI
    inside = instants < t[-1] - UI
    instants, bits_index = instants[inside], bits_index[inside]
    figures["window_first_bit"] = window_first_bit(codes)
    figures["window_start_ns"] = instants[0] * 1e9
    figures["window_stop_ns"] = instants[-1] * 1e9
    figures["compare_start_ns"] = captures[np.flatnonzero(compared)[0] // 8] * 1e9

    # ---- eye and crossings at the summer output
    bits = sent[bits_index]
    figures["eye_height_mv"] = measure.eye_height(t, v, instants, bits) * 1e3
    figures["eye_width_ui"] = measure.eye_width(t, v, instants, bits, UI)
    window = (t > instants[0]) & (t < instants[-1])
    crossings = measure.crossings(t[window], v[window])
    edge_clock = first_instant + UI / 2
    figures["edge_jitter_ui"] = measure.edge_jitter_pp(crossings, UI, edge_clock)
    figures["edge_mean_ui"] = measure.edge_mean(crossings, UI, edge_clock)
    rise, fall, split = measure.edge_split(t[window], v[window], UI, edge_clock)
    figures["edge_mean_rise_ui"] = rise
    figures["edge_mean_fall_ui"] = fall
    figures["edge_rise_minus_fall_ui"] = split
    figures["summer_mean_mv"] = measure.sampled_mean(t, v, instants) * 1e3

    # ---- energy from VDD and the reference current
    supply = -wave["ivdd"]
    energy = measure.energy_pj_per_bit(t, supply, vdd, instants[0], instants[-1], BITRATE)
    figures["energy_pj_per_bit"] = energy + IREF * vdd / BITRATE * 1e12

    # ---- model against transistors
    figures["model_eye_error_pct"] = measure.model_error_pct(codes["model_eye_height_mv"],
                                                             figures["eye_height_mv"])
    figures["model_jitter_error_ui"] = abs(codes["edge_jitter_ui"] - figures["edge_jitter_ui"])
    return figures


def judge_edges(wave, words, codes, vdd, sampling_delay):
    """Edge bits against the sign of the summer output where the edge slicers sample it.

    words is lane_words of the same run. Samples closer to threshold than EDGE_CHECK_MV are
    not judged. sampling_delay is the slicer's own, from its clock edge (s), and None fails.
    """
    if sampling_delay is None:
        raise measure.MeasureError(f"{SAMPLING_DELAY} is missing from the block figures, "
                                   f"so the edge bits can't be checked")
    t = wave["time"]
    v = wave["sump"] - wave["sumn"]
    first_instant = DATA_START + codes["cki_phase_s"]
    _, _, edges, index, _, compared = words
    edge_index = index[compared]
    keep = first_instant + (edge_index + 1) * UI < t[-1]
    instants = edge_sampling_instants(wave, first_instant, edge_index[keep], vdd, sampling_delay)
    level = measure.sample(t, v, instants) * 1e3
    judged = np.abs(level) > EDGE_CHECK_MV
    expected = (level > 0).astype(int)
    return {"edge_bits_checked": int(np.count_nonzero(judged)),
            "edge_bit_errors": int(np.count_nonzero(edges[compared][keep][judged] != expected[judged]))}


def edge_sampling_instants(wave, first_instant, index, vdd, sampling_delay):
    """Instants at which the edge slicers sample the edge after each data bit.

    The edge after an even bit is taken by EE on CKQ, after an odd bit by EO on CKQB.
    Each is the clock's own rising edge in this run nearest the nominal edge instant,
    plus the slicer's sampling delay. An edge more than a quarter UI from its nominal
    instant means the clocks are not where the lane put them, and fails.
    """
    if not (np.isfinite(sampling_delay) and 0 <= sampling_delay < UI / 2):
        raise measure.MeasureError(f"slicer sampling delay {sampling_delay * 1e12:.4g} ps out of range")
    nominal = first_instant + (np.asarray(index) + 0.5) * UI
    instants = np.empty_like(nominal)
    for parity, node in ((0, "ckq"), (1, "ckqb")):
        pick = np.asarray(index) % 2 == parity
        if not np.any(pick):
            continue
        rising = rising_edges(wave["time"], wave[node], vdd / 2)
        if len(rising) == 0:
            raise measure.MeasureError(f"no rising edge on {node.upper()}")
        nearest = rising[np.abs(rising[None, :] - nominal[pick][:, None]).argmin(axis=1)]
        far = np.abs(nearest - nominal[pick])
        if np.any(far > UI / 4):
            raise measure.MeasureError(f"{node.upper()} rises {far.max() * 1e12:.0f} ps from an edge instant")
        instants[pick] = nearest + sampling_delay
    return instants
