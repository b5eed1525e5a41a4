import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from blocks import (adder_figures, band_power, comparator_figures, comparator_noise, falloff_points,  # noqa: E402
                    integrator_figures, largest_slope, ota_figures, printed_values, step_figures, sweep_gain, swing,
                    tail_time_constant, white_floor)
from analysis.waveforms import SimulationOutputError  # noqa: E402

TAU = 20e-9
VDD = 1.8


def settling_step(time, step=0.4, slew=1.2e7, kick=0.0, before=-0.2):
    """A step that slews at a fixed rate, then settles exponentially with TAU, from time zero.

    kick, when given, first throws the output away from its target for 1 ns.
    """
    linear = step - np.sign(step) * slew * TAU
    ramp_end = abs(linear) / slew
    output = np.where(time < ramp_end, np.sign(step) * slew * time,
                      step - np.sign(step) * slew * TAU * np.exp(-(time - ramp_end) / TAU))
    output = np.where(time < 0, 0.0, output)
    if kick:
        output = output - np.sign(step) * kick * np.clip(1 - np.abs(time - 1e-9) / 1e-9, 0, None)
    return before + output


# tail fit

def test_tail_fit_finds_the_time_constant():
    time = np.arange(0, 400e-9, 1e-9)
    error = 1.5 * np.exp(-time / TAU)
    assert tail_time_constant(time, error) == pytest.approx(TAU, rel=0.01)


def test_tail_fit_tells_a_factor_of_two():
    time = np.arange(0, 400e-9, 1e-9)
    assert tail_time_constant(time, np.exp(-time / (2 * TAU))) == pytest.approx(2 * TAU, rel=0.01)


def test_tail_fit_ignores_an_early_overshoot():
    time = np.arange(0, 400e-9, 1e-9)
    error = np.exp(-time / TAU) * np.where(time < 30e-9, -3.0, 1.0)
    assert tail_time_constant(time, error) == pytest.approx(TAU, rel=0.01)


def test_a_step_that_never_settles_fails():
    time = np.arange(0, 400e-9, 1e-9)
    with pytest.raises(SimulationOutputError):
        tail_time_constant(time, np.full(time.size, 0.02))


def test_step_figures_of_a_slewing_step():
    time = np.arange(-50e-9, 2e-6, 0.5e-9)
    output = settling_step(time)
    figures = step_figures(time, output, 0.0, 1.99e-6)
    assert figures["tau_s"] == pytest.approx(TAU, rel=0.01)
    assert figures["slew_v_per_s"] == pytest.approx(1.2e7, rel=0.01)
    assert figures["step_v"] == pytest.approx(0.4, rel=1e-6)
    ramp_end = (0.4 - 1.2e7 * TAU) / 1.2e7
    missing = 1.2e7 * TAU * np.exp(-(385e-9 - ramp_end) / TAU) / 0.4
    assert figures["step_error"] == pytest.approx(missing, rel=0.01)


# slew

def test_slope_of_a_known_ramp():
    time = np.linspace(0, 100e-9, 301)
    assert largest_slope(time, 3e7 * time) == pytest.approx(3e7, rel=1e-6)


def test_slope_of_a_falling_ramp_with_flat_ends():
    time = np.linspace(0, 200e-9, 801)
    signal = np.clip(0.5 - 2e7 * (time - 50e-9), -0.5, 0.5)
    assert largest_slope(time, signal) == pytest.approx(2e7, rel=1e-3)


@pytest.mark.parametrize("step, slew", [(0.4, 1.2e7), (-0.2, 5e6)])
def test_switch_kick_is_not_taken_as_slew(step, slew):
    time = np.arange(-50e-9, 2e-6, 0.25e-9)
    output = settling_step(time, step=step, slew=slew, kick=0.15)
    figures = step_figures(time, output, 0.0, 1.99e-6)
    assert figures["slew_v_per_s"] == pytest.approx(slew, rel=0.01)
    assert figures["tau_s"] == pytest.approx(TAU, rel=0.01)


# swing

def cubic_sweep(gain, negative, positive):
    """A DC sweep whose input is vout / gain + c vout^3, with c set on each side for the given -20 dB points.

    The small-signal gain is 1 / (1 / gain + 3 c vout^2), which is a tenth of gain at vout^2 = 3 / (gain c).
    """
    vout = np.linspace(-2.0, 2.0, 401)
    c = np.where(vout < 0, 3 / (gain * negative ** 2), 3 / (gain * positive ** 2))
    return vout / gain + c * vout ** 3, vout


def test_swing_from_a_known_gain_curve():
    vin, vout = cubic_sweep(2000, 1.1, 1.3)
    negative, positive = falloff_points(vout, sweep_gain(vin, vout))
    assert negative == pytest.approx(-1.1, abs=0.01)
    assert positive == pytest.approx(1.3, abs=0.01)
    assert swing(vout, sweep_gain(vin, vout)) == pytest.approx(1.1, abs=0.01)


def test_swing_takes_the_worse_sign():
    vin, vout = cubic_sweep(2000, 1.4, 0.9)
    assert swing(vout, sweep_gain(vin, vout)) == pytest.approx(0.9, abs=0.01)


