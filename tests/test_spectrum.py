import numpy as np
import pytest

from analysis.spectrum import code_levels, fit_sine, sinad_db, sinad_of_levels, sinc3_decimate

CLOCK_HZ = 1.28e6


def test_code_levels_are_odd_eighths():
    assert code_levels(np.array([0, 7, 3, 4])) == pytest.approx([-7 / 8, 7 / 8, -1 / 8, 1 / 8])


@pytest.mark.parametrize("codes", [np.array([0, 8]), np.array([-1, 2]), np.array([0.5, 1.0]), np.array([], dtype=int)])
def test_code_levels_refuse_bad_codes(codes):
    with pytest.raises(ValueError):
        code_levels(codes)


def test_sinc3_passes_dc_and_decimates():
    out = sinc3_decimate(np.full(64, 0.25), 8)
    assert out.size == 8
    assert out[3:] == pytest.approx(0.25)


def test_sinc3_refuses_short_input():
    with pytest.raises(ValueError):
        sinc3_decimate(np.zeros(10), 8)


def test_fit_sine_finds_amplitude_and_offset():
    n = np.arange(200)
    amplitude, _, offset, residual = fit_sine(0.1 + 0.3 * np.sin(2 * np.pi * 0.013 * n + 0.7), 0.013)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert offset == pytest.approx(0.1, rel=1e-9)
    assert np.max(np.abs(residual)) < 1e-12


def test_fit_sine_refuses_nan():
    with pytest.raises(ValueError):
        fit_sine(np.array([0.0, 1.0, np.nan, 0.0, 1.0]), 0.1)


def sinc3_gain(frequency):
    x = np.pi * frequency / CLOCK_HZ
    return (np.sin(8 * x) / (8 * np.sin(x))) ** 3


@pytest.mark.parametrize("ratio_db", [20.0, 46.0])
def test_sinad_of_two_tones(ratio_db):
    # A second tone at three times the frequency is the whole residual, so SINAD is the amplitude
    # ratio after the filter's droop at the two frequencies.
    time = np.arange(8192) / CLOCK_HZ
    big, small = 0.5, 0.5 / 10 ** (ratio_db / 20)
    levels = big * np.sin(2 * np.pi * 5e3 * time) + small * np.sin(2 * np.pi * 15e3 * time + 0.3)
    expected = ratio_db + 20 * np.log10(sinc3_gain(5e3) / sinc3_gain(15e3))
    assert sinad_of_levels(levels, 5e3, CLOCK_HZ) == pytest.approx(expected, abs=0.02)


def test_sinad_falls_6_db_when_the_error_doubles():
    time = np.arange(8192) / CLOCK_HZ
    tone = 0.5 * np.sin(2 * np.pi * 5e3 * time)
    error = 0.005 * np.sin(2 * np.pi * 20e3 * time)
    once = sinad_of_levels(tone + error, 5e3, CLOCK_HZ)
    twice = sinad_of_levels(tone + 2 * error, 5e3, CLOCK_HZ)
    assert once - twice == pytest.approx(20 * np.log10(2), abs=0.05)


def test_sinad_of_codes_matches_their_levels():
    codes = np.array([3, 4, 5, 4, 3, 2, 3, 4] * 64)
    assert sinad_db(codes, 5e3, CLOCK_HZ) == pytest.approx(sinad_of_levels(code_levels(codes), 5e3, CLOCK_HZ))


def ideal_loop(cycles, amplitude=0.5, tone_hz=5e3):
    """Ideal second-order feed-forward loop in units of full scale, input sampled half a period later by integrator 1."""
    x1 = x2 = 0.0
    codes, peak1 = [], 0.0
    for n in range(cycles):
        u = amplitude * np.sin(2 * np.pi * tone_hz * n / CLOCK_HZ)
        y = u + 2 * x1 + x2
        code = int(np.clip(np.floor(y / 0.25) + 4, 0, 7))
        codes.append(code)
        peak1 = max(peak1, abs(x1))
        u_late = amplitude * np.sin(2 * np.pi * tone_hz * (n + 0.5) / CLOCK_HZ)
        x1, x2 = x1 + u_late - (2 * code - 7) / 8, x2 + x1
    return np.array(codes), peak1


def test_ideal_loop_gives_the_planned_sinad_and_swing():
    # The ideal loop gives 51.7 to 52 dB, and a first-integrator peak of 22.1 to 24.6% of full scale
    # depending on the tone's phase (architecture, Budgets and Figures).
    codes, peak1 = ideal_loop(256)
    assert 51.5 <= sinad_db(codes, 5e3, CLOCK_HZ) <= 52.2
    assert 22.0 <= 100 * peak1 <= 24.6


def test_stuck_lsb_loses_sinad():
    codes, _ = ideal_loop(256)
    assert sinad_db(codes & 6, 5e3, CLOCK_HZ) < 48
