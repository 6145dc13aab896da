import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import calibration, measure, mixer  # noqa: E402

CONFIG = "signoff/cesmix.toml"
FOLDER = Path("build/twotone")
TABLE = Path("build/twotone.md")
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0, -10.0)  # dBm per tone
TRANSISTOR_LEVEL = -30.0  # dBm per tone, as in the twotone bench
SEEDS = 2000
LIMIT = 8e-3  # V, trimmed offset

# FIGURES FROM NAMED RUNS
# SSB noise figure of the noise bench on the extracted core, CI run at db76b22
NOISE_FIGURE_DB = {"tt": 15.48, "ss_cold": 16.12, "ff_hot": 14.93}
# Pre-trim offset sigma, the rms of the 12 untrimmed samples of `make mismatch` at 510dd9b on the
# extracted core; tt has no recorded sample set, so it takes the rms of both corners' 24.
OFFSET_SIGMA = {"tt": 5.09e-3, "ss_cold": 5.50e-3, "ff_hot": 4.64e-3}
# Comparator offset referred to the IF, the rms of the trimmed samples of the same run less the
# half-step quantisation; it stands for the comparator, DNL, kickback and the chopped gm offset together.
COMPARATOR_SIGMA = {"tt": 1.04e-3, "ss_cold": 1.06e-3, "ff_hot": 1.01e-3}
# Mean trim step at the IF, from the design note "Trim step smaller than planned" (schematic, tt)
DAC_STEP = 1.85e-3


def read_figures(path):
    """Every `name = number` line that a bench printed to its log."""
    figures = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S*)\s*$", Path(path).read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: figure {name} reads {text!r}, not a number") from None
    return figures


# RUNS
def fit_corner(corner):
    """Run the model bench through signoff sim at one corner and rebuild the model from its figures."""
    out = FOLDER / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    if not re.search(rf"(?m)^model {corner}: gain_error_db=", done.stdout):
        raise RuntimeError(f"signoff sim printed no model figures at {corner} (exit {done.returncode})")
    figures = read_figures(out / "spec" / "model" / corner / "command.log")
    return mixer.Mixer.from_figures(figures), figures


def corner_results(model, figures, corner):
    sweep = [mixer.twotone(model, level) for level in LEVELS]
    at_transistor = next(result for result in sweep if result["input_dbm"] == TRANSISTOR_LEVEL)
    iip3 = model.iip3_dbm()
    bandwidth = math.pi / 2 * model.if_pole_hz()
    noise = mixer.noise_floor_dbm(NOISE_FIGURE_DB[corner], bandwidth)

    untrimmed, residual, codes = calibration.trim_statistics(OFFSET_SIGMA[corner], COMPARATOR_SIGMA[corner],
                                                              DAC_STEP, SEEDS)
    worst, index = calibration.worst_magnitude(residual)
    return {
        "gain_db": model.gain_db(),
        "transistor_gain_db": figures["transistor_gain_db"],
        "gain_error_db": figures["gain_error_db"],
        "iip3_dbm": iip3,
        "gm_iip3_dbm": model.iip3_dbm(loads=False),
        "twotone": at_transistor,
        "sweep": sweep,
        "noise_figure_db": NOISE_FIGURE_DB[corner],
        "bandwidth_mhz": bandwidth / 1e6,
        "noise_dbm": noise,
        "sfdr_db": mixer.sfdr_db(iip3, noise),
        "untrimmed_rms_mv": 1e3 * float(np.sqrt(np.mean(untrimmed**2))),
        "trimmed_rms_mv": 1e3 * float(np.sqrt(np.mean(residual**2))),
        "trimmed_worst_mv": 1e3 * worst,
        "worst_seed": index + 1,
        "over_limit": int(np.count_nonzero(np.abs(residual) > LIMIT)),
        "code_margin": min(measure.code_margin(int(code)) for code in codes),
    }


