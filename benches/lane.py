#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py  --  block benches, model and transistor lane at one corner
# ----------------------------------------------------------------------------
"""Command bench of signoff: `lane.py blocks` or `lane.py lane`.

blocks runs the block decks and the slice's step response at the corner, builds
the model from them and adapts on it. lane does the same and then runs the whole
transistor lane with the model's codes and compares the bits. `lane.py figures
RUN_FOLDER` prints every figure that a run wrote.
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import check_kit, fixture, tap_response  # noqa: E402
from benches.cpu_shares import print_bench_cpu  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Decks that the model needs run in both benches, the others in blocks only. The deserialiser's
# own bench takes 10 to 16 minutes a corner, so it is a make target (make deser); the lane checks
# the same alignment on its own words at every corner.
MODEL_DECKS = ["summer_tb.sp", "slicer_tb.sp", "slicer_aperture.sp", "tap1_loop.sp", "frontend_noise.sp",
               "clkbuf_jitter.sp"]
BLOCKS_ONLY = ["frontend_tb.sp", "clkbuf_tb.sp"]
# The lane bench runs these model decks for the model's inputs alone, without the block figures.
MODEL_ONLY = {"summer_tb.sp": ("set model = 0", "set model = 1")}
# what step_tb.sp includes from the run folder; step_slice.spice is written beside them
STEP_FILES = ["header.spice", "cells.spice", ".spiceinit", "channel.spice", "step_tb.sp"]
STEP_DESER = "deser_step"
CHANNEL_DECK = "channel_step.sp"
# make crossed-lane sets 1, so that its two corners side by side keep to two cores
WORKERS = int(os.environ.get("LANE_DECK_WORKERS", "2"))
FIGURES_FILE = "figures.txt"
RESPONSES_FILE = "tap_responses.json"
CHANNEL = ROOT / "channel" / "channel.spice"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder and ngspice
# ----------------------------------------------------------------------------

def kit_init(pdk_root):
    """The kit's ngspice start-up file under PDK_ROOT, or a BenchError that says what is missing."""
    try:
        return check_kit.kit_part(pdk_root, check_kit.SPICE_INIT)
    except check_kit.KitError as error:
        raise BenchError(str(error)) from None


def yield_to_lanes(step=5):
    """Lower this bench's priority below the lane benches.

    Every bench of a corner starts at once, and the lane's long single-thread transient sets
    the sign-off's wall time, so the shorter benches give way to it. CPU time is not changed.
    """
    os.nice(step)


def stage(run, init_lines=("set num_threads=1",)):
    """Copy signoff's corner header and leaf netlist into run and write the start-up file."""
    init = kit_init(os.environ.get("PDK_ROOT"))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source.is_file():
            raise BenchError(f"missing {source}")
        if source.resolve() != (run / name).resolve():
            shutil.copy(source, run / name)

    (run / ".spiceinit").write_text(init.read_text() + "\n" + "\n".join(init_lines) + "\n")
    return netlist


def prepare(run, channel=CHANNEL):
    """Put header, cells, start-up file, top level, channel and decks in the run folder."""
    stage(run)
    if not pathlib.Path(channel).is_file():
        raise BenchError(f"channel {channel}: no such file")
    shutil.copy(ROOT / "spice" / "rx_slice.spice", run / "rx_slice.spice")
    shutil.copy(channel, run / "channel.spice")
    for deck in ("lane_tb.sp", "step_tb.sp"):
        shutil.copy(ROOT / "benches" / deck, run / deck)
    (run / FIGURES_FILE).write_text("")


def step_folder(run):
    """Own folder for the step deck, whose includes have the same names as the lane deck's."""
    folder = run / "step"
    folder.mkdir(exist_ok=True)
    for file in STEP_FILES:
        shutil.copy(run / file, folder / file)
    return folder


