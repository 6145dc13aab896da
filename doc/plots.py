"""Draws the datasheet's curves from a sign-off run's figures and the records that `make datasheet` keeps."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
LO = 913e6
TONES = (915e6, 916e6)
SIZE = (5.6, 3.4)
DPI = 110


def load(folder, name):
    path = os.path.join(folder, f"{name}_tt.npz")
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: make datasheet keeps it from the tt run of its bench")
    return np.load(path)


def row_values(values_csv, row):
    """The figure of a row at each corner, from a sign-off run's spec/values.csv."""
    with open(values_csv, newline="") as handle:
        found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"{values_csv} has no {row} at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# GAIN AND IIP3 OVER THE CORNERS
def gain_and_iip3(values_csv, path):
    gain = row_values(values_csv, "conversion_gain")
    model = row_values(values_csv, "model_gain")
    iip3 = row_values(values_csv, "iip3")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    places = np.arange(len(CORNERS))
    left.bar(places - 0.2, gain, 0.4, label="extracted core")
    left.bar(places + 0.2, model, 0.4, label="model")
    left.axhline(8, color="k", linestyle="--", linewidth=1, label="limit")
    left.set_ylabel("conversion gain (dB)")
    left.legend(fontsize=7, loc="lower right")
    right.bar(places, iip3, 0.5, color="tab:green")
    right.axhline(-6, color="k", linestyle="--", linewidth=1)
    right.set_ylabel("three-point IIP3 (dBm)")
    for axis in (left, right):
        axis.set_xticks(places, CORNERS)
        axis.grid(axis="y", alpha=0.3)
    save(figure, path)


# TWO-TONE SPECTRUM
def twotone_spectrum(records, path):
    record = load(records, "twotone")
    t, output = record["time"], record["output"]
    # The record is 1 us, so the IF bins fall on whole MHz.
    freqs = np.arange(1, 9) * 1e6
    spectrum = np.array([abs(measure.tone_amplitude(t, output, freq, t[0], t[-1])) for freq in freqs])
    figure, axis = plt.subplots(figsize=SIZE)
    level = 20 * np.log10(spectrum)
    floor = level.min() - 10
    axis.vlines(freqs / 1e6, floor, level, linewidth=2)
    axis.plot(freqs / 1e6, level, "o", markersize=3)
    axis.set_ylim(bottom=floor)
    low, high = (tone - LO for tone in TONES)
    for freq, label in ((low, "2 MHz"), (high, "3 MHz"), (2 * low - high, "IM3"), (2 * high - low, "IM3")):
        axis.annotate(label, (freq / 1e6, level[np.argmin(np.abs(freqs - freq))]),
                      textcoords="offset points", xytext=(4, 4), fontsize=7)
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("differential IF (dBV peak)")
    axis.set_title(f"two tones of {float(record['input_dbm']):.0f} dBm at 915 and 916 MHz, tt, 1 us record", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, path)


# NOISE CONTRIBUTIONS
def noise_shares(records, path):
    record = load(records, "noise")
    groups = [str(group) for group in record["groups"]]
    shares = 100 * np.asarray(record["shares"])
    order = [index for index in np.argsort(shares)[::-1] if shares[index] >= 0.5]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.barh([groups[index].replace("_", " ") for index in order][::-1], [shares[index] for index in order][::-1])
    axis.set_xlabel("share of the output noise at 2 MHz (%)")
    axis.set_title(f"SSB noise figure {float(record['nf_db']):.2f} dB, tt (estimate from .noise)", fontsize=9)
    axis.grid(axis="x", alpha=0.3)
    save(figure, path)


# WAKE TRANSIENT
def wake(records, path):
    record = load(records, "wake")
    enable = float(record["enable"])
    figure, (top, middle, flag, bottom) = plt.subplots(4, 1, figsize=(5.6, 6.0), sharex=True,
                                                       gridspec_kw={"height_ratios": [3, 3, 1, 3]})
    top.plot((record["period_ends"] - enable) * 1e9, record["offset"] * 1e3)
    top.axhline(8, color="k", linestyle="--", linewidth=1)
    top.axhline(-8, color="k", linestyle="--", linewidth=1)
    top.axvline((float(record["tone_start"]) - enable) * 1e9, color="tab:gray", linewidth=1)
    top.annotate("RF tone on", ((float(record["tone_start"]) - enable) * 1e9, 52), xytext=(4, 0),
                 textcoords="offset points", fontsize=7, va="top")
    top.set_ylim(-60, 60)
    top.set_ylabel("IF offset (mV)")
    top.set_title("wake at tt, no mismatch; IF as its mean over each LO period", fontsize=9)
    time = (record["time"] - enable) * 1e9
    middle.step(time, record["code"], where="post")
    middle.set_ylabel("trim code")
    flag.plot(time, record["done"], color="tab:red", linewidth=1)
    flag.set_yticks([0, 1], ["low", "high"])
    flag.set_ylabel("DONE")
    bottom.plot(time, record["common"])
    bottom.set_ylabel("IF common mode (V)")
    bottom.set_xlabel("time after EN (ns)")
    for axis in (top, middle, flag, bottom):
        axis.grid(alpha=0.3)
    save(figure, path)


def main(values_csv, records, out="doc"):
    gain_and_iip3(values_csv, os.path.join(out, "gain_iip3.png"))
    twotone_spectrum(records, os.path.join(out, "twotone_spectrum.png"))
    noise_shares(records, os.path.join(out, "noise_shares.png"))
    wake(records, os.path.join(out, "wake.png"))


if __name__ == "__main__":
    main(*sys.argv[1:])
