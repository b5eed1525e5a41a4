import numpy as np
import pytest

from analysis.waveforms import (SimulationOutputError, codes_at, crossings, mean_power, read_table, sample_at,
                                swing_pct)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table_columns(tmp_path):
    table = read_table(write(tmp_path / "run.txt", " time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n"), ["v(a)", "v(b)"])
    assert table["time"] == pytest.approx([0, 1e-9])
    assert table["v(b)"] == pytest.approx([2, 2.5])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(SimulationOutputError, match="no such"):
        read_table(tmp_path / "absent.txt", ["v(a)"])


def test_read_table_missing_column(tmp_path):
    with pytest.raises(SimulationOutputError, match="no column v\\(c\\)"):
        read_table(write(tmp_path / "run.txt", "time v(a)\n0 1\n1 2\n"), ["v(c)"])


@pytest.mark.parametrize("body", ["0 1\n1 2 3\n", "0 1\n1 x\n", "0 1\n", "0 1\n1 nan\n", "1 1\n0 2\n"])
def test_read_table_garbled(tmp_path, body):
    with pytest.raises(SimulationOutputError):
        read_table(write(tmp_path / "run.txt", "time v(a)\n" + body), ["v(a)"])


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, signal, 1.0, rising=True) == pytest.approx([0.5])
    assert crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


def test_sample_at_refuses_instants_outside_the_run():
    with pytest.raises(SimulationOutputError):
        sample_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_codes_at_reads_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert list(codes_at(time, [high, low, low], [0.5], 0.9)) == [4]
    assert list(codes_at(time, [low, high, high], [0.5], 0.9)) == [3]


@pytest.mark.parametrize("values", [[0.1, -0.15, 0.05], [-0.15, 0.1, 0.05], [0.05, 0.1, -0.15]])
def test_swing_takes_the_largest_magnitude_in_any_order(values):
    assert swing_pct(values, 0.8) == pytest.approx(18.75)


def test_swing_of_positive_peak_either_order():
    assert swing_pct([0.2, -0.1], 0.8) == pytest.approx(25.0)
    assert swing_pct([-0.1, 0.2], 0.8) == pytest.approx(25.0)


def test_mean_power_of_constant_and_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power(time, np.full(11, 1.8), np.full(11, 1e-4), 0, 1e-6) == pytest.approx(1.8e-4)
    assert mean_power(time, np.full(11, 1.0), time * 1e2, 0, 1e-6) == pytest.approx(0.5e-4)


def test_mean_power_refuses_window_outside_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SimulationOutputError):
        mean_power(time, np.ones(11), np.ones(11), 0, 2e-6)
