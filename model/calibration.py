import numpy as np

BITS = 6
MIDSCALE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
SETTLE_CYCLES = 2


def dac_offset(code, step):
    """IF offset that the DAC adds at a code; offset binary, so codes 31 and 32 sit half a step either side of zero."""
    return -step * (code - (TOP / 2))


def comparator_input(offset, code, step, comparator_offset, cmpen):
    """V(IFP) - V(IFN) as the comparator sees it; the half-step sink on IFN is on while CMPEN is high."""
    return offset + dac_offset(code, step) + (step / 2 if cmpen else 0.0) + comparator_offset


def search(offset, step, comparator_offset=0.0):
    """The search of cesmix_cal, one rising clock edge at a time from EN.

    The comparator strobes on each falling edge and CMP is high when its input is above zero.
    Returns the final code, the rising edge (counted from EN) on which DONE rose, and the
    codes strobed with their decisions.
    """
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
        cmp = cmpen and comparator_input(offset, trim, step, comparator_offset, cmpen) > 0
        if state == "search":
            decisions.append((trim, cmp))
    raise RuntimeError("search did not finish")


def trimmed_offset(offset, step, comparator_offset=0.0):
    """Final code and the IF offset left with CMPEN low."""
    code, _, _ = search(offset, step, comparator_offset)
    return code, offset + dac_offset(code, step)


def trim_statistics(offset_sigma, comparator_sigma, step, count, first_seed=1):
    """Trimmed offsets over count fixed seeds, each seed drawing one pre-trim and one comparator offset."""
    if count < 1 or offset_sigma < 0 or comparator_sigma < 0 or step <= 0:
        raise ValueError("statistics need a positive count and step and non-negative spreads")
    untrimmed = np.empty(count)
    residual = np.empty(count)
    codes = np.empty(count, dtype=int)
    for index, seed in enumerate(range(first_seed, first_seed + count)):
        draw = np.random.default_rng(seed).standard_normal(2)
        untrimmed[index] = offset_sigma * draw[0]
        codes[index], residual[index] = trimmed_offset(untrimmed[index], step, comparator_sigma * draw[1])
    return untrimmed, residual, codes


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or non-finite set")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), index