# TABLE
def table(results, failures, state):
    corners = [corner for corner in CORNERS if corner in results]
    rows = [
        ("model conversion gain, dB", lambda r: f"{r['gain_db']:.2f}"),
        ("transistor conversion gain of the model bench, dB", lambda r: f"{r['transistor_gain_db']:.2f}"),
        ("model against transistors, dB", lambda r: f"{r['gain_error_db']:.3f}"),
        ("IIP3 of the transconductor alone (c1, c3), dBm", lambda r: f"{r['gm_iip3_dbm']:+.2f}"),
        ("IIP3 with the IF compression, dBm", lambda r: f"{r['iip3_dbm']:+.2f}"),
        (f"two-tone IIP3 at {TRANSISTOR_LEVEL:.0f} dBm per tone, dBm", lambda r: f"{r['twotone']['iip3_dbm']:+.2f}"),
        (f"IM3 at {TRANSISTOR_LEVEL:.0f} dBm per tone, 1 and 4 MHz, dBc",
         lambda r: f"{r['twotone']['im3_low_dbc']:.1f}, {r['twotone']['im3_high_dbc']:.1f}"),
        ("SSB noise figure (CI at db76b22), dB", lambda r: f"{r['noise_figure_db']:.2f}"),
        ("IF noise bandwidth (pi/2 of the IF pole), MHz", lambda r: f"{r['bandwidth_mhz']:.1f}"),
        ("input-referred noise in that bandwidth, dBm", lambda r: f"{r['noise_dbm']:.1f}"),
        ("SFDR, dB", lambda r: f"{r['sfdr_db']:.1f}"),
        (f"offset before trim, rms of {SEEDS} seeds, mV", lambda r: f"{r['untrimmed_rms_mv']:.2f}"),
        (f"offset after trim, rms of {SEEDS} seeds, mV", lambda r: f"{r['trimmed_rms_mv']:.2f}"),
        ("offset after trim, worst, mV (seed)", lambda r: f"{r['trimmed_worst_mv']:.2f} ({r['worst_seed']})"),
        ("seeds above 8 mV after trim", lambda r: f"{r['over_limit']}"),
        ("least code margin", lambda r: f"{r['code_margin']}"),
    ]
    lines = [f"Model runs of `make twotone` at {state}. Each corner's model is fitted by "
             "`signoff sim signoff/cesmix.toml model --corner CORNER` on the extracted core; "
             "every figure below comes from the model except the transistor gain of the model bench.", ""]
    lines += ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    lines += [f"| {label} | " + " | ".join(show(results[corner]) for corner in corners) + " |" for label, show in rows]

    # SWEEP OF INPUT LEVEL
    lines += ["", "| Input per tone, dBm | " + " | ".join(f"{corner} IM3, dBc | {corner} IIP3, dBm" for corner in corners)
              + " |", "|---|" + "---|---|" * len(corners)]
    for index, level in enumerate(LEVELS):
        cells = [f"{results[corner]['sweep'][index]['im3_low_dbc']:.1f} | {results[corner]['sweep'][index]['iip3_dbm']:+.2f}"
                 for corner in corners]
        lines.append(f"| {level:.0f} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "Runs that failed:", "", *(f"- {corner}: {text}" for corner, text in failures.items())]
    return "\n".join(lines) + "\n"


def main():
    from crossings import describe, tree_state

    FOLDER.mkdir(parents=True, exist_ok=True)
    before = tree_state("model_*")
    results, failures = {}, {}
    for corner in CORNERS:
        try:
            model, figures = fit_corner(corner)
            results[corner] = corner_results(model, figures, corner)
        except (RuntimeError, ValueError, KeyError, OSError) as error:
            failures[corner] = str(error)
    text = table(results, failures, describe(before, tree_state("model_*")))
    TABLE.write_text(text)
    print(text, end="")
    if failures:
        sys.exit(f"make twotone: failed at {', '.join(failures)}; see {TABLE}")


if __name__ == "__main__":
    main()
