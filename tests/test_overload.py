import numpy as np
import pytest

from analysis.overload import STEP, TRACKING_LIMIT, in_order, levels, moving_average, recovery_cycles

CYCLES = 32
BURST = 8
PERIOD = 781.25e-9
TONE_HZ = 5e3


def ideal_loop(cycles, burst, loud, normal, phase=0.0, clip=None):
    """Ideal second-order loop of the modulator in full scale: X1, codes and integrator 1's input samples.

    The adder samples the input half a period before integrator 1 does, as in the circuit.
    """
    x1 = x2 = 0.0
    record = []
    for n in range(cycles):
        amplitude = loud if n < burst else normal
        adder_input = amplitude * np.cos(2 * np.pi * TONE_HZ * n * PERIOD + phase)
        integrator_input = amplitude * np.cos(2 * np.pi * TONE_HZ * (n + 0.5) * PERIOD + phase)
        code = int(np.clip(np.floor((adder_input + 2 * x1 + x2) / STEP + 4), 0, 7))
        record.append((x1, code, integrator_input))
        x1, x2 = x1 + integrator_input - (2 * code - 7) / 8, x2 + x1
        if clip is not None:
            x1, x2 = np.clip(x1, -clip, clip), np.clip(x2, -clip, clip)
    x1, codes, inputs = zip(*record)
    return np.array(x1), np.array(codes), np.array(inputs)


def steady(cycles=CYCLES):
    """A loop in order throughout: X1 small, codes 5 and 6 alternating around a 0.5 FS input."""
    return np.full(cycles, 0.1), np.resize([5, 6], cycles), np.full(cycles, 0.5)


def test_levels_of_the_codes():
    assert list(levels(np.array([0, 3, 4, 7]))) == [-7 / 8, -1 / 8, 1 / 8, 7 / 8]


def test_moving_average_takes_eight_cycles():
    assert list(moving_average(np.arange(10.0))) == [3.5, 4.5, 5.5]


def test_a_loop_in_order_recovers_at_once():
    assert recovery_cycles(*steady(), BURST) == 0


def test_x1_late_codes_early():
    x1, codes, inputs = steady()
    x1[:BURST + 12] = 0.5
    codes[:BURST] = 0
    assert recovery_cycles(x1, codes, inputs, BURST) == 12


def test_codes_late_x1_early():
    x1, codes, inputs = steady()
    x1[:BURST + 2] = -0.5
    codes[:BURST + 9] = 0
    # the last wrong code leaves the 8-cycle window 7 cycles later
    assert recovery_cycles(x1, codes, inputs, BURST) == 16


def test_a_relapse_restarts_the_count():
    x1, codes, inputs = steady()
    x1[BURST + 10] = 0.3
    assert recovery_cycles(x1, codes, inputs, BURST) == 11


def test_stuck_codes_never_recover():
    x1, codes, inputs = steady()
    codes[:] = 7
    assert not in_order(x1, codes, inputs).any()
    assert recovery_cycles(x1, codes, inputs, BURST) == CYCLES - BURST + 1


def test_recovery_too_late_to_hold_a_window_fails():
    x1, codes, inputs = steady()
    x1[:CYCLES - 5] = 0.4
    assert recovery_cycles(x1, codes, inputs, BURST) == CYCLES - BURST + 1


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 24, endpoint=False))
def test_ideal_loop_at_minus_6_dbfs_stays_within_the_bound(phase):
    x1, codes, inputs = ideal_loop(256, 0, 0.5, 0.5, phase)
    difference = np.abs(moving_average(levels(codes)) - moving_average(inputs))
    assert difference.max() <= TRACKING_LIMIT
    assert in_order(x1, codes, inputs).all()
    assert recovery_cycles(x1, codes, inputs, BURST) == 0


def test_ideal_loop_without_clipping_does_not_recover_in_time():
    assert recovery_cycles(*ideal_loop(CYCLES, BURST, 1.0, 0.5), BURST) > 16


def test_ideal_loop_clipped_at_half_scale_recovers():
    assert recovery_cycles(*ideal_loop(CYCLES, BURST, 1.0, 0.5, clip=0.5), BURST) <= 16


@pytest.mark.parametrize("change, message", [
    (lambda x1, codes, inputs: (x1[:-1], codes, inputs), "samples"),
    (lambda x1, codes, inputs: (x1, codes, inputs[:-1]), "samples"),
    (lambda x1, codes, inputs: (np.where(np.arange(x1.size) == 3, np.nan, x1), codes, inputs), "finite"),
    (lambda x1, codes, inputs: (x1, codes, np.where(np.arange(x1.size) == 3, np.inf, inputs)), "finite"),
    (lambda x1, codes, inputs: (x1, np.where(np.arange(x1.size) == 3, 8, codes), inputs), "0 to 7"),
    (lambda x1, codes, inputs: (x1, np.where(np.arange(x1.size) == 3, -1, codes), inputs), "0 to 7"),
    (lambda x1, codes, inputs: (x1, codes + 0.5, inputs), "integers"),
    (lambda x1, codes, inputs: (x1[:5], codes[:5], inputs[:5]), "window"),
    (lambda x1, codes, inputs: (x1[:0], codes[:0], inputs[:0]), "no codes"),
])
def test_garbled_samples_fail_clearly(change, message):
    with pytest.raises(ValueError, match=message):
        recovery_cycles(*change(*steady()), BURST)


@pytest.mark.parametrize("burst", [3, CYCLES, CYCLES + 4])
def test_burst_outside_the_run_fails(burst):
    with pytest.raises(ValueError, match="burst"):
        recovery_cycles(*steady(), burst)
