import sys
from pathlib import Path

import numpy as np
import pytest

# appended, so that the project root stays ahead of benches/model.py for the model package
sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

from input_branch import AMPLITUDE, CYCLES, PERIOD, SAVED, TABLE, TONE_HZ, input_branch_figures  # noqa: E402
from analysis.waveforms import SimulationOutputError  # noqa: E402

CS1 = 2e-12
STEP = 2e-9
EDGE = 4e-9
# the table starts part way into a cycle, so the tone's phase at the first sample is not zero
START = 3.3 * PERIOD


def phase_level(time, rise, fall, vdd=1.8):
    """A phase that is high from rise to fall in every period, with linear edges."""
    offset = np.mod(time, PERIOD)
    up = np.clip((offset - rise) / EDGE, 0, 1)
    down = np.clip((offset - fall) / EDGE, 0, 1)
    return vdd * (up - down)


def write_run(folder, a2=0.0, a3=0.0, noise=0.0, cycles=CYCLES + 2):
    """A table in the run's format: a summing-node current pulse in each phase 1 whose charge is
    -CS1 (u + a2 u^2 + a3 u^3) plus the DAC's constant, u sampled where PH2E falls."""
    time = np.arange(START, START + cycles * PERIOD, STEP)
    ph2e = phase_level(time, 0.02 * PERIOD, 0.47 * PERIOD)
    ph1e = phase_level(time, 0.50 * PERIOD, 0.97 * PERIOD)

    generator = np.random.default_rng(3)
    width = 0.2 * PERIOD
    current = np.zeros(time.size)
    for cycle in range(int(START / PERIOD), int(START / PERIOD) + cycles + 1):
        sample = cycle * PERIOD + 0.47 * PERIOD + EDGE / 2
        u = AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * sample)
        charge = -CS1 * (u + a2 * u**2 + a3 * u**3) + 0.2e-12 + noise * generator.normal()
        begin = cycle * PERIOD + 0.52 * PERIOD
        inside = (time >= begin) & (time < begin + width)
        current[inside] += charge / width * (1 - np.cos(2 * np.pi * (time[inside] - begin) / width))

    rows = np.column_stack([time, current, ph1e, ph2e])
    lines = [" ".join(["time", *SAVED])] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (Path(folder) / TABLE).write_text("\n".join(lines) + "\n")
    return folder


def test_known_coefficients_are_recovered(tmp_path):
    figures = input_branch_figures(write_run(tmp_path, a2=0.01, a3=-0.05))
    assert figures["input_a2"] == pytest.approx(0.01, rel=1e-3)
    assert figures["input_a3"] == pytest.approx(-0.05, rel=1e-3)
    fundamental = 1 - 3 * 0.05 * AMPLITUDE**2 / 4
    assert figures["input_hd2_db"] == pytest.approx(20 * np.log10(0.01 * AMPLITUDE / 2 / fundamental), abs=0.01)
    assert figures["input_hd3_db"] == pytest.approx(20 * np.log10(0.05 * AMPLITUDE**2 / 4 / fundamental), abs=0.01)
    assert figures["input_hd2_resolved"] == figures["input_hd3_resolved"] == 1
    assert figures["input_gain_f"] == pytest.approx(CS1, rel=1e-3)


def test_signs_follow_the_coefficients(tmp_path):
    figures = input_branch_figures(write_run(tmp_path, a2=-0.003, a3=0.02))
    assert figures["input_a2"] == pytest.approx(-0.003, rel=1e-3)
    assert figures["input_a3"] == pytest.approx(0.02, rel=1e-3)


def test_harmonics_under_the_floor_give_no_coefficients(tmp_path):
    figures = input_branch_figures(write_run(tmp_path, a2=1e-6, noise=1e-17))
    assert figures["input_hd2_resolved"] == figures["input_hd3_resolved"] == 0
    assert figures["input_a2"] == figures["input_a3"] == 0
    assert figures["input_hd2_db"] == figures["input_hd3_db"] == figures["input_floor_db"]
    assert -130 < figures["input_floor_db"] < -100


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SimulationOutputError):
        input_branch_figures(tmp_path)


def test_a_short_run_fails(tmp_path):
    with pytest.raises(SimulationOutputError, match="phase-1 periods"):
        input_branch_figures(write_run(tmp_path, cycles=CYCLES // 2))
