"""Draws hysteresis and offset against common mode over mismatch samples, one column of panels per corner.

Usage: python3 scripts/plot_trip.py OUT.png RUN [RUN ...] [--table FILE], where each RUN is the --out
folder of a signoff sim of the trip bench with --samples at one corner. It also prints the mean,
sigma, least and largest offset, hysteresis and worst trip point of each corner.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runlog import RunError, bench_folders, read_log, source, split_samples, summary, trip_points  # noqa: E402
from plotting import pyplot, save  # noqa: E402

COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]


@dataclass
class Corner:
    run: Path
    name: str
    origin: str
    cells: str
    seeds: list
    modes: list
    hyst: dict
    offset: dict
    least: list
    worst: list
    missing: list


def load(run):
    """Every sample of one trip run, gathered by common mode."""
    _, samples = split_samples(bench_folders(run, "trip"))
    if len(samples) != 1:
        raise RunError(f"{run}: expected the samples of one corner, found {sorted(samples) or 'none'}")
    name, folders = next(iter(samples.items()))
    if len(folders) < 2:
        raise RunError(f"{run}: {len(folders)} sample of {name}; run the bench with --samples")
    origins = {source(folder) for folder in folders.values()}
    if len(origins) != 1:
        raise RunError(f"{run}: the samples mix {sorted(origins)}")
    cells = (next(iter(folders.values())) / "cells.spice").read_text(errors="replace")

    modes, hyst, offset, least, worst, missing = None, {}, {}, [], [], []
    for seed, folder in sorted(folders.items()):
        log = folder / "run.log"
        points, figures = trip_points(read_log(log), log)
        grid = [point[0] for point in points]
        if modes is None:
            modes = grid
        elif grid != modes:
            raise RunError(f"{log}: common modes {grid} differ from the other samples' {modes}")
        for cm, value, shift in points:
            if value is not None:
                hyst.setdefault(cm, []).append(value)
                offset.setdefault(cm, []).append(shift)
        if figures["worst_trip_mv"] is None:
            missing.append(seed)
        else:
            least.append(figures["hyst_min_mv"])
            worst.append(figures["worst_trip_mv"])
    for cm in modes:
        if len(hyst.get(cm, [])) < 2:
            raise RunError(f"{run}: fewer than two samples have a trip point at CM {cm} V")
    # The bench's list need not be in order (VDD - 0.3 V follows 1.4 V at 1.6 V), and the curves need it
    return Corner(run, name, origins.pop(), cells, sorted(folders), sorted(modes), hyst, offset, least, worst,
                  missing)


def same_circuit(corners):
    """Runs from different cells must not share a plot, for example an old `make mismatch` run."""
    for corner in corners[1:]:
        if corner.cells != corners[0].cells:
            raise RunError(f"{corner.run} simulated other cells than {corners[0].run}; run it again or remove it")


def table(corners):
    lines = [f"{'Corner':<8} {'Figure (mV)':<34} {'N':>5} {'Mean':>7} {'Sigma':>6} {'Least':>7} {'Largest':>8}"]
    for corner in corners:
        rows = [
            ("Offset, every CM", [value for values in corner.offset.values() for value in values]),
            ("Hysteresis, every CM", [value for values in corner.hyst.values() for value in values]),
            ("Least hysteresis of a sample", corner.least),
            ("Worst trip point of a sample", corner.worst),
        ]
        for label, values in rows:
            mean, sigma, least, largest = summary(values)
            lines.append(f"{corner.name:<8} {label:<34} {len(values):>5} {mean:>7.2f} {sigma:>6.2f} "
                         f"{least:>7.2f} {largest:>8.2f}")
        if corner.missing:
            lines.append(f"{corner.name:<8} samples with a trip point missing: {corner.missing}")
    return "\n".join(lines)


def per_mode(corners):
    lines = [f"{'Corner':<8} {'CM (V)':>6} {'Offset mean':>11} {'sigma':>6} {'Hyst mean':>9} {'sigma':>6} {'least':>6}"]
    for corner in corners:
        for cm in corner.modes:
            offset_mean, offset_sigma, _, _ = summary(corner.offset[cm])
            hyst_mean, hyst_sigma, hyst_least, _ = summary(corner.hyst[cm])
            lines.append(f"{corner.name:<8} {cm:>6.2f} {offset_mean:>11.2f} {offset_sigma:>6.2f} "
                         f"{hyst_mean:>9.2f} {hyst_sigma:>6.2f} {hyst_least:>6.2f}")
    return "\n".join(lines)


def draw(corners, png):
    plt = pyplot()

    figure, axes = plt.subplots(2, len(corners), figsize=(6.4, 4.0), dpi=100, sharex="col", sharey="row",
                                squeeze=False)
    for column, (colour, corner) in enumerate(zip(COLOURS, corners)):
        top, bottom = axes[0][column], axes[1][column]
        for axis, values in ((top, corner.hyst), (bottom, corner.offset)):
            stats = [summary(values[cm]) for cm in corner.modes]
            low = [stat[0] - 3 * stat[1] for stat in stats]
            high = [stat[0] + 3 * stat[1] for stat in stats]
            axis.fill_between(corner.modes, low, high, color=colour, alpha=0.25, linewidth=0)
            axis.plot(corner.modes, [stat[2] for stat in stats], ":", color=colour, linewidth=0.9)
            axis.plot(corner.modes, [stat[3] for stat in stats], ":", color=colour, linewidth=0.9)
            axis.plot(corner.modes, [stat[0] for stat in stats], "-o", color=colour, markersize=2.5, linewidth=1.2)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.4, alpha=0.5)
        top.set_title(f"{corner.name}, {len(corner.seeds)} samples", fontsize=8)
        bottom.axhline(0, color="black", linewidth=0.5)
        bottom.set_xlabel("Input common mode (V)", fontsize=8)
    axes[0][0].set_ylabel("Hysteresis (mV)", fontsize=8)
    axes[1][0].set_ylabel("Offset (mV)", fontsize=8)
    axes[0][0].set_ylim(bottom=0)

    origins = " and ".join(sorted({corner.origin for corner in corners}))
    figure.suptitle(f"Trip bench: mean, \u00b13 sigma (band), least and largest (dotted), {origins}", fontsize=8)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("png", type=Path)
    parser.add_argument("runs", type=Path, nargs="+")
    parser.add_argument("--table", type=Path, help="also write the statistics to this file")
    arguments = parser.parse_args()
    try:
        corners = [load(run) for run in arguments.runs]
        same_circuit(corners)
        text = table(corners) + "\n\n" + per_mode(corners) + "\n"
    except RunError as error:
        sys.exit(f"plot_trip: {error}")
    draw(corners, arguments.png)
    print(text, end="")
    if arguments.table:
        arguments.table.write_text(text)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
