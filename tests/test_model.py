from dataclasses import replace

import numpy as np
import pytest

from analysis.spectrum import sndr_hann_db
from model.adder_modulator import (FULL_SCALE, OSR, Parameters, dwa_dac, ideal_level, input_branch, integrator1,
                                   integrator1_noise, noise_budget, ota1_referral, replay, rms_difference_pct,
                                   rms_error_pct, run, sar_quantizer, settle, tone)

CYCLES = 65536
BIN = 127


# spectra with known answers

def test_sndr_of_a_sine_in_known_white_noise():
    generator = np.random.default_rng(3)
    amplitude, sigma = 0.5, 1e-3
    n = np.arange(CYCLES)
    record = amplitude * np.sin(2 * np.pi * BIN * n / CYCLES) + generator.normal(0, sigma, CYCLES)
    noise_bins = (512 - 3 + 1) - 7
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * noise_bins / (CYCLES / 2)))
    assert sndr_hann_db(record, BIN) == pytest.approx(expected, abs=0.4)


def test_sndr_of_a_sine_with_a_known_harmonic():
    n = np.arange(CYCLES)
    record = 0.5 * np.sin(2 * np.pi * BIN * n / CYCLES) + 0.5e-3 * np.sin(2 * np.pi * 3 * BIN * n / CYCLES + 1.0)
    assert sndr_hann_db(record, BIN) == pytest.approx(60.0, abs=0.01)


def test_sndr_leaves_out_harmonics_beyond_the_band():
    n = np.arange(CYCLES)
    record = 0.5 * np.sin(2 * np.pi * BIN * n / CYCLES) + 0.5e-3 * np.sin(2 * np.pi * 5 * BIN * n / CYCLES)
    assert sndr_hann_db(record, BIN) > 150


def test_sndr_windows_a_tone_off_its_bin():
    # A tone 0.3 bin off its bin leaks past the tone bins by the window's sidelobes: 44.2 dB with
    # Hann, against 14 dB with none, 34 dB with Hamming and 57 dB with Blackman.
    n = np.arange(CYCLES)
    record = 0.5 * np.sin(2 * np.pi * (BIN + 0.3) * n / CYCLES)
    assert sndr_hann_db(record, BIN) == pytest.approx(44.2, abs=1.0)


@pytest.mark.parametrize("record", [np.zeros(500), np.full(CYCLES, np.nan), np.zeros((2, CYCLES))])
def test_sndr_refuses_a_bad_record(record):
    with pytest.raises(ValueError):
        sndr_hann_db(record, BIN)


def test_sndr_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        sndr_hann_db(np.zeros(CYCLES), 600)


# the model's blocks

def test_ideal_loop_follows_its_difference_equations():
    adder_input, integrator_input = tone(512, 0.4, 7 / 512)
    codes, x1, x2 = run(adder_input, integrator_input, Parameters())
    levels = ideal_level(codes)
    assert np.max(np.abs(x1[1:] - (x1[:-1] + integrator_input[:-1] - levels[:-1]))) < 1e-12
    assert np.max(np.abs(x2[1:] - (x2[:-1] + x1[:-1]))) < 1e-12
    y = adder_input + 2 * x1 + x2
    clear = np.abs(y / (FULL_SCALE / 4) - np.round(y / (FULL_SCALE / 4))) > 1e-9
    ideal = np.clip(np.floor(y / (FULL_SCALE / 4)) + 4, 0, 7).astype(int)
    assert clear.sum() > 400
    assert np.array_equal(codes[clear], ideal[clear])


def test_ideal_loop_shapes_its_error_by_the_second_difference():
    # V = NTF (U + E) + (1 - NTF) U', with U' the input half a period later and NTF = (1 - 1/z)^2
    adder_input, integrator_input = tone(2048, 0.3, 11 / 2048)
    codes, x1, x2 = run(adder_input, integrator_input, Parameters())
    v = ideal_level(codes)
    e = v - (adder_input + 2 * x1 + x2)
    shaped = adder_input + e
    predicted = (shaped[2:] - 2 * shaped[1:-1] + shaped[:-2]) + 2 * integrator_input[1:-1] - integrator_input[:-2]
    assert np.max(np.abs(v[2:] - predicted)) < 1e-9


def test_ideal_loop_sndr_is_its_quantization_limit():
    adder_input, integrator_input = tone(CYCLES, 0.5 * FULL_SCALE, BIN / CYCLES)
    codes, x1, _ = run(adder_input, integrator_input, Parameters())
    assert 89 < sndr_hann_db(ideal_level(codes) / FULL_SCALE, BIN) < 93
    assert np.max(np.abs(x1)) / FULL_SCALE <= 0.25


