#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin.py  --  equalisation margin over the channel family
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import filecmp
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import lane  # noqa: E402
from model.run import DESIGN_FIGURES  # noqa: E402

MARGIN         = ROOT / "build" / "margin"
LIMITS         = ROOT / "signoff" / "lane.limits.toml"
LANE_TOML      = ROOT / "signoff" / "lane.toml"
MARGIN_TOML    = ROOT / "benches" / "margin.toml"
LOSSES         = tuple(range(10, 25, 2))
CORNERS        = ("tt", "ss")
LANE_CORNERS   = ("tt", "ss")
DESIGN_LOSS_DB = 14.0
MODEL_JOBS     = 2
LANE_JOBS      = 4
ONE_THREAD     = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
STEP_COPIES    = ("header.spice", "cells.spice", ".spiceinit")

# ----------------------------------------------------------------------------
# Pass rule
# ----------------------------------------------------------------------------
# Rows of lane.limits.toml that the model can judge, with the model's figure for each
MODEL_ROWS = (("eye_height",        "stat_eye_height_mv"),
              ("eye_width",         "model_eye_width_ui"),
              ("edge_jitter",       "model_edge_jitter_ui"),
              ("prbs_every_corner", "model_decision_errors"))
# With each tap's response in time the model's spread over PRBS7 follows the lane's, so the
# edge_jitter row judges it as it judges the lane. Its spread over every history, the budget
# that the CTLE was sized to, is recorded beside it and judges nothing.
# every row of the lane bench, energy and the model's agreement among them
LANE_ROWS  = (("prbs_every_corner", "prbs_errors"),
              ("prbs_bits",         "prbs_bits"),
              ("eye_height",        "eye_height_mv"),
              ("eye_width",         "eye_width_ui"),
              ("edge_jitter",       "edge_jitter_ui"),
              ("energy",            "energy_pj_per_bit"),
              ("model_agreement",   "model_eye_error_pct"))

# figures recorded for every corner, loss and tap count, in the CSV's order
MODEL_FIGURES = ("model_eye_height_mv", "stat_eye_height_mv", "worst_eye_height_mv",
                 "model_eye_width_ui", "model_edge_jitter_ui", "model_edge_jitter_all_ui",
                 "model_log10_ber", "model_decision_errors", "tap1_code", "tap2_code", "tap3_code",
                 "tap1_saturated", "tap2_saturated", "tap3_saturated", "tap_converge_ui",
                 "cki_phase_ps", "pulse_settle_ui", "c1_target_mv", "c2_target_mv")
LANE_FIGURES  = ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "edge_jitter_ui",
                 "edge_mean_ui", "edge_bit_errors", "energy_pj_per_bit", "model_eye_error_pct",
                 "model_eye_height_mv", "model_edge_jitter_ui",
                 "tap1_code", "tap2_code", "tap3_code", "tap1_saturated", "tap2_saturated",
                 "tap3_saturated", "lane_cpu_s", "bench_cpu_s")
# codes.json keys that the model does not print
CODES_ONLY = {"stat_eye_height_mv": "stat_eye_height_mv"}


class MarginError(Exception):
    pass


