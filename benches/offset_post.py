import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure

LO = 913e6
IF = 2e6
FIRST_STROBE = 500e-9      # falling CLK edge after the trial of bit 5
UNTRIMMED_PERIODS = 40     # LO periods averaged just before that strobe
TRIMMED_START = 1.1e-6
TRIMMED_PERIODS = 20       # LO periods in each of the two trimmed windows
BITS = ["v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def main():
    names = ["time", "v(ifp)", "v(ifn)", "v(en)", "v(clk)", "v(done)", "v(cmp)"]
    record = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "offset.txt"), names + BITS)
    t = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    difference = record["v(ifp)"] - record["v(ifn)"]

    # EDGES FROM EN TO DONE
    enable, done, edges = measure.calibration_edges(t, record["v(en)"], record["v(done)"], record["v(clk)"], vdd / 2)
    if done > TRIMMED_START:
        sys.exit(f"DONE rose at {done * 1e9:.1f} ns, inside the trimmed window")

    # OFFSET AT THE RESET CODE
    # Whole LO periods ending just before the first strobe, with the half-LSB sink on.
    stop = FIRST_STROBE - 1e-9
    untrimmed = measure.mean_value(t, difference, stop - UNTRIMMED_PERIODS / LO, stop)

    # OFFSET AFTER DONE
    # Two windows of whole LO periods, half an IF period apart, so the residual RF tone at the IF
    # cancels between them and the record can end a quarter of a microsecond after DONE.
    span = TRIMMED_PERIODS / LO
    early = measure.mean_value(t, difference, TRIMMED_START, TRIMMED_START + span)
    late = measure.mean_value(t, difference, TRIMMED_START + 0.5 / IF, TRIMMED_START + 0.5 / IF + span)
    trimmed = (early + late) / 2

    code = measure.trim_code(t, [record[name] for name in BITS], TRIMMED_START, t[-1], vdd / 2)

    print(f"untrimmed_mv = {abs(untrimmed) * 1e3:.3f}")
    print(f"trimmed_mv = {abs(trimmed) * 1e3:.3f}")
    print(f"code_margin = {measure.code_margin(code)}")
    print(f"final_code = {code}")
    print(f"edges_to_done = {edges}")


if __name__ == "__main__":
    main()
