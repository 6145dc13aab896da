import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LO_NETS = ("LOBP", "LOBN")
SIGNAL_NETS = ("DP", "DN", "IFP", "IFN")
LIMIT_FF = 0.1
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def extract(gds, folder):
    """Capacitance-only extraction of the core by Magic, into folder/core.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
    environment = dict(os.environ, CORE_EXTRACT_DIR=str(folder), CORE_GDS=str(Path(gds).resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout/extract.tcl")],
                            env=environment, capture_output=True, text=True, timeout=300)
    netlist = folder / "core.spice"
    if result.returncode or not netlist.exists():
        raise RuntimeError(f"Magic extraction failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def femtofarads(text):
    if text[-1].lower() in UNITS:
        return float(text[:-1]) * UNITS[text[-1].lower()]
    return float(text) * 1e15


def read_netlist(path):
    """Devices as (nets, parameters) and capacitances in fF between net pairs, summed."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, capacitances = [], {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((nets[:-1], nets[-1], parameters))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"unparsed capacitor line: {line}")
            key = frozenset(words[1:3])
            capacitances[key] = capacitances.get(key, 0.0) + femtofarads(words[3])
    return devices, capacitances


def common_nets(devices):
    """Extracted names of DP and DN, found by the switches: M1 runs from DP to IFP under LOBP, M3 from DN to IFP under LOBN."""
    names = {}
    for nets, model, _ in devices:
        if "nfet" in model and len(nets) == 4 and nets[1] in LO_NETS:
            drain, gate, source, _ = nets
            if_net, other = (drain, source) if drain in ("IFP", "IFN") else (source, drain)
            if if_net not in ("IFP", "IFN"):
                raise ValueError(f"switch finger without an IF terminal: {nets}")
            if if_net == "IFP":
                name = "DP" if gate == "LOBP" else "DN"
                if names.setdefault(other, name) != name:
                    raise ValueError(f"net {other} reaches both DP and DN switches")
    if sorted(names.values()) != ["DN", "DP"]:
        raise ValueError(f"DP and DN not both found among the switches: {names}")
    return names


def switches(devices):
    """The quad's fingers as (lo, if_net, common_net, parameters), with DP and DN by name."""
    names = common_nets(devices)
    fingers = []
    for nets, model, parameters in devices:
        if "nfet" in model and len(nets) == 4 and nets[1] in LO_NETS:
            drain, gate, source, _ = nets
            if_net, other = (drain, source) if drain in ("IFP", "IFN") else (source, drain)
            fingers.append((gate, if_net, names[other], (drain in ("IFP", "IFN")), parameters))
    return fingers


def lo_couplings(devices, capacitances):
    """Extracted capacitance from each LO line to DP, DN, IFP and IFN, in fF."""
    names = common_nets(devices)
    names.update({net: net for net in ("IFP", "IFN")})
    couplings = {(lo, net): 0.0 for lo in LO_NETS for net in SIGNAL_NETS}
    for key, value in capacitances.items():
        if len(key) != 2:
            continue
        first, second = sorted(key)
        for lo, other in ((first, second), (second, first)):
            if lo in LO_NETS and other in names:
                couplings[(lo, names[other])] += value
    return couplings


def main():
    gds = ROOT / "build/layout/core.gds"
    netlist = extract(gds, ROOT / "build/layout/extract")
    devices, capacitances = read_netlist(netlist)
    couplings = lo_couplings(devices, capacitances)
    worst = 0.0
    for net in SIGNAL_NETS:
        lobp, lobn = couplings[("LOBP", net)], couplings[("LOBN", net)]
        worst = max(worst, abs(lobp - lobn))
        print(f"LO coupling to {net}: LOBP {lobp:.3f} fF, LOBN {lobn:.3f} fF, difference {lobp - lobn:+.3f} fF")
    if worst > LIMIT_FF:
        sys.exit(f"LO couplings differ by {worst:.3f} fF, over {LIMIT_FF} fF")


if __name__ == "__main__":
    main()