def test_swing_from_a_gain_given_directly():
    vout = np.linspace(1.5, -1.5, 301)
    gain = 1000 / (1 + np.where(vout > 0, vout / 0.7, vout / 0.6) ** 4)
    negative, positive = falloff_points(vout, gain)
    assert negative == pytest.approx(-0.6 * 3 ** 0.5, abs=0.005)
    assert positive == pytest.approx(0.7 * 3 ** 0.5, abs=0.005)


def test_swing_beyond_the_sweep_fails():
    vin, vout = cubic_sweep(2000, 3.0, 3.0)
    with pytest.raises(SimulationOutputError):
        swing(vout, sweep_gain(vin, vout))


# noise

def test_noise_power_of_white_and_flicker():
    frequency = np.logspace(0, 8, 161)
    white, flicker = 6e-16, 7.8e-11
    density = white + flicker / frequency
    expected = white * (10e3 - 10) + flicker * np.log(1e3)
    assert band_power(frequency, density, 10, 10e3) == pytest.approx(expected, rel=1e-3)


def test_noise_power_between_grid_points():
    frequency = np.logspace(0, 8, 97)
    density = np.full(frequency.size, 1e-16)
    assert band_power(frequency, density, 13, 7e3) == pytest.approx(1e-16 * (7e3 - 13), rel=1e-6)


@pytest.mark.parametrize("gbw", [80e6, 12e6])
def test_white_floor_under_flicker(gbw):
    frequency = np.logspace(0, 8, 161)
    density = 6e-16 + 2e-10 / frequency
    assert white_floor(frequency, density, gbw) == pytest.approx(6e-16, rel=1e-3)


def test_noise_band_outside_the_spectrum_fails():
    frequency = np.logspace(2, 8, 121)
    with pytest.raises(SimulationOutputError):
        band_power(frequency, np.full(frequency.size, 1e-16), 10, 10e3)


def test_comparator_noise_estimate():
    sigma, drain = comparator_noise(2 * 20e-15 * VDD, VDD, 300.0)
    assert drain == pytest.approx(20e-15)
    assert sigma ** 2 == pytest.approx(2 * 1.380649e-23 * 300 / (20e-15 * 0.45 * 20), rel=1e-9)


# simulator output

def write(folder, name, text):
    (folder / name).write_text(text)


def ota_files(folder):
    frequency = np.logspace(1, 9, 161)
    gain = 5000 / (1 + 1j * frequency / 1e4)
    admittance = 2j * np.pi * frequency * 0.33e-12
    rows = [f"{f:.9e} {g.real:.9e} {g.imag:.9e} {g.real:.9e} {g.imag:.9e} {y.real:.9e} {y.imag:.9e}"
            for f, g, y in zip(frequency, gain, admittance)]
    write(folder, "blocks_ota_ac.txt", " frequency gain1 gain1 gain2 gain2 input1 input1\n" + "\n".join(rows) + "\n")
    noise = np.logspace(0, 8, 161)
    rows = [f"{f:.9e} {np.sqrt(6e-16 + 7.8e-11 / f):.9e}" for f in noise]
    write(folder, "blocks_ota_noise.txt", " frequency inoise_spectrum\n" + "\n".join(rows) + "\n")
    vin, vout = cubic_sweep(2000, 1.1, 1.2)
    rows = [f"{k:.4f} {a:.12e} {b:.12e} {a:.12e} {b:.12e}" for k, a, b in zip(vout, vin, vout)]
    write(folder, "blocks_ota_dc.txt", " v-sweep vin1 vout1 vin2 vout2\n" + "\n".join(rows) + "\n")
    write(folder, "blocks_ota.log", "ota1_supply = 5.5e-05\nota2_supply = 1.1e-05\n")


def test_ota_figures_from_complete_files(tmp_path):
    ota_files(tmp_path)
    figures = ota_figures(tmp_path)
    assert figures["ota1_gain_db"] == pytest.approx(20 * np.log10(5000), abs=0.01)
    assert figures["ota1_supply_a"] == pytest.approx(55e-6)
    assert figures["ota2_supply_a"] == pytest.approx(11e-6)
    assert figures["ota1_cp_f"] == pytest.approx(0.33e-12)
    assert figures["ota1_gbw_hz"] == pytest.approx(5e7, rel=0.01)
    assert figures["ota2_swing_v"] == pytest.approx(1.1, abs=0.01)
    # the cubic's gain is 1 dB down where 9 vout^2 / swing^2 = 10^(1/20) - 1
    assert figures["ota2_swing_1db_v"] == pytest.approx(1.1 * np.sqrt((10 ** 0.05 - 1) / 9), rel=0.02)
    assert figures["ota1_noise_white_v2_per_hz"] == pytest.approx(6e-16, rel=1e-3)
    assert figures["ota1_noise_inband_v2"] == pytest.approx(6e-16 * (10e3 - 10) + 7.8e-11 * np.log(1e3), rel=1e-3)


