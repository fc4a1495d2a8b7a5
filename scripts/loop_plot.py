"""Plot of the phase-4 loop gain from the stability bench's run folders, for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.records import revision  # noqa: E402
from scripts.loop_gain import FIGURE, LoopError, crossover, subcircuit, vector  # noqa: E402

NEEDED = ("ugf_hz", "phase_margin_deg", "cgi_ron_ohm", "cg_pf")
SIZE = (8.0, 5.0)
DPI = 100


def figures(folder):
    """The first value of every figure in the run's ngspice log."""
    log = Path(folder) / "loop_gain.log"
    if not log.is_file():
        raise LoopError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], float(match[2]))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise LoopError(f"{log} has no {', '.join(missing)}")
    return found


def core(folder):
    """'extracted core' where the run's opened core is flat, 'schematic core' where it holds lilcap_ota."""
    deck = Path(folder) / "loop_gain.sp"
    if not deck.is_file():
        raise LoopError(f"{deck} is missing")
    found = subcircuit(deck.read_text(), "lilcap_core_open")
    if found is None:
        raise LoopError(f"{deck} has no lilcap_core_open")
    hierarchical = any(line.split()[-1].lower() == "lilcap_ota" for line in found[1])
    return "schematic core" if hierarchical else "extracted core"


def corner(folder):
    folder = Path(folder)
    frequencies, loop = vector(folder / "phase4_loop.data", "loop")
    values = figures(folder)

    # the log and the vector must come from the same run
    frequency, margin = crossover(frequencies, loop)
    if abs(frequency / values["ugf_hz"] - 1) > 0.005 or abs(margin - values["phase_margin_deg"]) > 0.1:
        raise LoopError(f"{folder}: the loop vector crosses at {frequency:.4g} Hz with {margin:.2f} deg, "
                        f"its log says {values['ugf_hz']:.4g} Hz with {values['phase_margin_deg']:.2f} deg")
    zero = 1 / (2 * np.pi * values["cgi_ron_ohm"] * values["cg_pf"] * 1e-12)
    return {"name": folder.name, "core": core(folder), "frequencies": frequencies, "loop": loop, "zero_hz": zero,
            **values}


def draw(corners, output, drawn_at):
    cores = {run["core"] for run in corners}
    if len(cores) != 1:
        raise LoopError("the runs mix the extracted core and the schematic")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for index, run in enumerate(corners):
        color = f"C{index}"
        frequencies, loop = run["frequencies"], run["loop"]
        magnitude.semilogx(frequencies, 20 * np.log10(np.abs(loop)), color=color,
                           label=f"{run['name']}: crossover {run['ugf_hz'] / 1e6:.2f} MHz, "
                                 f"margin {run['phase_margin_deg']:.1f} deg")
        magnitude.plot(run["ugf_hz"], 0, "o", color=color, markersize=4)
        phase.semilogx(frequencies, np.degrees(np.unwrap(np.angle(loop))), color=color)
        phase.plot(run["ugf_hz"], run["phase_margin_deg"] - 180, "o", color=color, markersize=4)
        for axes in (magnitude, phase):
            axes.axvline(run["zero_hz"], color=color, linestyle="--", linewidth=0.8)
        phase.plot([], [], color=color, linestyle="--", linewidth=0.8,
                   label=f"{run['name']}: zero of S_cgi ({run['cgi_ron_ohm'] / 1e3:.2f} kOhm) with Cg "
                         f"({run['cg_pf']:.2f} pF), {run['zero_hz'] / 1e6:.2f} MHz")

    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Phase-4 loop gain by double injection, {cores.pop()}", fontsize=10)
    for axes, place in ((magnitude, "upper right"), (phase, "lower left")):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc=place)
    figure.text(0.99, 0.01, f"stability bench, drawn at {drawn_at}", ha="right", va="bottom", fontsize=6,
                color="grey")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m scripts.loop_plot OUTPUT.png RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        corners = [corner(folder) for folder in arguments[1:]]
        draw(corners, arguments[0], revision())
    except (LoopError, OSError) as error:
        print(f"error: loop plot: {error}")
        return 1
    for run in corners:
        print(f"{run['name']}: crossover {run['ugf_hz']:.4g} Hz, margin {run['phase_margin_deg']:.2f} deg, "
              f"zero {run['zero_hz']:.4g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
