"""Draws the propagation delay of both edges against common mode at 1.6, 1.8 and 1.98 V, one panel per corner.

Usage: python3 scripts/plot_delay.py OUT.png RUN [RUN ...], where each RUN is the --out folder of a
signoff sim of the spread bench at one corner
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runlog import RunError, bench_folders, by_supply, read_log, source, split_samples, spread_rows  # noqa: E402
from plotting import pyplot, save  # noqa: E402

COLOURS = {1.6: "tab:red", 1.8: "tab:blue", 1.98: "tab:green"}


def load(runs):
    """One (corner, source, rows by supply) for each nominal folder of the given runs."""
    panels = []
    for run in runs:
        nominal, _ = split_samples(bench_folders(run, "spread"))
        for corner, folder in nominal.items():
            log = folder / "run.log"
            rows = spread_rows(read_log(log), log)
            panels.append((corner, source(folder), by_supply(rows)))
    return panels


def draw(panels, png):
    plt = pyplot()

    figure, axes = plt.subplots(1, len(panels), figsize=(6.4, 4.0), dpi=100, sharey=True, squeeze=False)
    for axis, (corner, origin, supplies) in zip(axes[0], panels):
        for vdd, points in sorted(supplies.items()):
            cm = [point[0] for point in points]
            colour = COLOURS.get(vdd)
            axis.plot(cm, [point[1] for point in points], "-o", color=colour, markersize=3, linewidth=1.2,
                      label=f"{vdd:g} V rise")
            axis.plot(cm, [point[2] for point in points], "--s", color=colour, markersize=3, linewidth=1.2,
                      markerfacecolor="none", label=f"{vdd:g} V fall")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Input common mode (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[0][0].set_ylabel("Propagation delay (ns)", fontsize=8)
    axes[0][0].legend(fontsize=6, ncol=1, loc="best")

    origins = sorted({panel[1] for panel in panels})
    figure.suptitle(f"Delay, \u00b1200 mV single edges, spread bench, {' and '.join(origins)}", fontsize=9)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("png", type=Path)
    parser.add_argument("runs", type=Path, nargs="+")
    arguments = parser.parse_args()
    try:
        panels = load(arguments.runs)
    except RunError as error:
        sys.exit(f"plot_delay: {error}")
    draw(panels, arguments.png)
    for corner, origin, supplies in panels:
        print(f"{corner} ({origin}): {sum(len(points) for points in supplies.values())} points at "
              f"{', '.join(f'{vdd:g}' for vdd in sorted(supplies))} V")
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
