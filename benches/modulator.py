"""Whole modulator on transistors for 256 cycles: SINAD, integrator swings and the model's replay."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from testbench import (FULL_SCALE, PERIOD, ROOT, SAVED, TONE_HZ, deck, environment, integrator_inputs, read_table,
                       sampled, simulate)

sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402

from analysis.quantizer import clocks_per_conversion  # noqa: E402
from analysis.spectrum import sinad_db  # noqa: E402
from analysis.waveforms import SimulationOutputError, swing_pct  # noqa: E402
from model.adder_modulator import Parameters, replay, rms_difference_pct, rms_error_pct  # noqa: E402

# 256 cycles in sign-off; a shorter run for debugging a corner (make modulator-debug) sets it lower
CYCLES = int(os.environ.get("MODULATOR_CYCLES", "256"))
# MODULATOR_SAVE adds vectors to a debugging run's table (make modulator-debug SAVE="v(xdut.ready) ...")
SAVED_HERE = [*SAVED, "v(xdut.ph2e)", "v(inp)", "v(inn)", "v(xdut.cmpclk)", *os.environ.get("MODULATOR_SAVE", "").split()]


def replay_parameters(settings):
    """The integrators' parameters from this bench's own block simulations at its corner."""
    measured = {**blocks.ota_parameters(settings), **blocks.integrator_parameters(settings)}
    return Parameters(
        cp1=measured["ota1_cp_f"],
        gain1=10 ** (measured["ota1_gain_db"] / 20), tau1=measured["int1_tau_s"],
        slew1=measured["int1_slew_v_per_s"], swing1=measured["ota1_swing_v"],
        gain2=10 ** (measured["ota2_gain_db"] / 20), tau2=measured["int2_tau_s"],
        slew2=measured["int2_slew_v_per_s"], swing2=measured["ota2_swing_v"],
    )


def main():
    settings = environment()
    vdd = float(settings["vdd"])

    # The replay's block simulations run beside the long one, so they add nothing to its wall time
    with ThreadPoolExecutor(max_workers=1) as pool:
        parameters = pool.submit(replay_parameters, settings)

        # One cycle more than the record, since each code is read at the CLK fall after its own edge
        folder = simulate(settings, deck(settings, CYCLES + 1, "cells/controller_cosim.spice", saved=SAVED_HERE),
                          "modulator")
        parameters = parameters.result()
    table = read_table(folder / "table.txt", SAVED_HERE)
    edges, x1, x2, readings = sampled(table, vdd, CYCLES + 1)
    edges, x1, x2 = edges[:CYCLES], x1[:CYCLES], x2[:CYCLES]
    codes = readings[1:]
    try:
        inputs = integrator_inputs(table, edges, vdd)
    except SimulationOutputError as error:
        raise SystemExit(f"modulator: {error}") from None
    clocks = clocks_per_conversion(table["time"], table["v(xdut.cmpclk)"], edges, PERIOD, vdd / 2)
    np.savez(folder / "samples.npz", edges=edges, x1=x1, x2=x2, codes=codes, inputs=inputs, clocks=clocks)

    if CYCLES >= 64:
        print(f"sinad_db = {sinad_db(readings[:CYCLES], TONE_HZ, 1 / PERIOD):.3f}")
    else:
        print(f"modulator: no SINAD from {CYCLES} cycles, fewer than 64", file=sys.stderr)
    print(f"swing1_pct = {swing_pct(x1, FULL_SCALE):.3f}")
    print(f"swing2_pct = {swing_pct(x2, FULL_SCALE):.3f}")
    print(f"comparator_clocks_fewest = {clocks.min()}")
    print(f"comparator_clocks_most = {clocks.max()}")

    model1, model2, replayed = replay(inputs, codes, x1, x2, parameters)
    np.savez(folder / "replay.npz", x1=model1, x2=model2, replayed=replayed)
    print(f"int1_rms_error_pct = {rms_error_pct(model1, x1, replayed):.3f}")
    print(f"int2_rms_error_pct = {rms_error_pct(model2, x2, replayed):.3f}")
    print(f"int1_rms_difference_pct = {rms_difference_pct(model1, x1, replayed):.3f}")
    print(f"int2_rms_difference_pct = {rms_difference_pct(model2, x2, replayed):.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
