"""Loop gain by double injection, and its phase margin."""

import os
import sys
from pathlib import Path

import numpy as np

from analysis.waveforms import SimulationOutputError, read_rows

# Tags of the stability bench's four breaks
LOOPS = {"a": ("int1", "phi1"), "b": ("int1", "phi2"), "c": ("int2", "phi1"), "d": ("int2", "phi2")}


def read_complex_table(path, names):
    """Complex columns of an AC wrdata file written with wr_singlescale and wr_vecnames.

    The header names the scale once and every complex vector twice, real part then imaginary part.
    """
    header, table = read_rows(path, "frequencies")
    if not header or header[0] != "frequency":
        raise SimulationOutputError(f"{path}: the header does not start with frequency")
    for name in names:
        if name not in header:
            raise SimulationOutputError(f"{path}: no column {name} (columns: {' '.join(header)})")
        column = header.index(name)
        if header[column:column + 2] != [name, name]:
            raise SimulationOutputError(f"{path}: {name} is not a complex vector (real and imaginary columns)")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise SimulationOutputError(f"{path}: frequencies are not positive and rising")

    columns = {"frequency": table[:, 0]}
    for name in names:
        column = header.index(name)
        columns[name] = table[:, column] + 1j * table[:, column + 1]
    return columns


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios, Tv = -vx/vy and Ti = -ix/iy."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def double_injection(vx, vy, ix, iy):
    """Loop gain from the four differential quantities at the break.

    vx and vy are the voltages on the summing-node side and the gate side in the voltage run;
    ix is the current from the summing-node side into the junction and iy the current from the
    junction into the gate in the current run.
    """
    vy = np.asarray(vy, dtype=complex)
    iy = np.asarray(iy, dtype=complex)
    if np.any(vy == 0) or np.any(iy == 0):
        raise SimulationOutputError("an injection reached the gate side as zero: the break is open or shorted")
    return middlebrook(-np.asarray(vx) / vy, -np.asarray(ix) / iy)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain T (positive at DC)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise ValueError(f"the loop gain is {magnitude_db[0]:.1f} dB at {frequency[0]:g} Hz, not above unity")
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz: positive feedback "
                         "or a swapped sign")

    below = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    if below.size == 0:
        raise ValueError("the loop gain never falls through unity")
    k = below[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_frequency = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    if margin > 180:
        raise ValueError(f"the loop gain's phase leads at unity gain ({margin - 180:.1f} deg): a swapped sign")
    return float(margin), float(10 ** log_frequency)


def lower(margins):
    """Name and value of the lowest margin in a mapping."""
    if not margins:
        raise ValueError("no margins to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]


def stability_figures(folder):
    """Every figure of the stability bench from the two injection runs in its folder."""
    folder = Path(folder)
    voltage = read_complex_table(folder / "stability_voltage.txt", [f"v{side}_{tag}" for tag in LOOPS for side in "xy"])
    current = read_complex_table(folder / "stability_current.txt", [f"i{side}_{tag}" for tag in LOOPS for side in "xy"])
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"], rtol=1e-6):
        raise SimulationOutputError("the voltage and current runs have different frequencies")

    figures = {}
    margins = {}
    for tag, (integrator, phase) in LOOPS.items():
        gain = double_injection(voltage[f"vx_{tag}"], voltage[f"vy_{tag}"], current[f"ix_{tag}"], current[f"iy_{tag}"])
        try:
            margin, crossover = phase_margin(frequency, gain)
        except ValueError as error:
            raise SimulationOutputError(f"{integrator} in {phase}: {error}") from None
        figures[f"{integrator}_pm_{phase}_deg"] = margin
        figures[f"{integrator}_fc_{phase}_mhz"] = crossover / 1e6
        margins.setdefault(integrator, {})[phase] = margin
    for integrator, both in margins.items():
        figures[f"{integrator}_pm_deg"] = lower(both)[1]
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("give the run folder, or run through signoff (SIGNOFF_DIR)")
    try:
        figures = stability_figures(folder)
    except SimulationOutputError as error:
        raise SystemExit(f"stability: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
