"""Decimation and sine fitting for the modulator's SINAD."""

import numpy as np

LEVELS = 8


def code_levels(codes):
    """Output level of each 3-bit code, in units of full scale."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional sequence")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= LEVELS:
        raise ValueError(f"codes must be integers from 0 to {LEVELS - 1}")
    return (2.0 * codes - (LEVELS - 1)) / LEVELS


def sinc3_decimate(samples, factor=8):
    """Third-order sinc filter followed by decimation, with unity gain at DC."""
    samples = np.asarray(samples, dtype=float)
    if factor < 1 or samples.size < 3 * factor:
        raise ValueError(f"need at least {3 * factor} samples to decimate by {factor}")
    kernel = np.ones(factor)
    for _ in range(2):
        kernel = np.convolve(kernel, np.ones(factor))
    kernel /= kernel.sum()
    filtered = np.convolve(samples, kernel)[: samples.size]
    return filtered[factor - 1 :: factor]


def fit_sine(samples, cycles_per_sample):
    """Least-squares offset, sine and cosine at a known frequency.

    Returns (amplitude, phase, offset, residual), where residual is what the fit leaves.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise ValueError("a sine fit needs at least 4 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    angle = 2 * np.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack([np.ones(samples.size), np.sin(angle), np.cos(angle)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    amplitude = float(np.hypot(weights[1], weights[2]))
    phase = float(np.arctan2(weights[2], weights[1]))
    return amplitude, phase, float(weights[0]), residual


def sinad_db(codes, tone_hz, clock_hz, factor=8, dropped=3):
    """SINAD of a code stream: sinc3 by factor, first outputs dropped, fitted tone over residual."""
    return sinad_of_levels(code_levels(codes), tone_hz, clock_hz, factor, dropped)


def sinad_of_levels(levels, tone_hz, clock_hz, factor=8, dropped=3):
    """SINAD of a stream of output levels, as sinad_db."""
    decimated = sinc3_decimate(levels, factor)[dropped:]
    amplitude, _, _, residual = fit_sine(decimated, tone_hz * factor / clock_hz)
    noise = float(np.mean(residual**2))
    if noise == 0.0:
        return float("inf")
    return 10 * np.log10((amplitude**2 / 2) / noise)


def sndr_hann_db(levels, tone_bin, band_bins=(3, 512), tone_width=3):
    """SNDR of a long record by Hann-windowed FFT: tone bins +-tone_width over the other bins of the band.

    band_bins are the first and last bins counted, both included, and the tone bin must lie well
    inside them.
    """
    levels = np.asarray(levels, dtype=float)
    first, last = band_bins
    if levels.ndim != 1 or levels.size < 2 * last + 2:
        raise ValueError(f"a record of {levels.size} samples is too short for bins up to {last}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("the record holds a value that is not finite")
    if not first + tone_width <= tone_bin <= last - tone_width:
        raise ValueError(f"tone bin {tone_bin} is not inside bins {first} to {last}")
    # periodic Hann, so a tone on its bin leaks nothing beyond its neighbours
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(levels.size) / levels.size)
    power = np.abs(np.fft.rfft((levels - np.mean(levels)) * window)) ** 2
    tone = slice(tone_bin - tone_width, tone_bin + tone_width + 1)
    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[first:last + 1]) - signal)
    if noise <= 0.0:
        return float("inf")
    return 10 * np.log10(signal / noise)
