"""Draws the datasheet's plots from a sign-off run folder: linearity, the step, compliance, the model's spread.

    python3 doc/plots.py build/signoff/scitrim/spec

The PNGs in doc/ were made this way; each plot's title names the run it shows.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import scitrim_model as model  # noqa: E402
import sweep  # noqa: E402


def inl_plot(spec, corners, target):
    """Calibrated INL and DNL of sample 1 at each corner, from the linearity bench's held sweep."""
    codes = np.arange(1024)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in corners:
        run = spec / "linearity" / f"{corner}_sample_1"
        currents, _ = sweep.swept_points(run / "calibrated.txt")
        inl, dnl = model.endpoint_fit(np.array(currents))
        axes[0].plot(codes, inl, linewidth=0.7, label=corner)
        axes[1].plot(codes[1:], dnl, linewidth=0.7, label=corner)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, ncol=len(corners))
    axes[0].set_title(f"Calibrated linearity, extracted array, mismatch sample 1, {spec.parent.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def step_plot(run, target):
    columns = np.loadtxt(run / "convert.txt")
    time, out = columns[:, 0], columns[:, 1]
    step = sum((columns[:, 5 + index] > columns[:, 4].max() / 2).astype(int) << (3 - index) for index in range(4))
    start = time[np.nonzero(step == 9)[0][0]]
    window = (time > start - 1e-6) & (time < start + 6e-6)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot((time[window] - start) * 1e6, out[window] * 1e6, linewidth=0.8)
    axes.set_xlabel("time from the code change (us)")
    axes.set_ylabel("out (uA)")
    axes.set_title(f"Zero to full-scale step into the LED stand-in, extracted array, {run.parent.name}/{run.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def compliance_plot(run, target):
    columns = np.loadtxt(run / "compliance.txt")
    volts, current = columns[:, 0], columns[:, 1]
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(volts, (current - current[0]) / model.LSB, marker="o", markersize=3, linewidth=0.8)
    axes.set_xlabel("out (V)")
    axes.set_ylabel("full-scale shift from 0.6 V (LSB)")
    axes.set_title(f"Full scale against output voltage, extracted array, {run.parent.parent.parent.name}/{run.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def yield_plot(spec, corners, target):
    """The model's calibrated INL and DNL over its 10,000 samples, sample 1 of each corner's cells run."""
    figure, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    for corner in corners:
        columns = np.loadtxt(spec / "cells" / f"{corner}_sample_1" / "yield.txt")
        for axis, values in zip(axes, columns.T):
            axis.hist(values, bins=60, histtype="step", label=corner)
    for axis, name, limit in zip(axes, ("INL", "DNL"), (0.75, 0.5)):
        axis.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xlabel(f"calibrated {name} (LSB)")
        axis.set_yscale("log")
    axes[0].set_ylabel("samples")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Model over 10,000 samples on each corner's cell spread, {spec.parent.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(folder):
    spec = Path(folder)
    inl_plot(spec, ["tt", "ss_cold", "ff_hot"], ROOT / "doc" / "inl.png")
    step_plot(spec / "convert" / "tt", ROOT / "doc" / "step_tt.png")
    compliance_plot(spec / "compliance" / "ss_cold", ROOT / "doc" / "compliance.png")
    yield_plot(spec, ["tt", "ss_cold", "ff_hot"], ROOT / "doc" / "yield.png")


if __name__ == "__main__":
    main(sys.argv[1])
