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

from benches.margin import LIMITS, MARGIN, load_limits  # noqa: E402

FIGURE      = ROOT / "doc" / "img" / "margin.png"
COLOURS     = {"tt": "tab:blue", "ss": "tab:red"}
LINES       = {2: "--", 3: "-"}
HEIGHT      = ("stat_eye_height_mv", "eye_height", "stat eye height (mV)")
SPREAD      = ("model_edge_jitter_ui", "edge_jitter", "crossing spread, PRBS7 (UI)")


def load(folder):
    """The model pass's results, and the lane's when they exist."""
    folder = pathlib.Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so make margin has not run")
    model = json.loads(path.read_text())
    if not model.get("records"):
        raise ValueError(f"{path}: no results")
    lane_path = folder / "lane.json"
    lane = json.loads(lane_path.read_text()) if lane_path.is_file() else None
    return model, lane


def number(figures, name, form):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return "--"
    return format(value, form)


def run_name(model):
    tap3 = "" if model["tap3_in_model"] else ", tap-3 not in the model"
    return f"make margin of commit {model['commit']}{tap3}"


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


def margin_table(model, lane):
    """The datasheet's tables of the margin, as rst text."""
    records = sorted(model["records"], key=lambda r: (r["corner"] != "tt", r["corner"], r["taps"], r["loss_db"]))
    first_fail = {}
    for record in records:
        key = (record["corner"], record["taps"])
        if not record["passed"] and key not in first_fail:
            first_fail[key] = record

    summary = []
    for entry in model["margins"]:
        key = (entry["corner"], entry["taps"])
        margin = "below the family" if entry["margin_db"] is None else f"{entry['margin_db']:g}"
        failing = first_fail.get(key)
        summary.append([entry["corner"], entry["taps"], margin,
                        "none in the family" if failing is None else f"{failing['loss_db']:g} ({verdict(failing)[6:]})"])
    text = [f"The margin of each corner and tap count is given in the following table, from "
            f"{run_name(model)} (model). It is the last loss of the family before the first loss "
            f"that fails, the usual convention for a channel sweep, so a pass above a failing "
            f"loss does not count.", "",
            rst_table(["Corner", "Taps", "Margin (dB at 800 MHz)", "First failing loss (dB, rows)"], summary),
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

    if lane:
        rows = [[f"{record['loss_db']:g}", record["taps"],
                 f"{number(record['figures'], 'prbs_errors', '.0f')} / {number(record['figures'], 'prbs_bits', '.0f')}",
                 number(record["figures"], "eye_height_mv", ".0f"), number(record["figures"], "eye_width_ui", ".2f"),
                 number(record["figures"], "edge_jitter_ui", ".3f"), codes(record), verdict(record)]
                for record in lane["records"]]
        text += ["", f"The transistor lane at {lane['corner']} at that loss is given in the following "
                 f"table, from make margin-lane of commit {lane['commit']} (summer extracted, other "
                 f"blocks schematic).", "",
                 rst_table(["Loss (dB)", "Taps", "Errors / bits", "Eye height (mV)", "Width (UI)",
                            "Edge jitter (UI)", "Codes", "Lane rows"], rows)]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(model, lane, out):
    limits = load_limits(LIMITS)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    series = {}
    for record in model["records"]:
        series.setdefault((record["corner"], record["taps"]), []).append(record)

    for axis, (figure_name, row, label) in zip(axes, (HEIGHT, SPREAD)):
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
        if lane:
            lane_name = {"stat_eye_height_mv": "eye_height_mv", "model_edge_jitter_ui": "edge_jitter_ui"}[figure_name]
            for record in lane["records"]:
                value = record["figures"].get(lane_name)
                if isinstance(value, (int, float)):
                    axis.plot(record["loss_db"], value, "x", color="black", markersize=6,
                              label=f"lane {lane['corner']}, {record['taps']} taps")
        axis.set_xlabel("channel loss at 800 MHz (dB)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(bottom=0)
    axes[1].set_ylim(bottom=0)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Model over the channel family, {run_name(model)}", fontsize=9)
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
        model, lane = load(args.results)
        if args.what == "table":
            print(margin_table(model, lane))
        else:
            plot(model, lane, args.out)
            print(f"margin_report.py: wrote {args.out}")
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"margin_report.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