def load_limits(path=LIMITS):
    """Bounds (min, max) of every row of a limits file, by row name."""
    with pathlib.Path(path).open("rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    return {spec["name"]: (spec.get("min"), spec.get("max")) for spec in specs}


def rule(rows, limits, taps):
    """(row, figure, min, max) of every check; no code of the taps in use may saturate.

    A row that limits lacks is an error, so a renamed row can't drop out of the rule.
    """
    checks = []
    for row, figure in rows:
        if row not in limits:
            raise MarginError(f"{LIMITS.name} has no row {row}")
        checks.append((row, figure) + tuple(limits[row]))
    for tap in range(1, taps + 1):
        checks.append(("saturation", f"tap{tap}_saturated", None, 0))
    return checks


def model_rule(limits, taps):
    """The model's checks: its rows of the limits file and saturation."""
    return rule(MODEL_ROWS, limits, taps)


def judge(figures, checks):
    """Misses of the figures against the checks, one line each; a missing figure misses."""
    misses = []
    for row, figure, low, high in checks:
        value = figures.get(figure)
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            misses.append(f"{row}: {figure} missing")
        elif low is not None and not value >= low:
            misses.append(f"{row}: {figure} {value:.4g} < {low:g}")
        elif high is not None and not value <= high:
            misses.append(f"{row}: {figure} {value:.4g} > {high:g}")
    return misses


def margin_loss(verdicts, design=DESIGN_LOSS_DB):
    """Last loss before the first failing one, walking up from the design loss.

    verdicts are (loss, passed) pairs in any order. A pass above a failing loss does not count,
    as is usual for a SerDes channel sweep, and losses below the design loss (short channels,
    which the CTLE over-equalises) are reported apart. None when the design loss fails or no
    loss at or above it was run.
    """
    best = None
    for loss, passed in sorted(verdict for verdict in verdicts if verdict[0] >= design):
        if not passed:
            break
        best = loss
    return best


# ----------------------------------------------------------------------------
# Commands and records
# ----------------------------------------------------------------------------

def run_command(command, log, env=None, cwd=ROOT):
    """Run command with its output in log; return exit status, output and CPU seconds."""
    log = pathlib.Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), log.read_text(errors="replace"), \
        usage.ru_utime + usage.ru_stime


def one_thread_env(**extra):
    return dict(os.environ, **ONE_THREAD, **extra)


