import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

LO = 913e6
RF = 915e6
IF = 2e6

# WINDOWS OF THE DECK
# One IF period each, starting 100 ns after each gate offset ramp (the DC block and R_B settle with
# a 41 ns time constant) and 50 ns after the IF displacement ramp. The offset and the windows must
# match conversion.sp.
OFFSET_V = 0.1
PERIOD = 1 / IF * (1 + 1e-9)    # a hair over one period, so the cycle count never rounds below one
PLUS = (0.1e-6, 0.1e-6 + PERIOD)
ZERO = (0.8e-6, 0.8e-6 + PERIOD)
MINUS = (1.5e-6, 1.5e-6 + PERIOD)
DISPLACED = (2.15e-6, 2.15e-6 + PERIOD)
SOURCE_CYCLES = 457              # whole RF periods from each window's start


def lo_averaged(t, x, start, stop, step=10e-12):
    """x averaged over the LO period ending at each point of a uniform grid from start to stop.

    One IF period holds 456.5 LO periods, so the LO feedthrough that the gate offset makes at the
    IF outputs would leak into the IF bin. The average nulls every LO harmonic and scales the IF
    tone by 1 - 8e-6.
    """
    grid = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    if grid[0] - 1 / LO < t[0]:
        raise ValueError(f"window at {start:g} s starts within one LO period of the record")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    return grid, (np.interp(grid, t, cumulative) - np.interp(grid - 1 / LO, t, cumulative)) * LO


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(rfsp)", "v(rfsn)", "i(vdd)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "conversion.txt"), names)
    t = record["time"]
    output = record["v(ifp)"] - record["v(ifn)"]
    emf = record["v(rfsp)"] - record["v(rfsn)"]
    gate = record["v(rfp)"] - record["v(rfn)"]

    gains = {}
    offsets = {}
    for name, span in (("zero", ZERO), ("plus", PLUS), ("minus", MINUS), ("displaced", DISPLACED)):
        source = measure.tone_amplitude(t, emf, RF, span[0], span[0] + SOURCE_CYCLES / RF)
        grid, averaged = lo_averaged(t, output, *span)
        gains[name] = abs(measure.tone_amplitude(grid, averaged, IF, *span)) / abs(source)
        offsets[name] = measure.mean_value(t, gate, *span)

    # the offset must reach the gates, or the three gains agree and the intercept means nothing
    measure.check_offset(offsets["plus"], OFFSET_V)
    measure.check_offset(offsets["minus"], -OFFSET_V)
    measure.check_offset(offsets["zero"], 0.0, scale=OFFSET_V)
    offset = (offsets["plus"] - offsets["minus"]) / 2

    displacement = measure.mean_value(t, output, *DISPLACED) - measure.mean_value(t, output, *ZERO)
    common = measure.mean_value(t, (record["v(ifp)"] + record["v(ifn)"]) / 2, *ZERO)
    supply = -measure.mean_value(t, record["i(vdd)"], *ZERO)

    print(f"gain_db = {measure.gain_db(gains['zero'], 1.0):.3f}")
    print(f"gain_plus_db = {measure.gain_db(gains['plus'], 1.0):.4f}")
    print(f"gain_minus_db = {measure.gain_db(gains['minus'], 1.0):.4f}")
    print(f"iip3_dbm = {measure.iip3_dbm(gains['zero'], gains['plus'], gains['minus'], offset):.2f}")
    print(f"v_readback_plus_mv = {offsets['plus'] * 1e3:.2f}")
    print(f"v_readback_minus_mv = {offsets['minus'] * 1e3:.2f}")
    print(f"v_readback_zero_mv = {offsets['zero'] * 1e3:.3f}")
    print(f"gain_displaced_db = {measure.gain_db(gains['displaced'], 1.0):.3f}")
    print(f"if_displacement_v = {displacement / 2:.4f}")
    print(f"if_cm_v = {common:.4f}")
    print(f"supply_ma = {supply * 1e3:.3f}")


if __name__ == "__main__":
    main()
