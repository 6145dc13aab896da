import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure, plot_record

LO = 913e6
RF = 915e6
IF = 2e6
EDGES_TO_DONE = 11
OFFSET_LIMIT = 8e-3
CM_TOLERANCE = 10e-3
CM_REFERENCE = 100e-9
TONE_START = 1.3e-6
WINDOW = (1.35e-6, 1.85e-6)     # one IF period
SOURCE_CYCLES = 457             # whole RF periods from the window's start, 0.55 ns short of it


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(en)", "v(clk)", "v(done)", "v(rfsp)", "v(rfsn)", "i(vdd)", "i(vibias)"]
    codes = ["v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"), names + codes)
    t = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    difference = record["v(ifp)"] - record["v(ifn)"]
    common = (record["v(ifp)"] + record["v(ifn)"]) / 2

    # EDGES FROM EN TO DONE
    # A DONE at the wrong edge means a broken record or logic, so the run stops. A DONE that
    # never rises is a failed calibration and gives failing figures below.
    done = None
    if len(measure.rising_edges(t, record["v(done)"], vdd / 2)):
        enable, done, edges = measure.calibration_edges(t, record["v(en)"], record["v(done)"], record["v(clk)"], vdd / 2)
        if edges != EDGES_TO_DONE:
            sys.exit(f"DONE rose at clock edge {edges} after EN, not {EDGES_TO_DONE}")
        print(f"edges_to_done = {edges}")
    else:
        enable_edges = measure.rising_edges(t, record["v(en)"], vdd / 2)
        if len(enable_edges) != 1:
            sys.exit(f"expected one EN edge, saw {len(enable_edges)}")
        enable = enable_edges[0]

    # CALIBRATION AND START-UP
    calibrated = measure.calibrated_time(t, difference, enable, done, TONE_START, OFFSET_LIMIT, 1 / LO)
    settled = measure.settled_time(t, common, enable, done, CM_REFERENCE, CM_TOLERANCE, 1 / LO)
    print(f"calibrated_ns = {calibrated * 1e9:.2f}")
    print(f"cm_settled_ns = {settled * 1e9:.2f}")

    # CONVERSION AFTER CALIBRATION
    # The source is read over whole RF periods, since an IF period holds 457.5 of them.
    emf = measure.tone_amplitude(t, record["v(rfsp)"] - record["v(rfsn)"], RF, WINDOW[0], WINDOW[0] + SOURCE_CYCLES / RF)
    output = measure.tone_amplitude(t, difference, IF, *WINDOW)
    print(f"gain_db = {measure.gain_db(output, emf):.3f}")
    print(f"supply_ma = {-measure.mean_value(t, record['i(vdd)'], *WINDOW) * 1e3:.4f}")
    print(f"ibias_ua = {abs(measure.mean_value(t, record['i(vibias)'], *WINDOW)) * 1e6:.3f}")
    print(f"if_cm_v = {measure.mean_value(t, common, *WINDOW):.4f}")

    # FINAL CODE AND RESIDUAL
    if done is not None and done + 50e-9 < TONE_START:
        code = measure.trim_code(t, [record[name] for name in codes], done + 50e-9, TONE_START, vdd / 2)
        _, means = measure.period_means(t, difference, enable, TONE_START, 1 / LO)
        print(f"final_code = {code}")
        print(f"residual_mv = {abs(means[-1]) * 1e3:.3f}")

    # DATASHEET RECORD
    # Every 25th point (0.5 ns) is plenty for the plot, and the offset goes as its LO-period means.
    if plot_record.wanted():
        bits = sum((record[name] > vdd / 2).astype(int) << (5 - index) for index, name in enumerate(codes))
        ends, means = measure.period_means(t, difference, t[0], t[-1], 1 / LO)
        plot_record.keep("wake", time=t[::25], common=common[::25], code=bits[::25],
                         done=record["v(done)"][::25] > vdd / 2, enable=enable, tone_start=TONE_START,
                         period_ends=ends, offset=means)


if __name__ == "__main__":
    main()
