"""Plots of the model records for the datasheet."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 80


def label(axes, x, y):
    axes.set_xlabel(x)
    axes.set_ylabel(y)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)


def save(figure, folder, name, revision):
    figure.text(0.99, 0.01, f"model, {revision}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(Path(folder) / name, dpi=DPI)
    plt.close(figure)


def draw(folder, steps, records, figures, revision):
    figure, axes = plt.subplots(figsize=SIZE)
    for record in records:
        axes.plot(steps, record["outputs_v"], label=f"{record['corner']} ({record['gain_mv_per_ff']:.2f} mV/fF)")
    label(axes, "dC (fF)", "OUTP - OUTN (V)")
    save(figure, folder, "gain_vs_dc.png", revision)

    figure, axes = plt.subplots(figsize=SIZE)
    for record in records:
        slope, intercept = np.polyfit(steps, record["outputs_v"], 1)
        fitted = slope * steps + intercept
        span = abs(fitted[-1] - fitted[0])
        axes.plot(steps, (record["outputs_v"] - fitted) / span * 100, label=record["corner"])
    label(axes, "dC (fF)", "deviation (%FSO)")
    save(figure, folder, "nonlinearity.png", revision)

    figure, axes = plt.subplots(figsize=SIZE)
    magnitudes = np.arange(256)
    for record in records:
        limits = record["limits_ff"]
        line, = axes.plot(magnitudes, limits[:256], label=record["corner"])
        axes.plot(magnitudes, limits[256:], color=line.get_color())
    label(axes, "code magnitude (sign 0 above, sign 1 below)", "rest cancelled (fF)")
    save(figure, folder, "trim_transfer.png", revision)

    corner = "tt" if "tt" in figures else sorted(figures)[0]
    values = figures[corner]
    names = ["phase1_switches", "phase1_amplifier", "phase1", "phase2", "phase3", "phase4", "sample"]
    labels = ["phase 1,\nswitches", "phase 1,\namplifier", "phase 1", "phase 2", "phase 3", "phase 4", "sample"]
    heights = [values[f"noise_{name}_uv"] for name in names]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(labels, heights, color=["C7", "C7"] + ["C0"] * 4 + ["C3"])
    axes.set_ylabel("output noise (uV rms, differential)")
    axes.set_title(f"{corner}: {values['noise_400hz_uv']:.0f} uV in 400 Hz, DR {values['dynamic_range_db']:.1f} dB",
                   fontsize=9)
    axes.tick_params(axis="x", labelsize=6)
    save(figure, folder, "noise_terms.png", revision)
