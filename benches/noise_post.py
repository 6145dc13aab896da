import math
import os
import sys

sys.path.insert(0, os.getcwd())
from model import measure, plot_record

LO = 913e6
IF = 2e6

# Pre-switch noise folds as through an ideal square wave, up to the ninth harmonic, which leaves
# out about 4 % of a white pre-switch noise.
HARMONICS = (1, 3, 5, 7, 9)

# The quad counts as switched while its gates differ by more than this, about twice the
# overdrive of a switch at tt.
CROSSING_V = 0.2
LO_WINDOW = (2.2e-9, 2.2e-9 + 5 / LO)

PROBE = "rif"
SOURCE = ("rrfp", "rrfn")

# NETS
# Generators are sorted by the nets they touch, in net_name's spelling, because an extracted core
# is one flat subcircuit whose devices are renumbered and whose inner nets keep their names
# (xdut.xcore.xgm.source_p on the schematic, xdut.xcore.xgm_source_p once extracted).
IF_SIDE = {"ifp", "ifn"}
RF_SOURCE = {"rfsp", "rfsn"}
GATES = {"rfp", "rfn"}
GATE_RESISTORS = {"rfgp", "rfgn"}
DRAINS = {"xdut_xcore_dp", "xdut_xcore_dn"}
SOURCES = {"xdut_xcore_xgm_source_p", "xdut_xcore_xgm_source_n"}
TAIL = {"xdut_xcore_xgm_tail"}
GATE_BIAS = {"xdut_xcore_xgm_gate_bias", "xdut_xcore_xgm_replica_source"}
PRE_SWITCH = RF_SOURCE | {"rfbp", "rfbn"} | GATE_RESISTORS | GATES | DRAINS | SOURCES | TAIL | GATE_BIAS
QUAD_GATES = {"xdut_lobp", "xdut_lobn"}
LO_INPUT = {"losp", "losn", "lop", "lon"}

# SHARE GROUPS, in the order printed
GROUPS = ("source", "gm_pair", "tail", "degeneration", "gate_bias", "replica", "pmos_loads", "load_resistors",
          "cm_sense", "switches", "lo_buffer", "cmfb", "dac", "bench_load", "other")


def inside(nets, block):
    return any(net.startswith(block) for net in nets)


def pre_switch(nets):
    """The transconductor's side of DP/DN and the RF source; anything that reaches the IF is post-switch."""
    return not nets & IF_SIDE and bool(nets & PRE_SWITCH)


def group_of(nets):
    if nets & RF_SOURCE:
        return "source"
    if nets & IF_SIDE:
        if nets & QUAD_GATES:
            return "switches"
        if inside(nets, "xdut_xdac_"):
            return "dac"
        if inside(nets, "xdut_xcmp_"):
            return "other"
        if "xdut_pg" in nets:
            return "pmos_loads"
        if "xdut_cms" in nets:
            return "cm_sense"
        if "vdd" in nets:
            return "load_resistors"
        return "bench_load" if nets <= IF_SIDE | {"0"} else "other"
    if nets & DRAINS and nets & GATES or nets & GATE_RESISTORS:
        return "gm_pair"
    # Each R_deg/2 runs from one source to the tail. A sink on one source, as the stage had before
    # its split, counts as tail.
    if nets & SOURCES:
        return "degeneration" if nets & TAIL or nets >= SOURCES else "tail"
    if nets & TAIL:
        return "tail"
    if nets & GATE_BIAS:
        return "gate_bias" if nets & GATES else "replica"
    if nets & (QUAD_GATES | LO_INPUT) or inside(nets, "xdut_xlobuf_"):
        return "lo_buffer"
    if nets & {"xdut_pg", "xdut_cms"} or inside(nets, "xdut_xcmfb_"):
        return "cmfb"
    if inside(nets, "xdut_xdac_"):
        return "dac"
    return "other"


def series_merged(nets):
    """Nets of each generator, with two two-terminal generators in series taken as one.

    The LVS that names the extracted nets merges series resistors, so the node between the two
    halves of an R_L keeps a made-up name once extracted, and only its ends tell the group.
    """
    users = {}
    for name, touched in nets.items():
        for net in touched - {"0", "vdd"}:
            users.setdefault(net, []).append(name)
    merged = dict(nets)
    for net, names in users.items():
        if len(names) == 2 and all(len(nets[name] - {"0"}) == 2 for name in names):
            ends = (nets[names[0]] | nets[names[1]]) - {net}
            merged.update(dict.fromkeys(names, ends))
    return merged


def grouped_shares(shares, nets):
    """Each group's part of the output noise, from each generator's share and the nets it touches."""
    merged = series_merged(nets)
    grouped = dict.fromkeys(GROUPS, 0.0)
    for name, share in shares.items():
        grouped[group_of(measure.generator_nets(merged, name))] += share
    return grouped


def main():
    folder = os.environ["SIGNOFF_DIR"]

    def load(state, freq):
        path = os.path.join(folder, f"noise_{state}_{freq / 1e6:.0f}e6")
        frequency, power, flicker = measure.read_noise_densities(path)
        if abs(frequency - freq) > 1.0:
            sys.exit(f"{path} holds {frequency:g} Hz, not {freq:g} Hz")
        return power, flicker

    # The deck as signoff ran it, with the cells it supplied
    nets = measure.device_nets(os.path.join(folder, "run.sp"), os.environ.get("PDK_ROOT", "/opt/pdk"))

    def pre(name):
        return pre_switch(measure.generator_nets(nets, name))

    drive = measure.read_wrdata(os.path.join(folder, "lo_drive.txt"), ["time", "v(xdut.lobp)", "v(xdut.lobn)"])
    difference = drive["v(xdut.lobp)"] - drive["v(xdut.lobn)"]
    crossing_fraction = measure.crossing_fraction(drive["time"], difference, CROSSING_V, *LO_WINDOW)

    (held_a, _), (held_b, _), (crossing, crossing_flicker) = (load(state, IF) for state in ("a", "b", "x"))
    held = {name: (held_a[name] + held_b[name]) / 2 for name in held_a if not pre(name)}
    crossing = {name: value for name, value in crossing.items() if not pre(name)}
    folded = {k: tuple(load("a", k * LO + sign * IF)[0] for sign in (-1, 1)) for k in HARMONICS}

    factor, shares = measure.ssb_noise_factor(folded, held, crossing, PROBE, SOURCE, crossing_fraction,
                                              crossing_flicker)
    grouped = grouped_shares(shares, nets)

    print(f"nf_ssb_db = {10 * math.log10(factor):.2f}")
    print(f"noise_factor = {factor:.2f}")
    print(f"crossing_fraction = {crossing_fraction:.4f}")
    for group in GROUPS:
        print(f"share_{group}_pct = {100 * grouped[group]:.2f}")
    if plot_record.wanted():
        plot_record.keep("noise", groups=list(GROUPS), shares=[grouped[group] for group in GROUPS],
                         nf_db=10 * math.log10(factor))


if __name__ == "__main__":
    main()
