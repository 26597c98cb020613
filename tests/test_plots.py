"""Checks of the plotting scripts' log reading on small logs with known values."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


# The scripts import runlog by name, so the tests use that same module and its RunError
plot_trip = module("plot_trip")
runlog = sys.modules["runlog"]
RunError = runlog.RunError


def make_run(top, bench, logs, cells="cells_extracted.spice"):
    """A signoff sim output folder with one run folder for each (name, log case)."""
    for name, log in logs:
        folder = top / "spec" / bench / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "run.log")
        shutil.copy(CASES / cells, folder / "cells.spice")
    return top


# Spread bench

def test_spread_rows_and_supplies():
    path = CASES / "spread_run.log"
    rows = runlog.spread_rows(path.read_text(), path)
    assert len(rows) == 9
    supplies = runlog.by_supply(rows)
    assert sorted(supplies) == [1.6, 1.8, 1.98]
    assert supplies[1.8][1] == (0.9, 1.26011, 1.23471)
    assert supplies[1.98][-1] == (1.88, 1.16422, 1.15441)


def test_spread_fails_a_run_that_stopped():
    path = CASES / "spread_cut.log"
    with pytest.raises(RunError, match="tpd_min_ns"):
        runlog.spread_rows(path.read_text(), path)


def test_spread_fails_a_missing_edge():
    text = (CASES / "spread_run.log").read_text().replace("1.8 0.9 1.26011 1.23471", "1.8 0.9 99 1.23471")
    with pytest.raises(RunError, match="VDD 1.8 V, CM 0.9 V"):
        runlog.spread_rows(text, "case")


def test_spread_fails_rows_that_miss_the_printed_extremes():
    text = (CASES / "spread_run.log").read_text().replace("1.6 0.9 1.29212 1.26412\n", "")
    with pytest.raises(RunError, match="printed"):
        runlog.spread_rows(text, "case")


# Trip bench

def test_trip_points_and_figures():
    path = CASES / "trip_run.log"
    points, figures = runlog.trip_points(path.read_text(), path)
    assert points == [(0.1, 24.5, -1.73), (0.9, 24.0, 1.3), (1.7, 22.5, 3.75)]
    assert figures == {"hyst_min_mv": 22.5, "hyst_max_mv": 24.5, "worst_trip_mv": 15.0}


def test_trip_keeps_a_lost_trip_point_apart():
    path = CASES / "trip_lost.log"
    points, figures = runlog.trip_points(path.read_text(), path)
    assert points[-1] == (1.7, None, None)
    assert figures["worst_trip_mv"] is None


def test_trip_fails_a_garbled_log():
    path = CASES / "trip_garbled.log"
    with pytest.raises(RunError, match="CM 0.9 V"):
        runlog.trip_points(path.read_text(), path)


def test_trip_statistics_over_samples(tmp_path):
    run = make_run(tmp_path, "trip", [("tt", "trip_run.log"), ("tt_sample_1", "trip_run.log"),
                                      ("tt_sample_2", "trip_run.log"), ("tt_sample_3", "trip_lost.log")])
    corner = plot_trip.load(run)
    assert corner.name == "tt" and corner.origin == "extracted core"
    assert corner.seeds == [1, 2, 3] and corner.missing == [3]
    assert corner.modes == [0.1, 0.9, 1.7]
    assert corner.hyst[0.1] == [24.5, 24.5, 24.5]
    assert corner.hyst[1.7] == [22.5, 22.5]
    assert corner.worst == [15.0, 15.0]
    assert "samples with a trip point missing: [3]" in plot_trip.table([corner])


def test_trip_modes_come_out_in_order(tmp_path):
    run = make_run(tmp_path, "trip", [("tt", "trip_unordered.log"), ("tt_sample_1", "trip_unordered.log"),
                                      ("tt_sample_2", "trip_unordered.log")])
    corner = plot_trip.load(run)
    assert corner.modes == [0.1, 0.9, 1.7]
    assert corner.hyst[0.9] == [24.0, 24.0] and corner.hyst[1.7] == [22.5, 22.5]


def test_trip_refuses_runs_of_other_cells(tmp_path):
    samples = [("tt_sample_1", "trip_run.log"), ("tt_sample_2", "trip_run.log")]
    first = plot_trip.load(make_run(tmp_path / "a", "trip", samples))
    second = plot_trip.load(make_run(tmp_path / "b", "trip", samples, cells="cells_schematic.spice"))
    with pytest.raises(RunError, match="other cells"):
        plot_trip.same_circuit([first, second])


def test_trip_fails_a_sample_without_a_log(tmp_path):
    run = make_run(tmp_path, "trip", [("tt_sample_1", "trip_run.log"), ("tt_sample_2", "trip_run.log")])
    (run / "spec" / "trip" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(RunError, match="no log there"):
        plot_trip.load(run)


# Waveform bench

def test_waveform_columns():
    data = runlog.waveform(CASES / "waveform.txt")
    assert data["time"] == [0.0, 1e-9, 2e-9, 3e-9]
    assert data["vout"][-1] == 1.8


def test_waveform_fails_a_short_row():
    with pytest.raises(RunError, match=r"waveform_garbled.txt:4"):
        runlog.waveform(CASES / "waveform_garbled.txt")


# Folders, sources and figures

def test_source_of_a_run(tmp_path):
    run = make_run(tmp_path / "a", "spread", [("tt", "spread_run.log")])
    assert runlog.source(run / "spec" / "spread" / "tt") == "extracted core"
    run = make_run(tmp_path / "b", "spread", [("tt", "spread_run.log")], cells="cells_schematic.spice")
    assert runlog.source(run / "spec" / "spread" / "tt") == "schematic"


def test_figures_read_echo_and_measure_lines():
    found = runlog.figures((CASES / "trip_run.log").read_text())
    assert found["hyst_mv"] == [24.5, 24.0, 22.5]
    assert found["down"][-1] == -7.5e-3
    assert "before" not in runlog.figures((CASES / "spread_run.log").read_text())


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="no log there"):
        runlog.read_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(RunError, match="empty"):
        runlog.read_log(tmp_path / "run.log")


def test_summary_uses_n_minus_one():
    mean, sigma, least, largest = runlog.summary([1, 2, 3, 4])
    assert (mean, least, largest) == (2.5, 1, 4)
    assert sigma == pytest.approx(1.290994, abs=1e-6)


def test_script_names_a_missing_run(tmp_path):
    png = tmp_path / "delay.png"
    script = ROOT / "scripts" / "plot_delay.py"
    result = subprocess.run([sys.executable, str(script), str(png), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_delay:" in result.stderr and "no such folder" in result.stderr
    assert not png.exists()