@pytest.mark.parametrize("name", ["blocks_ota_ac.txt", "blocks_ota_noise.txt", "blocks_ota_dc.txt", "blocks_ota.log"])
def test_ota_figures_without_a_file_fail(tmp_path, name):
    ota_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimulationOutputError):
        ota_figures(tmp_path)


def first_value(text, word):
    lines = text.splitlines()
    lines[1] = " ".join([lines[1].split()[0], word, *lines[1].split()[2:]])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("vout2", "vother"),
    lambda text: first_value(text, "-1.0x-03"),
    lambda text: first_value(text, "nan"),
    lambda text: "\n".join(text.splitlines()[:1]),
    lambda text: text.replace("\n", " 0\n", 3),
])
def test_ota_figures_from_a_garbled_sweep_fail(tmp_path, change):
    ota_files(tmp_path)
    path = tmp_path / "blocks_ota_dc.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(SimulationOutputError):
        ota_figures(tmp_path)


def test_a_nan_in_the_noise_fails(tmp_path):
    ota_files(tmp_path)
    path = tmp_path / "blocks_ota_noise.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationOutputError):
        ota_figures(tmp_path)


def integrator_file(folder, cut=None):
    time = np.arange(20e-6, 26e-6, 1e-9)
    rise, fall = 22e-6, 24e-6
    phase = np.where((time > rise) & (time < fall), VDD, 0.0)
    x1 = settling_step(time - rise)
    x2 = settling_step(time - rise, step=-0.2, slew=5e6, before=0.0)
    rows = [f"{t:.9e} {0.9 + a / 2:.9e} {0.9 - a / 2:.9e} {0.9 + b / 2:.9e} {0.9 - b / 2:.9e} {p:.4f}"
            for t, a, b, p in zip(time, x1, x2, phase)][:cut]
    write(folder, "blocks_integrators.txt", "time v(x1p) v(x1n) v(x2p) v(x2n) v(ph1e)\n" + "\n".join(rows) + "\n")


def test_integrator_figures_from_a_complete_table(tmp_path):
    integrator_file(tmp_path)
    figures = integrator_figures(tmp_path, VDD)
    assert figures["int1_tau_s"] == pytest.approx(TAU, rel=0.02)
    assert figures["int2_tau_s"] == pytest.approx(TAU, rel=0.02)
    assert figures["int2_slew_v_per_s"] == pytest.approx(5e6, rel=0.01)
    ramp_end = (0.4 - 1.2e7 * TAU) / 1.2e7
    assert figures["int1_step_error"] == pytest.approx(0.6 * np.exp(-(385e-9 - ramp_end) / TAU), abs=1e-8)


def test_integrator_table_cut_short_fails(tmp_path):
    integrator_file(tmp_path, cut=2500)
    with pytest.raises(SimulationOutputError):
        integrator_figures(tmp_path, VDD)


def test_integrator_table_missing_fails(tmp_path):
    with pytest.raises(SimulationOutputError):
        integrator_figures(tmp_path, VDD)


ADDER_LOG = """top_zero_p = 9.0000e-01
top_zero_n = 9.0000e-01
top_u_p = 8.8900e-01
top_u_n = 9.1100e-01
top_x1_p = 8.7800e-01
top_x1_n = 9.2200e-01
top_x2_p = 8.8900e-01
top_x2_n = 9.1100e-01
"""


def test_adder_figures(tmp_path):
    write(tmp_path, "blocks_adder.log", ADDER_LOG)
    figures = adder_figures(tmp_path)
    assert figures["adder_attenuation"] == pytest.approx(0.88)
    assert figures["adder_weight_x1"] == pytest.approx(2.0)
    assert figures["adder_weight_x2"] == pytest.approx(1.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("top_x2_n = 9.1100e-01\n", ""),
    lambda text: text.replace("top_u_p = 8.8900e-01", "top_u_p = failed"),
    lambda text: text.replace("top_x1_p = 8.7800e-01", "top_x1_p = nan"),
    lambda text: "",
])
def test_adder_figures_from_a_broken_log_fail(tmp_path, change):
    write(tmp_path, "blocks_adder.log", change(ADDER_LOG))
    with pytest.raises(SimulationOutputError):
        adder_figures(tmp_path)


def test_comparator_figures_and_a_failed_measure(tmp_path):
    write(tmp_path, "blocks_comparator.log", "vpflip = 9.0020e-01\nvnflip = 8.9980e-01\nsupply_charge = -1.6e-11\n")
    figures = comparator_figures(tmp_path, VDD, 300.0)
    assert figures["comparator_offset_v"] == pytest.approx(0.4e-3)
    assert figures["comparator_noise_v"] > 0
    write(tmp_path, "blocks_comparator.log", "Error: measure  vpflip  (WHEN) : out of interval\nvnflip = 0.9\n"
          "supply_charge = -1.6e-11\n")
    with pytest.raises(SimulationOutputError):
        comparator_figures(tmp_path, VDD, 300.0)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SimulationOutputError):
        printed_values(tmp_path / "absent.log", ["vpflip"])
