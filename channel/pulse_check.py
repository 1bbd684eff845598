#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse_check.py  --  fitted channel against an FFT of S21
# ----------------------------------------------------------------------------
import argparse
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np

from touchstone_file import TOUCHSTONE, TouchstoneError, load_touchstone

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
DECK = HERE / "pulse_check.sp"
NETLIST = HERE / "channel.spice"
RUN_DIR = ROOT / "build" / "dev" / "channel_pulse"

# ----------------------------------------------------------------------------
# Deck stimulus and limits
# ----------------------------------------------------------------------------
PULSE_START = 1e-9
PULSE_WIDTH = 625e-12          # at 50 %
PULSE_EDGE = 80e-12            # 0 to 100 %
PULSE_LEVEL = 1.0              # open circuit, behind 50 ohm
WINDOW = 100e-9
STEP = 5e-12
LIMIT_PERCENT = 3.0
AC_POINTS = (200e6, 800e6, 1600e6)
AC_LIMIT_DB = 0.2


# ----------------------------------------------------------------------------
# Reference pulse
# ----------------------------------------------------------------------------
def s21_from_dc(network):
    """S21 on its uniform grid, which must start at DC."""
    f = network.f
    step = f[1] - f[0]
    if f[0] != 0.0 or not np.allclose(np.diff(f), step, rtol=1e-6):
        raise ValueError("S21 needs a uniform grid starting at DC")
    return f, network.s[:, 1, 0]


def reference_pulse(network, step=STEP, start=PULSE_START, width=PULSE_WIDTH,
                    edge=PULSE_EDGE, level=PULSE_LEVEL):
    """Far-end voltage of a trapezoid source through 50 ohm, 50 ohm load, by IFFT."""
    f, s21 = s21_from_dc(network)
    df = f[1] - f[0]
    count = int(round(1 / (2 * step * df)))
    if count < len(f):
        raise ValueError("time step too coarse for the Touchstone band")
    spectrum = np.zeros(count + 1, dtype=complex)
    centre = start + edge / 2 + width / 2
    source = (level * width * np.sinc(f * width) * np.sinc(f * edge)
              * np.exp(-2j * np.pi * f * centre))
    spectrum[:len(f)] = source * s21 / 2
    samples = 2 * count
    v = np.fft.irfft(spectrum, samples) * samples * df
    return np.arange(samples) * step, v


# ----------------------------------------------------------------------------
# Compare helpers
# ----------------------------------------------------------------------------
def peak(t, v):
    """Time and value of the largest sample."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("peak needs matching, finite, non-empty arrays")
    k = int(np.argmax(v))
    return t[k], v[k]


def worst_difference(t, v, t_ref, v_ref, window=WINDOW):
    """Largest |v - v_ref| on the reference grid up to window, with its time."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t_ref, v_ref = np.asarray(t_ref, dtype=float), np.asarray(v_ref, dtype=float)
    if t.size < 2 or t.shape != v.shape or t_ref.shape != v_ref.shape:
        raise ValueError("worst_difference needs matching arrays")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(v_ref))):
        raise ValueError("worst_difference got non-finite samples")
    keep = (t_ref >= t[0]) & (t_ref <= min(t[-1], window))
    if np.count_nonzero(keep) < 2:
        raise ValueError("the two waveforms do not overlap")
    difference = np.abs(np.interp(t_ref[keep], t, v) - v_ref[keep])
    k = int(np.argmax(difference))
    return t_ref[keep][k], difference[k]


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------
def read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ValueError(f"{path} holds {data.shape}, expected {columns} columns")
    return data


def run_deck(folder=RUN_DIR, netlist=NETLIST):
    if not pathlib.Path(netlist).is_file():
        raise FileNotFoundError(f"no fitted netlist at {netlist}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("pulse_tran.txt", "pulse_ac.txt"):
        (folder / name).unlink(missing_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(netlist, folder / "channel.spice")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed, see {folder / 'ngspice.log'}")

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    tran = read_columns(folder / "pulse_tran.txt", 2)
    ac = read_columns(folder / "pulse_ac.txt", 3)
    return tran, ac, cpu


def compare(network, netlist=NETLIST, folder=RUN_DIR):
    """Pulse and loss figures of a netlist against a loaded network."""
    t_ref, v_ref = reference_pulse(network)
    tran, ac, cpu = run_deck(folder, netlist)
    t, v = tran[:, 0], tran[:, 1]

    time_fit, peak_fit = peak(t, v)
    keep = t_ref <= WINDOW
    time_ref, peak_ref = peak(t_ref[keep], v_ref[keep])
    time_worst, worst = worst_difference(t, v, t_ref, v_ref)

    figures = {
        "peak_fit_mv": peak_fit * 1e3,
        "peak_fft_mv": peak_ref * 1e3,
        "peak_time_fit_ns": time_fit * 1e9,
        "peak_time_fft_ns": time_ref * 1e9,
        "worst_difference_percent": 100 * worst / peak_ref,
        "worst_difference_time_ns": time_worst * 1e9,
        "cpu_s": cpu,
    }
    for f_point in AC_POINTS:
        k = int(np.argmin(np.abs(ac[:, 0] - f_point)))
        if abs(ac[k, 0] - f_point) > 1e3:
            raise ValueError(f"ac sweep misses {f_point:.0f} Hz")
        s21_fit = 2 * abs(ac[k, 1] + 1j * ac[k, 2])
        index = int(np.argmin(np.abs(network.f - f_point)))
        s21_ref = abs(network.s[index, 1, 0])
        label = f"{f_point / 1e6:.0f}mhz"
        figures[f"loss_fit_{label}_db"] = -20 * np.log10(s21_fit)
        figures[f"loss_s2p_{label}_db"] = -20 * np.log10(s21_ref)
    return figures


def check(touchstone=TOUCHSTONE, netlist=NETLIST, folder=RUN_DIR):
    return compare(load_touchstone(touchstone), netlist, folder)


def misses(figures):
    """One line for every limit that the figures miss."""
    lines = []
    for f in AC_POINTS:
        label = f"{f / 1e6:.0f}mhz"
        fit, s2p = figures[f"loss_fit_{label}_db"], figures[f"loss_s2p_{label}_db"]
        if not abs(fit - s2p) <= AC_LIMIT_DB:
            lines.append(f"loss at {f / 1e6:.0f} MHz is {fit:.2f} dB against {s2p:.2f} dB "
                         f"in the file, limit {AC_LIMIT_DB} dB")
    worst = figures["worst_difference_percent"]
    if not worst < LIMIT_PERCENT:
        lines.append(f"worst pulse difference is {worst:.2f} % of the peak, "
                     f"limit {LIMIT_PERCENT} %")
    return lines


def passed(figures):
    return not misses(figures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--touchstone", default=str(TOUCHSTONE))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args()

    try:
        network = load_touchstone(args.touchstone)
    except (FileNotFoundError, TouchstoneError) as error:
        print(f"pulse_check.py: {error}", file=sys.stderr)
        return 2
    figures = compare(network, args.netlist, args.run_dir)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    ok = passed(figures)
    print(f"pulse_check_pass = {int(ok)}")
    for line in misses(figures):
        print(f"pulse_check.py: {line}", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
