#!/usr/bin/env python3
import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def born(path):
    """Creation time of a file, from statx through GNU stat, since Python's stat lacks it here."""
    text = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True, check=True).stdout
    if not text.strip().isdigit() or int(text) == 0:
        raise SystemExit(f"the file system gives no creation time for {path}")
    return int(text)


def runs(folder):
    """(group, run folder, seconds) for every tool run under one configuration's folder.

    signoff writes LOG.cmd before a run waits for its core and creates LOG once it starts, so a run
    lasts from LOG's creation to its last write. Every simulation has one thread and make test starts
    no more threads than cores, so that is close to the run's CPU time.
    """
    found = []
    for command in sorted(folder.rglob("*.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise SystemExit(f"{command} has no log: the run never started")
        parts = command.relative_to(folder).parts
        # spec/BENCH/CORNER/run.log and the same under a fault's folder, or a check's own log
        group = "/".join(parts[:-2]) if len(parts) > 2 else parts[0] if len(parts) > 1 else command.stem
        found.append((group, command.parent, max(0, int(log.stat().st_mtime) - born(log))))
    return found


def main():
    parser = argparse.ArgumentParser(description="seconds of every bench in the last sign-off runs")
    parser.add_argument("folders", nargs="*", type=Path, help="run folders (default: each of build/signoff/*/)")
    args = parser.parse_args()
    folders = args.folders or sorted(path for path in Path("build/signoff").glob("*") if path.is_dir())
    if not folders:
        sys.exit("no run folders under build/signoff: run make test first")

    rows = []
    for folder in folders:
        seconds = defaultdict(int)
        places = defaultdict(set)
        for group, place, time in runs(folder):
            seconds[group] += time
            places[group].add(place)
        if not seconds:
            sys.exit(f"{folder} holds no tool runs")
        rows += [(folder.name, group, len(places[group]), seconds[group]) for group in seconds]

    rows.sort(key=lambda row: -row[3])
    print("| Configuration | Bench or check | Run folders | Seconds |")
    print("|---|---|---:|---:|")
    for config, group, count, time in rows:
        print(f"| {config} | {group} | {count} | {time} |")
    print(f"| all | | {sum(row[2] for row in rows)} | {sum(row[3] for row in rows)} |")


if __name__ == "__main__":
    main()
