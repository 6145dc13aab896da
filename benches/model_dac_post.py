import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

SLOT = 40e-9
CODES = 64
BITS = ["v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def main():
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "dac.txt"),
                                 ["time", "i(vifp)", "i(vifn)", "v(cmpen)", *BITS])
    t = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # SLOTS
    # The second half of each slot, once the sinks have settled. The bits are read back so a
    # miswired source shows as a wrong code.
    for index in range(2 * CODES):
        start, stop = (index + 0.5) * SLOT, (index + 1) * SLOT
        code = measure.trim_code(t, [record[name] for name in BITS], start, stop, vdd / 2)
        enabled = measure.mean_value(t, record["v(cmpen)"], start, stop) > vdd / 2
        if code != index % CODES or enabled != (index >= CODES):
            sys.exit(f"slot {index}: code {code}, CMPEN {'high' if enabled else 'low'} read back")
        # ngspice counts a source's current from its positive node, so the DAC sinks -i(vifp) from IFP.
        difference = (measure.mean_value(t, record["i(vifn)"], start, stop)
                      - measure.mean_value(t, record["i(vifp)"], start, stop)) / 2
        print(f"dac_{'high' if enabled else 'low'}_{code:02d}_ua = {1e6 * difference:.6f}")


if __name__ == "__main__":
    main()