def test_finite_gain_leaks_the_integrator():
    p = Parameters(gain1=100.0)
    state = 0.1
    for _ in range(10):
        state = integrator1(state, 0.0, 0.0, p)
    pole = (1 + 1 / 100) / (1 + (1 + (p.cs1 + 7 * p.cd) / p.cf1) / 100)
    assert state == pytest.approx(0.1 * pole**10, rel=1e-12)
    assert state < 0.1 * 0.85


def test_settling_is_exponential_below_the_slew_limit():
    assert settle(0.1, 10e-9, 1e9, 30e-9) == pytest.approx(0.1 * (1 - np.exp(-3)), rel=1e-12)
    assert settle(-0.1, 10e-9, 1e9, 30e-9) == pytest.approx(-0.1 * (1 - np.exp(-3)), rel=1e-12)


def test_settling_slews_a_large_step():
    # 0.4 V at 1 V/us with tau 10 ns: 390 ns of slewing, then 10 ns of the tail
    assert settle(0.4, 10e-9, 1e6, 400e-9) == pytest.approx(0.4 - 1e6 * 10e-9 * np.exp(-1), rel=1e-9)
    assert settle(-0.4, 10e-9, 1e6, 100e-9) == pytest.approx(-0.1, rel=1e-12)


def test_clipping_holds_the_swing():
    p = Parameters(swing1=0.3)
    assert integrator1(0.25, 0.2, 0.0, p) == pytest.approx(0.3)
    assert integrator1(-0.25, -0.2, 0.0, p) == pytest.approx(-0.3)


def test_quantizer_thresholds_and_offset():
    p = Parameters()
    assert [sar_quantizer(y, p) for y in (-0.61, -0.41, -0.39, -0.01, 0.01, 0.19, 0.21, 0.59, 0.61)] == [0, 1, 2, 3, 4, 4, 5, 6, 7]
    # +2 mV at the comparator is +8 mV in Y with no attenuation, and +10 mV at 0.8
    assert sar_quantizer(0.007, Parameters(comparator_offset=2e-3)) == 3
    assert sar_quantizer(0.009, Parameters(comparator_offset=2e-3)) == 4
    assert sar_quantizer(0.009, Parameters(comparator_offset=2e-3, attenuation=0.8)) == 3


def test_dwa_rotates_and_weights_its_elements():
    errors = np.array([0.01, 0, 0, 0, 0, 0, 0])
    p = Parameters(dac_errors=errors)
    level, pointer = dwa_dac(3, 5, p)
    assert pointer == 1
    assert level == pytest.approx(0.1 * (3 - 4) + 0.1 * 0.01)
    level, _ = dwa_dac(3, 1, p)
    assert level == pytest.approx(0.1 * (3 - 4) - 0.1 * 0.01)


def test_integrator1_ktc_noise_matches_its_budget():
    # 4kT/Cs1 (1 + 7/8) in the band at 300 K: 15.6 uV
    p = Parameters(noise=True, temperature_k=300.0)
    assert integrator1_noise(p) / np.sqrt(OSR) == pytest.approx(15.6e-6, rel=0.01)


def test_noise_repeats_with_its_seed():
    adder_input, integrator_input = tone(256, 0.4, 3 / 256)
    p = Parameters(noise=True, comparator_noise=1e-3)
    first = run(adder_input, integrator_input, p, seed=5)[0]
    assert np.array_equal(first, run(adder_input, integrator_input, p, seed=5)[0])


# the replay

def test_replay_of_the_model_itself_has_no_error():
    adder_input, integrator_input = tone(256, 0.4, 3 / 256)
    codes, x1, x2 = run(adder_input, integrator_input, Parameters())
    model1, model2, replayed = replay(integrator_input, codes, x1, x2, Parameters())
    assert replayed.sum() == 256 - 32
    assert np.max(np.abs(model1 - x1)) < 1e-12
    assert np.max(np.abs(model2 - x2)) < 1e-12


def test_replay_reloads_every_eight_cycles():
    adder_input, integrator_input = tone(64, 0.4, 3 / 256)
    codes, x1, x2 = run(adder_input, integrator_input, Parameters())
    model1, _, _ = replay(integrator_input, codes, x1 + 0.01, x2, Parameters())
    assert model1[8] == pytest.approx(x1[8] + 0.01)


