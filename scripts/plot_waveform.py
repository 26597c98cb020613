"""Draws the received PRBS-7 waveform: input differential and OUT against time over about 30 bits.

Usage: python3 scripts/plot_waveform.py OUT.png RUN, where RUN is the --out folder of a signoff sim of
the waveform bench at one corner
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runlog import RunError, bench_folders, figures, last_figure, read_log, source  # noqa: E402
from runlog import split_samples, waveform  # noqa: E402
from plotting import pyplot, save  # noqa: E402

BIT = 2.5e-9
BITS = 30

# Bit 37 of the cycle, after the eight settling bits; the stretch holds lone bits and a run of five ones
FIRST_BIT = 45


def load(run):
    nominal, _ = split_samples(bench_folders(run, "waveform"))
    if len(nominal) != 1:
        raise RunError(f"{run}: expected one corner, found {sorted(nominal)}")
    corner, folder = next(iter(nominal.items()))
    log = folder / "run.log"
    errors = last_figure(figures(read_log(log)), "errors", log)
    data = waveform(folder / "waveform.txt")

    start, stop = FIRST_BIT * BIT, (FIRST_BIT + BITS) * BIT
    if data["time"][-1] < stop:
        raise RunError(f"{folder / 'waveform.txt'}: ends at {data['time'][-1] * 1e9:.1f} ns, "
                       f"before the plotted window closes at {stop * 1e9:.1f} ns")
    keep = [index for index, time in enumerate(data["time"]) if start <= time <= stop]
    window = {name: [column[index] for index in keep] for name, column in data.items()}
    return corner, source(folder), int(errors), window


def draw(corner, origin, errors, window, png):
    plt = pyplot()

    time = [value * 1e9 for value in window["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    top.plot(time, [value * 1e3 for value in window["vin"]], color="tab:blue", linewidth=1)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("INP \u2212 INN (mV)", fontsize=8)
    bottom.plot(time, window["vout"], color="tab:red", linewidth=1)
    bottom.set_ylabel("OUT (V)", fontsize=8)
    bottom.set_xlabel("Time (ns)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.set_xticks([(FIRST_BIT + step) * BIT * 1e9 for step in range(0, BITS + 1, 4)])
        axis.set_xticks([(FIRST_BIT + step) * BIT * 1e9 for step in range(BITS + 1)], minor=True)
        axis.grid(True, which="both", axis="x", linewidth=0.3, alpha=0.5)
        axis.grid(True, which="major", axis="y", linewidth=0.3, alpha=0.5)
    bottom.set_xlim(FIRST_BIT * BIT * 1e9, (FIRST_BIT + BITS) * BIT * 1e9)

    figure.suptitle(f"PRBS-7, 400 Mb/s, \u00b1100 mV at CM 0.9 V, {corner}, {origin} "
                    f"({errors} bit errors in 127)", fontsize=8)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("png", type=Path)
    parser.add_argument("run", type=Path)
    arguments = parser.parse_args()
    try:
        corner, origin, errors, window = load(arguments.run)
    except RunError as error:
        sys.exit(f"plot_waveform: {error}")
    draw(corner, origin, errors, window, arguments.png)
    print(f"{corner} ({origin}): {len(window['time'])} points, {errors} bit errors")
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