def commit():
    """Short hash of HEAD, with +dirty when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+dirty" if dirty else "")


def limits_corners(path=LIMITS):
    with pathlib.Path(path).open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_vdd(name, path=LIMITS):
    corners = limits_corners(path)
    if name not in corners:
        raise MarginError(f"corner {name} is not in {pathlib.Path(path).name}")
    return float(corners[name]["vdd"])


def model_takes_taps():
    """True when model.run has a --taps option."""
    result = subprocess.run([sys.executable, "-m", "model.run", "--help"], cwd=ROOT,
                            capture_output=True, text=True, env=one_thread_env())
    if result.returncode != 0:
        raise MarginError(f"python3 -m model.run --help failed:\n{result.stderr[-800:]}")
    return "--taps" in result.stdout


def tap_counts(asked, takes_taps):
    """Tap counts to run, [None] for the model as it is; asked is 'auto' or a list."""
    if asked == ["auto"]:
        if takes_taps:
            return [2, 3]
        print("margin: the model has no --taps option, so tap-3 is not in this model and it "
              "runs as it is, with two taps")
        return [None]
    if not takes_taps:
        raise MarginError("--taps was given, but the model has no --taps option")
    return sorted({int(count) for count in asked})


def write_csv(path, records, figure_names, fields):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(fields) + list(figure_names) + ["misses", "run"])
        for record in records:
            figures = record["figures"]
            writer.writerow([record[field] for field in fields]
                            + ["" if figures.get(name) is None else figures[name] for name in figure_names]
                            + ["; ".join(record["misses"]), record["run"]])


def relative(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# Channel family
# ----------------------------------------------------------------------------

def channel_folder(loss, out):
    return pathlib.Path(out) / "channels" / f"loss_{loss:g}db"


def make_channel(loss, out):
    """Touchstone file, SPICE fit and pulse check of one loss; returns the channel's record."""
    folder = channel_folder(loss, out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    s2p, netlist = folder / "board_trace.s2p", folder / "channel.spice"
    steps = [
        ("make", [sys.executable, "channel/make_channel.py", "--loss", loss, "--out", s2p]),
        ("fit", [sys.executable, "channel/fit_channel.py", "--touchstone", s2p, "--out", netlist,
                 "--run-dir", folder / "fit"]),
        ("check", [sys.executable, "channel/pulse_check.py", "--touchstone", s2p, "--netlist", netlist,
                   "--run-dir", folder / "check"]),
    ]
    record = {"loss_db": loss, "folder": relative(folder), "cpu_s": 0.0, "error": None, "figures": {}}
    for name, command in steps:
        status, text, cpu = run_command(command, folder / f"{name}.log", one_thread_env())
        record["cpu_s"] += cpu
        record["figures"].update({f"{name}_{key}": value for key, value in lane.parse_figures(text).items()})
        if status != 0:
            record["error"] = f"channel/{command[1].split('/')[-1]} exit {status}, see {relative(folder / name)}.log"
            return record
    record["channel"] = relative(netlist)
    record["same_as_project_s2p"] = filecmp.cmp(s2p, ROOT / "channel" / "board_trace.s2p", shallow=False)
    record["same_as_project_fit"] = filecmp.cmp(netlist, ROOT / "channel" / "channel.spice", shallow=False)
    return record


def channel_family(losses, out, workers=MODEL_JOBS):
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        records = list(pool.map(lambda loss: make_channel(loss, out), losses))
    for record in records:
        figures = record["figures"]
        if record["error"]:
            print(f"channel {record['loss_db']:g} dB: {record['error']}")
        else:
            print(f"channel {record['loss_db']:g} dB: trace {figures['make_trace_length_mm']:.1f} mm, "
                  f"{figures['make_loss_800mhz_db']:.3f} dB in the file, "
                  f"{figures['check_loss_fit_800mhz_db']:.2f} dB fitted, order {figures['fit_poles']:g}, "
                  f"pulse difference {figures['check_worst_difference_percent']:.2f} %")
    return {record["loss_db"]: record for record in records}


# ----------------------------------------------------------------------------
# Blocks bench, once a corner
# ----------------------------------------------------------------------------

def blocks_runs(corners, out):
    """signoff's blocks bench at each corner, two decks at a time in all.

    signoff sim exits 1 whenever a printed row misses, tap1_at_edge among them while it is
    pending, so a run is judged by its folder: the model's codes must be there.
    """
    folder = pathlib.Path(out) / "blocks"
    side_by_side = len(corners) > 1
    env = dict(os.environ, LANE_DECK_WORKERS="1" if side_by_side else "2")
    command = ["signoff", "sim", relative(LANE_TOML), "blocks", "--corner", ",".join(corners),
               "-j", "2" if side_by_side else "1", "--out", relative(folder)]
    status, text, cpu = run_command(command, pathlib.Path(out) / "blocks.log", env)
    print(f"blocks: signoff sim exit {status} (1 when a printed row misses), {cpu:.0f} CPU-s")

    runs = {}
    for corner in corners:
        run = folder / "spec" / "blocks" / corner
        log = run / "command.log"
        failed = [line for line in (log.read_text(errors="replace").splitlines() if log.is_file() else [])
                  if line.startswith("lane.py:")]
        missing = [name for name in ("blocks.json", "codes.json", lane.RESPONSES_FILE)
                   if not (run / name).is_file()]
        if failed or missing:
            raise MarginError(f"blocks bench at {corner} failed in {relative(run)}: "
                              + "; ".join(failed + [f"no {name}" for name in missing]))
        blocks = json.loads((run / "blocks.json").read_text())
        lacking = [key for key in DESIGN_FIGURES if key not in blocks]
        if lacking:
            raise MarginError(f"blocks bench at {corner} lacks {', '.join(lacking)}")
        runs[corner] = run
    return runs, cpu


# ----------------------------------------------------------------------------
# One corner at one loss: step deck and model
# ----------------------------------------------------------------------------

def model_figures(text, codes_path):
    figures = lane.parse_figures(text)
    codes = json.loads(pathlib.Path(codes_path).read_text())
    for name, key in CODES_ONLY.items():
        if key in codes:
            figures.setdefault(name, float(codes[key]))
    return figures


def point(corner, blocks_run, channel, folder, taps_list):
    """Step response at the corner through channel, then the model at each tap count."""
    folder = pathlib.Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in STEP_COPIES:
        shutil.copy(pathlib.Path(blocks_run) / name, folder / name)
    shutil.copy(ROOT / "spice" / "rx_slice.spice", folder / "rx_slice.spice")
    shutil.copy(ROOT / "benches" / "step_tb.sp", folder / "step_tb.sp")
    shutil.copy(channel, folder / "channel.spice")
    shutil.copy(pathlib.Path(blocks_run) / lane.RESPONSES_FILE, folder / lane.RESPONSES_FILE)
    (folder / lane.FIGURES_FILE).write_text("")

    result = {"corner": corner, "step": None, "models": [], "error": None}
    try:
        result["step"] = lane.step_response(folder, {"name": corner, "vdd": corner_vdd(corner)})
    except (lane.BenchError, measure.MeasureError, ValueError, OSError) as error:
        result["error"] = f"step: {error}"
        return result

    blocks = json.loads((pathlib.Path(blocks_run) / "blocks.json").read_text())
    blocks.update(result["step"])
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1, sort_keys=True))
    for taps in taps_list:
        label = "model" if taps is None else f"taps{taps}"
        command = [sys.executable, "-m", "model.run", "--step", folder / "step.csv",
                   "--blocks", folder / "blocks.json", "--out", folder / f"codes-{label}.json",
                   "--logic-dir", folder / f"logic-{label}", "--tap-responses", folder / lane.RESPONSES_FILE]
        if taps is not None:
            command += ["--taps", taps]
        status, text, cpu = run_command(command, folder / f"{label}.log", one_thread_env())
        entry = {"taps": taps, "cpu_s": cpu, "figures": {}, "error": None}
        if status != 0:
            entry["error"] = f"model exit {status}: {text.strip().splitlines()[-1] if text.strip() else ''}"
        else:
            entry["figures"] = model_figures(text, folder / f"codes-{label}.json")
        result["models"].append(entry)
    return result


