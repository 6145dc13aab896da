import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure

# TIMES OF THE DECK
# Each search's first strobes fall 452 and 552 ns after its EN edge, and each decision is kept on
# the rising edge 50 ns after its strobe. Must match search.sp.
SEARCHES = {"plus": (48e-9, 1), "minus": (848e-9, -1)}
STROBES = (452e-9, 552e-9)
SENSE = 20e-9              # IF read over this long, ending 2 ns ahead of each strobe
KEPT = (60e-9, 90e-9)      # bit read this long after each strobe
BITS = ("v(t5)", "v(t4)")
DECIDED_MV = 0.925         # half a DAC step, the least input the search must resolve


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(en)", "v(clk)", "v(cmp)", *BITS]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "search.txt"), names)
    t = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    difference = record["v(ifp)"] - record["v(ifn)"]

    enables = measure.rising_edges(t, record["v(en)"], vdd / 2)
    if len(enables) != len(SEARCHES):
        sys.exit(f"expected {len(SEARCHES)} EN edges, saw {len(enables)}")

    # DECISIONS
    # A decision is right when the kept bit is high exactly when IFP sat above IFN at its strobe.
    wrong = 0
    for (name, (enable, sign)), edge in zip(SEARCHES.items(), enables):
        if abs(edge - enable) > 2e-9:
            sys.exit(f"EN of the {name} search rose at {edge * 1e9:.1f} ns, not {enable * 1e9:.0f} ns")
        for strobe, bit in zip(STROBES, BITS):
            at = enable + strobe
            sensed = measure.mean_value(t, difference, at - 2e-9 - SENSE, at - 2e-9)
            if abs(sensed) * 1e3 < DECIDED_MV:
                sys.exit(f"{name} search, {bit}: IF at {sensed * 1e3:.3f} mV, too close to zero to judge")
            level = measure.mean_value(t, record[bit], at + KEPT[0], at + KEPT[1])
            if 0.1 * vdd < level < 0.9 * vdd:
                sys.exit(f"{name} search, {bit}: kept bit at {level:.3f} V, neither low nor high")
            kept = level > vdd / 2
            wrong += kept != (sensed > 0)
            print(f"{name}_{bit[2:4]}_sensed_mv = {sensed * 1e3:.3f}")
            print(f"{name}_{bit[2:4]}_kept = {int(kept)}")
        if sign * measure.mean_value(t, difference, enable + STROBES[0] - 2e-9 - SENSE,
                                     enable + STROBES[0] - 2e-9) < 0:
            sys.exit(f"the {name} search saw an IF offset of the wrong sign at its first strobe")

    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    main()
