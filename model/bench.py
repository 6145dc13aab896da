import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, measure  # noqa: E402
from model.mixer import LO, Mixer  # noqa: E402

RF = 915e6
IF = 2e6

# SWEEPS
GM_SWEEP = 0.2         # V, differential gate
GM_STEP = 0.005
GM_SPAN = 0.1          # cubic fitted within the conversion bench's offset
STEER_GATE = 0.02      # V, differential gate during the steering sweep
LO_SWEEP = 1.0         # V, LOBP - LOBN
LO_STEP = 0.01
TEST_CURRENT = 10e-6   # A, differential into the IF
IF_SWING = 130e-6      # A, about the IF current at the peak of two tones of -30 dBm
IF_SWING_STEP = 5e-6
CAPACITANCE_FIT = 20e6  # Hz

# TRANSISTOR CONVERSION
RF_EMF = 10e-3
WINDOW = (0.25e-6, 1.25e-6)
LO_WINDOW = (3 / LO, 7 / LO)

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                         r"unable to open|undefined parameter|could not find|no convergence|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


# DECKS
def wire_loads(path=ROOT / "spice" / "cesmix.spice"):
    """The estimated wire capacitors of the cesmix cell, on the nets of the model decks."""
    lines = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "cesmix"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("c"):
            nodes = ["0" if node.upper() == "VSS" else node.lower() for node in words[1:3]]
            lines.append(" ".join([words[0], *nodes, words[3]]))
    if not lines:
        raise BenchError(f"{path}: no wire loads in cesmix")
    return "\n".join(lines) + "\n"


def fill(template, values):
    def value(match):
        if match[1] not in values:
            raise BenchError(f"deck needs {match[1]}")
        return str(values[match[1]])

    return re.sub(r"\$\{(\w+)\}", value, template)


def simulate(name, folder, values):
    """Write benches/model_NAME.sp into the run folder and run it on one thread."""
    deck = folder / f"{name}.sp"
    deck.write_text(fill((ROOT / "benches" / f"model_{name}.sp").read_text(), values))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0] if found else ""
        reason = line.strip() or f"exit code {done.returncode}"
        raise BenchError(f"{name} deck failed: {reason} (see {log})")


def read_prints(path, names):
    """Values of an ngspice `print` to a file, complex where it printed a pair."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, text = line.partition("=")
        if not equals:
            continue
        parts = text.split(",")
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            raise BenchError(f"{path}: unparsed value in {line.strip()!r}") from None
        if len(numbers) not in (1, 2) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path}: bad value in {line.strip()!r}")
        values[name.strip().lower()] = complex(*numbers) if len(numbers) == 2 else numbers[0]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def read_columns(path, names):
    try:
        return measure.read_wrdata(path, names)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None


def differential_current(record):
    """Current that the quad draws from IFP less that from IFN, halved, from the holding sources."""
    return (record["i(vifn)"] - record["i(vifp)"]) / 2


# RUNS
def operating_point(folder, values):
    simulate("front", folder, values)
    names = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(lobp)", "v(lobn)"]
    point = read_prints(folder / "point.txt", names)
    source = read_prints(folder / "input.txt", ["v(rfp,rfn)"])["v(rfp,rfn)"]
    lo = read_columns(folder / "lo.txt", ["time", "v(lobp)", "v(lobn)"])
    return point, abs(source), lo


def held_runs(folder, values):
    simulate("held", folder, values)
    sweep = read_columns(folder / "gm.txt", ["v-sweep", "i(vifp)", "i(vifn)"])
    plus = read_columns(folder / "steer_plus.txt", ["v-sweep", "i(vifp)", "i(vifn)"])
    minus = read_columns(folder / "steer_minus.txt", ["v-sweep", "i(vifp)", "i(vifn)"])
    low = read_prints(folder / "dpdn_low.txt", ["i(vifp)", "i(vifn)"])
    high = read_prints(folder / "dpdn_rf.txt", ["i(vifp)", "i(vifn)"])
    if not np.array_equal(plus["v-sweep"], minus["v-sweep"]):
        raise BenchError("steering sweeps do not share their LO points")
    steering = (differential_current(plus) - differential_current(minus)) / 2
    dpdn = abs(differential_current(high)) / abs(differential_current(low))
    return sweep["v-sweep"], differential_current(sweep), plus["v-sweep"], steering, dpdn


def load_runs(folder, values):
    simulate("load", folder, values)
    swing = read_columns(folder / "load_swing.txt", ["i-sweep", "v(ifp,ifn)"])
    plus = read_columns(folder / "load_plus.txt", ["v-sweep", "v(ifp,ifn)"])
    minus = read_columns(folder / "load_minus.txt", ["v-sweep", "v(ifp,ifn)"])
    if not np.array_equal(plus["v-sweep"], minus["v-sweep"]):
        raise BenchError("load sweeps do not share their LO points")
    resistance = (plus["v(ifp,ifn)"] - minus["v(ifp,ifn)"]) / (2 * TEST_CURRENT)
    if np.any(resistance <= 0):
        raise BenchError("IF resistance is not positive across the LO sweep")
    return plus["v-sweep"], 1.0 / resistance, swing["i-sweep"], swing["v(ifp,ifn)"]


def ac_impedance(path):
    """Frequency and complex v(ifp,ifn) of a wrdata of an .ac, which writes real and imaginary columns."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def transistor_gain_db(folder, values):
    simulate("conversion", folder, values)
    record = read_columns(folder / "conversion.txt", ["time", "v(ifp)", "v(ifn)", "v(rfsp)", "v(rfsn)"])
    t = record["time"]
    try:
        out = measure.tone_amplitude(t, record["v(ifp)"] - record["v(ifn)"], IF, *WINDOW)
        source = measure.tone_amplitude(t, record["v(rfsp)"] - record["v(rfsn)"], RF, *WINDOW)
        return measure.gain_db(out, source)
    except ValueError as error:
        raise BenchError(f"conversion record: {error}") from None