def run_point(corner, loss, blocks_run, channel, out, taps_list):
    """One point in its own process; returns its result with the process's CPU."""
    folder = pathlib.Path(out) / "model" / corner / f"loss_{loss:g}db"
    command = [sys.executable, __file__, "point", "--corner", corner, "--blocks-run", blocks_run,
               "--channel", channel, "--folder", folder, "--taps"]
    command += ["none" if taps is None else taps for taps in taps_list]
    folder.parent.mkdir(parents=True, exist_ok=True)
    status, text, cpu = run_command(command, folder.parent / f"loss_{loss:g}db.log", one_thread_env())
    path = folder / "point.json"
    if not path.is_file():
        tail = "\n".join(text.strip().splitlines()[-3:])
        return {"corner": corner, "step": None, "models": [], "cpu_s": cpu, "folder": folder,
                "error": f"point exit {status}: {tail}"}
    result = json.loads(path.read_text())
    result.update(cpu_s=cpu, folder=folder)
    return result


def model_records(corner, loss, result, taps_list, limits):
    """One record for each tap count, judged by the model's rule."""
    records = []
    for index, taps in enumerate(taps_list):
        entry = result["models"][index] if index < len(result["models"]) else None
        count = 2 if taps is None else taps
        figures = dict(entry["figures"]) if entry else {}
        error = result["error"] or (entry and entry["error"]) or (None if entry else "not run")
        misses = judge(figures, model_rule(limits, count))
        if error:
            misses.insert(0, error)
        records.append({"corner": corner, "loss_db": loss, "taps": count,
                        "tap3_in_model": taps is not None, "passed": not misses, "misses": misses,
                        "error": error, "figures": figures, "run": relative(result["folder"])})
    return records


def print_record(record):
    figures = record["figures"]

    def show(name, form):
        value = figures.get(name)
        return "-" if value is None else format(value, form)

    codes = "/".join(show(f"tap{tap}_code", ".0f") for tap in range(1, record["taps"] + 1))
    verdict = "pass" if record["passed"] else "FAIL " + "; ".join(record["misses"])
    print(f"{record['corner']:>3} {record['loss_db']:5g} dB {record['taps']} taps  "
          f"eye {show('model_eye_height_mv', '.0f')} / stat {show('stat_eye_height_mv', '.0f')} / "
          f"worst {show('worst_eye_height_mv', '.0f')} mV  width {show('model_eye_width_ui', '.3f')} UI  "
          f"spread {show('model_edge_jitter_ui', '.3f')} / {show('model_edge_jitter_all_ui', '.3f')} UI  "
          f"log10 BER {show('model_log10_ber', '.0f')}  codes {codes}  {verdict}")


