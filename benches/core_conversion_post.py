import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure

RF = 915e6
IF = 2e6

# WINDOW OF THE DECK
# Must match core_conversion.sp.
WINDOW = (0.25e-6, 1.25e-6)


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(rfsp)", "v(rfsn)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "core_conversion.txt"), names)
    t = record["time"]
    output = measure.tone_amplitude(t, record["v(ifp)"] - record["v(ifn)"], IF, *WINDOW)
    source = measure.tone_amplitude(t, record["v(rfsp)"] - record["v(rfsn)"], RF, *WINDOW)
    common = measure.mean_value(t, (record["v(ifp)"] + record["v(ifn)"]) / 2, *WINDOW)

    print(f"gain_db = {measure.gain_db(output, source):.3f}")
    print(f"if_cm_v = {common:.4f}")


if __name__ == "__main__":
    main()
