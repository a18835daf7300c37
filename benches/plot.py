#!/usr/bin/env python3
"""Plot one full-scale conversion from the plot bench's waveform file."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure  # noqa: E402


def main(path, out, caption):
    wave = measure.load(path)
    starts, high = measure.conversions(wave, 1)
    start = starts[0]
    time = wave["time"]
    window = (time > start - 3e-9) & (time < start + 25e-9)
    t = (time[window] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), height_ratios=[2, 1])
    top.plot(t, wave["vout"][window], label="vout")
    top.plot(t, wave["vap"][window], label="vap")
    top.plot(t, wave["vx"][window] * 10, label="Vx x10")
    top.set_ylabel("differential (V)")
    top.set_ylim(-0.6, 0.9)
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)
    for offset, name in enumerate(("ls", "comp", "en_zcd")):
        bottom.plot(t, wave[name][window] / high + 1.2 * offset, label=name.upper())
    bottom.set_yticks([0.5, 1.7, 2.9], ["LS", "COMP", "EN_ZCD"])
    bottom.set_xlabel("time from PHI2 rising (ns)")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
