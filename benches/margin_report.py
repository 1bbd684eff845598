#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin_report.py  --  margin plot and datasheet tables
# ----------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.margin import DESIGN_LOSS_DB, LIMITS, MARGIN, load_limits  # noqa: E402
from model.records import json_object  # noqa: E402

FIGURE      = ROOT / "doc" / "img" / "margin.png"
COLOURS     = {"tt": "tab:blue", "ss": "tab:red"}
LINES       = {2: "--", 3: "-"}
MARKERS     = {"tt": "x", "ss": "^", "ff": "s"}
LANE_KEYS   = ("commit", "loss_db", "chosen_by", "records")
RECORD_KEYS = ("taps", "passed", "misses", "figures")
HEIGHT      = ("stat_eye_height_mv", "eye_height", "eye height (mV)",
               "model's stat eye, lane's eye at the summer")
SPREAD      = ("model_edge_jitter_ui", "edge_jitter", "crossing spread (UI)",
               "model over PRBS7, lane's edge jitter")


def load_lane(path, corner):
    """One lane run's record, checked against the corner and loss of its folder."""
    path = pathlib.Path(path)
    lane = json_object(path)
    lacking = [key for key in LANE_KEYS if key not in lane]
    if lacking:
        raise ValueError(f"{path}: no {', '.join(lacking)}")
    loss = lane["loss_db"]
    if isinstance(loss, bool) or not isinstance(loss, (int, float)) or path.parent.name != f"loss_{loss:g}db":
        raise ValueError(f"{path}: loss_db {loss!r} is not that of its folder")
    if lane.get("corner", corner) != corner:
        raise ValueError(f"{path}: corner {lane['corner']} in the folder of {corner}")
    if not isinstance(lane["commit"], str) or not lane["commit"]:
        raise ValueError(f"{path}: commit {lane['commit']!r}")
    if not isinstance(lane["records"], list) or not lane["records"]:
        raise ValueError(f"{path}: no records")
    for record in lane["records"]:
        if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS) \
                or not isinstance(record["figures"], dict) or isinstance(record["taps"], bool) \
                or not isinstance(record["taps"], int):
            raise ValueError(f"{path}: garbled record {record!r:.80}")
        if record.get("corner", corner) != corner:
            raise ValueError(f"{path}: a record at {record['corner']} in the folder of {corner}")
        record["corner"] = corner
    lane["corner"] = corner
    return lane


def load(folder):
    """The model pass's results, and those of every lane run, by corner and loss."""
    folder = pathlib.Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so make margin has not run")
    model = json.loads(path.read_text())
    if not model.get("records"):
        raise ValueError(f"{path}: no results")
    lanes = [load_lane(path, path.parent.parent.name) for path in folder.glob("lane/*/loss_*db/lane.json")]
    # runs made before the lane took corners sit directly under lane/ and were all at tt
    lanes += [load_lane(path, "tt") for path in folder.glob("lane/loss_*db/lane.json")]
    return model, sorted(lanes, key=lambda lane: (lane["corner"] != "tt", lane["corner"], lane["loss_db"],
                                                   lane["commit"]))


def number(figures, name, form):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return "--"
    return format(value, form)


def run_name(model):
    tap3 = "" if model["tap3_in_model"] else ", tap-3 not in the model"
    return f"make margin of commit {model['commit']} (model{tap3})"


def lane_commits(lanes):
    """Corners and losses of the lane runs of each commit, as in 'tt 18 and 20 dB and at ss 18 dB'."""
    runs = {}
    for lane in lanes:
        runs.setdefault(lane["commit"], {}).setdefault(lane["corner"], []).append(f"{lane['loss_db']:g}")
    return {made: " and at ".join(f"{corner} {' and '.join(losses)} dB" for corner, losses in corners.items())
            for made, corners in runs.items()}


def lane_runs(lanes):
    return ", ".join(f"commit {made} at {places}" for made, places in lane_commits(lanes).items())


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
    text += [f"The model's figures at each loss are given in the following table, from {run_name(model)}. "
             f"The eye heights are over PRBS7, at the target BER with noise and jitter, and over every "
             f"history, and the spread is over PRBS7 and over every history.", "",
             rst_table(["Loss (dB)", "Corner", "Taps", "Eye PRBS7 / stat / worst (mV)", "Width (UI)",
                        "Spread PRBS7 / all (UI)", "log10 BER", "Codes", "Model rule"], rows)]

    if lanes:
        rows = [[f"{record['loss_db']:g}", lane["corner"], record["taps"], lane["chosen_by"], lane["commit"],
                 f"{number(record['figures'], 'prbs_errors', '.0f')} / {number(record['figures'], 'prbs_bits', '.0f')}",
                 number(record["figures"], "eye_height_mv", ".0f"), number(record["figures"], "eye_width_ui", ".2f"),
                 number(record["figures"], "edge_jitter_ui", ".3f"),
                 number(record["figures"], "model_edge_jitter_ui", ".3f"),
                 number(record["figures"], "model_eye_error_pct", ".1f"), codes(record), verdict(record)]
                for lane in lanes for record in lane["records"]]
        text += ["", f"The transistor lane is given in the following table, from make margin-lane "
                 f"({lane_runs(lanes)}), summer extracted and other blocks schematic. "
                 f"Each run is at the margin that the model chose at its corner, one step of the family "
                 f"above it, or at a loss given by --loss.", "",
                 rst_table(["Loss (dB)", "Corner", "Taps", "Loss chosen by", "Commit", "Errors / bits",
                            "Eye height (mV)", "Width (UI)", "Edge jitter (UI)", "Model spread (UI)",
                            "Model eye error (%)", "Codes", "Lane rows"], rows)]
        for made, places in lane_commits(lanes).items():
            if made.endswith("+dirty"):
                text += ["", f"The lane runs of commit {made} (at {places}) were made from a tree with "
                             f"uncommitted changes."]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def lane_series(lanes):
    """Lane records by corner and tap count."""
    series = {}
    for lane in lanes:
        for record in lane["records"]:
            series.setdefault((lane["corner"], record["taps"]), []).append(record)
    return series


def plot(model, lanes, out):
    limits = load_limits(LIMITS)
    figure, axes = plt.subplots(1, 2, figsize=(9.5, 3.6), dpi=90)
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
        for (corner, taps), records in sorted(lane_series(lanes).items(),
                                              key=lambda item: (item[0][0] != "tt", item[0])):
            points = sorted((record["loss_db"], record["figures"][lane_name]) for record in records
                            if isinstance(record["figures"].get(lane_name), (int, float)))
            if points:
                axis.plot(*zip(*points), LINES.get(taps, ":"), marker=MARKERS.get(corner, "D"), color="black",
                          markersize=6, markerfacecolor="none", linewidth=0.8, label=f"lane {corner}, {taps} taps")
        axis.set_xlabel("channel loss at 800 MHz (dB)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_title(caption, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes:
        axis.set_ylim(0, 1.15 * axis.get_ylim()[1])
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=7)
    title = [f"Model over the channel family, {run_name(model)}"]
    if lanes:
        title += textwrap.wrap(f"black: transistor lane of make margin-lane, {lane_runs(lanes)}", 120)
    figure.suptitle("\n".join(title), fontsize=8)
    figure.tight_layout(rect=(0, 0, 0.86, 1))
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
