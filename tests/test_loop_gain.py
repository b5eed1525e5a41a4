import numpy as np
import pytest

from analysis.loop_gain import (LOOPS, double_injection, lower, main, middlebrook, phase_margin, read_complex_table,
                                stability_figures)
from analysis.waveforms import SimulationOutputError

FREQUENCY = np.logspace(3, 9, 241)
CROSSOVER = 50e6


def two_pole(crossover, second_pole_ratio, first_pole=50e3):
    """Loop gain with unity gain exactly at crossover; its margin is 180 - atan(fc/p1) - atan(fc/p2)."""
    p1, p2 = first_pole, second_pole_ratio * crossover
    gain = np.hypot(1, crossover / p1) * np.hypot(1, crossover / p2)
    s = 1j * FREQUENCY
    margin = 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))
    return gain / ((1 + s / p1) * (1 + s / p2)), margin


def injections(loop_gain, ratio):
    """vx, vy, ix, iy at a break whose back side has ratio = Zback/Zgate, for a unit injection each.

    The back side is an ideal controlled source K behind Zback, with K = (1 + ratio) T so that the
    loaded loop gain is T.
    """
    k = (1 + ratio) * loop_gain
    vy = 1 / (1 + k + ratio)
    iy = ratio / (ratio + k + 1)
    return vy - 1, vy, iy - 1, iy


