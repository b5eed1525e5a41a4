"""Behavioural model at a corner: block simulations, then SNDR over 65,536 cycles."""

import json
import os
import resource
import sys
import time
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from testbench import FULL_SCALE, ROOT, environment

sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
from input_branch import input_branch_parameters  # noqa: E402

from analysis.spectrum import sndr_hann_db  # noqa: E402
from model.adder_modulator import (CLOCK_HZ, Parameters, ideal_level, noise_budget, ota1_referral,  # noqa: E402
                                   run, tone)

CYCLES = 65536
TONE_BIN = 127
AMPLITUDE = 0.5 * FULL_SCALE
SEED = 1
# the sndr figure is the power mean over these noise draws, on the one mismatch draw of SEED
NOISE_SEEDS = range(1, 9)
DECISIONS = 3

# Mismatch sigmas from the kit's MIM figure, 0.47 %.um/sqrt(W.L): a DAC element is two 7.75 um
# units and the adder's X1 pair two 6.92 um units against U's one. The comparator's offset is drawn
# at the specification's 5 mV sigma, which the comparator's own row bounds.
DAC_SIGMA = 0.0047 / np.sqrt(2 * 7.75**2)
WEIGHT_SIGMA = 0.0047 / 6.92 * np.sqrt(1.5)
OFFSET_SIGMA = 5e-3


def corner_parameters(settings, measured):
    """The model's parameters at this corner, nominal and with one fixed-seed mismatch draw."""
    nominal = Parameters.from_blocks(measured, float(os.environ["SIGNOFF_TEMP"]))
    return nominal, nominal.with_mismatch(np.random.default_rng(SEED), DAC_SIGMA, WEIGHT_SIGMA, OFFSET_SIGMA)


def error_power(sndr_db):
    """In-band noise and distortion power (V^2, differential) behind an SNDR at AMPLITUDE."""
    return AMPLITUDE**2 / 2 * 10 ** (-sndr_db / 10)


def main():
    settings = environment()
    folder = Path(settings["dir"])
    measured = {**blocks.measure(settings), **input_branch_parameters(settings)}
    nominal, parameters = corner_parameters(settings, measured)

    started = time.process_time()
    adder_input, integrator_input = tone(CYCLES, AMPLITUDE, TONE_BIN / CYCLES)
    by_seed, x1_peaks = {}, []
    for seed in NOISE_SEEDS:
        codes, x1, x2 = run(adder_input, integrator_input, parameters, seed=seed)
        by_seed[seed] = sndr_hann_db(ideal_level(codes) / FULL_SCALE, TONE_BIN)
        x1_peaks.append(np.max(np.abs(x1)))
        if seed == SEED:
            kept = codes, x1, x2
    sndr = 10 * np.log10(AMPLITUDE**2 / 2 / np.mean([error_power(value) for value in by_seed.values()]))

    # what is left without noise: quantization, mismatch, finite gain, settling and the input branch
    quiet_codes, quiet_x1, _ = run(adder_input, integrator_input, replace(parameters, noise=False), seed=SEED)
    _, ideal_x1, _ = run(adder_input, integrator_input, replace(nominal, noise=False), seed=SEED)
    budget = {"quantization_and_distortion": error_power(sndr_hann_db(ideal_level(quiet_codes) / FULL_SCALE,
                                                                      TONE_BIN)),
              **noise_budget(parameters)}
    model_s = time.process_time() - started
    codes, x1, x2 = kept

    record = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
              for name, value in asdict(parameters).items()}
    (folder / "parameters.json").write_text(json.dumps({"blocks": measured, "model": record, "sndr_db": sndr,
                                                        "sndr_by_seed": by_seed, "noise_budget_v2": budget}, indent=1))
    np.savez(folder / "model.npz", codes=codes, x1=x1, x2=x2)

    for seed, value in by_seed.items():
        print(f"sndr_seed{seed}_db = {value:.2f}")
    print(f"sndr_lowest_db = {min(by_seed.values()):.2f}")
    print(f"sndr_db = {sndr:.2f}")
    # an unresolved harmonic prints the solver's floor as its bound, and the model leaves it out
    for order in (2, 3):
        print(f"input_hd{order}_db = {measured[f'input_hd{order}_db']:.1f}")
        print(f"input_hd{order}_resolved = {measured[f'input_hd{order}_resolved']:.0f}")
    print(f"input_floor_db = {measured['input_floor_db']:.1f}")
    total = sum(budget.values())
    for name, power in budget.items():
        print(f"noise_{name}_pct = {100 * power / total:.2f}")
    print(f"noise_total_uv = {1e6 * np.sqrt(total):.2f}")
    print(f"ota1_referral = {ota1_referral(parameters):.3f}")
    print(f"ota1_cp_ff = {1e15 * parameters.cp1:.0f}")
    print(f"model_swing1_pct = {100 * np.max(np.abs(x1)) / FULL_SCALE:.2f}")
    print(f"model_swing2_pct = {100 * np.max(np.abs(x2)) / FULL_SCALE:.2f}")

    # X1's peak against OTA1's linear range: the model clips at the 20 dB point and keeps the gain flat up to it
    most = 100 * max(x1_peaks) / FULL_SCALE
    print(f"model_swing1_most_pct = {most:.2f}")
    print(f"model_swing1_quiet_pct = {100 * np.max(np.abs(quiet_x1)) / FULL_SCALE:.2f}")
    print(f"model_swing1_ideal_pct = {100 * np.max(np.abs(ideal_x1)) / FULL_SCALE:.2f}")
    linear = 100 * measured["ota1_swing_1db_v"] / FULL_SCALE
    print(f"ota1_swing_1db_pct = {linear:.2f}")
    print(f"ota1_swing_20db_pct = {100 * measured['ota1_swing_v'] / FULL_SCALE:.2f}")
    print(f"ota1_swing_1db_margin_pct = {linear - most:.2f}")
    vdd = float(settings["vdd"])
    print(f"ota1_uw = {1e6 * vdd * measured['ota1_supply_a']:.2f}")
    print(f"ota2_uw = {1e6 * vdd * measured['ota2_supply_a']:.2f}")
    print(f"comparator_uw = {1e6 * vdd * measured['comparator_charge_c'] * DECISIONS * CLOCK_HZ:.2f}")
    print(f"model_s = {model_s:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time():.1f}")


if __name__ == "__main__":
    main()