def step_slice(text):
    """rx_slice.spice with the deserialiser's input stage in place of the deserialiser.

    The step deck reads only the summer output, and the deserialiser acts on it through
    the loads on the slicer buffers and the data clocks alone, which its input stage
    presents. Exactly one instance of deser must be found, or the slice has changed.
    """
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if line[:1] in "*+" or not line.strip():
            continue
        last = number
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        fields = lines[last].split()
        if line.split()[0].lower().startswith("x") and fields and fields[-1].lower() == "deser":
            found.append(last)
    if len(found) != 1:
        raise BenchError(f"rx_slice.spice: expected one instance of deser, found {len(found)}")
    fields = lines[found[0]].rsplit(None, 1)
    lines[found[0]] = fields[0] + " " + STEP_DESER
    return "\n".join(lines) + "\n"


def ngspice(run, deck_name):
    """Run one deck in its folder; return its figures and CPU seconds. Any ngspice error fails."""
    env = dict(os.environ, PDK=check_kit.KIT)
    log_path = run / (deck_name + ".log")
    with log_path.open("w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=run, env=env,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|no such vector|timestep too small", line, re.I)
           and not line.lstrip().startswith("*")]
    if process.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or log[-800:]
        raise BenchError(f"ngspice {deck_name} in {run.name} failed (exit {process.returncode}):\n{tail}")
    return parse_figures(log), usage.ru_utime + usage.ru_stime


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def emit(figures, run=None):
    """Print figures for signoff and keep a copy in the run folder."""
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    sys.stdout.flush()
    if run is not None:
        with (run / FIGURES_FILE).open("a") as handle:
            handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

def copy_deck(run, deck, model_only=False):
    """Copy a block deck into run; model_only sets the deck's switch for the model's inputs alone."""
    text = (ROOT / "benches" / deck).read_text()
    if model_only and deck in MODEL_ONLY:
        old, new = MODEL_ONLY[deck]
        if len(re.findall(rf"^{re.escape(old)}$", text, re.M)) != 1:
            raise BenchError(f"{deck}: expected one line '{old}'")
        text = re.sub(rf"^{re.escape(old)}$", new, text, flags=re.M)
    (run / deck).write_text(text)


def block_benches(run, decks, model_only=False):
    for deck in decks:
        copy_deck(run, deck, model_only)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda deck: ngspice(run, deck), decks))

    figures = {}
    for deck, (result, _) in zip(decks, results):
        if not result:
            raise BenchError(f"{deck} printed no figure")
        emit(result, run)
        figures.update(result)
    emit({"block_decks_cpu_s": sum(cpu for _, cpu in results)}, run)
    return figures


def step_response(run, corner):
    """Step response of the whole slice at the summer output, clock ripple removed.

    The transistor record ends STEP_TAIL_UI after the channel's delay, and the channel's own
    step, run long in channel_step.sp, carries it on through the slow tail.
    """
    delay = fixture.channel_delay(run / "channel.spice")
    folder = step_folder(run)

    # channel alone first, so that a failure there costs a fraction of a second
    shutil.copy(ROOT / "benches" / CHANNEL_DECK, folder / CHANNEL_DECK)
    fixture.channel_step_includes(folder)
    _, channel_cpu = ngspice(folder, CHANNEL_DECK)
    channel = fixture.channel_step(folder / "channel_step.dat")

    (folder / "step_slice.spice").write_text(step_slice((run / "rx_slice.spice").read_text()))
    fixture.step_includes(folder, delay)
    figures, cpu = ngspice(folder, "step_tb.sp")
    if "summer_offset_mv" not in figures:
        raise BenchError("step_tb.sp printed no summer_offset_mv")

    wave = measure.read_wrdata(folder / "step.dat", fixture.STEP_NODES)
    latency = fixture.clock_latency(wave, corner["vdd"])
    measured, record, baseline, cm, flat_rms = fixture.step_record(wave, delay)
    t, s, gain, final = fixture.extend_step(measured, record, channel)
    lines = ["time_s,volts"] + [f"{a:.6e},{b:.6e}" for a, b in zip(t, s)]
    (run / "step.csv").write_text("\n".join(lines) + "\n")

    result = {
        "channel_delay_ns": delay * 1e9,
        "step_launch_ns": fixture.step_launch(delay) * 1e9,
        "step_record_ui": t[-1] / fixture.UI,
        "step_measured_ui": measured[-1] / fixture.UI,
        "clock_latency_ps": latency * 1e12,
        "summer_offset_mv": figures["summer_offset_mv"],
        "step_baseline_mv": baseline * 1e3,
        "step_flat_rms_mv": flat_rms * 1e3,
        "step_tail_gain": gain,
        "step_final_mv": final * 1e3,
        "step_final_symmetric_mv": 2 * figures["summer_offset_mv"] - baseline * 1e3,
        "summer_out_cm_v": cm,
        "step_cpu_s": cpu,
        "channel_step_cpu_s": channel_cpu,
    }
    emit(result, run)
    return result


