import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

LO = 913e6
RF = 915e6
IF = 2e6
EDGES_TO_DONE = 11
SETTLED_V = 1e-3
TONE_START = 1.3e-6
WINDOW = (1.4e-6, 2.4e-6)


def lo_average(t, x, start, stop):
    """Mean over each LO period from start to stop, as (period end times, means)."""
    period = 1.0 / LO
    ends = np.arange(start + period, stop, period)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    area = np.interp(ends, t, cumulative) - np.interp(ends - period, t, cumulative)
    return ends, area / period


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(en)", "v(clk)", "v(done)", "v(rfsp)", "v(rfsn)", "i(vdd)", "i(vibias)"]
    codes = ["v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"), names + codes)
    t = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    difference = record["v(ifp)"] - record["v(ifn)"]

    enable, done, edges = measure.calibration_edges(t, record["v(en)"], record["v(done)"], record["v(clk)"], vdd / 2)
    if edges != EDGES_TO_DONE:
        sys.exit(f"DONE rose at clock edge {edges} after EN, not {EDGES_TO_DONE}")
    if done > TONE_START:
        sys.exit("DONE rose after the RF tone started")

    ends, means = lo_average(t, difference, enable, TONE_START)
    final = means[-1]
    unsettled = ends[np.abs(means - final) > SETTLED_V]
    settled = max(done, unsettled[-1] if len(unsettled) else enable)

    emf = measure.tone_amplitude(t, record["v(rfsp)"] - record["v(rfsn)"], RF, *WINDOW)
    output = measure.tone_amplitude(t, difference, IF, *WINDOW)
    bits = [measure.mean_value(t, record[name], done + 50e-9, TONE_START) > vdd / 2 for name in codes]
    code = int("".join("1" if bit else "0" for bit in bits), 2)
    common = measure.mean_value(t, (record["v(ifp)"] + record["v(ifn)"]) / 2, *WINDOW)

    print(f"edges_to_done = {edges}")
    print(f"calibrated_ns = {(settled - enable) * 1e9:.2f}")
    print(f"gain_db = {measure.gain_db(output, emf):.3f}")
    print(f"supply_ma = {-measure.mean_value(t, record['i(vdd)'], *WINDOW) * 1e3:.4f}")
    print(f"ibias_ua = {abs(measure.mean_value(t, record['i(vibias)'], *WINDOW)) * 1e6:.3f}")
    print(f"if_cm_v = {common:.4f}")
    print(f"final_code = {code}")
    print(f"residual_mv = {abs(final) * 1e3:.3f}")


if __name__ == "__main__":
    main()