def write_runs(folder, gains, ratio=0.25):
    """The stability bench's two wrdata files for the given loop gain of each tag."""
    columns = {"voltage": {}, "current": {}}
    for tag in LOOPS:
        vx, vy, ix, iy = injections(gains[tag], ratio)
        columns["voltage"].update({f"vx_{tag}": vx, f"vy_{tag}": vy})
        columns["current"].update({f"ix_{tag}": ix, f"iy_{tag}": iy})
    for run, vectors in columns.items():
        header = " frequency " + " ".join(f"{name} {name}" for name in vectors)
        rows = [" ".join(f"{value:.9e}" for value in [f, *sum(([v[k].real, v[k].imag] for v in vectors.values()), [])])
                for k, f in enumerate(FREQUENCY)]
        (folder / f"stability_{run}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_two_pole_margin_and_crossover():
    gain, margin = two_pole(CROSSOVER, np.sqrt(3))
    assert margin == pytest.approx(60.057, abs=0.01)
    measured, crossover = phase_margin(FREQUENCY, gain)
    assert measured == pytest.approx(margin, abs=0.1)
    assert crossover == pytest.approx(CROSSOVER, rel=0.01)


def test_two_pole_with_lower_margin():
    gain, margin = two_pole(CROSSOVER / 2, 1)
    measured, crossover = phase_margin(FREQUENCY, gain)
    assert measured == pytest.approx(45.11, abs=0.1)
    assert crossover == pytest.approx(CROSSOVER / 2, rel=0.01)


def test_swapped_sign_is_refused():
    gain, _ = two_pole(CROSSOVER, np.sqrt(3))
    with pytest.raises(ValueError, match="swapped sign"):
        phase_margin(FREQUENCY, -gain)
    with pytest.raises(ValueError, match="swapped sign"):
        phase_margin(FREQUENCY, np.conj(gain))


def test_gain_that_never_crosses_unity_is_refused():
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(ValueError, match="not above unity"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_middlebrook_is_exact_for_ideal_injections():
    tv, ti = np.array([3.0 + 1j]), np.array([40.0 - 2j])
    assert middlebrook(tv, ti)[0] == pytest.approx((tv[0] * ti[0] - 1) / (tv[0] + ti[0] + 2))


@pytest.mark.parametrize("ratio", [0.25 + 0 * FREQUENCY, 1j * FREQUENCY / 150e6], ids=["capacitive", "resistive"])
def test_double_injection_recovers_the_loaded_loop(ratio):
    gain, margin = two_pole(CROSSOVER, np.sqrt(3))
    vx, vy, ix, iy = injections(gain, ratio)

    combined, crossover = phase_margin(FREQUENCY, double_injection(vx, vy, ix, iy))
    assert combined == pytest.approx(margin, abs=0.1)
    assert crossover == pytest.approx(CROSSOVER, rel=0.01)

    voltage_only, _ = phase_margin(FREQUENCY, -vx / vy)
    assert abs(voltage_only - margin) > 3


def test_lower_of_two_in_both_orders():
    assert lower({"phi1": 71.5, "phi2": 64.0}) == ("phi2", 64.0)
    assert lower({"phi1": 64.0, "phi2": 71.5}) == ("phi1", 64.0)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_bench_figures_take_the_lower_phase(tmp_path, worse):
    gains = {tag: two_pole(CROSSOVER, np.sqrt(3))[0] for tag in LOOPS}
    gains[worse], low = two_pole(CROSSOVER, 1)
    write_runs(tmp_path, gains)
    figures = stability_figures(tmp_path)
    phase = LOOPS[worse][1]
    assert figures["int1_pm_deg"] == pytest.approx(low, abs=0.1)
    assert figures[f"int1_pm_{phase}_deg"] == pytest.approx(low, abs=0.1)
    assert figures["int2_pm_deg"] == pytest.approx(60.057, abs=0.1)
    assert figures["int1_fc_phi1_mhz"] == pytest.approx(50, rel=0.01)


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    write_runs(tmp_path, {tag: two_pole(CROSSOVER, np.sqrt(3))[0] for tag in LOOPS})
    monkeypatch.setattr("sys.argv", ["loop_gain", str(tmp_path)])
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["int2_pm_phi2_deg"]) == pytest.approx(60.057, abs=0.1)
    assert set(printed) == {f"{i}_{kind}_{p}" for i in ("int1", "int2") for kind, p in
                            [("pm", "deg"), ("pm", "phi1_deg"), ("pm", "phi2_deg"), ("fc", "phi1_mhz"),
                             ("fc", "phi2_mhz")]}


def test_missing_run_fails_clearly(tmp_path, monkeypatch):
    write_runs(tmp_path, {tag: two_pole(CROSSOVER, np.sqrt(3))[0] for tag in LOOPS})
    (tmp_path / "stability_current.txt").unlink()
    with pytest.raises(SimulationOutputError, match="no such simulator output"):
        stability_figures(tmp_path)
    monkeypatch.setattr("sys.argv", ["loop_gain", str(tmp_path)])
    with pytest.raises(SystemExit, match="stability_current.txt"):
        main()


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vx_a vx_a\n 1 2 3\n 2 3 4\n", "frequency"),
    (" frequency vx_a\n 1e3 2\n 1e4 3\n", "not a complex vector"),
    (" frequency vy_a vy_a\n 1e3 2 0\n 1e4 3 0\n", "no column vx_a"),
    (" frequency vx_a vx_a\n 1e3 2 0\n 1e4 3\n", "fields"),
    (" frequency vx_a vx_a\n 1e3 2 0\n 1e4 x 0\n", "not a number"),
    (" frequency vx_a vx_a\n 1e3 2 0\n 1e4 nan 0\n", "not finite"),
    (" frequency vx_a vx_a\n 1e4 2 0\n 1e3 3 0\n", "rising"),
    (" frequency vx_a vx_a\n 1e3 2 0\n", "fewer than two"),
])
def test_garbled_table_fails_clearly(tmp_path, text, message):
    path = tmp_path / "stability_voltage.txt"
    path.write_text(text)
    with pytest.raises(SimulationOutputError, match=message):
        read_complex_table(path, ["vx_a"])


def test_runs_on_different_frequencies_are_refused(tmp_path):
    write_runs(tmp_path, {tag: two_pole(CROSSOVER, np.sqrt(3))[0] for tag in LOOPS})
    path = tmp_path / "stability_current.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationOutputError, match="different frequencies"):
        stability_figures(tmp_path)
