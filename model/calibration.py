# ---------------------------------------------------------------
# calibration.py  --  bit-true slicer offset search of offset_cal
# ---------------------------------------------------------------
import numpy as np

SAMPLES         = 256       # decisions a step, a multiple of the 8 a word per slicer
TRIM_LIMIT      = 63
TIMEOUT_STEPS   = 128
BLANK_WORDS     = 4         # words not counted after every trim step
SLICERS         = ("DE", "DO", "EE", "EO")
WORD_BITS       = 16


class OffsetSearch:
    """Offset search of one slicer, one update for every group of `samples` decisions.

    Every update steps the code one LSB against the majority: more than samples/2 ones
    steps it down, fewer steps it up. A positive code lowers the slicer's threshold by
    code LSB, so more ones call for a lower code. An exact tie stops the search at the
    code measured, since that code sits on the switching point. The search also stops
    after two changes of step direction, keeping the code measured, and fails (CAL_FAIL)
    if a step would leave +-limit or if timeout_steps updates pass. `done` is set whenever
    the search stops, `failed` only when it failed.
    """

    def __init__(self, samples=SAMPLES, limit=TRIM_LIMIT, timeout_steps=TIMEOUT_STEPS, start=0):
        if samples < 1:
            raise ValueError("samples must be at least 1")
        if limit < 1:
            raise ValueError("limit must be at least 1")
        if timeout_steps < 1:
            raise ValueError("timeout_steps must be at least 1")
        if abs(start) > limit:
            raise ValueError("start code beyond the limit")
        self.samples = int(samples)
        self.limit = int(limit)
        self.timeout_steps = int(timeout_steps)
        self.code = int(start)
        self.done = False
        self.failed = False
        self.steps = 0
        self.flips = 0
        self.direction = 0

    def update(self, ones):
        if self.done:
            raise RuntimeError("the search has already stopped")
        if isinstance(ones, bool) or int(ones) != ones or not 0 <= ones <= self.samples:
            raise ValueError(f"ones must be an integer in 0..{self.samples}")
        self.steps += 1

        # tie
        if 2 * ones == self.samples:
            self.done = True
            return

        direction = -1 if 2 * ones > self.samples else 1
        if self.direction and direction != self.direction:
            self.flips += 1
        self.direction = direction
        if self.flips >= 2:
            self.done = True
            return

        # end of range
        if abs(self.code + direction) > self.limit:
            self.done = self.failed = True
            return

        self.code += direction
        if self.steps >= self.timeout_steps:
            self.done = self.failed = True


# ---------------------------------------------------------------
# CAL words on the model
# ---------------------------------------------------------------

def slicer_of_bit(kind, index):
    """Slicer behind D[index] or E[index]: DE and EE on even bits, DO and EO on odd."""
    if kind == "D":
        return "DE" if index % 2 == 0 else "DO"
    if kind == "E":
        return "EE" if index % 2 == 0 else "EO"
    raise ValueError("kind must be D or E")


def cal_word(thresholds_mv, trims, lsb_mv, noise_mv, rng, input_mv=0.0):
    """D and E bits (0/1) of one CAL word.

    A slicer decides 1 when input + noise > threshold - trim x LSB, where threshold is its
    switching point at trim code 0 (slicer_offset_mv of the slicer deck) and input is the
    offset at the summer output in CAL. The noise draws are taken D[0] .. D[15] then
    E[0] .. E[15], whatever the codes.
    """
    noise = noise_mv * rng.standard_normal(2 * WORD_BITS)
    bits = {}
    for row, kind in enumerate(("D", "E")):
        names = [slicer_of_bit(kind, i) for i in range(WORD_BITS)]
        switching = np.array([thresholds_mv[name] - trims[name] * lsb_mv for name in names])
        drawn = noise[row * WORD_BITS:(row + 1) * WORD_BITS]
        bits[kind] = (input_mv + drawn > switching).astype(int)
    return bits["D"], bits["E"]


def ones_by_slicer(d, e):
    """Ones of each slicer in one word."""
    return {"DE": int(np.sum(d[0::2])), "DO": int(np.sum(d[1::2])),
            "EE": int(np.sum(e[0::2])), "EO": int(np.sum(e[1::2]))}


def calibrate(thresholds_mv, lsb_mv, noise_mv, seed, samples=SAMPLES, limit=TRIM_LIMIT,
              timeout_steps=TIMEOUT_STEPS, blank_words=BLANK_WORDS, first_skip=None,
              max_words=100000, input_mv=0.0):
    """All four searches on CAL words as offset_cal runs them.

    Groups of samples/8 words are counted, every search updates at the end of a group,
    and blank_words words follow every update before counting starts again. The first
    group starts after first_skip words (blank_words if None). Returns the searches and
    the code trace (codes in effect during each word, then the last codes).
    """
    if samples % (WORD_BITS // 2):
        raise ValueError("samples must be a multiple of 8")
    searches = {name: OffsetSearch(samples, limit, timeout_steps) for name in SLICERS}
    rng = np.random.default_rng(seed)
    per_group = samples // (WORD_BITS // 2)
    counted = 0
    skip = blank_words if first_skip is None else first_skip
    ones = dict.fromkeys(SLICERS, 0)
    trace = []
    for _ in range(max_words):
        if all(search.done for search in searches.values()):
            break
        trims = {name: search.code for name, search in searches.items()}
        trace.append(trims)
        d, e = cal_word(thresholds_mv, trims, lsb_mv, noise_mv, rng, input_mv)
        if skip:
            skip -= 1
            continue
        for name, count in ones_by_slicer(d, e).items():
            ones[name] += count
        counted += 1
        if counted == per_group:
            for name, search in searches.items():
                if not search.done:
                    search.update(ones[name])
            ones = dict.fromkeys(SLICERS, 0)
            counted = 0
            skip = blank_words
    else:
        raise RuntimeError(f"calibration did not stop within {max_words} words")
    trace.append({name: search.code for name, search in searches.items()})
    return searches, trace
