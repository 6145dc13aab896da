import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import scripts

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
GDS = ROOT / "build/layout/core.gds"
TECH_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_NAMES = {"licon": "licon", "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3"}

# ff_hot: ff devices, low resistors and capacitors, 1.89 V, 85 C
KIT = PDK_ROOT / "sky130A/libs.tech/combined"
FF_HOT = [f"continuous/parameters_{part}.spice" for part in ("fet_ff", "res_low", "cap_low")] + [
    f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + [
    "corners/ff.spice", "corners/ff/specialized_cells.spice", "rescap/res_low__cap_low.spice",
    "rescap/res_low__cap_low__lin.spice"]
KIT_PARAMETERS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
                  "mismatch_factor": 1}
CELLS = ("bias", "cmfbamp", "comparator", "gm", "ifload", "lobuf", "quad", "trimdac")

# BRANCH CURRENTS, printed by the operating point
PROBES = {
    "pair": ("@m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[id]"),
    "tail": ("@m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[id]",),
    "pmos": ("@m.xdut.xcore.xload.xm1.msky130_fd_pr__pfet_01v8[id]", "@m.xdut.xcore.xload.xm2.msky130_fd_pr__pfet_01v8[id]"),
    "switch": ("@m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id]"),
    "load_resistor": ("@r.xdut.xcore.xload.xr5.x0.rbody[i]", "@r.xdut.xcore.xload.xr6.x0.rbody[i]"),
}

# DC PATHS
# Cut arrays of layout/core.tcl: name, cut layer, window (x1, y1, x2, y2 in um), branch, share of
# that branch. The LO is held with LOP high, so one switch of each pair carries the whole side.
PAIR_ROWS = (56.0, 61.57)
PMOS_ROWS = (115.0, 136.66)
RESISTOR_UNITS = (-9.315, -3.105, 3.105, 9.315)
PATHS = [
    ("DP riser, quad end", "via2", (-12.8, 74.9, -12.0, 76.5), "pair", 1),
    ("DN riser, quad end", "via2", (12.0, 72.7, 12.8, 74.3), "pair", 1),
    ("source_p riser, resistor end", "via2", (-44.15, 51.3, -42.95, 53.0), "pair", 1),
    ("source_p riser, pair end", "via2", (-44.15, 55.4, -42.95, 61.67), "pair", 1),
    ("source_n riser, pair end", "via2", (42.95, 54.5, 44.15, 60.77), "pair", 1),
    ("quad DP stripes", "via1", (-6.0, 74.8, 6.0, 76.6), "pair", 1),
    ("quad DN stripes", "via1", (-6.0, 72.6, 6.0, 74.4), "pair", 1),
    ("quad IFP stripes", "via1", (-6.0, 79.6, 6.0, 81.4), "switch", 1),
    ("quad IFN stripes", "via1", (-6.0, 77.4, 6.0, 79.2), "switch", 1),
    ("IFP riser, quad end", "via2", (-12.9, 79.7, -12.1, 81.3), "switch", 1),
    ("IFN riser, quad end", "via2", (12.1, 77.5, 12.9, 79.1), "switch", 1),
    ("IFP riser, PMOS end", "via2", (-12.9, 114.6, -12.1, 116.2), "pmos", 1),
    ("IFN riser, PMOS end", "via2", (12.1, 111.8, 12.9, 113.4), "pmos", 1),
    ("R_L IFP at its riser", "via2", (-12.9, 97.7, -12.1, 98.6), "load_resistor", 1),
    ("R_L IFN at its riser", "via2", (12.1, 97.7, 12.9, 98.6), "load_resistor", 1),
    ("tail, lower row drains", "via1", (-18.3, 16.0, 18.3, 20.0), "tail", 0.5),
    ("tail, upper row drains", "via1", (-18.3, 24.57, 18.3, 28.57), "tail", 0.5),
    ("tail plate to its risers", "via2", (-10.0, 24.9, 10.0, 28.4), "tail", 1),
    ("tail risers to the resistor bar", "via2", (-10.0, 46.2, 10.0, 47.8), "tail", 1),
    ("upper PMOS spine, IFP", "via2", (-45.1, 136.3, -44.3, 139.0), "pmos", 0.5),
    ("upper PMOS spine, IFP", "via3", (-45.1, 136.3, -44.3, 139.0), "pmos", 0.5),
    ("upper PMOS spine, IFN", "via2", (44.3, 132.3, 45.1, 135.0), "pmos", 0.5),
    ("upper PMOS spine, IFN", "via3", (44.3, 132.3, 45.1, 135.0), "pmos", 0.5),
    ("VDD rail", "via2", (-43.1, 147.86, 43.1, 149.76), "pmos", 2),
]
for row in PAIR_ROWS:
    PATHS += [
        (f"DP riser at the pair row {row}", "via2", (-13.2, row + 0.4, -11.6, row + 2.4), "pair", 0.5),
        (f"DN riser at the pair row {row}", "via2", (11.6, row - 0.6, 13.2, row + 1.9), "pair", 0.5),
        (f"pair drains, DP, row {row}", "via1", (-9.0, row + 1.2, 9.0, row + 1.9), "pair", 0.5),
        (f"pair drains, DN, row {row}", "via1", (-9.0, row + 0.3, 9.0, row + 1.0), "pair", 0.5),
        (f"pair sources, source_p, row {row}", "via1", (-9.0, row - 0.6, 9.0, row + 0.1), "pair", 0.5),
        (f"pair sources, source_n, row {row}", "via1", (-9.0, row - 1.5, 9.0, row - 0.8), "pair", 0.5),
    ]
