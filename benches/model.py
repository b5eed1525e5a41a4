"""Behavioural model at a corner: block simulations, then SNDR over 65,536 cycles."""

import json
import os
import resource
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from testbench import FULL_SCALE, ROOT, environment

sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402

from analysis.spectrum import sndr_hann_db  # noqa: E402
from model.adder_modulator import CLOCK_HZ, Parameters, ideal_level, run, tone  # noqa: E402

CYCLES = 65536
TONE_BIN = 127
AMPLITUDE = 0.5 * FULL_SCALE
SEED = 1
DECISIONS = 3

# Mismatch sigmas from the kit's MIM figure, 0.47 %.um/sqrt(W.L): a DAC element is two 7.75 um
# units and the adder's X1 pair two 6.92 um units against U's one. The comparator's offset is drawn
# at the specification's 5 mV sigma, which the comparator's own row bounds.
DAC_SIGMA = 0.0047 / np.sqrt(2 * 7.75**2)
WEIGHT_SIGMA = 0.0047 / 6.92 * np.sqrt(1.5)
OFFSET_SIGMA = 5e-3


def corner_parameters(settings, measured):
    """The model's parameters at this corner, with one fixed-seed mismatch draw."""
    nominal = Parameters.from_blocks(measured, float(os.environ["SIGNOFF_TEMP"]))
    return nominal.with_mismatch(np.random.default_rng(SEED), DAC_SIGMA, WEIGHT_SIGMA, OFFSET_SIGMA)


def main():
    settings = environment()
    folder = Path(settings["dir"])
    measured = blocks.measure(settings)
    parameters = corner_parameters(settings, measured)

    started = time.process_time()
    adder_input, integrator_input = tone(CYCLES, AMPLITUDE, TONE_BIN / CYCLES)
    codes, x1, x2 = run(adder_input, integrator_input, parameters, seed=SEED)
    sndr = sndr_hann_db(ideal_level(codes) / FULL_SCALE, TONE_BIN)
    model_s = time.process_time() - started

    record = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
              for name, value in asdict(parameters).items()}
    (folder / "parameters.json").write_text(json.dumps({"blocks": measured, "model": record}, indent=1))
    np.savez(folder / "model.npz", codes=codes, x1=x1, x2=x2)

    print(f"sndr_db = {sndr:.2f}")
    print(f"model_swing1_pct = {100 * np.max(np.abs(x1)) / FULL_SCALE:.2f}")
    print(f"model_swing2_pct = {100 * np.max(np.abs(x2)) / FULL_SCALE:.2f}")
    vdd = float(settings["vdd"])
    print(f"ota1_uw = {1e6 * vdd * measured['ota1_supply_a']:.2f}")
    print(f"ota2_uw = {1e6 * vdd * measured['ota2_supply_a']:.2f}")
    print(f"comparator_uw = {1e6 * vdd * measured['comparator_charge_c'] * DECISIONS * CLOCK_HZ:.2f}")
    print(f"model_s = {model_s:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time():.1f}")


if __name__ == "__main__":
    main()
