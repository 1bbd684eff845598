#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin_report.py  --  margin plot and datasheet tables
# ----------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.margin import DESIGN_LOSS_DB, LIMITS, MARGIN, load_limits  # noqa: E402

FIGURE      = ROOT / "doc" / "img" / "margin.png"
COLOURS     = {"tt": "tab:blue", "ss": "tab:red"}
LINES       = {2: "--", 3: "-"}
HEIGHT      = ("stat_eye_height_mv", "eye_height", "eye height (mV)",
               "model's stat eye, lane's eye at the summer")
SPREAD      = ("model_edge_jitter_ui", "edge_jitter", "crossing spread (UI)",
               "model over PRBS7, lane's edge jitter")


def load(folder):
    """The model pass's results, and those of every lane run, by loss."""
    folder = pathlib.Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so make margin has not run")
    model = json.loads(path.read_text())
    if not model.get("records"):
        raise ValueError(f"{path}: no results")
    lanes = [json.loads(path.read_text()) for path in folder.glob("lane/loss_*db/lane.json")]
    return model, sorted(lanes, key=lambda lane: lane["loss_db"])


def number(figures, name, form):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return "--"
    return format(value, form)


def run_name(model):
    tap3 = "" if model["tap3_in_model"] else ", tap-3 not in the model"
    return f"make margin of commit {model['commit']} (model{tap3})"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def codes(record):
    return " / ".join(number(record["figures"], f"tap{tap}_code", ".0f") for tap in range(1, record["taps"] + 1))


def verdict(record):
    if record["passed"]:
        return "pass"
    return "fails " + ", ".join(sorted({miss.split(":")[0] for miss in record["misses"]}))


