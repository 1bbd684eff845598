# ----------------------------------------------------------------------------
# touchstone_file.py  --  channel Touchstone reader and DC regrid
# ----------------------------------------------------------------------------
import io
import pathlib
import re

import numpy as np
import skrf

HERE = pathlib.Path(__file__).resolve().parent
TOUCHSTONE = HERE / "board_trace.s2p"

# ----------------------------------------------------------------------------
# File limits
# ----------------------------------------------------------------------------
Z_REF = 50.0
F_FIT = 6e9                    # fit band, S21 is below -60 dB beyond this
F_START_MAX = 20e6             # gap to DC well inside the 58 MHz echo period of S11
DC_BAND = 50e6                 # measured points that set the DC extrapolation
STEP_MAX = 10e6                # one IFFT period spans the 100 ns pulse window
STEP_LIMIT = 20e6              # in the fit band, coarser steps cannot follow the S11 echo
POINTS_MIN = 100
POINTS_MAX = 200000
DELAY_BAND = 1e9               # S21 phase steps read up to here, where the through path is strong
VALUES_PER_LINE = 9            # frequency and four complex S-parameters

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
OPTION_WORDS = {"hz", "khz", "mhz", "ghz", "s", "y", "z", "h", "g", "ma", "db", "ri", "r"}


class TouchstoneError(ValueError):
    """A channel file that the tools refuse, with the reason."""


# ----------------------------------------------------------------------------
# Text checks
# ----------------------------------------------------------------------------
def file_text(path):
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file at {path}")
    raw = path.read_bytes()
    if not raw.strip():
        raise TouchstoneError(f"{path} is empty")
    if b"\x00" in raw:
        raise TouchstoneError(f"{path} is a binary file, not Touchstone")
    try:
        return raw.decode("utf-8-sig")
    except UnicodeDecodeError:
        return raw.decode("latin-1")


def check_option_line(path, number, body):
    words = body[1:].lower().split()
    for k, word in enumerate(words):
        resistance = k > 0 and words[k - 1] == "r"
        if word not in OPTION_WORDS and not (resistance and NUMBER.fullmatch(word)):
            raise TouchstoneError(f"{path} line {number}: '{word}' is not a Touchstone option")
    if words and words[-1] == "r":
        raise TouchstoneError(f"{path} line {number}: the option R has no resistance")


def check_text(path, text):
    """Version 1.0 two-port layout, one frequency a line, rising frequencies."""
    lines = text.splitlines()
    option = None
    last_data = None
    previous = None
    for number, line in enumerate(lines, 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("["):
            raise TouchstoneError(f"{path} line {number}: Touchstone 2.0 keywords are not "
                                  "supported, write the file as version 1.0")
        if body.startswith("#"):
            if option is None:
                check_option_line(path, number, body)
                option = number
            continue
        if option is None:
            raise TouchstoneError(f"{path} line {number}: data ahead of the option line "
                                  "(# HZ S RI R 50), not a Touchstone file")

        fields = body.split()
        cut = number == len(lines) and not text.endswith(("\n", "\r"))
        if cut:
            raise TouchstoneError(f"{path} ends in the middle of line {number}, "
                                  "the file looks cut short")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise TouchstoneError(f"{path} line {number}: '{field}' is not a number")
        if len(fields) != VALUES_PER_LINE:
            raise TouchstoneError(f"{path} line {number} holds {len(fields)} values, "
                                  f"a two-port line needs {VALUES_PER_LINE}")
        frequency = float(fields[0])
        if previous is not None and frequency <= previous:
            raise TouchstoneError(f"{path} line {number}: frequency {fields[0]} does not rise "
                                  "(noise data and unsorted sweeps are not supported)")
        previous = frequency
        last_data = number

    if option is None:
        raise TouchstoneError(f"{path} has no option line (# HZ S RI R 50), not a Touchstone file")
    if last_data is None:
        raise TouchstoneError(f"{path} holds no data lines")


# ----------------------------------------------------------------------------
# Network checks
# ----------------------------------------------------------------------------
def read_network(path):
    path = pathlib.Path(path)
    text = file_text(path)
    check_text(path, text)

    # skrf.Network(path) tries to unpickle the file before it parses it, which hides a
    # parse error behind an UnpicklingError and would run code from a crafted file. The
    # checked text goes in through a buffer instead, named .s2p for the port count.
    buffer = io.StringIO(text)
    buffer.name = f"{path.stem}.s2p"
    try:
        network = skrf.Network(buffer, name=path.stem)
    except Exception as error:
        raise TouchstoneError(f"{path} could not be parsed: {error}") from None
    return network


def check_passive(path, network, note=""):
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path} holds non-finite S-parameters{note}")
    worst = int(np.argmax(np.max(np.abs(network.s), axis=(1, 2))))
    if np.max(np.abs(network.s[worst])) > 1.0 + 1e-6:
        raise TouchstoneError(f"{path} holds |S| above 1 at {network.f[worst] / 1e6:.6g} MHz"
                              f"{note}, not a passive channel")


