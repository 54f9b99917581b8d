"""CPU seconds of each bench, read from /proc while the sign-off runs work."""

import argparse
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def processes(root):
    """(pid, start) -> (folder under root, CPU ticks) for every process working under root."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if not folder.startswith(root + os.sep):
            continue
        # utime, stime and starttime are fields 14, 15 and 22 of stat
        found[(entry.name, fields[19])] = (os.path.relpath(folder, root), int(fields[11]) + int(fields[12]))
    return found


def bench_of(folder):
    """Configuration and bench (or check) of a run folder such as bei_thresh/spec/loop/tt."""
    parts = Path(folder).parts
    if len(parts) >= 3 and parts[1] == "spec":
        return parts[0], parts[2]
    return parts[0], parts[1] if len(parts) > 1 else "."


def watch(root, table, period):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    root = os.path.abspath(root)

    # sample until told to stop
    while not stop:
        seen.update(processes(root))
        time.sleep(period)

    # sum the last reading of every process
    totals = defaultdict(lambda: [0, 0])
    for folder, ticks in seen.values():
        key = bench_of(folder)
        totals[key][0] += 1
        totals[key][1] += ticks
    with open(table, "w") as handle:
        handle.write("configuration\tbench\tprocesses\tcpu_s\n")
        for (config, bench), (count, ticks) in sorted(totals.items()):
            handle.write(f"{config}\t{bench}\t{count}\t{ticks / TICKS:.1f}\n")


def report(table):
    rows = [line.split("\t") for line in Path(table).read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"cputime: {table} holds no process")
    print(f"{'configuration':<16} {'bench':<20} {'processes':>9} {'CPU s':>9}")
    for config, bench, count, seconds in rows:
        print(f"{config:<16} {bench:<20} {count:>9} {float(seconds):>9.1f}")
    print(f"{'total':<16} {'':<20} {sum(int(row[2]) for row in rows):>9} "
          f"{sum(float(row[3]) for row in rows):>9.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample until SIGTERM, then write the table")
    watching.add_argument("root")
    watching.add_argument("table")
    watching.add_argument("--period", type=float, default=0.5)
    reporting = commands.add_parser("report", help="print the table")
    reporting.add_argument("table")
    args = parser.parse_args()
    if args.command == "watch":
        watch(args.root, args.table, args.period)
    else:
        report(args.table)


if __name__ == "__main__":
    sys.exit(main())
