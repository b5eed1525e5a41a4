"""Whole modulator on transistors through a 0 dBFS burst: cycles to recover at -6 dBFS."""

import resource

import numpy as np

from testbench import (FULL_SCALE, PERIOD, SAVED, START, TONE_HZ, deck, environment, integrator_inputs, read_table,
                       sampled, simulate, solver_options)

from analysis.overload import recovery_cycles

CYCLES = 32
BURST = 8
# Peak of each pin's swing: 0 dBFS in the burst, -6 dBFS after it
LOUD, NORMAL = 0.4, 0.2
# The amplitude drops early in Phi1 of the first cycle after the burst, after integrator 1 has
# sampled the last loud input and well before the adder samples the next one.
DROP = START + (BURST + 0.15) * PERIOD
EDGE = 2e-9
SAVED_HERE = [*SAVED, "v(xdut.ph2e)", "v(inp)", "v(inn)"]
# ngspice's default chgtol of 10 fC. The recovery is counted against a 25 % FS bound, far above the
# sub-millivolt moves of X2 that keep the 256-cycle runs at 1 fC: side by side at ss_cold both gave
# 14 cycles, at 517.4 s of CPU against 850.4 s.
OVERLOAD_OPTIONS = solver_options(chgtol="1e-14")


def input_sources():
    """Deck lines for INP and INN: a 5 kHz cosine from its peak at START, with a piecewise-linear
    copy of it on top until DROP."""
    times = np.concatenate([[0.0], START + np.arange(BURST + 1) * PERIOD, [DROP]])
    burst = (LOUD - NORMAL) * np.cos(2 * np.pi * TONE_HZ * np.maximum(times - START, 0))
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = " ".join(f"{time:.6e} {sign * value:.6f}" for time, value in zip(times, burst))
        lines.append(f"vin{side} source_{side} burst_{side} sin(0.9 {sign * NORMAL} {TONE_HZ} {START} 0 90)")
        lines.append(f"vburst{side} burst_{side} 0 pwl({points} {DROP + EDGE:.6e} 0)")
    return "\n".join(lines)


def main():
    settings = environment()
    vdd = float(settings["vdd"])
    text = deck(settings, CYCLES + 1, "cells/controller_cosim.spice", saved=SAVED_HERE, sources=input_sources(),
                options=OVERLOAD_OPTIONS)
    folder = simulate(settings, text, "overload")
    table = read_table(folder / "table.txt", SAVED_HERE)

    # DOUT is read at the CLK fall after the one at which its input was sampled, so each cycle's
    # code comes from the next reading.
    try:
        edges, x1, x2, readings = sampled(table, vdd, CYCLES + 1)
        edges, x1, x2, codes = edges[:-1], x1[:-1], x2[:-1], readings[1:]
        inputs = integrator_inputs(table, edges, vdd)
        np.savez(folder / "samples.npz", edges=edges, x1=x1, x2=x2, codes=codes, inputs=inputs)
        recovery = recovery_cycles(x1 / FULL_SCALE, codes, inputs / FULL_SCALE, BURST)
    except ValueError as error:
        raise SystemExit(f"overload: {error}") from None
    print(f"recovery_cycles = {recovery}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
