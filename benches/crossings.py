import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/cesmix.toml")
LIMITS = Path("signoff/cesmix.limits.toml")
FOLDER = Path("build/crossings")
TABLE = Path("build/crossings.md")

# CROSSINGS
# The locked corners move process, supply, temperature and passives together. These take the
# combinations that the specification's ranges allow and the locked corners leave out.
CROSSINGS = [  # name, process, vdd, temp, passives
    ("ss_cold_rclow", "ss", 1.71, -40, "low"),
    ("ff_hot_1v71", "ff", 1.71, 85, "typ"),
    ("ff_hot_rchigh", "ff", 1.89, 85, "high"),
]

# Besides its own deck and post script, every bench reads these
SHARED_INPUTS = ["benches/ibias.spice", "spice", "xschem", "layout", "rtl", "model", str(CONFIG), str(LIMITS)]


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout


def tree_state(bench):
    """The commit, and the uncommitted files among those that the bench reads."""
    inputs = [f"benches/{bench}.sp", f"benches/{bench}_post.py", *SHARED_INPUTS]
    changed = git("status", "--porcelain", "--untracked-files=all", "--", *inputs).splitlines()
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "changed": sorted(line[3:] for line in changed)}


def describe(before, after):
    text = before["commit"] + (f", HEAD moved to {after['commit']} during the run" if after["commit"] != before["commit"] else "")
    changed = sorted(set(before["changed"]) | set(after["changed"]))
    return text + (f"; uncommitted: {', '.join(changed)}" if changed else "; clean")


def bench_order():
    return re.findall(r'(?m)^\[\[bench\]\]\s*\nname = "(\w+)"', CONFIG.read_text())


def row_figures():
    return list(dict.fromkeys(re.findall(r'(?m)^figure = "(\w+)\.(\w+)"', LIMITS.read_text())))


# CONFIGURATION
# The crossings go into a configuration of their own under build/, so CI never runs them.
def write_config():
    lines = [CONFIG.read_text().rstrip()]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "typ":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    path = FOLDER / "cesmix_crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# RUNS
def summary(bench, stdout):
    """Figures or the fault of each run, as signoff sim prints them, and its row lines."""
    figures, faults = {}, {}
    for line in stdout.splitlines():
        match = re.match(rf"{bench} (\S+): (.*)$", line)
        if not match:
            continue
        pairs = match[2].split(", ")
        if all(re.fullmatch(r"\w+=\S+", pair) for pair in pairs):
            figures[match[1]] = dict(pair.split("=", 1) for pair in pairs)
        else:
            faults[match[1]] = match[2]
    rows = [line for line in stdout.splitlines() if line.startswith("row ")]
    return figures, faults, rows


def run_bench(config, bench, jobs):
    before = tree_state(bench)
    names = [crossing[0] for crossing in CROSSINGS]
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(names), "--samples", "0",
               "-j", str(jobs), "--out", str(FOLDER / bench)]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    figures, faults, rows = summary(bench, done.stdout)
    for name in names:
        if name not in figures and name not in faults:
            faults[name] = f"signoff sim printed no result (exit {done.returncode})"
    record = {"bench": bench, "state": describe(before, tree_state(bench)), "figures": figures,
              "faults": faults, "rows": rows, "exit": done.returncode}
    (FOLDER / f"{bench}.json").write_text(json.dumps(record, indent=1))
    return record


# TABLE
def cell(record, crossing, figure):
    if crossing in record["faults"]:
        return "failed"
    return record["figures"].get(crossing, {}).get(figure, "")


def write_table():
    records = [json.loads(path.read_text()) for bench in bench_order() if (path := FOLDER / f"{bench}.json").exists()]
    names = [crossing[0] for crossing in CROSSINGS]
    judged = row_figures()
    lines = ["| Crossing | Process | VDD, V | Temperature, C | Passives |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives} |" for name, process, vdd, temp, passives in CROSSINGS]

    # FIGURES OF ROWS
    lines += ["", "| Bench | Figure | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for record in records:
        for bench, figure in judged:
            if bench == record["bench"]:
                lines.append(f"| {bench} | {figure} | " + " | ".join(cell(record, name, figure) or "not printed" for name in names) + " |")

    # WHERE EACH BENCH RAN
    lines += ["", "| Bench | Commit | Rows as judged by signoff sim |", "|---|---|---|"]
    for record in records:
        rows = "<br>".join(line.replace("|", "/") for line in record["rows"]) or "none"
        lines.append(f"| {record['bench']} | {record['state']} | {rows} |")
    faults = [f"- {record['bench']} at {name}: {text}" for record in records for name, text in record["faults"].items()]
    if faults:
        lines += ["", "Runs that failed:", "", *faults]

    # EVERY FIGURE
    lines += ["", "| Bench | Figure | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for record in records:
        printed = dict.fromkeys(figure for values in record["figures"].values() for figure in values)
        for figure in printed:
            lines.append(f"| {record['bench']} | {figure} | " + " | ".join(cell(record, name, figure) for name in names) + " |")
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if unknown := set(args.benches) - set(bench_order()):
        sys.exit(f"no bench {', '.join(sorted(unknown))} in {CONFIG}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = write_config()
    results = [run_bench(config, bench, args.jobs) for bench in args.benches]
    write_table()

    # A run that failed, or a row that missed, fails the target once the table is written.
    if broken := [record["bench"] for record in results if record["exit"] or record["faults"]]:
        sys.exit(f"crossings: failed runs or missed rows in {', '.join(broken)}; see {TABLE}")


if __name__ == "__main__":
    main()
