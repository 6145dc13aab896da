import math
import re
from pathlib import Path

import numpy as np

# EXACT-CYCLE WINDOWS
CYCLE_TOLERANCE = 1e-6


def read_wrdata(path, names):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: empty record")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    # ngspice can write a breakpoint twice; keep the later row
    later = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[later]
    lower = [column.lower() for column in header]
    columns = {}
    for name in names:
        if name.lower() not in lower:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns


def check_record(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 3:
        raise ValueError("record needs matching one-dimensional time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("record time is not strictly increasing")
    return t, x


def window(t, x, start, stop):
    """The record cut to [start, stop], with points interpolated at both ends."""
    t, x = check_record(t, x)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def tone_amplitude(t, x, freq, start, stop):
    """Complex peak amplitude of freq over a window of whole cycles."""
    cycles = freq * (stop - start)
    if cycles < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
        raise ValueError(f"window holds {cycles:.6f} cycles of {freq:g} Hz, not a whole number")
    times, values = window(t, x, start, stop)
    kernel = np.exp(-2j * math.pi * freq * (times - start))
    return 2.0 * np.trapezoid(values * kernel, times) / (stop - start)


def rising_edges(t, x, level):
    """Times at which x crosses level going up, interpolated between samples."""
    t, x = check_record(t, x)
    above = x > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - x[index]) * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def calibration_edges(t, enable, done, clock, level):
    """EN and DONE rising times, and the clock edges that lie between them."""
    enable_edges = rising_edges(t, enable, level)
    done_edges = rising_edges(t, done, level)
    if len(enable_edges) != 1 or len(done_edges) != 1:
        raise ValueError(f"expected one EN and one DONE edge, saw {len(enable_edges)} and {len(done_edges)}")
    clock_edges = rising_edges(t, clock, level)
    between = (clock_edges > enable_edges[0]) & (clock_edges < done_edges[0])
    return enable_edges[0], done_edges[0], int(np.count_nonzero(between))


def mean_value(t, x, start, stop):
    times, values = window(t, x, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def period_means(t, x, start, stop, period):
    """Mean of x over each whole period from start, as (period end times, means)."""
    t, x = check_record(t, x)
    if not (period > 0 and t[0] <= start and start + period <= stop <= t[-1]):
        raise ValueError(f"periods of {period:g} s from {start:g} to {stop:g} s do not fit the record")
    ends = start + period * np.arange(1, int(math.floor((stop - start) / period * (1 + 1e-12))) + 1)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    area = np.interp(ends, t, cumulative) - np.interp(ends - period, t, cumulative)
    return ends, area / period


# WAKE
def calibrated_time(t, offset, enable, done, stop, limit, period):
    """Time from EN after which DONE is high and the period-averaged offset stays within limit until stop.

    offset is averaged over whole periods (the LO's) from EN. The IF counts as calibrated at the
    end of the last period outside the limit, or at DONE if that is later. done is None when DONE
    never rose. When the IF is never calibrated before stop (DONE missing or late, or the last
    period still outside), the record's length from EN is returned, so the figure fails.
    """
    t, offset = check_record(t, offset)
    if not (limit > 0 and t[0] <= enable < stop <= t[-1]):
        raise ValueError("calibration window needs a positive limit and EN before stop inside the record")
    never = t[-1] - enable
    if done is None or not enable < done < stop:
        return never
    ends, means = period_means(t, offset, enable, stop, period)
    outside = np.abs(means) > limit
    if outside[-1]:
        return never
    settled = ends[np.nonzero(outside)[0][-1]] if outside.any() else enable
    return max(settled, done) - enable


def settled_time(t, x, enable, done, reference, tolerance, period):
    """Last time from EN at which the period-averaged x lies more than tolerance from its final value.

    The final value is the mean of x over the reference time just before DONE, and the search
    runs from EN to DONE. done is None when DONE never rose, and then the record's length from EN
    is returned, so the figure fails.
    """
    t, x = check_record(t, x)
    if not (tolerance > 0 and reference > 0 and t[0] <= enable < t[-1]):
        raise ValueError("settling needs a positive tolerance and reference time, and EN inside the record")
    if done is None or done > t[-1]:
        return t[-1] - enable
    if done - reference < enable:
        raise ValueError(f"DONE at {done:g} s leaves no {reference:g} s reference window after EN")
    final = mean_value(t, x, done - reference, done)
    ends, means = period_means(t, x, enable, done, period)
    outside = np.abs(means - final) > tolerance
    return ends[np.nonzero(outside)[0][-1]] - enable if outside.any() else 0.0


# GAIN AND INTERCEPT
def gain_db(amplitude_out, amplitude_in):
    out = abs(amplitude_out)
    source = abs(amplitude_in)
    if not (math.isfinite(out) and math.isfinite(source)) or out <= 0 or source <= 0:
        raise ValueError("gain needs two finite, non-zero amplitudes")
    return 20.0 * math.log10(out / source)


def available_dbm(emf_peak, rs=100.0):
    """Available power of a source of peak EMF emf_peak and resistance rs."""
    return 10.0 * math.log10(emf_peak**2 / (8.0 * rs) / 1e-3)


def curvature_ratio(g0, gplus, gminus, v):
    """c3/c1 of the transfer from the three incremental gains at offsets 0, +v and -v."""
    return (gplus + gminus - 2.0 * g0) / (6.0 * v**2 * g0)


def iip3_dbm(g0, gplus, gminus, v, rs=100.0, min_curvature=1e-4):
    """Available-power IIP3 of the three-point estimate, v the differential offset.

    When the three gains agree to within min_curvature of g0, the record holds no
    measurable third-order term (an offset that never reached the gates gives exactly
    this), so it is refused rather than read as a huge intercept.
    """
    values = (g0, gplus, gminus, v, rs)
    if not all(math.isfinite(value) for value in values) or g0 == 0 or v == 0 or rs <= 0:
        raise ValueError("three-point estimate needs finite gains, a non-zero offset and rs")
    curvature = gplus + gminus - 2.0 * g0
    if abs(curvature) < min_curvature * abs(g0):
        raise ValueError(f"gains agree to {abs(curvature / g0):.2e} of g0: no third-order term measured")
    power = v**2 / rs * abs(g0 / curvature)
    return 10.0 * math.log10(power / 1e-3)


def twotone_iip3_dbm(input_dbm, fundamental, intermod):
    """IIP3 from one tone's output amplitude and its third-order product's at the same input."""
    if not (abs(fundamental) > 0 and abs(intermod) > 0):
        raise ValueError("two-tone intercept needs non-zero fundamental and product")
    return input_dbm + 20.0 * math.log10(abs(fundamental) / abs(intermod)) / 2.0


def trim_code(t, bits, start, stop, threshold):
    """Code held on the trim bits (most significant first), each averaged from start to stop."""
    return int("".join("1" if mean_value(t, bit, start, stop) > threshold else "0" for bit in bits), 2)


def code_margin(code, bits=6):
    """Codes between the final trim code and the nearer end of the DAC."""
    top = 2**bits - 1
    if not (0 <= code <= top) or int(code) != code:
        raise ValueError(f"code {code} is not a {bits}-bit code")
    return min(code, top - code)


# OFFSET READBACK
def check_offset(measured, target, tolerance=0.02, scale=None):
    """Refuse a gate offset read back more than tolerance of its size away from target.

    scale is the size that the tolerance applies to; it defaults to |target| and must
    be given for a zero target.
    """
    size = abs(target) if scale is None else abs(scale)
    if not (math.isfinite(measured) and math.isfinite(target)) or size == 0:
        raise ValueError("offset check needs finite values and a non-zero scale")
    error = abs(measured - target)
    if error > tolerance * size:
        raise ValueError(f"offset read back as {measured:.6g} V against {target:.6g} V, "
                         f"{error / size:.1%} off")
    return measured


# NOISE
NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
               ".rg", ".rs", "_thermal", "_1overf")


def read_noise_densities(path):
    """Output noise power density (V^2/Hz) of each generator in an ngspice `print all` of a noise1 plot.

    Returns the frequency, the total of each instance (xdut.xcore.xgm.xm1, rrfp) and its flicker
    part; the two heads and the body of a kit resistor are one instance. The instances must add
    up to the printed total within 1 %.
    """
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            name, _, text = line.partition("=")
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise ValueError(f"{path}: unparsed value in {line.strip()!r}") from None
    for key in ("frequency", "onoise_spectrum"):
        if key not in values:
            raise ValueError(f"{path}: no {key}")
    power = {}
    flicker = {}
    for name, density in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if not math.isfinite(density) or density < 0:
            raise ValueError(f"{path}: bad density for {name}")
        is_flicker = name.endswith((".1overf", "_1overf"))
        if name.endswith(NOISE_PARTS) and not is_flicker:
            continue
        if is_flicker:
            name = name[: -len(".1overf")]
        if name.startswith("onoise.m."):
            instance = name[len("onoise.m."):].rsplit(".", 1)[0]
        elif name.startswith("onoise_r."):
            instance = name[len("onoise_r."):].rsplit(".", 1)[0]
        elif name.startswith("onoise_"):
            instance = name[len("onoise_"):]
        else:
            raise ValueError(f"{path}: unknown generator {name}")
        target = flicker if is_flicker else power
        target[instance] = target.get(instance, 0.0) + density**2
    total = values["onoise_spectrum"] ** 2
    if not power or not math.isfinite(total) or total <= 0:
        raise ValueError(f"{path}: no noise generators")
    if abs(sum(power.values()) - total) > 0.01 * total:
        raise ValueError(f"{path}: generators add up to {sum(power.values()):.4g} V^2/Hz, total is {total:.4g}")
    if any(name not in power or value > power[name] * 1.0001 for name, value in flicker.items()):
        raise ValueError(f"{path}: a flicker part exceeds its generator")
    return values["frequency"], power, flicker


# NETLIST
# Nodes of each element letter. A subcircuit call (x) takes every name ahead of its subcircuit's.
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "f": 2, "h": 2, "b": 2, "w": 2,
                 "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "q": 3, "j": 3, "k": 0, "a": 0}
NOISY = set("rdmqjsw")


def spice_lines(path, kit_root=None, top=True):
    """Lines of a SPICE netlist in lower case, continuations joined and comments and control blocks dropped.

    Included files are read in place, except those under kit_root (the kit's models), and .lib
    sections are not read, so the kit's subcircuits stay undefined.
    """
    path = Path(path)
    with open(path) as handle:
        raw = handle.read().splitlines()
    if top:
        raw = raw[1:]
    joined = []
    for line in raw:
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation without a line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    control = False
    for line in joined:
        line = re.sub(r"(^|\s)[$;].*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith((".include ", ".inc ")):
            name = line.split(None, 1)[1].strip().strip("'\"")
            included = (path.parent / name).resolve()
            if kit_root and Path(kit_root).resolve() in included.parents:
                continue
            lines += spice_lines(included, kit_root, top=False)
        else:
            lines.append(line)
    return lines


def net_name(name):
    """One spelling for a net, whether the hierarchy is kept (x1.n) or flattened by extraction (x1/n, x1_n)."""
    return name.replace(".", "_").replace("/", "_")


def device_nets(path, kit_root=None):
    """Nets that each noise generator of a netlist touches, keyed as read_noise_densities names them.

    A call of a subcircuit that the netlist does not define (a kit device) is one generator,
    named by its full instance path (xdut.xcore.xgm.xm1). A primitive element that makes noise
    is named by itself at the top (rrfp), and inside a subcircuit by the path of that subcircuit,
    as ngspice's noise names give it. Nets are full paths in the spelling of net_name, with 0 for
    ground.
    """
    lines = spice_lines(path, kit_root)
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = line.split("=", 1)[0].split()
            if "=" in line:
                ports = ports[:-1]
            ports = [word for word in ports[2:] if word != "params:"]
            current = subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subcircuit")
            current = None
        elif words[0].startswith("."):
            continue
        else:
            (current[1] if current else top).append(line)
    if current is not None:
        raise ValueError(f"{path}: subcircuit without .ends")

    nets = {}

    def add(key, names):
        nets.setdefault(key, set()).update(net_name(name) for name in names)

    def expand(elements, path_names, mapping):
        def full(node):
            if node in mapping:
                return mapping[node]
            if node in ("0", "gnd"):
                return "0"
            return ".".join(path_names + [node]) if path_names else node

        for line in elements:
            name = line.split()[0]
            letter = name[0]
            if letter == "x":
                words = line.split("=", 1)[0].split()
                if "=" in line:
                    words = words[:-1]
                if len(words) < 3:
                    raise ValueError(f"{path}: subcircuit call without nodes: {line}")
                nodes, model = [full(node) for node in words[1:-1]], words[-1]
                if model in subcircuits:
                    ports, inner = subcircuits[model]
                    if len(ports) != len(nodes):
                        raise ValueError(f"{path}: {name} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
                    expand(inner, path_names + [name], dict(zip(ports, nodes)))
                else:
                    add(".".join(path_names + [name]), nodes)
            elif letter in ELEMENT_NODES:
                count = ELEMENT_NODES[letter]
                words = line.split()
                if count and len(words) < count + 1:
                    raise ValueError(f"{path}: too few nodes in {line}")
                if letter in NOISY:
                    add(".".join(path_names) if path_names else name, [full(node) for node in words[1:count + 1]])
            else:
                raise ValueError(f"{path}: unknown element {line}")

    expand(top, [], {})
    if not nets:
        raise ValueError(f"{path}: no elements")
    return nets


def generator_nets(nets, name):
    """Nets of a noise generator, which may lie inside a kit device (a sized resistor wraps the generic one)."""
    parts = name.split(".")
    for end in range(len(parts), 0, -1):
        if ".".join(parts[:end]) in nets:
            return nets[".".join(parts[:end])]
    raise ValueError(f"noise generator {name} is not in the netlist")


def square_wave_weight(harmonic):
    """Power of a +/-1 square wave's harmonic that folds one sideband onto the IF."""
    if harmonic < 1 or harmonic % 2 != 1:
        raise ValueError("a square wave has odd harmonics only")
    return 4.0 / (math.pi * harmonic) ** 2


def ssb_noise_factor(folded, held, crossing, probe, source, crossing_fraction, crossing_flicker=None):
    """SSB noise factor of a switching mixer from held-state noise densities.

    folded: {harmonic: (lower, upper)}, the pre-switch generators' output power densities in a
    held LO state at harmonic*f_LO -/+ f_IF; held: the post-switch generators' densities at f_IF,
    averaged over both held states; crossing: the same at the crossing, weighted by
    crossing_fraction of the LO period. The flicker part of crossing (crossing_flicker) is
    weighted by the square of that fraction, since noise far slower than the LO shifts every
    crossing alike and reaches the IF as an amplitude, not as a power. probe names a post-switch generator with a white noise
    current (the IF load resistor), which refers every fold to the IF through the ratio of its
    densities. source names the RF source generators; one sideband of them at the fundamental is
    the reference. Returns the factor and each generator's share of the output noise.
    """
    if not 0 <= crossing_fraction < 1:
        raise ValueError("crossing fraction must lie in [0, 1)")
    if 1 not in folded:
        raise ValueError("the fundamental must be among the folded harmonics")
    at_if = held[probe]
    output = {}
    reference = None
    for harmonic, sidebands in folded.items():
        weight = square_wave_weight(harmonic)
        for side, densities in zip(("lower", "upper"), sidebands):
            scale = weight * at_if / densities[probe]
            for name, density in densities.items():
                if name in held:
                    continue
                output[name] = output.get(name, 0.0) + scale * density
            if harmonic == 1 and side == "upper":
                reference = scale * sum(densities[name] for name in source)
    slow = crossing_flicker or {}
    for name in set(held) | set(crossing):
        white = crossing.get(name, 0.0) - slow.get(name, 0.0)
        output[name] = (output.get(name, 0.0) + (1 - crossing_fraction) * held.get(name, 0.0)
                        + crossing_fraction * white + crossing_fraction**2 * slow.get(name, 0.0))
    if not reference or reference <= 0:
        raise ValueError("the RF source makes no noise at the signal sideband")
    total = sum(output.values())
    return total / reference, {name: value / total for name, value in output.items()}


def worst_twotone_iip3_dbm(input_dbm, fundamental_low, fundamental_high, intermod_low, intermod_high):
    """Lower of the two intercepts, each product against the tone next to it."""
    return min(twotone_iip3_dbm(input_dbm, fundamental_low, intermod_low),
               twotone_iip3_dbm(input_dbm, fundamental_high, intermod_high))


def crossing_fraction(t, x, threshold, start, stop, points=200000):
    """Fraction of [start, stop] during which |x| stays below threshold."""
    times, values = window(t, x, start, stop)
    if threshold <= 0:
        raise ValueError("threshold must be positive")
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.abs(np.interp(grid, times, values)) < threshold))
