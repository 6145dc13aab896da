import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import couplings

ROOT = Path(__file__).resolve().parents[1]
KIT = couplings.PDK_ROOT / "sky130A/libs.tech/combined"
TT = [f"continuous/parameters_{part}.spice" for part in ("fet_tt", "res_nom", "cap_nom")] + [
    f"continuous/models_{part}.spice" for part in ("global", "fet")] + ["corners/tt.spice"]
KIT_PARAMETERS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
                  "mismatch_factor": 1}
IF_COMMON_MODE = 1.25  # tt, from the conversion bench
FREQUENCY = 2e6


def dummies(devices):
    """The quad's dummy devices (gate on VSS) with their terminals on IF nets."""
    found = []
    for nets, model, parameters in devices:
        if "nfet" in model and nets[1] == "VSS" and parameters.get("w") == "10":
            found.append((nets, parameters))
    return found


def deck(found):
    lines = ["* quad dummies: capacitance added to each IF net at tt", ".temp 27"]
    lines += [f".param {name}={value}" for name, value in KIT_PARAMETERS.items()]
    lines += [f".include {KIT / part}" for part in TT]
    for net in couplings.SIGNAL_NETS[2:]:
        lines.append(f"v{net.lower()} {net.lower()} 0 {IF_COMMON_MODE} ac 1")
    for index, (nets, parameters) in enumerate(found):
        terminals = " ".join("0" if net == "VSS" else net.lower() for net in nets)
        sizes = " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "ad", "as", "pd", "ps"))
        lines.append(f"xd{index} {terminals} sky130_fd_pr__nfet_01v8 {sizes}")
    probes = " ".join(f"imag(i(v{net.lower()}))" for net in couplings.SIGNAL_NETS[2:])
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"print {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        sys.exit("ngspice is not on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        netlist = couplings.extract(ROOT / "build/layout/core.gds", folder)
        devices, _ = couplings.read_netlist(netlist)
        found = dummies(devices)
        if len(found) != 4:
            sys.exit(f"expected the quad's four dummies, found {len(found)}")
        Path(folder, "dummies.sp").write_text(deck(found))
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        result = subprocess.run([ngspice, "-b", "dummies.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    for net in couplings.SIGNAL_NETS[2:]:
        found_value = re.search(rf"imag\(i\(v{net.lower()}\)\)\s*=\s*(\S+)", result.stdout)
        if not found_value:
            sys.exit(f"ngspice printed no current for {net}")
        farads = abs(float(found_value.group(1))) / (2 * 3.141592653589793 * FREQUENCY)
        print(f"quad dummies on {net}: {farads * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
