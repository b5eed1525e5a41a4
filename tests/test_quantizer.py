import numpy as np
import pytest

from analysis.quantizer import (bisect_threshold, clocks_per_conversion, conversions, ideal_code, near_threshold,
                                top_gain, wrong_codes)
from analysis.waveforms import SimulationOutputError

GAIN = 0.2334
PERIOD = 781.25e-9
VDD = 1.8


def test_top_gain_known_slope():
    inputs = np.linspace(-0.7, 0.7, 8)
    assert top_gain(inputs, 0.25 * inputs + 1e-3) == pytest.approx(0.25)
    assert top_gain(inputs, -0.25 * inputs) == pytest.approx(-0.25)


def test_top_gain_needs_two_inputs():
    with pytest.raises(ValueError):
        top_gain([0.1, 0.1], [0.02, 0.03])


@pytest.mark.parametrize("y, code", [(-0.7, 0), (-0.5, 1), (-0.3, 2), (-0.1, 3), (0.1, 4), (0.3, 5), (0.5, 6), (0.7, 7)])
def test_ideal_code_of_each_centre(y, code):
    assert ideal_code(GAIN * y, GAIN, 0.0) == code


def test_ideal_code_follows_the_offset():
    # 1 mV above the zero threshold is code 4, but code 3 once the thresholds sit 2 mV higher
    assert ideal_code(1e-3, GAIN, 0.0) == 4
    assert ideal_code(1e-3, GAIN, 2e-3) == 3
    assert ideal_code(-1e-3, GAIN, -2e-3) == 4


def test_near_threshold_guard():
    assert near_threshold(GAIN * 0.2 + 0.4e-3, GAIN, 0.0, 0.5e-3)
    assert not near_threshold(GAIN * 0.2 + 0.6e-3, GAIN, 0.0, 0.5e-3)
    assert near_threshold(1.4e-3, GAIN, 1e-3, 0.5e-3)


def test_wrong_codes_counts_outside_the_guard():
    tops = [GAIN * 0.1, GAIN * -0.3, 1e-3, 0.2e-3]
    # the second code is off by one, the last lies inside the guard of the zero threshold
    codes = [4, 1, 4, 3]
    assert wrong_codes(tops, codes, GAIN, 0.0, 0.5e-3) == 1
    # judged against thresholds shifted by 2 mV, 1 mV is code 3 and the fourth is no longer near
    assert wrong_codes(tops, codes, GAIN, 2e-3, 0.5e-3) == 2


def test_wrong_codes_lengths_must_agree():
    with pytest.raises(ValueError):
        wrong_codes([0.0, 0.1], [4], GAIN, 0.0, 0.5e-3)


@pytest.mark.parametrize("threshold", [-2.7e-3, 0.0, 1.3e-3])
def test_bisect_threshold_finds_a_known_offset(threshold):
    def decide(x):
        return x > threshold, x
    assert bisect_threshold(decide, -4e-3, 4e-3, 10) == pytest.approx(threshold, abs=1e-5)


def test_bisect_threshold_reports_the_measured_quantity():
    # the decision is taken on x, the figure is the top-plate voltage, a quarter of it
    def decide(x):
        return x > 2e-3, x / 4
    assert bisect_threshold(decide, -4e-3, 4e-3, 12) == pytest.approx(0.5e-3, abs=1e-6)


@pytest.mark.parametrize("threshold", [-5e-3, 5e-3])
def test_bisect_threshold_outside_the_bracket_fails(threshold):
    with pytest.raises(SimulationOutputError, match="does not change"):
        bisect_threshold(lambda x: (x > threshold, x), -4e-3, 4e-3, 5)


def test_bisect_threshold_resolution():
    # five halvings of 8 mV leave 0.25 mV, so the answer is within 0.125 mV of the threshold
    seen = []

    def decide(x):
        seen.append(x)
        return x > 0.9e-3, x
    assert abs(bisect_threshold(decide, -4e-3, 4e-3, 5) - 0.9e-3) <= 0.125e-3
    assert len(seen) == 5


def square(time, start, width, period, count):
    signal = np.zeros_like(time)
    for number in range(count):
        begin = start + number * period
        signal[(time >= begin) & (time < begin + width)] = VDD
    return signal


