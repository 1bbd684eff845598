# ---------------------------------------------------------------
# plot_training.py  --  tap code trace while training
# ---------------------------------------------------------------
import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

WORD_BITS        = 16
CONVERGE_UI      = 65536


def load_trace(path):
    """Traces (one code a 16-bit word) as tap -> array, and dead_zone, from a JSON file.

    tap1_trace and tap2_trace must be there. tap3_trace is taken when present, since a trace
    written before tap-3 has none.
    """
    with pathlib.Path(path).open() as handle:
        trace = json.load(handle)
    if not isinstance(trace, dict):
        raise ValueError(f"{path}: expected a JSON object")

    codes = {}
    for tap in (1, 2, 3):
        key = f"tap{tap}_trace"
        if tap == 3 and key not in trace:
            continue
        values = trace.get(key)
        if not isinstance(values, list) or not values:
            raise ValueError(f"{path}: {key} must be a non-empty list")
        if not all(isinstance(v, int) and not isinstance(v, bool) and abs(v) <= 63 for v in values):
            raise ValueError(f"{path}: {key} holds a value that is not a code of -63..63")
        codes[tap] = np.array(values)
    if len({values.size for values in codes.values()}) != 1:
        raise ValueError(f"{path}: {', '.join(f'tap{tap}_trace' for tap in codes)} differ in length")

    dead_zone = trace.get("dead_zone")
    if isinstance(dead_zone, bool) or not isinstance(dead_zone, int) or dead_zone < 1:
        raise ValueError(f"{path}: dead_zone must be a positive integer")
    return codes, dead_zone


def plot(codes, dead_zone, out, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    for tap, trace in codes.items():
        ui = WORD_BITS * np.arange(1, trace.size + 1)
        axis.step(ui, trace, color=f"C{tap - 1}", where="post", label=f"tap-{tap}")
    axis.axvline(CONVERGE_UI, color="0.5", lw=0.6, ls="--")

    axis.set_xscale("log")
    axis.set_xlabel("UI")
    axis.set_ylabel("code")
    axis.set_title(f"{title}, dead zone {dead_zone}", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the tap codes while training")
    parser.add_argument("trace", help="JSON with dead_zone, tap1_trace, tap2_trace and tap3_trace (optional)")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="Tap training")
    args = parser.parse_args(argv)

    codes, dead_zone = load_trace(args.trace)
    plot(codes, dead_zone, args.out, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
