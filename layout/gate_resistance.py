import os
import re
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"

# GM PAIR AS DRAWN IN layout/core.tcl, ONE SIDE
FINGERS = 24
FINGER_W = 4.0
FINGER_L = 0.15
UNITS = 6
STRAPS = 2 * UNITS
VIA1_PER_STRAP = 2
VIA2_PER_STRAP = 1
VIA3_PER_UNIT = 4
RISER_WIDTH = 0.4
LINE_WIDTH = 2.0
STRAP_TO_STRAP = 4.65  # between the two straps' vias of a unit

# Per side: the via3 column centre on its line, the pin on that line, and each unit's riser as
# (x, the nearer strap's via y).
SIDES = {
    "RFP": {"line": 67.4, "pin": -30.0,
            "risers": [(-7.15, 63.895), (2.03, 63.895), (5.09, 63.895), (-5.09, 58.325), (-2.03, 58.325), (7.15, 58.325)]},
    "RFN": {"line": 69.9, "pin": -18.0,
            "risers": [(-4.09, 63.895), (-1.03, 63.895), (8.15, 63.895), (-8.15, 58.325), (1.03, 58.325), (4.09, 58.325)]},
}

CORNERS = {"nominal": "(),(orig),(si)", "high": "(hrhc),(hrlc)"}


def kit_values(variant):
    """Sheet resistances (ohm/sq) and contact resistances (ohm per cut) of one Magic extract variant."""
    text = TECH.read_text()
    start = text.index(f"variants {variant}\n", text.index("# Resistances are in milliohms per square"))
    block = re.split(r"^\s*variants ", text[start:].split("\n", 1)[1], maxsplit=1, flags=re.M)[0]
    values = {}
    for name, pattern in (("poly", r"resist \(allpolynonres\)/active\s+(\d+)"),
                          ("metal1", r"resist \(allm1\)/metal1\s+(\d+)"),
                          ("metal3", r"resist \(allm3\)/metal3\s+(\d+)"),
                          ("metal4", r"resist \(allm4\)/metal4\s+(\d+)"),
                          ("licon", r"contact pc,xpc\s+(\d+)"),
                          ("mcon", r"contact mcon\s+(\d+)"),
                          ("via1", r"contact m2c\s+(\d+)"),
                          ("via2", r"contact m3c\s+(\d+)"),
                          ("via3", r"contact via3\s+(\d+)")):
        found = re.search(pattern, block)
        if not found:
            raise ValueError(f"no {name} resistance in the variants {variant} of {TECH}")
        values[name] = int(found.group(1)) / 1000
    return values


def line_resistance(pin, taps, sheet):
    """Series equivalent of a feed line that splits its current equally among taps along it."""
    taps = sorted(taps, key=lambda x: abs(x - pin))
    total = 0.0
    position = pin
    for index, x in enumerate(taps):
        share = (len(taps) - index) / len(taps)
        total += sheet * abs(x - position) / LINE_WIDTH * share**2
        position = x
    return total


def parallel(values):
    return 1 / sum(1 / value for value in values)


def side_terms(kit, side):
    geometry = SIDES[side]
    risers = [kit["metal3"] * (abs(geometry["line"] - y) + STRAP_TO_STRAP / 2) / RISER_WIDTH
              for _, y in geometry["risers"]]
    return {
        "poly fingers, contacted at both ends": kit["poly"] * FINGER_W / (12 * FINGER_L * FINGERS),
        "licon, one a finger end": kit["licon"] / (2 * FINGERS),
        "mcon, one a finger end": kit["mcon"] / (2 * FINGERS),
        "via1 on the straps": kit["via1"] / (VIA1_PER_STRAP * STRAPS),
        "via2 on the straps": kit["via2"] / (VIA2_PER_STRAP * STRAPS),
        "met3 risers": parallel(risers),
        "via3 columns": kit["via3"] / (VIA3_PER_UNIT * UNITS),
        "met4 line from the pin": line_resistance(geometry["pin"], [x for x, _ in geometry["risers"]], kit["metal4"]),
    }


def main():
    for corner, variant in CORNERS.items():
        kit = kit_values(variant)
        print(f"{corner}: poly {kit['poly']} ohm/sq, licon {kit['licon']} ohm, met4 {kit['metal4']} ohm/sq")
        for side in SIDES:
            terms = side_terms(kit, side)
            for name, value in terms.items():
                print(f"  {side} {name:40s} {value:6.3f}")
            print(f"  {side} gate_resistance_ohm = {sum(terms.values()):.2f}")


if __name__ == "__main__":
    sys.exit(main())
