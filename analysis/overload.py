"""Recovery of the modulator from an overload burst."""

import numpy as np

# Quantizer step and X1 limit, in full scale
STEP = 0.25
X1_LIMIT = 0.25
# While |E| <= STEP/2, the 8-cycle mean of V - U is (E(n) - E(n-1) - E(n-8) + E(n-9))/8, so it
# stays within STEP/4. U is taken as integrator 1 samples it, half a period after the adder, which
# leaves only the second difference of that half-period offset, negligible for a tone in the band.
WINDOW = 8
TRACKING_LIMIT = STEP / 4


def levels(codes):
    """Output levels (2k - 7)/8 of the 3-bit codes, in full scale."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > 7:
        raise ValueError(f"codes must be integers 0 to 7, got {codes.min()} to {codes.max()}")
    return (2 * codes - 7) / 8


def moving_average(values):
    """Mean over each cycle and the WINDOW - 1 before it, from cycle WINDOW - 1 on."""
    return np.convolve(values, np.ones(WINDOW) / WINDOW, mode="valid")


def in_order(x1, codes, inputs):
    """Per cycle, from cycle WINDOW - 1 on: X1 within its limit and the codes following the input.

    x1 and inputs are differential and in full scale, x1 at the adder's sampling edge and inputs
    as integrator 1 samples them in the same cycle.
    """
    x1 = np.asarray(x1, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    output = levels(codes)
    if not x1.size == inputs.size == output.size:
        raise ValueError(f"{x1.size} X1 samples, {output.size} codes and {inputs.size} input samples")
    if x1.size < WINDOW:
        raise ValueError(f"{x1.size} cycles, fewer than the {WINDOW}-cycle window")
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(inputs))):
        raise ValueError("a sample is not finite")
    tracking = np.abs(moving_average(output) - moving_average(inputs)) <= TRACKING_LIMIT
    return (np.abs(x1[WINDOW - 1:]) < X1_LIMIT) & tracking


def recovery_cycles(x1, codes, inputs, burst):
    """Cycles from the end of the burst until the loop is in order and stays so to the end of the run.

    The loop must stay in order for at least WINDOW cycles. A run in which it never does gives the
    number of cycles after the burst plus one, more than any count that the run could show.
    """
    good = in_order(x1, codes, inputs)
    cycles = len(x1)
    if not WINDOW - 1 <= burst < cycles:
        raise ValueError(f"a burst of {burst} cycles in a {cycles}-cycle run: "
                         "it must fill a window and end inside the run")
    bad = np.flatnonzero(~good[burst - (WINDOW - 1):]) + burst
    recovered = bad[-1] + 1 if bad.size else burst
    if cycles - recovered < WINDOW:
        return cycles - burst + 1
    return int(recovered - burst)
