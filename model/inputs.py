import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

CONFIG = Path("signoff/cesmix.toml")
FOLDER = Path("build/model_inputs")
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
COMPARATOR_SAMPLES = 30

# Where each record comes from, named in the error when it is missing
TARGETS = {"noise": "make model-inputs", "dac": "make model-inputs", "comparator": "make model-inputs",
           "offset": "make mismatch"}

# OWN BENCHES
# They go into a configuration of their own under build/, so CI never runs them.
EXTRA = """
[[bench]]
name = "model_comparator"
deck = "benches/model_comparator.sp"

[[bench]]
name = "model_dac"
deck = "benches/model_dac.sp"
post = "python3 benches/model_dac_post.py"

[[spec]]
name = "model_comparator_trip"
figure = "model_comparator.trip_mv"
max = 1.2
unit = "mV"
samples = {samples}
statistic = "sigma"
stretch = true
about = "trip point of the comparator alone with mismatch, against its budgeted sigma"
"""


class RecordError(Exception):
    pass


# RECORDS
def record_path(kind, corner, folder=None):
    return Path(folder or FOLDER) / f"{kind}_{corner}.json"


def write_record(kind, corner, figures, source, folder=None):
    path = record_path(kind, corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"kind": kind, "corner": corner, "source": source, "figures": figures}, indent=1) + "\n")
    return path


def finite(value):
    if isinstance(value, list):
        return bool(value) and all(finite(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_record(kind, corner, names, folder=None):
    """Figures of one record, refused unless it was made at this corner and holds every name as numbers."""
    path = record_path(kind, corner, folder)
    if not path.exists():
        raise RecordError(f"no {kind} record at {corner} ({path}); {TARGETS[kind]} writes it")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if record.get("kind") != kind:
        raise RecordError(f"{path} holds a {record.get('kind')} record, not {kind}")
    if record.get("corner") != corner:
        raise RecordError(f"{path} holds figures from {record.get('corner')}, not from {corner}")
    figures = record.get("figures", {})
    for name in names:
        if name not in figures:
            raise RecordError(f"{path}: no {name}")
        if not finite(figures[name]):
            raise RecordError(f"{path}: {name} is not a finite number or a list of them")
    return figures, record.get("source", "")


# RUN FOLDERS
def log_figures(path, names):
    """The last `name = number` line of each name in a run's log."""
    text = Path(path).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if not found:
            raise RecordError(f"{path}: no {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise RecordError(f"{path}: {name} reads {found[-1]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path}: {name} is {found[-1]}")
    return figures


def sample_folders(runs, corner):
    """Sample folders of one corner, by seed, whatever --at added to their names."""
    folders = {}
    for path in Path(runs).glob(f"{corner}_*sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_(?:.*_)?sample_(\d+)", path.name)
        if match:
            folders[int(match[1])] = path
    return dict(sorted(folders.items()))


def simulate(config, bench, corner, out, *options):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), *options]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode:
        raise RecordError(f"signoff sim {bench} at {corner} failed (exit {done.returncode})")
    runs = Path(out) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"signoff sim {bench} at {corner} left no runs in {runs}")
    return runs


def write_config(samples):
    path = FOLDER / "inputs.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CONFIG.read_text().rstrip() + "\n" + EXTRA.format(samples=samples))
    return path


# INPUTS
def if_common_mode(corner):
    """The IF common mode of the model bench at the corner, where the DAC and comparator are held."""
    from model.twotone import fit_corner

    _, figures = fit_corner(corner)
    return figures["if_cm_v"]


def noise_record(corner, state):
    runs = simulate(CONFIG, "noise", corner, FOLDER / "runs" / f"noise_{corner}", "--samples", "0", "-j", "1")
    figures = log_figures(runs / corner / "post.log", ["nf_ssb_db"])
    return write_record("noise", corner, figures, f"noise bench at {corner}, {state}")


def dac_record(config, corner, if_cm, state):
    runs = simulate(config, "model_dac", corner, FOLDER / "runs" / f"dac_{corner}", "--at", f"if_cm={if_cm:.4f}", "-j", "1")
    folders = [path for path in runs.iterdir() if path.name.startswith(f"{corner}_")]
    if len(folders) != 1:
        raise RecordError(f"{runs}: expected one run at {corner}, found {len(folders)}")
    names = [f"dac_{state_name}_{code:02d}_ua" for state_name in ("low", "high") for code in range(CODES)]
    figures = log_figures(folders[0] / "post.log", names)
    table = {"low_ua": [figures[f"dac_low_{code:02d}_ua"] for code in range(CODES)],
             "high_ua": [figures[f"dac_high_{code:02d}_ua"] for code in range(CODES)], "if_cm_v": if_cm}
    return write_record("dac", corner, table, f"model_dac forced codes at {corner}, IF held at {if_cm:.4f} V, {state}")


def comparator_record(config, corner, if_cm, samples, jobs, state):
    runs = simulate(config, "model_comparator", corner, FOLDER / "runs" / f"comparator_{corner}",
                    "--at", f"if_cm={if_cm:.4f}", "--samples", str(samples), "-j", str(jobs))
    folders = sample_folders(runs, corner)
    if len(folders) != samples:
        raise RecordError(f"{runs}: {len(folders)} comparator samples at {corner}, expected {samples}")
    figures = [log_figures(path / "run.log", ["trip_mv", "input_noise_uv"]) for path in folders.values()]
    table = {"seeds": list(folders), "trip_mv": [item["trip_mv"] for item in figures],
             "input_noise_uv": [item["input_noise_uv"] for item in figures], "if_cm_v": if_cm}
    return write_record("comparator", corner, table,
                        f"model_comparator, {samples} mismatch samples at {corner}, IF held at {if_cm:.4f} V, {state}")


def main():
    from crossings import describe, tree_state

    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=COMPARATOR_SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = args.corners.split(",")
    if not set(corners) <= set(CORNERS) or args.samples < 2:
        sys.exit(f"model inputs: corners among {', '.join(CORNERS)} and at least 2 samples")
    config = write_config(args.samples)

    failures = {}
    for corner in corners:
        before = tree_state("model_*")
        try:
            if_cm = if_common_mode(corner)
            paths = [noise_record(corner, describe(before, tree_state("noise")))]
            state = describe(before, tree_state("model_*"))
            paths.append(dac_record(config, corner, if_cm, state))
            paths.append(comparator_record(config, corner, if_cm, args.samples, args.jobs, state))
            print(*(f"wrote {path}" for path in paths), sep="\n")
        except (RecordError, RuntimeError, ValueError, KeyError, OSError) as error:
            failures[corner] = str(error)
    if failures:
        sys.exit("model inputs failed: " + "; ".join(f"{corner}: {text}" for corner, text in failures.items()))


if __name__ == "__main__":
    main()