def margins(records, design=DESIGN_LOSS_DB):
    """Margin loss, first failing loss above the design loss (None when none fails) and the
    failing losses below it, of each corner and tap count."""
    groups = {}
    for record in records:
        groups.setdefault((record["corner"], record["taps"]), []).append(
            (record["loss_db"], record["passed"]))
    return [{"corner": corner, "taps": taps, "margin_db": margin_loss(verdicts, design),
             "first_failing_db": min((loss for loss, passed in verdicts
                                      if not passed and loss >= design), default=None),
             "short_failing_db": sorted(loss for loss, passed in verdicts
                                        if not passed and loss < design)}
            for (corner, taps), verdicts in sorted(groups.items())]


def model_pass(args):
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    limits = load_limits()
    taps_list = tap_counts(args.taps, model_takes_taps())
    made = commit()

    channels = channel_family(args.loss, out, args.jobs)
    blocks, blocks_cpu = blocks_runs(args.corner, out)

    jobs = [(corner, loss) for corner in args.corner for loss in args.loss]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {}
        for corner, loss in jobs:
            channel = channels[loss]
            if channel["error"]:
                results[(corner, loss)] = {"models": [], "cpu_s": 0.0, "error": channel["error"],
                                           "folder": channel_folder(loss, out)}
                continue
            futures[(corner, loss)] = pool.submit(run_point, corner, loss, blocks[corner],
                                                  ROOT / channel["channel"], out, taps_list)
        for future in concurrent.futures.as_completed(futures.values()):
            key = next(key for key, value in futures.items() if value is future)
            results[key] = future.result()
            state = results[key]["error"] or "done"
            print(f"{key[0]} {key[1]:g} dB: step and model {state}, {results[key]['cpu_s']:.0f} CPU-s")
            sys.stdout.flush()

    records = []
    for corner, loss in jobs:
        records += model_records(corner, loss, results[(corner, loss)], taps_list, limits)
    for record in records:
        print_record(record)
    found = margins(records)
    for entry in found:
        margin = "none" if entry["margin_db"] is None else f"{entry['margin_db']:g} dB"
        if entry["first_failing_db"] is None:
            margin += ", no loss of the family fails"
        else:
            margin += f", the last loss before {entry['first_failing_db']:g} dB, the first that fails"
        print(f"margin at {entry['corner']} with {entry['taps']} taps: {margin}")

    cpu = {"channels": sum(record["cpu_s"] for record in channels.values()), "blocks": blocks_cpu,
           "points": sum(result.get("cpu_s", 0.0) for result in results.values())}
    cpu["total"] = sum(cpu.values())
    print(f"cpu_s: channels {cpu['channels']:.0f}, blocks {cpu['blocks']:.0f}, "
          f"step and model {cpu['points']:.0f}, total {cpu['total']:.0f}")
    summary = {"commit": made, "source": "model on the blocks bench of signoff/lane.toml "
                                         "(summer extracted, other blocks schematic) and the step deck",
               "corners": list(args.corner), "losses": list(args.loss),
               "tap3_in_model": taps_list != [None], "blocks_runs": {c: relative(r) for c, r in blocks.items()},
               "channels": list(channels.values()), "cpu_s": cpu, "margins": found, "records": records}
    (out / "model.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    write_csv(out / "model.csv", records, MODEL_FIGURES, ("corner", "loss_db", "taps", "tap3_in_model", "passed"))
    print(f"written: {relative(out / 'model.json')}, {relative(out / 'model.csv')}")
    errors = [record for record in records if record["error"]]
    if errors:
        print(f"margin: {len(errors)} of {len(records)} runs ended in an error and count as failing "
              f"losses; the model pass exits 1")
    return 1 if errors else 0


# ----------------------------------------------------------------------------
# Transistor lane at the margin loss and one step above
# ----------------------------------------------------------------------------

def margin_corners(path=MARGIN_TOML):
    with pathlib.Path(path).open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def lane_choice(summary, corner):
    """Loss and tap count of the lane at a corner, from the model pass's results.

    The loss is the margin of the largest tap count that the model ran at the corner.
    """
    found = [entry for entry in summary["margins"] if entry["corner"] == corner]
    if not found:
        raise MarginError(f"the model pass holds no result at {corner}")
    taps = max(entry["taps"] for entry in found)
    loss = next(entry["margin_db"] for entry in found if entry["taps"] == taps)
    if loss is None:
        raise MarginError(f"no loss of the family passes the model at {corner} with {taps} taps")
    return loss, taps


def lane_losses(summary, corner):
    """(loss, chosen by) of the lane runs at a corner: the margin loss and the next loss above it.

    The next loss is the smallest of the model pass's losses above the margin, and there is none
    when the margin is the family's highest loss.
    """
    loss, taps = lane_choice(summary, corner)
    chosen = f"the {taps}-tap model's margin at {corner}"
    above = [float(step) for step in summary["losses"] if float(step) > loss]
    runs = [(loss, chosen)]
    if above:
        runs.append((min(above), f"one step above {chosen}"))
    return runs


def lane_folder(out, corner, loss):
    return pathlib.Path(out) / "lane" / corner / f"loss_{loss:g}db"


def lane_benches(tap3_in_model):
    """Benches of margin.toml with the tap count of each."""
    return {"lane_2tap": 2, "lane_3tap": 3} if tap3_in_model else {"lane": 2}


def lane_run(summary, corner, loss, chosen, out, limits, made):
    """The lane benches at one corner and loss through signoff, judged and recorded.

    Returns the exit status and the lines to print.
    """
    channel = next((record.get("channel") for record in summary["channels"] if record["loss_db"] == loss), None)
    if not channel or not (ROOT / channel).is_file():
        raise MarginError(f"no fitted channel of {loss:g} dB from the model pass")
    benches = lane_benches(summary["tap3_in_model"])

    # signoff takes only a folder of its own for --out, so the records sit beside it
    folder = lane_folder(out, corner, loss)
    shutil.rmtree(folder, ignore_errors=True)
    env = dict(os.environ, LANE_DECK_WORKERS="1" if len(benches) > 1 else "2")
    command = ["signoff", "sim", relative(MARGIN_TOML), *benches, "--corner", corner,
               "-j", str(len(benches)), "--out", relative(folder / "run"), "-D", f"channel={channel}"]
    lines = ["margin: " + " ".join(command)]
    status, _, cpu = run_command(command, folder / "signoff.log", env)
    lines.append(f"lane at {corner}, {loss:g} dB: signoff sim exit {status}, {cpu:.0f} CPU-s")

    records = []
    for bench, count in benches.items():
        run = folder / "run" / "spec" / bench / corner
        path = run / lane.FIGURES_FILE
        figures = lane.parse_figures(path.read_text()) if path.is_file() else {}
        log = run / "command.log"
        if log.is_file():
            figures.update({key: value for key, value in lane.parse_figures(log.read_text()).items()
                            if key == "bench_cpu_s"})
        misses = judge(figures, rule(LANE_ROWS, limits, count))
        records.append({"corner": corner, "loss_db": loss, "taps": count,
                        "tap3_in_model": summary["tap3_in_model"], "bench": bench,
                        "passed": not misses, "misses": misses, "figures": figures, "run": relative(run)})

    for record in records:
        figures = record["figures"]
        verdict = "pass" if record["passed"] else "FAIL " + "; ".join(record["misses"])
        lines.append(f"lane {record['bench']} at {corner}, {loss:g} dB: " + ", ".join(
            f"{name} {figures[name]:.4g}" for name in LANE_FIGURES if name in figures) + f"  {verdict}")
    result = {"commit": made, "source": "transistor lane of benches/margin.toml (summer extracted, "
                                        "other blocks schematic)",
              "corner": corner, "loss_db": loss, "chosen_by": chosen, "channel": channel,
              "cpu_s": cpu, "records": records}
    (folder / "lane.json").write_text(json.dumps(result, indent=1) + "\n")
    write_csv(folder / "lane.csv", records, LANE_FIGURES, ("corner", "loss_db", "taps", "bench", "passed"))
    lines.append(f"written: {relative(folder / 'lane.json')}, {relative(folder / 'lane.csv')}")
    return (0 if all(record["figures"] for record in records) else 1), lines


def lane_pass(args):
    out = pathlib.Path(args.out)
    made = commit()
    summary = json.loads((out / "model.json").read_text())
    limits = load_limits()
    if not summary["tap3_in_model"]:
        print("margin: tap-3 is not in this model, so the lane runs once a loss, on the bench lane")

    # losses of every corner
    runs, failed = [], []
    for corner in dict.fromkeys(args.corner):
        if args.loss is not None:
            runs.append((corner, args.loss, "--loss"))
            continue
        try:
            chosen = lane_losses(summary, corner)
        except MarginError as error:
            print(f"margin.py: {error}, so the lane does not run at {corner}", file=sys.stderr)
            failed.append(corner)
            continue
        if len(chosen) == 1:
            print(f"margin: {chosen[0][0]:g} dB at {corner} is the family's highest loss, so the lane "
                  f"runs there alone, with no step above")
        runs += [(corner, loss, source) for loss, source in chosen]

    # signoff runs side by side
    status = 1 if failed else 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(lane_run, summary, corner, loss, chosen, out, limits, made): (corner, loss)
                   for corner, loss, chosen in runs}
        for future in concurrent.futures.as_completed(futures):
            corner, loss = futures[future]
            try:
                code, lines = future.result()
                print("\n".join(lines))
            except (MarginError, OSError, KeyError, ValueError) as error:
                code = 1
                print(f"margin.py: lane at {corner}, {loss:g} dB: {error}", file=sys.stderr)
            sys.stdout.flush()
            status = max(status, code)
    if failed:
        print(f"margin: no lane run at {', '.join(failed)}; the lane pass exits 1")
    return status


