"""Checks of the model bench's parsing and fit, and of the parameter table, with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_table  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def synthetic_delay(t0, k, amplitude, trip_point, rising):
    """The delay from the zero crossing of a 250 ps ramp, as the decks measure it."""
    slope = 2 * amplitude / model_bench.RAMP_NS
    if rising:
        return trip_point / slope + t0 + k / (amplitude - trip_point)
    return -trip_point / slope + t0 + k / (amplitude + trip_point)


# Parsing

def test_edges_are_read_by_point():
    edges = model_bench.parse_edges((CASES / "model_edges.log").read_text())
    assert len(edges) == 6
    assert edges[(0.1, 0.05, 1)] == 2.2
    assert edges[(0.1, 0.2, -1)] == 1.25


@pytest.mark.parametrize("line", ["edge 0.1 0.05 -1 99", "edge 0.1 0.05 -1", "edge 0.1 0.05 -1 fast"])
def test_a_missing_or_garbled_edge_fails(line):
    with pytest.raises(BenchError):
        model_bench.parse_edges(line)


def test_trip_points_are_read_in_volts():
    trips = model_bench.parse_trip((CASES / "model_trip.log").read_text())
    assert trips[0.1] == pytest.approx((-0.0015, 0.024))
    assert trips[0.9] == pytest.approx((0.002, 0.020))


def test_a_missing_trip_point_fails():
    with pytest.raises(BenchError):
        model_bench.parse_trip("common mode 0.9 V\nhyst_mv = 999\noffset_mv = 999\n")


def test_an_offset_without_hysteresis_fails():
    with pytest.raises(BenchError):
        model_bench.parse_trip("common mode 0.9 V\noffset_mv = 1\n")


# Fit

@pytest.mark.parametrize("rising", [True, False])
def test_fit_recovers_t0_and_k(rising):
    trip_point = 0.013 if rising else -0.009
    small = synthetic_delay(1.05, 0.04, model_bench.FIT_SMALL, trip_point, rising)
    large = synthetic_delay(1.05, 0.04, model_bench.FIT_LARGE, trip_point, rising)
    t0, k = model_bench.fit_edge(small, large, trip_point, rising)
    assert t0 == pytest.approx(1.05, rel=1e-9)
    assert k == pytest.approx(0.04, rel=1e-9)


def test_fit_with_the_wrong_edge_misses():
    small = synthetic_delay(1.05, 0.04, model_bench.FIT_SMALL, 0.013, True)
    large = synthetic_delay(1.05, 0.04, model_bench.FIT_LARGE, 0.013, True)
    t0, k = model_bench.fit_edge(small, large, 0.013, False)
    assert k != pytest.approx(0.04, rel=0.05)


def test_a_delay_that_grows_with_amplitude_fails():
    with pytest.raises(BenchError):
        model_bench.fit_edge(1.2, 1.5, 0.01, True)


def test_fit_names_every_parameter_of_each_common_mode():
    edges = {}
    trips = {}
    for common in (0.1, 0.9, 1.7):
        trips[common] = (0.001, 0.02)
        for amplitude in (model_bench.FIT_SMALL, model_bench.FIT_LARGE):
            edges[(common, amplitude, -1)] = synthetic_delay(1.0, 0.04, amplitude, 0.011, True)
            edges[(common, amplitude, 1)] = synthetic_delay(0.9, 0.05, amplitude, -0.009, False)
    parameters = model_bench.fit(edges, trips, (0.1, 0.9, 1.7))
    assert parameters["T0_RISE_HIGH"] == pytest.approx(1.0)
    assert parameters["K_FALL_LOW"] == pytest.approx(0.05)
    assert parameters["HYSTERESIS_MID"] == 0.02
    assert len(parameters) == 21
    text = model_bench.parameter_file(parameters, "tt", 100)
    for name in parameters:
        assert f".{name}(" in text
    assert ".T_ENABLE(100)" in text


def test_fit_fails_without_a_common_mode():
    with pytest.raises(BenchError):
        model_bench.fit({}, {0.1: (0, 0.02)}, (0.1, 0.9, 1.7))


# Comparison

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_in_either_order(order):
    keys = [(0.1, 0.1, -1), (0.9, 0.1, 1)][::order]
    transistor = dict(zip(keys, [1.0, 2.0][::order]))
    model = dict(zip(keys, [1.1, 2.1][::order]))
    assert model_bench.worst_error(transistor, model) == pytest.approx(10.0)


def test_a_missing_model_edge_fails():
    with pytest.raises(BenchError):
        model_bench.worst_error({(0.1, 0.1, -1): 1.0}, {})


def test_model_lines_are_read():
    delays = model_bench.parse_model("model 0.900 0.100 -1 1.502400\nPASS\n")
    assert delays == {(0.9, 0.1, -1): 1.5024}


# Parameter table


def test_parameter_files_are_read_and_tabled():
    values = {f"{stem}_{point}": 0.001 for stem, _, _ in model_table.ROWS for point in ("LOW", "MID", "HIGH")}
    values["T0_RISE_MID"] = 1.25
    text = model_bench.parameter_file(values, "tt", 100)
    parameters = model_table.read_parameters(text)
    assert parameters["T0_RISE_MID"] == 1.25
    assert "1.250" in model_table.table({"tt": parameters})


@pytest.mark.parametrize("text", ["", "`define PIADIF_PARAMETERS .CM_LOW(0.1)"])
def test_a_short_parameter_file_fails(text):
    with pytest.raises(ValueError):
        model_table.read_parameters(text)
