# ---------------------------------------------------------------
# synthetic.py  --  synthetic and behavioural development steps
# ---------------------------------------------------------------
import argparse
import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator

UI = 625e-12

# Knots of a channel-like pulse on the half-UI grid around its main cursor (volts).
# Data cursors: precursor 10 mV, main 200 mV, h1 60 mV, h2 20 mV.
DEFAULT_KNOTS = {
    -4: 0.0, -3: 0.002, -2: 0.010, -1: 0.090, 0: 0.200,
    1: 0.130, 2: 0.060, 3: 0.035, 4: 0.020, 5: 0.008, 6: 0.003, 7: 0.0,
}

# behavioural front end
CTLE_ZERO_HZ   = 300e6
CTLE_POLES_HZ  = (1.2e9, 3.0e9)
CTLE_DC_GAIN   = 0.6
SUMMER_GAIN    = 1.5
DRIVER_SWING   = 0.8        # V peak-to-peak differential
DRIVER_EDGE_S  = 100e-12       # linear ramp of 80 ps 10-90 %


def smooth_pulse(knots=None, ui=UI, main_at=4 * UI, span=24 * UI, dt=None):
    """Monotone cubic pulse through values at main_at + m ui / 2, zero elsewhere."""
    knots = DEFAULT_KNOTS if knots is None else knots
    dt = ui / 128 if dt is None else dt
    order = sorted(knots)
    knot_times = main_at + np.array(order) * ui / 2
    if knot_times[0] < 0:
        raise ValueError("pulse knots start before t = 0")
    t = dt * np.arange(int(round(span / dt)) + 1)
    p = PchipInterpolator(knot_times, [knots[m] for m in order], extrapolate=False)(t)
    return t, np.nan_to_num(p)


def step_from_pulse(t, p, ui=UI, offset=0.0, before=2 * UI):
    """s(t) = s(-inf) + 2 sum_{k>=0} p(t - k ui), with s(-inf) + s(+inf) = 2 offset."""
    dt = t[1] - t[0]
    times = np.concatenate([np.arange(-before, 0, dt), t])
    total = np.zeros_like(times)
    for k in range(int(np.ceil(t[-1] / ui)) + 1):
        total += np.interp(times - k * ui, t, p, left=0.0, right=0.0)
    settled = total[times >= times[-1] - ui].mean()
    return times, offset - settled + 2 * total


def front_end(f):
    """CTLE times summer gain, one zero and two poles."""
    s = 2j * np.pi * f
    zero = 1 + s / (2 * np.pi * CTLE_ZERO_HZ)
    poles = (1 + s / (2 * np.pi * CTLE_POLES_HZ[0])) * (1 + s / (2 * np.pi * CTLE_POLES_HZ[1]))
    return SUMMER_GAIN * CTLE_DC_GAIN * zero / poles


def behavioural_step(s2p_path, span=40e-9, dt=2e-12):
    """Driver step through the channel's S21 and the behavioural front end."""
    import skrf

    network = skrf.Network(str(s2p_path))
    if network.nports != 2:
        raise ValueError(f"{s2p_path}: a 2-port channel is needed")
    f_data = network.f
    s21 = network.s[:, 1, 0]

    # uniform grid from DC, S21 held at its DC value and phase unwrapped
    n = int(round(span / dt))
    f = np.fft.rfftfreq(n, dt)
    inside = f <= f_data[-1]
    magnitude = np.interp(f, f_data, np.abs(s21), left=np.abs(s21[0]))
    phase = np.interp(f, f_data, np.unwrap(np.angle(s21)), left=0.0)
    h = np.where(inside, magnitude * np.exp(1j * phase), 0.0) * front_end(f)

    # ramp step of the driver, -swing/2 to +swing/2 from t = 0
    t = dt * np.arange(n)
    ramp = np.clip(t / DRIVER_EDGE_S, 0.0, 1.0)
    rise = np.fft.irfft(np.fft.rfft(np.diff(ramp, prepend=0.0)) * h, n)
    return t, DRIVER_SWING * (np.cumsum(rise) - h[0].real / 2)


def write_step(path, t, s):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write("time_s,volts\n")
        for time, volts in zip(t, s):
            handle.write(f"{time:.6e},{volts:.6e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a synthetic development step")
    parser.add_argument("--out", required=True)
    parser.add_argument("--channel", help="2-port S-parameter file of the channel")
    args = parser.parse_args(argv)
    if args.channel:
        t, s = behavioural_step(args.channel)
    else:
        t, s = step_from_pulse(*smooth_pulse())
    write_step(args.out, t, s)


if __name__ == "__main__":
    main()
