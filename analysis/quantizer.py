"""Quantizer transfer: conversions read from a run, their ideal codes, and the search for a threshold."""

import numpy as np

from analysis.waveforms import SimulationOutputError, codes_at, crossings, sample_at

# thresholds of Y lie at j * STEP for j = -3 .. 3 (differential volts)
STEP = 0.2
THRESHOLDS = np.arange(-3, 4)


def conversions(table, vdd, count, period, skip=2):
    """Sampling edge, top-plate voltage before the first decision, code and conversion time of each conversion.

    The conversions start at the CLK falls after the first `skip` (reset) cycles. The top plates are read
    half a nanosecond before the first comparator clock, the code on DOUT 5 ns before the next CLK fall,
    and the time runs from the sampling edge to the third READY rise.
    """
    time = table["time"]
    half = vdd / 2
    # the clock buffer starts from zero node voltages, so edges are counted after 50 ns
    falls = crossings(time, table["v(clk)"], half, rising=False)
    falls = falls[falls > 50e-9][skip:skip + count]
    if falls.size < count:
        raise SimulationOutputError(f"only {falls.size} of {count} conversions were simulated")
    clocks = crossings(time, table["v(cmpclk)"], half, rising=True)
    readies = crossings(time, table["v(ready)"], half, rising=True)
    top = table["v(xdut.topn)"] - table["v(xdut.topp)"]
    records = []
    for number, edge in enumerate(falls):
        window = (edge + 1e-9, edge + period / 2)
        first = clocks[(clocks > window[0]) & (clocks < window[1])]
        ready = readies[(readies > window[0]) & (readies < window[1])]
        if first.size == 0 or ready.size < 3:
            raise SimulationOutputError(f"conversion {number} at {edge:.4e} s made {ready.size} decisions, not 3")
        code = codes_at(time, [table["v(dout2)"], table["v(dout1)"], table["v(dout0)"]], [edge + period - 5e-9], half)
        records.append({"edge": edge, "top": float(sample_at(time, top, [first[0] - 0.5e-9])[0]),
                        "code": int(code[0]), "time": ready[2] - edge})
    return records


def clocks_per_conversion(time, clock, edges, period, level):
    """Comparator clocks counted from each sampling edge to the next one (a period after the last)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise SimulationOutputError("no sampling edge to count comparator clocks from")
    if edges[-1] + period > time[-1]:
        raise SimulationOutputError("the run ends inside the last conversion's period")
    rises = crossings(time, clock, level, rising=True)
    ends = np.append(edges[1:], edges[-1] + period)
    return np.array([np.count_nonzero((rises > start) & (rises < end)) for start, end in zip(edges, ends)])


def top_gain(inputs, tops):
    """Least-squares slope of the sampled top-plate voltage against the input Y."""
    inputs = np.asarray(inputs, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise ValueError("the gain needs at least two different inputs")
    return float(np.polyfit(inputs, tops, 1)[0])


def ideal_code(top, gain, offset):
    """Code of a top-plate voltage against the thresholds gain * j * STEP, all shifted by the common offset."""
    return int(np.sum(top > gain * STEP * THRESHOLDS + offset))


def near_threshold(top, gain, offset, guard):
    """True where the top-plate voltage lies within guard of a threshold."""
    return bool(np.any(np.abs(top - (gain * STEP * THRESHOLDS + offset)) < guard))


def wrong_codes(tops, codes, gain, offset, guard):
    """Conversions whose code differs from the ideal one, leaving out those within guard of a threshold."""
    if len(tops) != len(codes):
        raise ValueError(f"{len(tops)} top-plate samples for {len(codes)} codes")
    return sum(1 for top, code in zip(tops, codes)
               if not near_threshold(top, gain, offset, guard) and code != ideal_code(top, gain, offset))


def bisect_threshold(decide, low, high, steps):
    """Bisects the input at which a decision turns from 0 to 1, between low and high.

    decide(x) returns the decision and the quantity measured with it (the top-plate voltage). The
    result is the mean of that quantity at the last inputs on either side of the threshold. Both
    sides must have been seen, or the threshold lies outside [low, high] and the search fails.
    """
    below_value = above_value = None
    for _ in range(steps):
        middle = (low + high) / 2
        decision, value = decide(middle)
        if decision:
            high, above_value = middle, value
        else:
            low, below_value = middle, value
    if below_value is None or above_value is None:
        raise SimulationOutputError(f"the decision does not change between {low:g} and {high:g}")
    return (below_value + above_value) / 2
