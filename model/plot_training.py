# ---------------------------------------------------------------
# plot_training.py  --  tap training trace figure
# ---------------------------------------------------------------
import argparse
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.dfe import WORD_BITS, Taps, adapt  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.pulse import load_step, offset_from_step, pulse_from_step, sample  # noqa: E402
from model.run import ADAPT_UI, DEAD_ZONE, UI, load_blocks  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the tap codes while training")
    parser.add_argument("--step", required=True)
    parser.add_argument("--blocks", required=True)
    parser.add_argument("--codes", required=True, help="codes JSON of model.run (phase, noise)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--dead-zone", type=int, default=DEAD_ZONE)
    parser.add_argument("--title", default="Tap training")
    args = parser.parse_args(argv)

    blocks = load_blocks(args.blocks)
    with open(args.codes) as handle:
        codes = json.load(handle)
    t, s = load_step(args.step)
    pulse = pulse_from_step(t, s, UI)
    taps = Taps(tap1_lsb=blocks["tap1_lsb_mv"] * 1e-3, tap2_lsb=blocks["tap2_lsb_mv"] * 1e-3,
                tap1_edge_fraction=min(blocks["tap1_at_edge_pct"] / 100, 1.0))
    phase = codes["cki_phase_s"]
    early, late, second = sample(pulse, phase + UI * np.array([-0.5, 0.5, 1.5]))
    fraction = taps.tap1_edge_fraction
    target1 = (late - early) / fraction / taps.tap1_lsb
    target2 = (second - (1 - fraction) * (late - early) / fraction) / taps.tap2_lsb

    # traces
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for order, style in ((7, "-"), (15, ":")):
        record = adapt(pulse, UI, phase, taps, prbs(order, ADAPT_UI), args.dead_zone,
                       noise_sigma=codes["noise_sigma_mv"] * 1e-3, offset=offset_from_step(t, s, UI))
        ui = WORD_BITS * np.arange(1, record.tap1_trace.size + 1)
        axis.step(ui, record.tap1_trace, style, color="C0", where="post", label=f"tap-1, PRBS{order}")
        axis.step(ui, record.tap2_trace, style, color="C1", where="post", label=f"tap-2, PRBS{order}")
    axis.axhline(target1, color="C0", lw=0.6, alpha=0.6)
    axis.axhline(target2, color="C1", lw=0.6, alpha=0.6)
    axis.axvline(65536, color="0.5", lw=0.6, ls="--")

    axis.set_xscale("log")
    axis.set_xlabel("UI")
    axis.set_ylabel("code")
    axis.set_title(f"{args.title}, dead zone {args.dead_zone}", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
