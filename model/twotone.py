import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import calibration, inputs, measure, mixer  # noqa: E402

CONFIG = "signoff/cesmix.toml"
FOLDER = Path("build/twotone")
TABLE = Path("build/twotone.md")
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0, -10.0)  # dBm per tone
TRANSISTOR_LEVEL = -30.0  # dBm per tone, as in the twotone bench
SEEDS = 2000
LIMIT = 8e-3  # V, trimmed offset
CHANNEL_HZ = 1e6  # about the IF, for the SFDR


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
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(out)]
    print("$", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    if not re.search(rf"(?m)^model {corner}: gain_error_db=", done.stdout):
        raise RuntimeError(f"signoff sim printed no model figures at {corner} (exit {done.returncode})")
    figures = read_figures(out / "spec" / "model" / corner / "command.log")
    return mixer.Mixer.from_figures(figures), figures


# CIRCUIT FIGURES
def corner_inputs(corner, folder=None):
    """The records of the runs at this corner that the model needs; any missing or foreign one stops it."""
    names = {"noise": ["nf_ssb_db"], "offset": ["untrimmed_mv"], "comparator": ["trip_mv", "input_noise_uv"],
             "dac": ["low_ua", "high_ua"]}
    records, errors = {}, []
    for kind, wanted in names.items():
        try:
            records[kind] = inputs.load_record(kind, corner, wanted, folder)
        except inputs.RecordError as error:
            errors.append(str(error))
    if errors:
        raise inputs.RecordError("; ".join(errors))
    (noise, noise_source), (offset, offset_source), (comparator, comparator_source), (dac, dac_source) = (
        records[kind] for kind in names)
    if len(comparator["trip_mv"]) < 2:
        raise inputs.RecordError(f"comparator record at {corner}: a spread needs two samples or more")
    return {"noise_figure_db": noise["nf_ssb_db"], "untrimmed_mv": offset["untrimmed_mv"],
            "trip_mv": comparator["trip_mv"], "comparator_noise_uv": comparator["input_noise_uv"],
            "dac_low_ua": dac["low_ua"], "dac_high_ua": dac["high_ua"],
            "sources": [noise_source, offset_source, comparator_source, dac_source]}


def corner_results(model, figures, circuit, seeds=SEEDS):
    sweep = [mixer.twotone(model, level) for level in LEVELS]
    at_transistor = next(result for result in sweep if result["input_dbm"] == TRANSISTOR_LEVEL)
    iip3 = model.iip3_dbm()
    noise = mixer.noise_floor_dbm(circuit["noise_figure_db"], CHANNEL_HZ)

    # TRIM
    # The pre-trim offsets are printed as magnitudes, so their rms about zero is the spread. The
    # comparator trips when V(IFP) - V(IFN) exceeds its trip point, which is an offset of minus that.
    untrimmed = 1e-3 * np.asarray(circuit["untrimmed_mv"], dtype=float)
    offset_sigma = float(np.sqrt(np.mean(untrimmed**2)))
    trips = 1e-3 * np.asarray(circuit["trip_mv"], dtype=float)
    comparator_noise = 1e-6 * float(np.sqrt(np.mean(np.square(circuit["comparator_noise_uv"]))))
    if_noise = mixer.if_noise_rms(model, circuit["noise_figure_db"])
    decision_noise = math.hypot(comparator_noise, if_noise)
    dac = calibration.Dac.from_currents(circuit["dac_low_ua"], circuit["dac_high_ua"],
                                        1 / model.effective_conductance())
    trim = calibration.trim_statistics(offset_sigma, -float(np.mean(trips)), float(np.std(trips, ddof=1)), dac,
                                       seeds, decision_noise)
    residual = trim["residual"]
    worst, index = calibration.worst_magnitude(residual)

    # Seeds drawn beyond every simulated sample are the Gaussian's extrapolation, not a simulation.
    beyond = (np.abs(trim["untrimmed"]) > np.max(np.abs(untrimmed))) | (trim["comparator"] > -np.min(trips)) \
        | (trim["comparator"] < -np.max(trips))
    steps = dac.steps()
    return {
        "gain_db": model.gain_db(),
        "transistor_gain_db": figures["transistor_gain_db"],
        "gain_error_db": figures["gain_error_db"],
        "iip3_dbm": iip3,
        "gm_iip3_dbm": model.iip3_dbm(loads=False),
        "twotone": at_transistor,
        "sweep": sweep,
        "noise_figure_db": circuit["noise_figure_db"],
        "if_pole_mhz": model.if_pole_hz() / 1e6,
        "noise_dbm": noise,
        "sfdr_db": mixer.sfdr_db(iip3, noise),
        "offset_samples": len(untrimmed),
        "offset_sigma_mv": 1e3 * offset_sigma,
        "comparator_samples": len(trips),
        "comparator_mean_mv": -1e3 * float(np.mean(trips)),
        "comparator_sigma_mv": 1e3 * float(np.std(trips, ddof=1)),
        "comparator_noise_mv": 1e3 * comparator_noise,
        "if_noise_mv": 1e3 * if_noise,
        "dac_step_mv": 1e3 * float(np.mean(steps)),
        "dac_step_range_mv": (1e3 * float(np.min(steps)), 1e3 * float(np.max(steps))),
        "untrimmed_rms_mv": 1e3 * float(np.sqrt(np.mean(trim["untrimmed"] ** 2))),
        "trimmed_rms_mv": 1e3 * float(np.sqrt(np.mean(residual**2))),
        "trimmed_worst_mv": 1e3 * worst,
        "worst_seed": index + 1,
        "worst_extrapolated": bool(beyond[index]),
        "over_limit": int(np.count_nonzero(np.abs(residual) > LIMIT)),
        "over_limit_extrapolated": int(np.count_nonzero((np.abs(residual) > LIMIT) & beyond)),
        "extrapolated": int(np.count_nonzero(beyond)),
        "turned_codes": int(np.count_nonzero(trim["codes"] != trim["quiet_codes"])),
        "code_margin": min(measure.code_margin(int(code)) for code in trim["codes"]),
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
        ("SSB noise figure of the noise bench, dB", lambda r: f"{r['noise_figure_db']:.2f}"),
        ("IF pole, MHz", lambda r: f"{r['if_pole_mhz']:.1f}"),
        (f"input-referred noise in {CHANNEL_HZ / 1e6:g} MHz about the IF, dBm", lambda r: f"{r['noise_dbm']:.1f}"),
        (f"SFDR in {CHANNEL_HZ / 1e6:g} MHz about the IF, dB", lambda r: f"{r['sfdr_db']:.1f}"),
        ("offset before trim, rms of the offset bench's samples, mV (samples)",
         lambda r: f"{r['offset_sigma_mv']:.2f} ({r['offset_samples']})"),
        ("comparator offset alone, mean and sigma of its samples, mV (samples)",
         lambda r: f"{r['comparator_mean_mv']:+.2f}, {r['comparator_sigma_mv']:.2f} ({r['comparator_samples']})"),
        ("noise per decision, comparator and IF, mV rms", lambda r: f"{r['comparator_noise_mv']:.2f}, {r['if_noise_mv']:.2f}"),
        ("DAC step at the IF, mean (least, largest), mV",
         lambda r: f"{r['dac_step_mv']:.2f} ({r['dac_step_range_mv'][0]:.2f}, {r['dac_step_range_mv'][1]:.2f})"),
        (f"offset before trim, rms of {SEEDS} seeds, mV", lambda r: f"{r['untrimmed_rms_mv']:.2f}"),
        (f"offset after trim, rms of {SEEDS} seeds, mV", lambda r: f"{r['trimmed_rms_mv']:.2f}"),
        ("offset after trim, worst, mV (seed)",
         lambda r: f"{r['trimmed_worst_mv']:.2f} ({r['worst_seed']}{', extrapolated' if r['worst_extrapolated'] else ''})"),
        ("seeds above 8 mV after trim (of them extrapolated)", lambda r: f"{r['over_limit']} ({r['over_limit_extrapolated']})"),
        ("seeds drawn beyond the simulated samples (extrapolated)", lambda r: f"{r['extrapolated']}"),
        ("seeds whose code the decision noise moved", lambda r: f"{r['turned_codes']}"),
        ("least code margin", lambda r: f"{r['code_margin']}"),
    ]
    lines = [f"Model runs of `make twotone` at {state}. Each corner's model is fitted by "
             "`signoff sim signoff/cesmix.toml model --corner CORNER` on the extracted core. The transistor "
             "gain, the noise figure, the spreads, the decision noise of the comparator and the DAC steps come "
             f"from the runs listed below, at the same corner; the rest comes from the model. Seeds drawn "
             "beyond the simulated samples extrapolate their Gaussian fit.", ""]
    if corners:
        lines += ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        lines += [f"| {label} | " + " | ".join(show(results[corner]) for corner in corners) + " |" for label, show in rows]

        # SWEEP OF INPUT LEVEL
        lines += ["", "| Input per tone, dBm | " + " | ".join(f"{corner} IM3, dBc | {corner} IIP3, dBm" for corner in corners)
                  + " |", "|---|" + "---|---|" * len(corners)]
        for index, level in enumerate(LEVELS):
            cells = [f"{results[corner]['sweep'][index]['im3_low_dbc']:.1f} | {results[corner]['sweep'][index]['iip3_dbm']:+.2f}"
                     for corner in corners]
            lines.append(f"| {level:.0f} | " + " | ".join(cells) + " |")
        lines += ["", "Runs:", "", *(f"- {corner}: {source}" for corner in corners for source in results[corner]["sources"])]
    if failures:
        lines += ["", "Runs that failed:", "", *(f"- {corner}: {text}" for corner, text in failures.items())]
    return "\n".join(lines) + "\n"


def main():
    from crossings import describe, tree_state

    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    corners = parser.parse_args().corners.split(",")
    if not corners or not set(corners) <= set(CORNERS):
        sys.exit(f"make twotone: corners among {', '.join(CORNERS)}")

    FOLDER.mkdir(parents=True, exist_ok=True)
    before = tree_state("model_*")
    results, failures = {}, {}
    for corner in corners:
        try:
            circuit = corner_inputs(corner)
            model, figures = fit_corner(corner)
            results[corner] = corner_results(model, figures, circuit)
            results[corner]["sources"] = circuit["sources"]
        except (inputs.RecordError, RuntimeError, ValueError, KeyError, OSError) as error:
            failures[corner] = str(error)
    text = table(results, failures, describe(before, tree_state("model_*")))
    TABLE.write_text(text)
    print(text, end="")
    if failures:
        sys.exit(f"make twotone: failed at {', '.join(failures)}; see {TABLE}")


if __name__ == "__main__":
    main()
