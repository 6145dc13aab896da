import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure, plot_record

LO = 913e6
TONES = (915e6, 916e6)
WINDOW = (0.2e-6, 1.2e-6)
TONE_EMF = 28.28e-3  # per tone, differential peak, as in twotone.sp


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(rfsp)", "v(rfsn)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "twotone.txt"), names)
    t = record["time"]
    output = record["v(ifp)"] - record["v(ifn)"]
    emf = record["v(rfsp)"] - record["v(rfsn)"]

    sources = [abs(measure.tone_amplitude(t, emf, tone, *WINDOW)) for tone in TONES]
    for source in sources:
        if abs(source / TONE_EMF - 1) > 0.01:
            sys.exit(f"source tone of {source:.5g} V, not the {TONE_EMF:g} V of the deck")
    low, high = (tone - LO for tone in TONES)
    fundamentals = [measure.tone_amplitude(t, output, f, *WINDOW) for f in (low, high)]
    products = [measure.tone_amplitude(t, output, f, *WINDOW) for f in (2 * low - high, 2 * high - low)]
    input_dbm = measure.available_dbm(TONE_EMF)

    print(f"input_dbm = {input_dbm:.2f}")
    print(f"gain_db = {measure.gain_db(fundamentals[0], sources[0]):.3f}")
    print(f"im3_low_dbc = {measure.gain_db(products[0], fundamentals[0]):.2f}")
    print(f"im3_high_dbc = {measure.gain_db(products[1], fundamentals[1]):.2f}")
    print(f"iip3_dbm = {measure.worst_twotone_iip3_dbm(input_dbm, *fundamentals, *products):.2f}")

    # DATASHEET RECORD
    if plot_record.wanted():
        times, values = measure.window(t, output, *WINDOW)
        plot_record.keep("twotone", time=times, output=values, input_dbm=input_dbm)


if __name__ == "__main__":
    main()
