"""The datasheet's model plots: output spectra, SNDR against input amplitude and the noise budget."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.adder_modulator import CLOCK_HZ, FULL_SCALE, ideal_level  # noqa: E402


def spectrum_db(codes):
    """Hann-windowed output spectrum in dB relative to a full-scale sine."""
    levels = ideal_level(codes) / FULL_SCALE
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(levels.size) / levels.size)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    full_scale = (np.sum(window) / 2) ** 2
    return np.fft.rfftfreq(levels.size, 1 / CLOCK_HZ), 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="npz written by benches/model_runs.py")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    curves = np.load(arguments.data)

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for corner in arguments.corners:
        frequency, level = spectrum_db(curves[f"{corner}_codes"])
        axes.semilogx(frequency[1:], level[1:], linewidth=0.5, label=corner)
    axes.axvline(10e3, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, 65,536 points)")
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    axes.set_title("Model output, -6 dBFS at 2.48 kHz")
    figure.tight_layout()
    figure.savefig(Path(arguments.out, "model_spectrum.png"))

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for corner in arguments.corners:
        rows = curves[f"{corner}_amplitude"]
        axes.plot(rows[:, 0], rows[:, 1], ".-", markersize=3, linewidth=0.7, label=corner)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    axes.set_title("Model SNDR against input amplitude")
    figure.tight_layout()
    figure.savefig(Path(arguments.out, "sndr_vs_amplitude.png"))

    sources = {"ota1_flicker": "OTA1 flicker", "ota1_thermal": "OTA1 thermal, sampled", "ktc1": "kT/C, integrator 1",
               "quantization_and_distortion": "quantization and distortion", "ktc2": "kT/C, integrator 2",
               "adder_and_comparator": "adder and comparator"}
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    bottom = np.zeros(len(arguments.corners))
    for source, label in sources.items():
        powers = np.array([1e12 * float(curves[f"{corner}_budget_{source}"]) for corner in arguments.corners])
        axes.bar(np.arange(len(arguments.corners)), powers, 0.5, bottom=bottom, label=label)
        bottom += powers
    # 80 dB at -6 dBFS leaves 0.08 V^2 / 1e8 for everything together
    axes.axhline(800, color="gray", linewidth=0.6, linestyle="--", label="80 dB, all sources")
    axes.set_xticks(np.arange(len(arguments.corners)), arguments.corners)
    axes.set_ylabel("in-band power at the input (uV^2)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_ylim(0, 1250)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    axes.set_title("Model noise budget by source, 10 kHz band")
    figure.tight_layout()
    figure.savefig(Path(arguments.out, "noise_budget.png"))


if __name__ == "__main__":
    main()
