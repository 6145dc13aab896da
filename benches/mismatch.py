import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from crossings import CONFIG, describe, tree_state  # noqa: E402
from model.inputs import RecordError, log_figures, sample_folders, write_record  # noqa: E402

FOLDER = Path("build/mismatch")
TABLE = Path("build/mismatch.md")
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = ["trimmed_mv", "untrimmed_mv", "code_margin", "final_code"]


def sample_figures(folder):
    """What the offset script printed for one sample, or {} where it printed nothing."""
    log = folder / "post.log"
    if not log.exists():
        return {}
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))


def offset_record(runs, corner, state):
    """The corner's samples as the record that make twotone reads; every sample must have printed."""
    folders = sample_folders(runs, corner)
    if not folders:
        raise RecordError(f"no offset samples at {corner} in {runs}")
    figures = {seed: log_figures(path / "post.log", FIGURES) for seed, path in folders.items()}
    table = {"seeds": list(figures), **{name: [figures[seed][name] for seed in figures] for name in FIGURES}}
    return write_record("offset", corner, table, f"offset bench, {len(figures)} mismatch samples at {corner}, {state}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, help="2 or more, fewer than the rows' own, to try the path")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if not set(corners) <= set(CORNERS) or (args.samples is not None and args.samples < 2):
        sys.exit(f"mismatch: corners among {', '.join(CORNERS)}, and 2 samples or more")
    FOLDER.mkdir(parents=True, exist_ok=True)

    # SAMPLES
    # The offset rows' own samples, so the seeds are those that CI runs at tt.
    before = tree_state("offset")
    command = ["signoff", "sim", str(CONFIG), "offset", "--corner", ",".join(corners), "-j", str(args.jobs), "--out", str(FOLDER / "runs")]
    if args.samples:
        command += ["--samples", str(args.samples)]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    state = describe(before, tree_state("offset"))

    # TABLE
    runs = FOLDER / "runs" / "spec" / "offset"
    seeds = sorted({int(match[1]) for path in runs.glob("*_sample_*") if (match := re.search(r"_sample_(\d+)$", path.name))})
    lines = ["| Corner | Sample | " + " | ".join(FIGURES) + " |", "|---|---|" + "---|" * len(FIGURES)]
    missing = []
    for corner in corners:
        for seed in seeds:
            figures = sample_figures(runs / f"{corner}_sample_{seed}")
            if not all(name in figures for name in FIGURES):
                missing.append(f"{corner} sample {seed}")
            lines.append(f"| {corner} | {seed} | " + " | ".join(figures.get(name, "no value") for name in FIGURES) + " |")
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    lines += ["", f"Commit: {state}.", "", *[f"- {line}" for line in rows]]
    if missing:
        lines += ["", f"No figures from {', '.join(missing)}."]

    # RECORDS FOR THE MODEL
    # A corner with a missing sample gets no record, so make twotone stops there.
    if not done.returncode:
        for corner in corners:
            if any(name.startswith(f"{corner} ") for name in missing):
                continue
            try:
                lines.append(f"Record: {offset_record(runs, corner, state)}.")
            except RecordError as error:
                missing.append(str(error))
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if done.returncode or missing or not seeds:
        sys.exit(f"mismatch: failed runs or missed rows (signoff sim exit {done.returncode}); see {TABLE}")


if __name__ == "__main__":
    main()