def check_network(path, network, f_needed):
    f = network.f
    if network.nports != 2:
        raise TouchstoneError(f"{path} holds {network.nports} ports, expected 2")
    if not np.allclose(network.z0, Z_REF):
        raise TouchstoneError(f"{path} is not referred to {Z_REF:.0f} ohm")
    if f[-1] < f_needed:
        raise TouchstoneError(f"{path} stops at {f[-1] / 1e9:.4g} GHz, the fit band "
                              f"needs data up to {f_needed / 1e9:.4g} GHz")
    if len(f) < POINTS_MIN:
        raise TouchstoneError(f"{path} holds {len(f)} frequencies, at least {POINTS_MIN} "
                              "are needed")
    if f[0] > F_START_MAX:
        raise TouchstoneError(f"{path} starts at {f[0] / 1e6:.6g} MHz, at most "
                              f"{F_START_MAX / 1e6:.0f} MHz is extrapolated to DC")
    step = float(np.max(np.diff(f[f <= f_needed])))
    if step > STEP_LIMIT * (1 + 1e-6):
        raise TouchstoneError(f"{path} steps by up to {step / 1e6:.6g} MHz below "
                              f"{f_needed / 1e9:.4g} GHz, at most {STEP_LIMIT / 1e6:.0f} MHz "
                              "is interpolated")
    if f[0] == 0.0 and np.max(np.abs(network.s[0].imag)) > 1e-6:
        raise TouchstoneError(f"{path} has a DC point that is not real, remove it "
                              "to have it extrapolated")
    check_passive(path, network)
    check_delay(path, network)


def check_delay(path, network):
    """S21 phase falling with frequency, as in a causal trace."""
    # The median phase step between neighbouring lines gives the sign of the delay without
    # unwrapping, so noise and the small echoes of a measured trace do not flip it.
    f = network.f
    keep = (f > 0.0) & (f <= DELAY_BAND)
    through = network.s[keep, 1, 0]
    steps = np.angle(through[1:] * np.conj(through[:-1])) / (2 * np.pi * np.diff(f[keep]))
    delay = -float(np.median(steps))
    if delay < 0.0:
        raise TouchstoneError(f"{path} has an S21 phase that rises with frequency (a delay of "
                              f"{delay * 1e9:.2f} ns below {DELAY_BAND / 1e9:g} GHz), so the file "
                              "looks conjugated, as if written for exp(+jwt)")


# ----------------------------------------------------------------------------
# Uniform grid from DC
# ----------------------------------------------------------------------------
def is_uniform_from_dc(f):
    step = f[1] - f[0]
    return f[0] == 0.0 and np.allclose(np.diff(f), step, rtol=1e-6, atol=0.0)


def dc_point(path, network):
    """Series-resistance DC point, |S21| extrapolated as a quadratic in sqrt(f)."""
    # A straight line in f through the first two points, as extrapolate_to_dc draws it,
    # lands well below the skin-effect curve and leaves a DC point that the rational fit
    # cannot meet. At DC the trace is a series resistance, so S11 = S22 = 1 - S21.
    f = network.f
    low = f <= max(DC_BAND, f[2])
    through = 0.5 * (np.abs(network.s[low, 1, 0]) + np.abs(network.s[low, 0, 1]))
    value = float(np.polyval(np.polyfit(np.sqrt(f[low]), through, 2), 0.0))
    if not 0.0 < value <= 1.0:
        raise TouchstoneError(f"{path} extrapolates to |S21| = {value:.3f} at DC, "
                              "not a DC-coupled passive trace")
    return np.array([[1.0 - value, value], [value, 1.0 - value]])


def uniform_from_dc(path, network):
    """The file's own step, or STEP_MAX if coarser, from DC to its top frequency."""
    f = network.f
    step = min(float(np.median(np.diff(f))), STEP_MAX)
    count = int(np.floor(f[-1] / step + 1e-6))
    if count + 1 > POINTS_MAX:
        raise TouchstoneError(f"{path} needs {count + 1} points on a uniform grid, "
                              f"more than {POINTS_MAX}")
    grid = np.minimum(np.arange(count + 1) * step, f[-1])

    if f[0] == 0.0:
        result = network.interpolate(skrf.Frequency.from_f(grid, unit="Hz"),
                                     kind="cubic", coords="cart")
    else:
        inside = grid[grid >= f[0] - 1e-6 * step]
        measured = network
        if len(inside) != len(f) or not np.allclose(inside, f, rtol=0.0, atol=1e-6 * step):
            measured = network.interpolate(skrf.Frequency.from_f(inside, unit="Hz"),
                                           kind="cubic", coords="cart")
        result = measured.extrapolate_to_dc(dc_sparam=dc_point(path, network),
                                            kind="cubic", coords="cart")
    result.name = network.name
    return result


def load_touchstone(path=TOUCHSTONE, f_needed=F_FIT):
    """Checked two-port on a uniform grid from DC, the project's own file untouched."""
    path = pathlib.Path(path)
    network = read_network(path)
    check_network(path, network, f_needed)
    if is_uniform_from_dc(network.f):
        return network
    result = uniform_from_dc(path, network)
    check_passive(path, result, " after the extrapolation to DC")
    return result