for row in PMOS_ROWS:
    PATHS += [
        (f"PMOS sources at {row}", "via1", (-37.0, row + 4, 37.0, row + 8.5), "pmos", 1),
        (f"PMOS sources at {row}", "via2", (-37.0, row + 4, 37.0, row + 8.5), "pmos", 1),
        (f"PMOS IFP drains at {row}", "via1", (-37.0, row - 0.5, 37.0, row + 2.5), "pmos", 0.5),
        (f"PMOS IFN drains at {row}", "via1", (-37.0, row - 4.5, 37.0, row - 1.5), "pmos", 0.5),
    ]
for side, (if_end, middle, vdd_end) in {"IFP": (-4.995, -4.995, -1.665), "IFN": (1.665, 4.995, 4.995)}.items():
    for where, x, y1, y2 in (("IF end", if_end, 95.6, 97.5), ("middle", middle, 88.5, 90.4), ("VDD end", vdd_end, 95.6, 97.5)):
        for layer in ("mcon", "via1"):
            PATHS.append((f"R_L {side}, {where}", layer, (x - 1.25, y1, x + 1.25, y2), "load_resistor", 1))
    PATHS.append((f"R_L {side}, VDD end", "via2", (vdd_end - 1.25, 95.6, vdd_end + 1.25, 97.5), "load_resistor", 1))
for x in RESISTOR_UNITS:
    for where, y1, y2 in (("tail", 46.1, 47.9), ("source", 49.1, 50.9)):
        for layer in ("mcon", "via1"):
            PATHS.append((f"R_deg/2 at {x}, {where} pad", layer, (x - 2.7, y1, x + 2.7, y2), "tail", 0.25))
    if abs(x) < 5:
        PATHS.append((f"R_deg/2 at {x}, source pad", "via2", (x - 2.7, 49.1, x + 2.7, 50.9), "tail", 0.25))


def ratings_ma():
    """DC current rating per cut at 90 C, from the kit's technology LEF."""
    text = TECH_LEF.read_text()
    ratings = {}
    for layer, name in LEF_NAMES.items():
        block = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not block:
            raise ValueError(f"no LAYER {name} in {TECH_LEF}")
        found = re.search(r"DCCURRENTDENSITY AVERAGE ([0-9.]+)", block.group(1))
        if found:
            ratings[layer] = float(found.group(1))
    return ratings


def ff_hot_currents(folder):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not on the PATH")
    header = ["* cut count: ff_hot operating point", ".option seed=1 reltol=1e-4", ".temp 85", ".param vdd=1.89"]
    header += [f".param {name}={value}" for name, value in KIT_PARAMETERS.items()]
    header += [f".include {KIT / part}" for part in FF_HOT]
    header += [f".include {ROOT / 'build/netlists' / cell}.spice" for cell in CELLS]
    header += [f".include {ROOT / 'spice/core.spice'}"]
    body = (ROOT / "layout/dc_paths.sp").read_text().split("\n", 1)[1].replace("../", f"{ROOT}/")
    prints = "\n".join(f"print {probe}" for probes in PROBES.values() for probe in probes)
    deck = "\n".join(header) + "\n" + body.replace(".control\nop\n", f".control\nop\n{prints}\n", 1)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode:
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if re.search(r"transient op|gmin stepping failed|source stepping failed", result.stdout + result.stderr, re.I):
        pytest.fail("the operating point did not converge on its own")
    values = {}
    for line in result.stdout.splitlines():
        found = re.match(r"\s*(@\S+)\s*=\s*(\S+)", line)
        if found:
            values[found.group(1)] = abs(float(found.group(2))) * 1e3
    currents = {}
    for branch, probes in PROBES.items():
        missing = [probe for probe in probes if probe not in values]
        if missing:
            pytest.fail(f"the operating point printed no {missing}")
        currents[branch] = max(values[probe] for probe in probes)
    return currents


