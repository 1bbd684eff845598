# ----------------------------------------------------------------------------
# power.py  --  supply energy per bit and model agreement
# ----------------------------------------------------------------------------
import numpy as np

from .error import MeasureError, as_positive, as_time, as_vector, same_length

MIN_BITS = 10


def drawn_current(branch_current):
    """Current drawn from a supply, given ngspice's branch current i(VDD).

    ngspice counts a source's current from its + node through the source,
    so a supply that delivers power shows a negative branch current.
    """
    return -as_vector(branch_current, "branch_current")


def energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bitrate):
    """Mean supply power over [t_start, t_stop] divided by the bit rate, in pJ.

    i_supply is the current drawn from the supply, positive when drawn
    (use drawn_current on ngspice's i(VDD)). The window ends are
    interpolated and the mean comes from the trapezoid rule. A negative
    mean means the sign was taken the wrong way and is an error.
    """
    t = as_time(t, "t")
    current = as_vector(i_supply, "i_supply")
    same_length(t, current, "t, i_supply")
    vdd = as_positive(vdd, "vdd")
    bitrate = as_positive(bitrate, "bitrate")
    try:
        t_start, t_stop = float(t_start), float(t_stop)
    except (TypeError, ValueError):
        raise MeasureError("energy: window limits must be numbers") from None
    if not (np.isfinite(t_start) and np.isfinite(t_stop)):
        raise MeasureError("energy: window limits must be finite")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"energy: window [{t_start:.6g}, {t_stop:.6g}] "
                           f"outside [{t[0]:.6g}, {t[-1]:.6g}]")
    if (t_stop - t_start) * bitrate < MIN_BITS:
        raise MeasureError(f"energy: window shorter than {MIN_BITS} bits")

    # window with interpolated ends
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, current)],
                             current[inside],
                             [np.interp(t_stop, t, current)]))

    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    power = vdd * charge / (t_stop - t_start)
    if power < 0:
        raise MeasureError(f"energy: mean power {power:.4g} W is negative, "
                           "so i_supply has the branch sign")
    return float(power / bitrate * 1e12)


def model_error_pct(model_value, measured_value):
    """abs(model - measured) / measured in percent, for a measured value > 0."""
    try:
        model, measured = float(model_value), float(measured_value)
    except (TypeError, ValueError):
        raise MeasureError("model_error_pct: values must be numbers") from None
    if not (np.isfinite(model) and np.isfinite(measured)):
        raise MeasureError("model_error_pct: values must be finite")
    if measured <= 0:
        raise MeasureError(f"model_error_pct: measured value {measured:.4g} "
                           "is not above zero, so there is no agreement "
                           "figure")
    return abs(model - measured) / measured * 100.0
