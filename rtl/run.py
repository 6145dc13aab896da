#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cesmix_cal_loops.sv", "rtl/cesmix_analog_model.sv", "rtl/cesmix_cal.sv",
           "rtl/cesmix_cal_cosim.sv"]

# Each bench prints one report line for every miss it counts
BENCHES = [("failures", "FAIL", "rtl/cesmix_cal_tb.sv"),
           ("unknown_outputs", "UNKNOWN", "rtl/cesmix_cal_reset_tb.sv")]
SHOWN_LINES = 20


class BenchError(Exception):
    pass


def count(log, name):
    """The one count line that a bench prints at its end."""
    found = re.findall(rf"^{name} = (.*)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def reported(log, marker):
    return len(re.findall(rf"^{marker} ", log, re.M))


def tally(log, name, marker, stopped):
    """The bench's count, or its report lines counted here when a guard stopped it first.

    A stopped bench that reported no miss has decided nothing, so that is an error. One that
    reported misses has failed its row, and its count must be printed so the row shows them.
    """
    misses = reported(log, marker)
    if stopped:
        if not misses:
            raise BenchError(f"stopped ({stopped}) before it reported any {name}")
        return misses
    value = count(log, name)
    if value != misses:
        raise BenchError(f"'{name} = {value}' disagrees with its {misses} {marker} lines")
    return value


def run(name, marker, bench, work):
    image = work / (Path(bench).stem + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), bench, *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode:
        print(build.stdout + build.stderr, file=sys.stderr)
        raise BenchError(f"{bench} did not compile")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / (Path(bench).stem + ".log")).write_text(log)
    reports = [line for line in log.splitlines() if re.match(r"(FAIL|UNKNOWN|NOTE) |\d+ (checks|output samples)", line)]
    for line in reports[:SHOWN_LINES]:
        print(line)
    if len(reports) > SHOWN_LINES:
        print(f"{len(reports) - SHOWN_LINES} more lines in {work / (Path(bench).stem + '.log')}")

    stopped = None
    if result.returncode:
        print(log[-2000:], file=sys.stderr)
        stopped = f"exit {result.returncode}"
    value = tally(result.stdout, name, marker, stopped)
    if stopped:
        print(f"rtl: {bench} stopped with {stopped} after {value} {name}", file=sys.stderr)
    return value


def main():
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "bench")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else default).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Every count is printed as soon as it is known, and one bench's error does not hide the other's count.
    errors = []
    for name, marker, bench in BENCHES:
        try:
            print(f"{name} = {run(name, marker, bench, work)}", flush=True)
        except BenchError as error:
            errors.append(f"{bench}: {error}")
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        sys.exit(1)