def count_cuts(paths):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE (the Python with the klayout module) is not set")
    windows = [f"{index},{layer},{','.join(map(str, box))}" for index, (_, layer, box, _, _) in enumerate(paths)]
    result = subprocess.run([python, str(ROOT / "layout/cuts.py"), str(GDS), *windows], capture_output=True, text=True,
                            timeout=300)
    if result.returncode:
        pytest.fail(f"layout/cuts.py failed:\n{result.stderr[-2000:]}")
    counts = {}
    for line in result.stdout.splitlines():
        index, _, count = line.split()
        counts[int(index)] = int(count)
    if len(counts) != len(paths):
        pytest.fail(f"layout/cuts.py counted {len(counts)} of {len(paths)} windows")
    return [counts[index] for index in range(len(paths))]


def couplings_module():
    return scripts.load("layout/couplings.py")


@pytest.fixture(scope="module")
def gds():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make all")
    return GDS


@pytest.fixture(scope="module")
def extracted(gds, tmp_path_factory):
    couplings = couplings_module()
    netlist = couplings.extract(gds, tmp_path_factory.mktemp("extract"))
    return couplings, *couplings.read_netlist(netlist)


def test_cuts_carry_at_most_half_their_rating_at_ff_hot(gds, tmp_path):
    ratings = ratings_ma()
    currents = ff_hot_currents(tmp_path)
    assert 1.2 < currents["pair"] < 2.0 and 2.4 < currents["tail"] < 4.0
    misses = []
    for (name, layer, _, branch, share), count in zip(PATHS, count_cuts(PATHS)):
        current = currents[branch] * share
        needed = current / (ratings[layer] / 2)
        if count < needed:
            misses.append(f"{name}: {count} {layer} for {current:.2f} mA, needs {needed:.1f}")
    assert not misses, "\n".join(misses)


@pytest.mark.xfail(reason="the kit's technology LEF gives licon no DC current rating, so its cuts are not counted",
                   strict=True)
def test_licon_has_a_rating():
    assert "licon" in ratings_ma()


def test_quad_switches_have_equal_areas(extracted):
    couplings, devices, _ = extracted
    areas = {}
    for gate, if_net, common, drain_is_if, parameters in couplings.switches(devices):
        if_area = float(parameters["ad"] if drain_is_if else parameters["as"])
        common_area = float(parameters["as"] if drain_is_if else parameters["ad"])
        total = areas.setdefault((gate, if_net, common), [0.0, 0.0])
        total[0] += if_area
        total[1] += common_area
    assert len(areas) == 4, sorted(areas)
    for side in (0, 1):
        values = [total[side] for total in areas.values()]
        assert max(values) <= 1.05 * min(values), areas


def test_quad_dummies_are_at_the_ends(extracted):
    _, devices, _ = extracted
    dummies = [nets for nets, model, parameters in devices
               if "nfet" in model and nets[1] == "VSS" and parameters.get("l") == "0.15" and parameters.get("w") == "10"]
    assert len(dummies) == 4
    assert sorted(net for nets in dummies for net in (nets[0], nets[2]) if net != "VSS") == ["IFP", "IFP"]


def test_lo_couplings_agree(extracted):
    couplings, devices, capacitances = extracted
    values = couplings.lo_couplings(devices, capacitances)
    assert all(value > 0.5 for value in values.values()), values
    for net in couplings.SIGNAL_NETS:
        assert abs(values[("LOBP", net)] - values[("LOBN", net)]) <= couplings.LIMIT_FF, (net, values)


def gate_resistance_module():
    return scripts.load("layout/gate_resistance.py")


def test_gate_resistance_at_most_10_ohm_per_side():
    module = gate_resistance_module()
    kit = module.kit_values(module.CORNERS["nominal"])
    assert kit["poly"] == 48.2 and kit["licon"] == 152
    for side in module.SIDES:
        assert sum(module.side_terms(kit, side).values()) <= 10


def test_gate_resistance_counts_match_the_gds(gds):
    module = gate_resistance_module()
    upper, lower = PAIR_ROWS[1], PAIR_ROWS[0]
    windows = [
        ("RFP via3", "via3", (-9.0, 66.4, 9.0, 68.4), 0, module.VIA3_PER_UNIT * module.UNITS),
        ("RFN via3", "via3", (-9.0, 68.9, 9.0, 70.9), 0, module.VIA3_PER_UNIT * module.UNITS),
    ]
    # a row holds three units of each side, as many as one side has in all
    for row in (upper, lower):
        for side in (1, -1):
            y = row + side * (module.FINGER_W / 2 + 0.325)
            box = (-9.0, y - 0.2, 9.0, y + 0.2)
            windows += [
                (f"straps at {y:.2f}", "via1", box, 0, module.VIA1_PER_STRAP * module.UNITS),
                (f"straps at {y:.2f}", "via2", box, 0, module.VIA2_PER_STRAP * module.UNITS),
                (f"straps at {y:.2f}", "mcon", box, 0, module.FINGERS),
            ]
    counts = count_cuts([(name, layer, box, None, None) for name, layer, box, _, _ in windows])
    assert counts == [expected for *_, expected in windows], list(zip(windows, counts))
