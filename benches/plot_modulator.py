"""Plot of a modulator run's sampled integrator outputs and codes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FULL_SCALE = 0.8


def main(samples, picture):
    run = np.load(samples)
    cycles = np.arange(run["x1"].size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, dpi=80)
    top.plot(cycles, 100 * run["x1"] / FULL_SCALE, ".-", markersize=2, linewidth=0.6, label="X1")
    top.plot(cycles, 100 * run["x2"] / FULL_SCALE, ".-", markersize=2, linewidth=0.6, label="X2")
    for bound in (-25, 25):
        top.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("% of full scale")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(cycles, run["codes"], where="post", linewidth=0.7)
    bottom.set_ylabel("DOUT code")
    bottom.set_xlabel("cycle")
    bottom.set_yticks(range(8))
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_modulator.py SAMPLES.npz PICTURE.png")
    main(*sys.argv[1:])
