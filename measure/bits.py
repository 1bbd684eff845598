# ----------------------------------------------------------------------------
# bits.py  --  PRBS7, word unpacking, bit alignment and edge checks
# ----------------------------------------------------------------------------
import numpy as np

from .error import MeasureError, as_bits, as_positive, as_vector

MIN_COMPARED = 16


def lfsr7(n, tap, seed=0x7F, name="lfsr7"):
    """Fibonacci LFSR of x^7 + x^tap + 1 as 0/1 bits, b[k] = b[k-tap] xor b[k-7].

    Bit j of seed is b[-1-j], so bit 0 holds the most recent bit before
    the first output. The output starts with the first new bit.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise MeasureError(f"{name}: n must be an integer >= 0, got {n!r}")
    if (isinstance(seed, bool) or not isinstance(seed, (int, np.integer))
            or not 0 < seed < 128):
        raise MeasureError(f"{name}: seed must be 1..127, got {seed!r}")

    state = int(seed)
    bits = np.empty(int(n), dtype=np.int8)
    for index in range(int(n)):
        new = ((state >> (tap - 1)) ^ (state >> 6)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def prbs7(n, seed=0x7F):
    """PRBS7 of x^7 + x^6 + 1 as 0/1 bits, b[k] = b[k-6] xor b[k-7]."""
    return lfsr7(n, 6, seed, "prbs7")


def bits_from_words(words, width=8):
    """Serial stream from words of shape (n_words, width), column 0 first."""
    if words is None:
        raise MeasureError("bits_from_words: words missing")
    array = np.asarray(words)
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] != width:
        raise MeasureError(f"bits_from_words: expected (n, {width}), got "
                           f"shape {array.shape}")
    return as_bits(array.reshape(-1), "words")


def levels_to_bits(values, vdd):
    """Logic levels to bits at vdd/2. A level from 0.3 to 0.7 vdd is an error."""
    vdd = as_positive(vdd, "vdd")
    levels = as_vector(values, "levels")
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise MeasureError(f"levels_to_bits: {int(undecided.sum())} undecided "
                           f"levels, first at {first} ({levels[first]:.3f} V)")
    return (levels > 0.5 * vdd).astype(np.int8)


def align(sent, received, max_shift):
    """Shift s in [0, max_shift] that best matches received[i] to sent[i + s].

    Returns (shift, errors, compared). The fewest errors wins and a tie
    goes to the smallest shift, so PRBS repeats 127 apart give the first.
    Shifts with fewer than 16 bits to compare are not considered.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if (isinstance(max_shift, bool)
            or not isinstance(max_shift, (int, np.integer)) or max_shift < 0):
        raise MeasureError(f"align: max_shift must be an integer >= 0, got "
                           f"{max_shift!r}")

    best = None
    for shift in range(int(max_shift) + 1):
        compared = min(received.size, sent.size - shift)
        if compared < MIN_COMPARED:
            break
        errors = int(np.count_nonzero(received[:compared]
                                      != sent[shift:shift + compared]))
        if best is None or errors < best[1]:
            best = (shift, errors, compared)
    if best is None:
        raise MeasureError(f"align: fewer than {MIN_COMPARED} bits can be "
                           f"compared ({sent.size} sent, {received.size} "
                           "received)")
    return best


def edge_errors(data_bits, edge_bits):
    """Count of data transitions and of edge samples that contradict a run.

    e[i] is taken between d[i] and d[i+1]. Where the two differ the edge
    sample lands on the crossing and either value is right, so only the
    transitions are counted. Where they are equal an open eye puts the
    edge sample at that level, and a different e[i] is counted. Returns
    (transitions, count).
    """
    data = as_bits(data_bits, "data_bits", min_length=2)
    edges = as_bits(edge_bits, "edge_bits")
    if edges.size not in (data.size - 1, data.size):
        raise MeasureError(f"edge_errors: {edges.size} edge bits for "
                           f"{data.size} data bits")

    edges = edges[:data.size - 1]
    changes = data[:-1] != data[1:]
    transitions = int(np.count_nonzero(changes))
    count = int(np.count_nonzero((~changes) & (edges != data[:-1])))
    return transitions, count