# FIT
def fitted_model(folder, values):
    point, input_gain, lo = operating_point(folder, values)
    gate_cm = (point["v(rfp)"] + point["v(rfn)"]) / 2
    lo_cm = (point["v(lobp)"] + point["v(lobn)"]) / 2
    values.update(GATE_CM=f"{gate_cm:.9g}", IF_CM=f"{(point['v(ifp)'] + point['v(ifn)']) / 2:.9g}",
                  LO_CM=f"{lo_cm:.9g}", LO_HOLD=f"{point['v(lobp)'] - point['v(lobn)']:.9g}")

    gate, current, lo_points, steering, dpdn = held_runs(folder, values)
    load_points, conductance, if_current, if_voltage = load_runs(folder, values)
    try:
        _, c1, c2, c3, gm_misfit = fit.transconductor(gate, current, GM_SPAN)
        _, slope, steer_misfit = fit.switch_slope(lo_points, steering)
        held, extra, width, load_misfit = fit.crossing_load(load_points, conductance)
        frequency, impedance = ac_impedance(folder / "load_ac.txt")
        capacitance = fit.if_capacitance(frequency, impedance, CAPACITANCE_FIT)
        compression, swing_misfit = fit.if_compression(if_current, if_voltage)
        t, x = measure.window(lo["time"], lo["v(lobp)"] - lo["v(lobn)"], *LO_WINDOW)
        amplitude, sharpness, lo_misfit = fit.lo_waveform(t, x)
    except ValueError as error:
        raise BenchError(f"fit failed: {error}") from None

    # The held state steers tanh(x_hold / Vs) of the gm current, so a weak LO does not count twice.
    held_steering = math.tanh(float(values["LO_HOLD"]) / slope)
    c1, c2, c3 = (coefficient / held_steering for coefficient in (c1, c2, c3))

    mixer = Mixer(c1=c1, c2=c2, c3=c3, input_gain=input_gain, dpdn_gain=dpdn, switch_slope_v=slope,
                  lo_amplitude_v=amplitude, lo_sharpness=sharpness, load_conductance_s=held,
                  crossing_conductance_s=extra, crossing_width_v=width, if_capacitance_f=capacitance,
                  if_compression_per_v2=compression)
    misfits = {"gm": gm_misfit, "steering": steer_misfit, "load": load_misfit, "lo": lo_misfit, "swing": swing_misfit}
    point = {"gate_cm_v": gate_cm, "if_cm_v": float(values["IF_CM"]), "lo_cm_v": lo_cm, "held_steering": held_steering}
    return mixer, misfits, point


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as error:
        sys.exit(f"model bench: {error.args[0]} is not set; run it through signoff sim")
    values.update(ROOT=ROOT, DIR=folder, GM_SWEEP=GM_SWEEP, GM_STEP=GM_STEP, STEER_GATE=STEER_GATE,
                  LO_SWEEP=LO_SWEEP, LO_STEP=LO_STEP, TEST_CURRENT=TEST_CURRENT,
                  IF_SWING=IF_SWING, IF_SWING_STEP=IF_SWING_STEP,
                  RF_EMF_HALF=RF_EMF / 2, STOP=WINDOW[1])
    (folder / "wires.spice").write_text(wire_loads())

    try:
        mixer, misfits, point = fitted_model(folder, values)
        transistor = transistor_gain_db(folder, values)
        terms = mixer.gain_terms_db(RF_EMF)
        gain = sum(terms.values())
        intercepts = {"iip3_dbm": mixer.iip3_dbm(), "gm_iip3_dbm": mixer.iip3_dbm(loads=False)}
        if not all(map(math.isfinite, [transistor, gain, *terms.values(), *intercepts.values()])):
            raise BenchError("a gain term is not finite")
    except (BenchError, ValueError) as error:
        sys.exit(f"model bench: {error}")

    # RESULTS AND MODEL PARAMETERS
    results = [("gain_error_db", abs(gain - transistor), ".3f"), ("gain_db", gain, ".3f"),
               ("transistor_gain_db", transistor, ".3f")]
    results += [(f"{name}_db", value, ".4f") for name, value in terms.items()]
    results += [(name, value, ".2f") for name, value in intercepts.items()]
    results += [("r_l_eff_ohm", 1 / mixer.effective_conductance(), ".1f"), ("if_pole_mhz", mixer.if_pole_hz() / 1e6, ".2f")]
    results += [(name, value, ".4f") for name, value in point.items()]
    results += [(f"{name}_misfit_pct", 100 * value, ".2f") for name, value in misfits.items()]
    results += [(name, value, ".6e") for name, value in vars(mixer).items()]
    for name, value, form in results:
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    main()
