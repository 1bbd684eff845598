#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loss.py  --  channel insertion loss figure for the datasheet
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from make_channel import F_LOSS
from pulse_check import RUN_DIR, run_deck
from touchstone_file import TOUCHSTONE, load_touchstone

HERE = pathlib.Path(__file__).resolve().parent
FIGURE = HERE.parent / "doc" / "img" / "channel_loss.png"
F_PLOT = 5e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(FIGURE))
    args = parser.parse_args()

    network = load_touchstone(TOUCHSTONE)
    band = network.f <= F_PLOT
    f_s2p = network.f[band]
    s21_s2p = 20 * np.log10(np.abs(network.s[band, 1, 0]))

    _, ac, _ = run_deck(RUN_DIR.with_name("channel_plot"))
    f_fit = ac[:, 0]
    s21_fit = 20 * np.log10(2 * np.abs(ac[:, 1] + 1j * ac[:, 2]))
    loss_marker = -20 * np.log10(np.abs(np.interp(F_LOSS, f_s2p, np.abs(network.s[band, 1, 0]))))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f_s2p / 1e9, s21_s2p, color="tab:blue", linewidth=2.0, label="board_trace.s2p")
    axes.plot(f_fit / 1e9, s21_fit, color="tab:orange", linestyle="--", linewidth=1.5,
              label="channel.spice (ngspice .ac)")
    axes.axvline(F_LOSS / 1e9, color="grey", linewidth=0.8)
    axes.plot([F_LOSS / 1e9], [-loss_marker], "o", color="black")
    axes.annotate(f"{loss_marker:.1f} dB at {F_LOSS / 1e6:.0f} MHz",
                  xy=(F_LOSS / 1e9, -loss_marker), xytext=(1.0, -12))
    axes.set_xlim(0, F_PLOT / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