# ----------------------------------------------------------------------------

def job_count(text):
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text}: at least one job")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margin.py")
    sub = parser.add_subparsers(dest="command", required=True)

    model = sub.add_parser("model", help="channel family, blocks, step and model at every loss")
    model.add_argument("--corner", nargs="+", default=list(CORNERS))
    model.add_argument("--loss", nargs="+", type=float, default=list(LOSSES))
    model.add_argument("--taps", nargs="+", default=["auto"],
                       help="tap counts for the model's --taps, or auto (default)")
    model.add_argument("--jobs", type=job_count, default=MODEL_JOBS, help="points run at once")
    model.add_argument("--out", default=str(MARGIN))

    transistor = sub.add_parser("lane", help="transistor lane at each corner's margin loss and one step above")
    transistor.add_argument("--corner", nargs="+", default=list(LANE_CORNERS))
    transistor.add_argument("--loss", type=float, help="this loss of the family at every corner given")
    transistor.add_argument("--jobs", type=job_count, default=LANE_JOBS,
                            help="signoff sim runs at once, two cores each")
    transistor.add_argument("--out", default=str(MARGIN))

    single = sub.add_parser("point", help="one corner and loss, run by model")
    single.add_argument("--corner", required=True)
    single.add_argument("--blocks-run", required=True)
    single.add_argument("--channel", required=True)
    single.add_argument("--folder", required=True)
    single.add_argument("--taps", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "model":
            unknown = sorted(set(args.corner) - set(limits_corners()))
            if unknown:
                raise MarginError(f"corners {', '.join(unknown)} are not in {LIMITS.name}")
            return model_pass(args)
        if args.command == "lane":
            unknown = sorted(set(args.corner) - set(margin_corners()))
            if unknown:
                raise MarginError(f"corners {', '.join(unknown)} are not in {MARGIN_TOML.name}")
            return lane_pass(args)
        taps_list = [None if taps == "none" else int(taps) for taps in args.taps]
        result = point(args.corner, args.blocks_run, args.channel, args.folder, taps_list)
        pathlib.Path(args.folder, "point.json").write_text(json.dumps(result, indent=1) + "\n")
        return 1 if result["error"] else 0
    except (MarginError, OSError, KeyError, ValueError) as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