def margin_table(model, lanes):
    """The datasheet's tables of the margin, as rst text."""
    records = sorted(model["records"], key=lambda r: (r["corner"] != "tt", r["corner"], r["taps"], r["loss_db"]))
    first_fail = {}
    for record in records:
        key = (record["corner"], record["taps"])
        if not record["passed"] and record["loss_db"] >= DESIGN_LOSS_DB and key not in first_fail:
            first_fail[key] = record

    summary = []
    for entry in sorted(model["margins"], key=lambda e: (e["corner"] != "tt", e["corner"], e["taps"])):
        failing = first_fail.get((entry["corner"], entry["taps"]))
        if entry["margin_db"] is None:
            margin = f"fails at {DESIGN_LOSS_DB:g}"
        elif failing is None:
            margin = f"{entry['margin_db']:g} or more"
        else:
            margin = f"{entry['margin_db']:g}"
        short = ", ".join(f"{loss:g}" for loss in entry.get("short_failing_db", [])) or "none"
        summary.append([entry["corner"], entry["taps"], margin,
                        f"none up to {entry['margin_db']:g}" if failing is None
                        else f"{failing['loss_db']:g} ({verdict(failing)[6:]})", short])
    text = [f"The margin of each corner and tap count is given in the following table, from "
            f"{run_name(model)}. It is the last loss of the family before the first loss "
            f"that fails, walking up from the design loss of {DESIGN_LOSS_DB:g} dB, the usual "
            f"convention for a channel sweep, so a pass above a failing loss does not count. "
            f"Losses below the design loss that fail are listed apart.", "",
            rst_table(["Corner", "Taps", "Margin (dB at 800 MHz)", "First failing loss (dB, rows)",
                       f"Failing below {DESIGN_LOSS_DB:g} dB"], summary),
            ""]

    rows = [[f"{record['loss_db']:g}", record["corner"], record["taps"],
             " / ".join(number(record["figures"], name, ".0f")
                        for name in ("model_eye_height_mv", "stat_eye_height_mv", "worst_eye_height_mv")),
             number(record["figures"], "model_eye_width_ui", ".2f"),
             " / ".join(number(record["figures"], name, ".3f")
                        for name in ("model_edge_jitter_ui", "model_edge_jitter_all_ui")),
             number(record["figures"], "model_log10_ber", ".0f"), codes(record), verdict(record)]
            for record in records]
    text += [f"The model's figures at each loss are given in the following table, from the same run. "
             f"The eye heights are over PRBS7, at the target BER with noise and jitter, and over every "
             f"history, and the spread is over PRBS7 and over every history.", "",
             rst_table(["Loss (dB)", "Corner", "Taps", "Eye PRBS7 / stat / worst (mV)", "Width (UI)",
                        "Spread PRBS7 / all (UI)", "log10 BER", "Codes", "Model rule"], rows)]

    if lanes:
        rows = [[f"{record['loss_db']:g}", record["taps"], lane["chosen_by"], lane["commit"],
                 f"{number(record['figures'], 'prbs_errors', '.0f')} / {number(record['figures'], 'prbs_bits', '.0f')}",
                 number(record["figures"], "eye_height_mv", ".0f"), number(record["figures"], "eye_width_ui", ".2f"),
                 number(record["figures"], "edge_jitter_ui", ".3f"),
                 number(record["figures"], "model_edge_jitter_ui", ".3f"),
                 number(record["figures"], "model_eye_error_pct", ".1f"), codes(record), verdict(record)]
                for lane in lanes for record in lane["records"]]
        text += ["", f"The transistor lane at {lanes[0]['corner']} is given in the following table, from "
                 f"make margin-lane (summer extracted, other blocks schematic), each run at the loss "
                 f"that the model chose or at one given by --loss.", "",
                 rst_table(["Loss (dB)", "Taps", "Loss chosen by", "Commit", "Errors / bits",
                            "Eye height (mV)", "Width (UI)", "Edge jitter (UI)", "Model spread (UI)",
                            "Model eye error (%)", "Codes", "Lane rows"], rows)]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(model, lanes, out):
    limits = load_limits(LIMITS)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    series = {}
    for record in model["records"]:
        series.setdefault((record["corner"], record["taps"]), []).append(record)

    for axis, (figure_name, row, label, caption) in zip(axes, (HEIGHT, SPREAD)):
        for (corner, taps), records in sorted(series.items()):
            points = sorted((r["loss_db"], r["figures"][figure_name]) for r in records
                            if isinstance(r["figures"].get(figure_name), (int, float)))
            if points:
                axis.plot(*zip(*points), LINES.get(taps, ":"), marker="o", markersize=3,
                          color=COLOURS.get(corner, "tab:gray"), label=f"{corner}, {taps} taps")
        bound = limits[row][0] if limits[row][0] is not None else limits[row][1]
        axis.axhline(bound, color="black", linewidth=1.0)
        axis.annotate(f"limit {bound:g}", (0.02, bound), xycoords=("axes fraction", "data"),
                      xytext=(0, 3), textcoords="offset points", fontsize=7)
        lane_name = {"stat_eye_height_mv": "eye_height_mv", "model_edge_jitter_ui": "edge_jitter_ui"}[figure_name]
        for taps in sorted({record["taps"] for lane in lanes for record in lane["records"]}):
            points = sorted((record["loss_db"], record["figures"][lane_name]) for lane in lanes
                            for record in lane["records"]
                            if record["taps"] == taps and isinstance(record["figures"].get(lane_name), (int, float)))
            if points:
                axis.plot(*zip(*points), "x", color="black" if taps == 2 else "tab:green", markersize=6,
                          label=f"lane {lanes[0]['corner']}, {taps} taps")
        axis.set_xlabel("channel loss at 800 MHz (dB)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_title(caption, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes:
        axis.set_ylim(0, 1.15 * axis.get_ylim()[1])
    axes[0].legend(fontsize=7)
    title = f"Model over the channel family, {run_name(model)}"
    if lanes:
        title += "\ncrosses: transistor lane of make margin-lane, commit " + ", ".join(
            sorted({lane["commit"] for lane in lanes}))
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["table", "plot"])
    parser.add_argument("--results", default=str(MARGIN))
    parser.add_argument("--out", default=str(FIGURE))
    args = parser.parse_args(argv)
    try:
        model, lanes = load(args.results)
        if args.what == "table":
            print(margin_table(model, lanes))
        else:
            plot(model, lanes, args.out)
            print(f"margin_report.py: wrote {args.out}")
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"margin_report.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
