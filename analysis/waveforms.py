"""Reading ngspice tables and taking the figures of a run from them."""

from pathlib import Path

import numpy as np


class SimulationOutputError(ValueError):
    """The simulator's output is missing, cut short or garbled."""


def read_rows(path, unit="time points"):
    """Header and numeric rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationOutputError(f"{path}: no such simulator output")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SimulationOutputError(f"{path}: the file is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SimulationOutputError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationOutputError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise SimulationOutputError(f"{path}: fewer than two {unit}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationOutputError(f"{path}: a value is not finite")
    return header, table


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = read_rows(path)
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise SimulationOutputError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SimulationOutputError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in wanted}


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    start, stop = signal[edges], signal[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def sample_at(time, signal, instants):
    """Values of the signal at the given instants, which must lie inside the run."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise SimulationOutputError("an instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def codes_at(time, bits, instants, threshold):
    """3-bit codes read from the output bits (most significant first) at the given instants."""
    codes = np.zeros(len(instants), dtype=int)
    for bit in bits:
        codes = 2 * codes + (sample_at(time, bit, instants) > threshold)
    return codes


def swing_pct(differential, full_scale):
    """Largest magnitude of a differential output, in percent of full scale."""
    differential = np.asarray(differential, dtype=float)
    if differential.size == 0:
        raise ValueError("no samples to take a swing from")
    return 100.0 * float(np.max(np.abs(differential))) / full_scale


def mean_power(time, volts, amperes, start, stop):
    """Mean power delivered by a source over [start, stop], from its voltage and the current out of it."""
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationOutputError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = np.interp(grid, time, volts * amperes)
    return float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2) / (stop - start))