def test_replay_refuses_unequal_records():
    with pytest.raises(ValueError):
        replay(np.zeros(10), np.zeros(9, dtype=int), np.zeros(10), np.zeros(10), Parameters())


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_rms_error_in_both_directions(scale):
    transistors = np.sin(np.arange(100))
    mask = np.ones(100, dtype=bool)
    assert rms_error_pct(scale * transistors, transistors, mask) == pytest.approx(10.0, rel=1e-9)


def test_rms_error_refuses_an_empty_mask():
    with pytest.raises(ValueError):
        rms_error_pct(np.ones(5), np.ones(5), np.zeros(5, dtype=bool))


# the difference figure against a run the model made with block figures of a corner (ff_hot)

CORNER = Parameters(cp1=0.12e-12, gain1=1634, tau1=22e-9, slew1=13e6, swing1=1.1,
                    gain2=1500, tau2=18e-9, slew2=8.5e6, swing2=1.08)


def replayed_figures(p, shifted=False):
    adder_input, integrator_input = tone(256, 0.4, 5e3 / 1.28e6)
    codes, x1, x2 = run(adder_input, integrator_input, CORNER)
    model1, model2, mask = replay(adder_input if shifted else integrator_input, codes, x1, x2, p)
    return ([rms_difference_pct(model, run_x, mask) for model, run_x in ((model1, x1), (model2, x2))],
            [rms_error_pct(model, run_x, mask) for model, run_x in ((model1, x1), (model2, x2))])


def test_difference_separates_measured_from_ideal_and_shifted():
    # The measured figures carry errors as large as their benches allow: 3 dB of gain, 20 % of tau and slew.
    measured = replace(CORNER, gain1=CORNER.gain1 / 10 ** (3 / 20), gain2=CORNER.gain2 * 10 ** (3 / 20),
                       tau1=1.2 * CORNER.tau1, slew1=0.8 * CORNER.slew1, tau2=0.8 * CORNER.tau2,
                       slew2=1.2 * CORNER.slew2)
    close, _ = replayed_figures(measured)
    ideal, _ = replayed_figures(Parameters())
    shifted, shifted_ratio = replayed_figures(CORNER, shifted=True)
    for integrator in (0, 1):
        assert close[integrator] < ideal[integrator] / 2
        assert ideal[integrator] < 1
    assert shifted[0] > 10
    # the ratio of RMS values keeps X1 of the shifted input within its 10 % row
    assert shifted_ratio[0] < 2


def test_difference_of_a_scaled_copy():
    transistors = np.sin(np.arange(100))
    mask = np.ones(100, dtype=bool)
    assert rms_difference_pct(0.9 * transistors, transistors, mask) == pytest.approx(10.0, rel=1e-9)
    assert rms_difference_pct(np.roll(transistors, 1), transistors, mask) > 50


# noise referral, budget and the input branch

def test_ota1_referral_leaves_out_the_summing_node():
    assert ota1_referral(Parameters(cp1=0.4e-12)) == pytest.approx(1.875)
    assert ota1_referral(Parameters(cp1=0.0)) == pytest.approx(1.875)


def test_ota1_noise_scales_with_the_referral_squared():
    p = Parameters(noise=True, temperature_k=300.0, tau1=20e-9, ota1_noise_inband_v2=4e-10,
                   ota1_noise_white_v2_per_hz=5e-16)
    budget = noise_budget(p)
    assert budget["ota1_flicker"] == pytest.approx(1.875**2 * (4e-10 - 5e-16 * (10e3 - 10)), rel=1e-9)
    assert budget["ota1_thermal"] == pytest.approx(1.875**2 * 5e-16 / (4 * 20e-9) / OSR, rel=1e-9)
    assert integrator1_noise(p) ** 2 / OSR == pytest.approx(budget["ktc1"] + budget["ota1_flicker"]
                                                           + budget["ota1_thermal"], rel=1e-9)


def test_input_branch_harmonics():
    # a2 u^2 at amplitude A puts a2 A/2 of the tone at 2f, a3 u^3 puts a3 A^2/4 at 3f
    amplitude, cycles = 0.4, 4096
    u = amplitude * np.sin(2 * np.pi * 16 * np.arange(cycles) / cycles)
    spectrum = np.abs(np.fft.rfft(input_branch(u, Parameters(input_a2=1e-3, input_a3=-2e-3)))) / (cycles / 2)
    assert spectrum[32] / spectrum[16] == pytest.approx(1e-3 * amplitude / 2, rel=1e-3)
    assert spectrum[48] / spectrum[16] == pytest.approx(2e-3 * amplitude**2 / 4, rel=1e-2)
