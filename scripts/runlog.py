"""Reads the run folders and logs that signoff sim leaves, for the plotting scripts."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")

# Values that the benches print for a point they could not measure
NO_EDGE_NS = 99
NO_TRIP_MV = 999


class RunError(Exception):
    pass


# Folders and files

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no log there; run the bench first")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RunError(f"{path}: the log is empty")
    return text


def bench_folders(run, bench):
    """The corner and sample folders of one bench in a signoff sim output folder, by folder name."""
    top = Path(run) / "spec" / bench
    if not top.is_dir():
        raise RunError(f"{top}: no such folder; run `signoff sim CONFIG {bench} --out {run}` first")
    folders = {path.name: path for path in sorted(top.iterdir()) if path.is_dir()}
    if not folders:
        raise RunError(f"{top}: no runs in it")
    return folders


def split_samples(folders):
    """The nominal folders by corner, and the sample folders by corner and seed."""
    nominal, samples = {}, {}
    for name, path in folders.items():
        match = SAMPLE.match(name)
        if match:
            samples.setdefault(match["corner"], {})[int(match["seed"])] = path
        else:
            nominal[name] = path
    return nominal, samples


def source(folder):
    """Whether a run simulated the extracted core or the core's schematic, from the cells it was given."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: missing, so the run's netlist is unknown")
    with cells.open(errors="replace") as handle:
        head = "".join(handle.readline() for _ in range(5))
    return "extracted core" if re.search(r"piadif_core, extracted", head) else "schematic"


# Figures

def figures(text):
    """Every 'name = number' line, as lists of values by name in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def last_figure(found, name, where):
    if name not in found:
        raise RunError(f"{where}: no '{name} = number' line; the run did not finish")
    return found[name][-1]


# Spread bench

def spread_rows(text, where):
    """The delay of both edges at each supply and common mode, as (vdd, cm, rise_ns, fall_ns)."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() == ["vdd_v", "cm_v", "rise_ns", "fall_ns"]]
    if len(headers) != 1:
        raise RunError(f"{where}: expected one 'vdd_v cm_v rise_ns fall_ns' header, found {len(headers)}")

    rows = []
    row = re.compile(rf"^\s*{NUMBER}(\s+{NUMBER}){{3}}\s*$")
    for line in lines[headers[0] + 1:]:
        if row.match(line):
            rows.append(tuple(float(field) for field in line.split()))
    if not rows:
        raise RunError(f"{where}: no delay rows after the header")

    for vdd, cm, rise, fall in rows:
        if NO_EDGE_NS in (rise, fall):
            raise RunError(f"{where}: an edge was not measured at VDD {vdd} V, CM {cm} V")

    # The rows must account for the bench's own figures, or some were lost
    found = figures(text)
    least = last_figure(found, "tpd_min_ns", where)
    most = last_figure(found, "tpd_max_ns", where)
    last_figure(found, "spread_ps", where)
    delays = [delay for row in rows for delay in row[2:]]
    if not (math.isclose(min(delays), least, abs_tol=1e-4) and math.isclose(max(delays), most, abs_tol=1e-4)):
        raise RunError(f"{where}: the rows span {min(delays)} to {max(delays)} ns, "
                       f"but the bench printed {least} to {most} ns")
    return rows


def by_supply(rows):
    supplies = {}
    for vdd, cm, rise, fall in rows:
        supplies.setdefault(vdd, []).append((cm, rise, fall))
    return supplies


# Trip bench

def trip_points(text, where):
    """Hysteresis and offset at each trip common mode as (cm, hyst_mv, offset_mv), with None where the
    bench found no trip point, and the bench's own figures."""
    points = []
    current = None
    for line in text.splitlines():
        mode = re.match(rf"^\s*common mode ({NUMBER}) V\s*$", line)
        if mode:
            current = [float(mode[1]), None, None]
            points.append(current)
            continue
        match = FIGURE.match(line)
        if match and match[1] in ("hyst_mv", "offset_mv"):
            if current is None or current[1 if match[1] == "hyst_mv" else 2] is not None:
                raise RunError(f"{where}: '{line.strip()}' does not follow a 'common mode' line")
            current[1 if match[1] == "hyst_mv" else 2] = float(match[2])
    if not points:
        raise RunError(f"{where}: no 'common mode X V' lines")
    for cm, hyst, offset in points:
        if hyst is None or offset is None:
            raise RunError(f"{where}: hysteresis or offset missing at CM {cm} V")

    found = figures(text)
    summary = {name: last_figure(found, name, where) for name in ("hyst_min_mv", "hyst_max_mv", "worst_trip_mv")}
    cleaned = [(cm, None, None) if hyst == NO_TRIP_MV else (cm, hyst, offset) for cm, hyst, offset in points]
    measured = [hyst for _, hyst, _ in cleaned if hyst is not None]
    if len(measured) == len(cleaned) and not math.isclose(min(measured), summary["hyst_min_mv"], abs_tol=1e-3):
        raise RunError(f"{where}: the points give a least hysteresis of {min(measured)} mV, "
                       f"but the bench printed {summary['hyst_min_mv']} mV")
    if len(measured) < len(cleaned) or summary["worst_trip_mv"] == NO_TRIP_MV:
        summary["worst_trip_mv"] = None
    return cleaned, summary


# Waveform bench

def waveform(path, names=("time", "vin", "vout")):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists by name."""
    text = read_log(path)
    lines = text.splitlines()
    if lines[0].split() != list(names):
        raise RunError(f"{path}: the header is {lines[0].split()}, not {list(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise RunError(f"{path}:{number}: not {len(names)} numbers: {line.strip()!r}")
        for column, field in zip(columns, fields):
            column.append(float(field))
    time = columns[0]
    if len(time) < 2:
        raise RunError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise RunError(f"{path}: the time column goes backwards")
    return dict(zip(names, columns))


# Statistics

def summary(values):
    """Mean, sigma (with n - 1), least and largest."""
    values = list(values)
    if len(values) < 2:
        raise RunError(f"{len(values)} values are too few for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)