def run_model(run, blocks, taps=None):
    """The model on the run's step and blocks; taps, when given, goes to the model's --taps."""
    (run / "blocks.json").write_text(json.dumps(blocks, indent=1, sort_keys=True))
    command = [sys.executable, "-m", "model.run", "--step", str(run / "step.csv"),
               "--blocks", str(run / "blocks.json"), "--out", str(run / "codes.json"),
               "--trace", str(run / "trace.json"), "--tap-responses", str(run / RESPONSES_FILE)]
    if taps is not None:
        command += ["--taps", str(taps)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("model failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    emit(parse_figures(result.stdout), run)
    return json.loads((run / "codes.json").read_text())


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------

def lane(run, corner, codes, latency, blocks):
    vdd = corner["vdd"]
    sent = measure.prbs7(fixture.lane_bits(codes))
    fixture.lane_includes(run, sent, codes, latency)
    _, cpu = ngspice(run, "lane_tb.sp")
    wave = measure.read_wrdata(run / "lane.dat", fixture.LANE_NODES)
    words = fixture.lane_words(wave, sent, codes, vdd)
    result = fixture.judge_lane(wave, sent, codes, vdd, words)
    result["lane_bits_sent"] = len(sent)
    result["lane_cpu_s"] = cpu
    result["lane_cpu_s_per_bit"] = cpu / len(sent)
    emit(result, run)

    # the edge check needs the edge slicer's sampling delay, and fails after the rest is out
    delay = blocks.get(fixture.SAMPLING_DELAY)
    edges = fixture.judge_edges(wave, words, codes, vdd, None if delay is None else delay * 1e-12)
    emit(edges, run)
    result.update(edges)
    return result


def print_figures(run):
    """Every figure of a finished run, in the order the bench printed them."""
    path = pathlib.Path(run) / FIGURES_FILE
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so the bench did not start")
    text = path.read_text()
    if not parse_figures(text):
        raise BenchError(f"{path}: no figure, so the bench stopped before its first deck finished")
    print(text, end="")


# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane", "figures"])
    parser.add_argument("run", nargs="?", help="run folder, for figures")
    parser.add_argument("--channel", type=pathlib.Path, default=CHANNEL,
                        help="fitted SPICE channel (default channel/channel.spice)")
    parser.add_argument("--taps", type=int, help="passed to the model as --taps (default: none)")
    args = parser.parse_args(argv)

    try:
        if args.bench == "figures":
            if not args.run:
                parser.error("figures needs the run folder")
            print_figures(args.run)
            return 0

        if args.bench == "blocks":
            yield_to_lanes()
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}
        prepare(run, args.channel.resolve())
        if args.bench == "blocks":
            blocks = block_benches(run, MODEL_DECKS + BLOCKS_ONLY)
        else:
            blocks = block_benches(run, MODEL_DECKS, model_only=True)
        emit(tap_response.write(run), run)
        step = step_response(run, corner)
        blocks.update(step)
        codes = run_model(run, blocks, args.taps)
        if args.bench == "lane":
            lane(run, corner, codes, step["clock_latency_ps"] * 1e-12, blocks)
    except (BenchError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    finally:
        if args.bench != "figures":
            print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