def synthetic_run(codes, tops, decision_times):
    """Clock falls at 0.5, 1.5, ... periods; three comparator clocks and READY pulses after each."""
    time = np.arange(0, (len(codes) + 3) * PERIOD, 0.1e-9)
    clk = square(time, 0.0, PERIOD / 2, PERIOD, len(codes) + 3)
    cmpclk = np.zeros_like(time)
    ready = np.zeros_like(time)
    top = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(3)]
    for number, (code, level, decision) in enumerate(zip(codes, tops, decision_times)):
        edge = (number + 2.5) * PERIOD
        top[(time >= edge) & (time < edge + PERIOD)] = level
        for step in range(3):
            begin = edge + 10e-9 + step * decision / 3
            cmpclk[(time >= begin) & (time < begin + 2e-9)] = VDD
            ready[(time >= begin + 1e-9) & (time < begin + 2e-9)] = VDD
        window = (time >= edge + PERIOD / 2) & (time < edge + 1.5 * PERIOD)
        for place, bit in enumerate(bits):
            bit[window] = VDD * ((code >> (2 - place)) & 1)
    return {"time": time, "v(clk)": clk, "v(cmpclk)": cmpclk, "v(ready)": ready, "v(xdut.topn)": top / 2,
            "v(xdut.topp)": -top / 2, "v(dout2)": bits[0], "v(dout1)": bits[1], "v(dout0)": bits[2]}


def test_conversions_reads_codes_tops_and_times():
    table = synthetic_run([5, 2], [0.07, -0.05], [30e-9, 60e-9])
    records = conversions(table, VDD, 2, PERIOD)
    assert [record["code"] for record in records] == [5, 2]
    assert [record["top"] for record in records] == pytest.approx([0.07, -0.05])
    # third READY rise: 10 ns + two thirds of the decision time + 1 ns after the edge
    assert records[0]["time"] == pytest.approx(31e-9, abs=0.2e-9)
    assert records[1]["time"] == pytest.approx(51e-9, abs=0.2e-9)


def test_conversions_missing_decision_fails():
    table = synthetic_run([5], [0.07], [30e-9])
    table["v(ready)"][:] = 0.0
    with pytest.raises(SimulationOutputError, match="decisions"):
        conversions(table, VDD, 1, PERIOD)


def test_conversions_short_run_fails():
    table = synthetic_run([5], [0.07], [30e-9])
    with pytest.raises(SimulationOutputError, match="only"):
        conversions(table, VDD, 4, PERIOD)


def _clock_train(starts, width=2e-9, step=0.1e-9, stop=4 * PERIOD):
    time = np.arange(0.0, stop, step)
    clock = np.zeros_like(time)
    for start in starts:
        clock[(time >= start) & (time < start + width)] = VDD
    return time, clock


def test_clocks_per_conversion_counts_each_period():
    edges = np.array([0.5, 1.5, 2.5]) * PERIOD
    starts = [edges[0] + 20e-9, edges[0] + 40e-9, edges[0] + 60e-9,
              edges[1] + 20e-9, edges[1] + 40e-9, edges[1] + 60e-9, edges[1] + 80e-9, edges[1] + 100e-9,
              edges[2] + 20e-9]
    time, clock = _clock_train(starts)
    assert list(clocks_per_conversion(time, clock, edges, PERIOD, VDD / 2)) == [3, 5, 1]


def test_clocks_per_conversion_counts_rises_only():
    # a clock high across a sampling edge counts once, in the conversion where it rose
    edges = np.array([0.5, 1.5]) * PERIOD
    time, clock = _clock_train([edges[1] - 1e-9, edges[1] + 30e-9], width=5e-9)
    assert list(clocks_per_conversion(time, clock, edges, PERIOD, VDD / 2)) == [1, 1]


def test_clocks_per_conversion_needs_the_whole_last_period():
    time, clock = _clock_train([PERIOD], stop=2 * PERIOD)
    with pytest.raises(SimulationOutputError):
        clocks_per_conversion(time, clock, np.array([1.5 * PERIOD]), PERIOD, VDD / 2)
    with pytest.raises(SimulationOutputError):
        clocks_per_conversion(time, clock, np.array([]), PERIOD, VDD / 2)
