"""Whole modulator on transistors for 256 cycles: SINAD and integrator swings."""

import os
import resource

import numpy as np

from testbench import FULL_SCALE, PERIOD, SAVED, TONE_HZ, deck, environment, read_table, sampled, simulate

from analysis.spectrum import sinad_db
from analysis.waveforms import swing_pct

# 256 cycles in sign-off; a shorter run for debugging a corner (make modulator-debug) sets it lower
CYCLES = int(os.environ.get("MODULATOR_CYCLES", "256"))


def main():
    settings = environment()
    folder = simulate(settings, deck(settings, CYCLES, "cells/controller_cosim.spice"), "modulator")
    table = read_table(folder / "table.txt", SAVED)
    edges, x1, x2, codes = sampled(table, float(settings["vdd"]), CYCLES)
    np.savez(folder / "samples.npz", edges=edges, x1=x1, x2=x2, codes=codes)
    print(f"sinad_db = {sinad_db(codes, TONE_HZ, 1 / PERIOD):.3f}")
    print(f"swing1_pct = {swing_pct(x1, FULL_SCALE):.3f}")
    print(f"swing2_pct = {swing_pct(x2, FULL_SCALE):.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
