import argparse
import re
import subprocess
import sys
from pathlib import Path

from crossings import CONFIG, describe, tree_state

FOLDER = Path("build/mismatch")
TABLE = Path("build/mismatch.md")
CORNERS = ["ss_cold", "ff_hot"]
FIGURES = ["trimmed_mv", "untrimmed_mv", "code_margin", "final_code"]


def sample_figures(folder):
    """What the offset script printed for one sample, or {} where it printed nothing."""
    log = folder / "post.log"
    if not log.exists():
        return {}
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)

    # SAMPLES
    # The offset rows' own samples, so the seeds are those that CI runs at tt.
    before = tree_state("offset")
    command = ["signoff", "sim", str(CONFIG), "offset", "--corner", ",".join(CORNERS), "-j", str(args.jobs), "--out", str(FOLDER / "runs")]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    state = describe(before, tree_state("offset"))

    # TABLE
    runs = FOLDER / "runs" / "spec" / "offset"
    seeds = sorted({int(match[1]) for path in runs.glob("*_sample_*") if (match := re.search(r"_sample_(\d+)$", path.name))})
    lines = ["| Corner | Sample | " + " | ".join(FIGURES) + " |", "|---|---|" + "---|" * len(FIGURES)]
    missing = []
    for corner in CORNERS:
        for seed in seeds:
            figures = sample_figures(runs / f"{corner}_sample_{seed}")
            if not all(name in figures for name in FIGURES):
                missing.append(f"{corner} sample {seed}")
            lines.append(f"| {corner} | {seed} | " + " | ".join(figures.get(name, "no value") for name in FIGURES) + " |")
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    lines += ["", f"Commit: {state}.", "", *[f"- {line}" for line in rows]]
    if missing:
        lines += ["", f"No figures from {', '.join(missing)}."]
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if done.returncode or missing or not seeds:
        sys.exit(f"mismatch: failed runs or missed rows (signoff sim exit {done.returncode}); see {TABLE}")


if __name__ == "__main__":
    main()
