#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "cesmix_cal" / "base"
THREADS = 2
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

CORNER_SCRIPT = """\
read_db {results}/6_final.odb
define_corners slow fast hot
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_liberty -corner hot {hot}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
foreach corner {{slow fast}} {{
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts "corner $corner setup $setup hold $hold"
}}
report_power -corner hot
"""


class FlowError(Exception):
    pass


# REPORT READING
def table_leakage_w(text):
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}", text, re.M)
    if not total:
        raise FlowError("power table has no Total row")
    return float(total.group(1))


def corner_leakage_w(report, corner):
    power = re.search(r"^\S+ report_power\n-+\n(.*?)(?:^=+$|\Z)", report, re.M | re.S)
    if not power:
        raise FlowError("the final report has no report_power section")
    sections = re.split(r"^Corner: (\S+)\s*$", power.group(1), flags=re.M)
    for name, body in zip(sections[1::2], sections[2::2]):
        if name == corner:
            return table_leakage_w(body)
    raise FlowError(f"no power table of corner {corner} in the final report")


def count(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {key} is missing or not a count: {value!r}")
    return value


def violations(route, final):
    """Routing DRC, antenna and max slew, capacitance and fanout violations, summed."""
    return (count(route, "detailedroute__route__drc_errors")
            + count(route, "detailedroute__antenna__violating__nets")
            + count(final, "finish__timing__drv__max_slew")
            + count(final, "finish__timing__drv__max_cap")
            + count(final, "finish__timing__drv__max_fanout"))


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is missing or not a number: {value!r}")
    return float(value)


def corner_slacks(text):
    found = {}
    pattern = rf"^corner (\S+) setup ({NUMBER}) hold ({NUMBER})$"
    for corner, setup, hold in re.findall(pattern, text, re.M):
        found[corner] = (float(setup), float(hold))
    if set(found) != {"slow", "fast"}:
        raise FlowError(f"corner slacks missing, found {sorted(found)}")
    return found


def slack_text(value):
    """A slack as read, unrounded and without an exponent, so -0.4 ps never prints as -0.000."""
    if not math.isfinite(value):
        raise FlowError(f"slack {value!r} is not a number")
    return format(Decimal(repr(float(value))), "f")


def figures(route, final, report, corner_text):
    by_corner = corner_slacks(corner_text)
    result = {
        "violations": violations(route, final),
        "setup_slack_ns": slack_text(number(final, "finish__timing__setup__ws")),
        "hold_slack_ns": slack_text(number(final, "finish__timing__hold__ws")),
    }
    for corner in ("slow", "fast"):
        setup, hold = by_corner[corner]
        result[f"{corner}_setup_slack_ns"] = slack_text(setup)
        result[f"{corner}_hold_slack_ns"] = slack_text(hold)

    # Standard cells less the well taps
    result["cells"] = (count(final, "finish__design__instance__count__stdcell")
                       - count(final, "finish__design__instance__count__class:tap_cell"))
    area = (number(final, "finish__design__instance__area__stdcell")
            - number(final, "finish__design__instance__area__class:tap_cell"))
    result["cell_area_um2"] = f"{area:.1f}"
    result["leakage_fast_nw"] = f"{corner_leakage_w(report, 'fast') * 1e9:.2f}"
    result["leakage_hot_nw"] = f"{table_leakage_w(corner_text) * 1e9:.1f}"
    return result


# RUNNING
def make(work, *targets):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    return subprocess.run(command, capture_output=True, text=True)


def library(work, name):
    result = make(work, f"print-{name}")
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.M)
    if result.returncode or not match:
        raise FlowError(f"the flow does not name {name}")
    return match.group(1)


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else default).resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    result = make(work, "finish")
    (work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        print("\n".join((result.stdout + result.stderr).splitlines()[-30:]))
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")

    logs = work / "logs" / STAGE
    results = work / "results" / STAGE
    try:
        route = json.loads((logs / "5_2_route.json").read_text())
        final = json.loads((logs / "6_report.json").read_text())
        report = (work / "reports" / STAGE / "6_finish.rpt").read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"flow report unreadable: {error}")

    # Each corner alone, and leakage at the hot end of the fast corner
    script = CORNER_SCRIPT.format(results=results, slow=library(work, "SLOW_LIB_FILES"),
                                  fast=library(work, "FAST_LIB_FILES"),
                                  hot=library(work, "HOT_LIB_FILES"))
    (work / "corners.tcl").write_text(script)
    corners = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit",
                              str(work / "corners.tcl")], capture_output=True, text=True)
    (work / "corners.log").write_text(corners.stdout + corners.stderr)
    if corners.returncode:
        raise FlowError(f"corner report failed (exit {corners.returncode})")

    for name, value in figures(route, final, report, corners.stdout).items():
        print(f"{name} = {value}")

if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
