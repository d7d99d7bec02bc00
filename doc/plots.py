"""Draws the datasheet's plots from a sign-off run folder: calibrated INL and the full-scale step.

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
import spicedeck  # noqa: E402


def inl_plot(run, target):
    currents, _ = spicedeck.held_points(run / "calibrated.txt", 1024)
    codes = np.arange(1024)
    inl, dnl = model.endpoint_fit(np.array(currents))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(codes, inl, linewidth=0.8)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].plot(codes[1:], dnl, linewidth=0.8)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Calibrated linearity, extracted array, {run.parent.name}/{run.name}", fontsize=9)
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


def main(folder):
    spec = Path(folder)
    inl_plot(spec / "linearity" / "tt_sample_1", ROOT / "doc" / "inl_tt.png")
    step_plot(spec / "convert" / "tt", ROOT / "doc" / "step_tt.png")


if __name__ == "__main__":
    main(sys.argv[1])
