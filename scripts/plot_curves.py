#!/usr/bin/env python3
"""Initra datasheet curves at the typical corner"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

RUNS = Path("build/signoff/initra/spec")
OUT = Path("doc/plots")


def noise_table(path):
    """Frequency and input-referred noise from a wrdata file with a header row."""
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1]


def main():
    touchstone = RUNS / "sparam/tt/pick.s2p"
    noise = RUNS / "noise/tt/noise.txt"
    for path in (touchstone, noise):
        if not path.exists():
            sys.exit(f"plot_curves: {path} is missing; run 'make test' or the tt benches first")
    OUT.mkdir(parents=True, exist_ok=True)

    # S21 and S11
    network = skrf.Network(str(touchstone))
    ghz = network.f / 1e9
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(ghz, network.s_db[:, 1, 0], label="S21")
    axis.plot(ghz, network.s_db[:, 0, 0], label="S11")
    axis.axhline(10, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(-8, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S-parameters, tt, trim pick, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "s_parameters.png")
    print(f"wrote {OUT / 's_parameters.png'}")

    # Noise figure, F = inoise^2 / (4 k 290 R) with R = 100 ohm
    frequency, inoise = noise_table(noise)
    nf = 10 * np.log10(inoise ** 2 / (4 * 1.380649e-23 * 290 * 100))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(frequency / 1e9, nf, label="NF")
    axis.axhline(5, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_ylim(0, 6)
    axis.set_title("Noise figure, tt, trim pick, extracted core")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "noise_figure.png")
    print(f"wrote {OUT / 'noise_figure.png'}")


if __name__ == "__main__":
    main()
