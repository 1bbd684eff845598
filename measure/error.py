# ----------------------------------------------------------------------------
# error.py  --  measurement error and input checks
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


def as_vector(values, name, min_length=1):
    """Finite 1-D float array, or MeasureError."""
    if values is None:
        raise MeasureError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected 1-D, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name}: {array.size} values, need {min_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return array


def as_bits(values, name, min_length=1):
    """1-D int8 array of 0 and 1, or MeasureError."""
    array = as_vector(values, name, min_length)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name}: values other than 0 and 1")
    return array.astype(np.int8)


def as_time(values, name="t", min_length=2):
    """Time axis that never runs backwards, or MeasureError."""
    array = as_vector(values, name, min_length)
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name}: not monotonic")
    if array[-1] <= array[0]:
        raise MeasureError(f"{name}: spans no time")
    return array


def as_positive(value, name):
    """Finite scalar above zero, or MeasureError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasureError(f"{name}: must be finite and > 0, got {number}")
    return number


def same_length(first, second, names):
    if first.size != second.size:
        raise MeasureError(f"{names}: lengths differ ({first.size} and "
                           f"{second.size})")
