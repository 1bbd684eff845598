#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py  --  stock OpenROAD flow and routed slack of rx_logic
# ----------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cpu_shares import print_bench_cpu  # noqa: E402

CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "rx_logic.sdc"
STA       = ROOT / "flow" / "sta.tcl"
CORNERS   = ("slow", "fast")
DRC_KEY   = "detailedroute__route__drc_errors"
TOOLS     = ("make", "yosys", "openroad")

SLACK_LINE     = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
START_LINE     = re.compile(r"^Startpoint: ", re.MULTILINE)
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.MULTILINE)
PARTIAL        = re.compile(r"^Found (\d+) partially unannotated drivers\.$", re.MULTILINE)
UNANNOTATED    = re.compile(r"^loaded_unannotated_drivers = (\d+)$", re.MULTILINE)

# set_timing_derate flags and the parts of the derate table that each selects
DERATE_FLAGS = {
    "-early": ("minmax", "early"), "-late": ("minmax", "late"),
    "-cell_delay": ("kind", "cell"), "-net_delay": ("kind", "net"), "-cell_check": ("kind", "check"),
    "-clock": ("path", "clock"), "-data": ("path", "data"),
    "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror or error}") from error


def read_slack(path):
    """Worst slack over the paths of a report_checks report, one path per group."""
    text = read_text(path)
    slacks = [float(value) for value, _ in SLACK_LINE.findall(text)]
    starts = len(START_LINE.findall(text))
    if not slacks:
        raise FlowError(f"{path}: no slack line")
    if len(slacks) != starts:
        raise FlowError(f"{path}: {starts} paths but {len(slacks)} slack lines")
    return min(slacks)


def read_route_violations(metrics, report):
    """Detailed-route violations from the flow's metrics, checked against its DRC report."""
    try:
        count = json.loads(read_text(metrics))[DRC_KEY]
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from error
    except KeyError as error:
        raise FlowError(f"{metrics}: no {DRC_KEY}") from error
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics}: {DRC_KEY} is {count!r}")
    listed = len(VIOLATION_LINE.findall(read_text(report)))
    if listed != count:
        raise FlowError(f"{report}: {listed} violations listed against {count} in {metrics}")
    return count


def sdc_commands(text):
    """Commands of an SDC file with continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            yield line


def read_derate_pct(path):
    """Smallest derate that set_timing_derate puts on cell and net delays, in per cent.

    Every line is read as OpenSTA reads it: without -clock or -data it covers both, without
    -rise or -fall both edges, and without a kind it covers cell and net delays. A part of the
    table that no line covers counts as no derate.
    """
    table = {(kind, minmax, path_type, edge): 1.0
             for kind in ("cell", "net") for minmax in ("early", "late")
             for path_type in ("clock", "data") for edge in ("rise", "fall")}
    lines = 0
    for command in sdc_commands(read_text(path)):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        lines += 1
        chosen = {"minmax": set(), "kind": set(), "path": set(), "edge": set()}
        values = []
        for word in words[1:]:
            if word in DERATE_FLAGS:
                group, value = DERATE_FLAGS[word]
                chosen[group].add(value)
            else:
                try:
                    values.append(float(word))
                except ValueError:
                    raise FlowError(f"{path}: derate on objects or unread word '{word}': {command}") from None
        if len(values) != 1 or len(chosen["minmax"]) != 1:
            raise FlowError(f"{path}: unread derate line: {command}")
        kinds = chosen["kind"] or {"cell", "net"}
        for key in table:
            kind, minmax, path_type, edge = key
            if (kind in kinds and minmax in chosen["minmax"]
                    and path_type in (chosen["path"] or {"clock", "data"})
                    and edge in (chosen["edge"] or {"rise", "fall"})):
                table[key] = values[0]
    if not lines:
        raise FlowError(f"{path}: no set_timing_derate line")
    margins = [(1.0 - value) if key[1] == "early" else (value - 1.0) for key, value in table.items()]
    return round(100.0 * min(margins), 6)


def check_constraints(check_setup, parasitics):
    """check_setup must print nothing, and every driver with loads must carry parasitics."""
    problems = read_text(check_setup).strip()
    if problems:
        raise FlowError(f"{check_setup}: {problems.splitlines()[0]}")
    text = read_text(parasitics)
    for pattern, what in ((UNANNOTATED, "loaded drivers without parasitics"),
                          (PARTIAL, "drivers with partial parasitics")):
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{parasitics}: no count of {what}")
        if int(found[0]):
            raise FlowError(f"{parasitics}: {found[0]} {what}")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(work, names):
    """Values that the flow's own Makefile gives, so that timing uses its corners and folders."""
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, env=flow_environment(work))
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not given: {', '.join(missing)}")
    return values


def flow_environment(work):
    environment = dict(os.environ)
    environment.update({"WORK_HOME": str(work), "PYTHONDONTWRITEBYTECODE": "1"})
    return environment


def run(command, log, environment, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if result.returncode:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work, out, log_dir):
    """RTL to routed design, then the flow's own extraction into 6_final.spef."""
    targets = ["route", str(log_dir / "6_report.log")]
    run(make_command(work) + targets, out / "flow.log", flow_environment(work), out)


def time_corner(corner, liberty, results, out):
    reports = out / "sta" / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.update({
        "RX_LIBERTY": liberty,
        "RX_ODB": str(results / "6_final.odb"),
        "RX_SPEF": str(results / "6_final.spef"),
        "RX_SDC": str(SDC),
        "RX_REPORTS": str(reports),
    })
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} missing")
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA)], reports / "sta.log", environment, reports)
    check_constraints(reports / "check_setup.rpt", reports / "parasitics.rpt")
    return read_slack(reports / "setup.rpt"), read_slack(reports / "hold.rpt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow and routed slack of rx_logic")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out).resolve()
    work = out / "orfs"
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"flow: {', '.join(missing)} not found on PATH", file=sys.stderr)
        return 1

    try:
        # stale results would pass for new ones, so the flow starts from nothing
        shutil.rmtree(work, ignore_errors=True)
        out.mkdir(parents=True, exist_ok=True)
        names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        variables = flow_variables(work, names)
        results, reports, logs = (pathlib.Path(variables[name])
                                  for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        run_flow(work, out, logs)

        violations = read_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        derate = read_derate_pct(SDC)
        slack = {}
        for corner in CORNERS:
            liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
            if len(liberty) != 1:
                raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, one expected")
            slack[corner] = time_corner(corner, liberty[0], results, out)
    except (OSError, FlowError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:g}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
