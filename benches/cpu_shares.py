#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_shares.py  --  CPU of each bench in a finished sign-off
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import resource
import sys

FIGURE = "bench_cpu_s"
LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def bench_cpu_seconds():
    """CPU of this process and of every child it waited for, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_bench_cpu():
    print(f"{FIGURE} = {bench_cpu_seconds():.2f}")
    sys.stdout.flush()


def shares(signoff_dir):
    """CPU-s and run count by configuration, check and bench, from every command log.

    Every run folder under CONFIG/spec/BENCH/ and CONFIG/faults/FAULT/run/spec/BENCH/ holds
    the log of one command bench, and a fault's runs are counted under the fault's name. A
    log without the figure means a bench that did not finish, and fails the count.
    """
    root = pathlib.Path(signoff_dir)
    logs = sorted(root.glob("*/spec/*/*/command.log"))
    logs += sorted(root.glob("*/faults/*/run/spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"{root}: no command log of a finished sign-off")
    found = {}
    for log in logs:
        config, check, bench = log.relative_to(root).parts[:3]
        values = LINE.findall(log.read_text(errors="replace"))
        if len(values) != 1:
            raise ValueError(f"{log}: {len(values)} lines of {FIGURE}, expected one")
        key = (config, check, bench)
        seconds, runs = found.get(key, (0.0, 0))
        found[key] = (seconds + float(values[0]), runs + 1)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU of each bench in a finished sign-off")
    parser.add_argument("signoff_dir", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        found = shares(args.signoff_dir)
    except (OSError, ValueError) as error:
        print(f"cpu_shares.py: {error}", file=sys.stderr)
        return 1
    total = sum(seconds for seconds, _ in found.values())
    print(f"{'configuration':<14}{'check':<8}{'bench':<24}{'runs':>5}{'CPU-min':>9}{'share':>7}")
    for (config, check, bench), (seconds, runs) in sorted(found.items(), key=lambda item: -item[1][0]):
        print(f"{config:<14}{check:<8}{bench:<24}{runs:>5}{seconds / 60:>9.1f}{seconds / total:>7.0%}")
    print(f"{'command benches':<46}{sum(runs for _, runs in found.values()):>5}{total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
