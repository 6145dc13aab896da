from dataclasses import dataclass

import numpy as np

BITS = 6
MIDSCALE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
SETTLE_CYCLES = 2


@dataclass
class Dac:
    """IF offset at each code, with CMPEN low (after the search) and high (the half-step sink on IFN)."""
    low: np.ndarray   # V
    high: np.ndarray  # V

    def __post_init__(self):
        self.low = np.asarray(self.low, dtype=float)
        self.high = np.asarray(self.high, dtype=float)
        if self.low.shape != (TOP + 1,) or self.high.shape != (TOP + 1,):
            raise ValueError(f"a DAC table needs {TOP + 1} codes with CMPEN low and high")
        if not (np.all(np.isfinite(self.low)) and np.all(np.isfinite(self.high))):
            raise ValueError("a DAC table holds a non-finite offset")

    @classmethod
    def uniform(cls, step):
        """Offset binary, so codes 31 and 32 sit half a step either side of zero."""
        if not step > 0:
            raise ValueError("a DAC step must be positive")
        low = -step * (np.arange(TOP + 1) - TOP / 2)
        return cls(low, low + step / 2)

    @classmethod
    def from_currents(cls, low_ua, high_ua, resistance):
        """Table from the differential sink current (I_IFP - I_IFN) / 2 at each code, through the IF resistance."""
        if not resistance > 0:
            raise ValueError("the IF resistance must be positive")
        return cls(-1e-6 * np.asarray(low_ua, dtype=float) * resistance,
                   -1e-6 * np.asarray(high_ua, dtype=float) * resistance)

    def steps(self):
        """Offset moved by each code against the one below, positive for a DAC that steps the right way."""
        return -np.diff(self.low)


def as_dac(dac):
    return dac if isinstance(dac, Dac) else Dac.uniform(dac)


def comparator_input(offset, code, dac, comparator_offset, cmpen):
    """V(IFP) - V(IFN) as the comparator sees it, its own offset added."""
    dac = as_dac(dac)
    return offset + (dac.high[code] if cmpen else dac.low[code]) + comparator_offset


def search(offset, dac, comparator_offset=0.0, noise_sigma=0.0, rng=None):
    """The search of cesmix_cal, one rising clock edge at a time from EN.

    The comparator strobes on each falling edge and CMP is high when its input is above zero.
    Each strobe adds its own draw of noise_sigma from rng to the static comparator offset.
    Returns the final code, the rising edge (counted from EN) on which DONE rose, and the
    codes strobed with their decisions.
    """
    dac = as_dac(dac)
    if noise_sigma < 0 or (noise_sigma > 0 and rng is None):
        raise ValueError("decision noise needs a non-negative sigma and a generator")
    sync = [0, 0]
    state = "idle"
    count = 0
    trial = 0
    trim = MIDSCALE
    cmpen = False
    cmp = False
    decisions = []

    for edge in range(1, 64):
        enabled = sync[1] == 1
        sync = [1, sync[0]]

        if state == "idle":
            if enabled:
                state, count, cmpen = "settle", 0, True
        elif state == "settle":
            if count == SETTLE_CYCLES - 1:
                state, trial, trim = "search", MIDSCALE, MIDSCALE
            else:
                count += 1
        elif state == "search":
            trim = (trim if cmp else trim & ~trial) | (trial >> 1)
            last = trial & 1
            trial >>= 1
            if last:
                return trim, edge, decisions

        # FALLING EDGE
        noise = noise_sigma * rng.standard_normal() if cmpen and noise_sigma else 0.0
        cmp = cmpen and comparator_input(offset, trim, dac, comparator_offset + noise, cmpen) > 0
        if state == "search":
            decisions.append((trim, cmp))
    raise RuntimeError("search did not finish")


def trimmed_offset(offset, dac, comparator_offset=0.0, noise_sigma=0.0, rng=None):
    """Final code and the IF offset left with CMPEN low."""
    dac = as_dac(dac)
    code, _, _ = search(offset, dac, comparator_offset, noise_sigma, rng)
    return code, offset + float(dac.low[code])


def trim_statistics(offset_sigma, comparator_mean, comparator_sigma, dac, count, noise_sigma=0.0, first_seed=1):
    """Trimmed offsets over count fixed seeds.

    Each seed draws one pre-trim offset (zero mean) and one static comparator offset, then the
    comparator noise of each strobe. The same seed is searched again without the noise, so a
    decision that the noise turned shows as a code that moved.
    """
    dac = as_dac(dac)
    spreads = (offset_sigma, comparator_mean, comparator_sigma, noise_sigma)
    if count < 1 or offset_sigma < 0 or comparator_sigma < 0 or noise_sigma < 0 or not all(map(np.isfinite, spreads)):
        raise ValueError("statistics need a positive count and finite, non-negative spreads")
    result = {name: np.empty(count) for name in ("untrimmed", "comparator", "residual")}
    result.update(codes=np.empty(count, dtype=int), quiet_codes=np.empty(count, dtype=int))
    for index, seed in enumerate(range(first_seed, first_seed + count)):
        rng = np.random.default_rng(seed)
        draw = rng.standard_normal(2)
        untrimmed = offset_sigma * draw[0]
        comparator = comparator_mean + comparator_sigma * draw[1]
        code, residual = trimmed_offset(untrimmed, dac, comparator, noise_sigma, rng)
        result["untrimmed"][index], result["comparator"][index] = untrimmed, comparator
        result["residual"][index], result["codes"][index] = residual, code
        result["quiet_codes"][index] = search(untrimmed, dac, comparator)[0]
    return result


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or non-finite set")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), index
