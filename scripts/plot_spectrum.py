#!/usr/bin/env python3
# Spectrum plot of a transistor modulator run

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FS = 32e6
BAND = 250e3


def main(run_folder, output):
    # Read the kept bits of the run
    bits = np.loadtxt(pathlib.Path(run_folder) / "bits.txt")
    if bits.ndim != 1 or bits.size < 256 or not np.all(np.abs(bits) == 1):
        sys.exit(f"{run_folder}: bits.txt is not a bitstream")

    # Take a Hann-windowed power spectrum in dBFS
    window = np.hanning(bits.size)
    spectrum = np.fft.rfft(bits * window) / np.sum(window) * 2
    frequency = np.fft.rfftfreq(bits.size, 1 / FS)
    level = 20 * np.log10(np.abs(spectrum) + 1e-12)

    # Plot the whole Nyquist band and mark the signal band
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency / 1e6, level, linewidth=0.7)
    axis.axvspan((FS / 4 - BAND) / 1e6, (FS / 4 + BAND) / 1e6, color="tab:orange", alpha=0.2, label="signal band")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBFS, Hann)")
    axis.set_xlim(0, FS / 2e6)
    axis.set_ylim(-100, 5)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    axis.set_title(f"Transistor modulator, {bits.size} cycles, typical corner")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
