#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_eye.py  --  eye diagram of a lane run's summer output
# ----------------------------------------------------------------------------
"""Usage: plot_eye.py RUN_FOLDER OUT.png [--title TEXT]

RUN_FOLDER is a lane run of benches/lane.py (it holds lane.dat and codes.json).
"""
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402
from benches import fixture  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--title", default="Summer output, transistor lane")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    codes = json.loads((run / "codes.json").read_text())
    wave = measure.read_wrdata(run / "lane.dat", fixture.LANE_NODES)
    t = wave["time"]
    v = (wave["sump"] - wave["sumn"]) * 1e3

    # two UI around each data instant of the compared window
    centre = fixture.DATA_START + codes["cki_phase_s"]
    grid = np.linspace(-fixture.UI, fixture.UI, 161)
    first = fixture.window_first_bit(codes)
    last = int((t[-1] - centre) / fixture.UI) - 2

    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=80)
    for n in range(first, last):
        traces = np.interp(centre + n * fixture.UI + grid, t, v)
        axis.plot(grid / fixture.UI, traces, color="tab:blue", alpha=0.25, linewidth=0.8)
    axis.axvline(0, color="gray", linewidth=0.8, linestyle="--")
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("time from data instant (UI)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
