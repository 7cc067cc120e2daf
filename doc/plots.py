#!/usr/bin/env python3
"""Writes the datasheet plots, doc/*.png, from the run folders of `signoff run signoff/crossldo.toml`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import read_complex, read_real  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "crossldo" / "spec"
SOURCE = "signoff run signoff/crossldo.toml, schematic"


def load_step(corner):
    time, (vout, gate) = read_real(RUNS / "load_step" / corner / "load_step.dat", ["v(vout)", "v(xdut.xcore.pg)"])
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharey="row")
    for column, (start, label) in enumerate([(4e-6, "0 to 50 mA"), (16e-6, "50 to 0 mA")]):
        inside = (time > start - 0.5e-6) & (time < start + 5e-6)
        offset = 1e6 * (time[inside] - start)
        axes[0, column].plot(offset, vout[inside])
        axes[0, column].set_title(f"{label}, 1 us edge")
        axes[1, column].plot(offset, gate[inside], color="tab:orange")
        axes[1, column].set_xlabel("time after the edge starts (us)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("PG (V)")
    figure.suptitle(f"Load step at {corner}, 100 pF ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"load_step_{corner}.png", dpi=80)


def loop(corner):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load in ("0", "0.001", "0.05"):
        frequency, ratio = read_complex(RUNS / "loop" / f"{corner}_iload_{load}" / "loop.dat", "loop_gain")
        label = f"{1e3 * float(load):g} mA"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle(f"Loop gain at {corner}, broken at FB ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"loop_{corner}.png", dpi=80)


if __name__ == "__main__":
    load_step("tt")
    loop("tt")
