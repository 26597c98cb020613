"""Checks of the benches' measurement includes on small ngspice decks with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(output, name):
    """The one number that a deck printed as 'name = number'."""
    found = re.findall(rf"^{name} = (\S*)\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times\n{output[-2000:]}"
    assert re.fullmatch(NUMBER, found[0]), f"{name} = {found[0]!r} is not a number"
    return float(found[0])


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck of tests/cases in batch mode, as the benches run, and returns what it printed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # The benches run with ngbehavior=hsa, so the measurements are checked in that mode.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    def run(deck, missing_allowed=False):
        result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path, capture_output=True, text=True)
        output = result.stdout + result.stderr
        # A vector that no analysis made means the control code did not run as written, unless the
        # deck reads a missing node on purpose.
        if not missing_allowed:
            assert "not available" not in output and "no such vector" not in output, output[-2000:]
        return output

    return run


# Edge delay

def test_edge_delay_of_each_direction(ngspice):
    output = ngspice("edge_delay.sp")
    assert figure(output, "rise_ns") == pytest.approx(0.700, abs=0.003)
    assert figure(output, "fall_ns") == pytest.approx(0.900, abs=0.003)


def test_edge_fails_an_output_on_the_wrong_side(ngspice):
    output = ngspice("edge_wrong_way.sp")
    assert figure(output, "kick_rise_ns") == 99
    assert figure(output, "kick_fall_ns") == 99


def test_edge_fails_an_output_that_never_switches(ngspice):
    assert figure(ngspice("edge_wrong_way.sp"), "stuck_ns") == 99


# Error count

def test_errors_counts_the_inverted_bits(ngspice):
    output = ngspice("errors_flipped.sp")
    assert figure(output, "tpd_ns") == pytest.approx(1.2, abs=0.003)
    assert figure(output, "errors") == 3


def test_errors_samples_after_a_delay_longer_than_a_bit(ngspice):
    # Sampling at half or twice the delay lands in a neighbouring bit here.
    output = ngspice("errors_late.sp")
    assert figure(output, "tpd_ns") == pytest.approx(3.0, abs=0.003)
    assert figure(output, "errors") == 0


def test_errors_fails_a_transient_that_ended_early(ngspice):
    output = ngspice("errors_early_end.sp")
    assert "timestep too small" in output.lower()
    assert figure(output, "end_ns") == pytest.approx(337.3, abs=0.01)
    assert figure(output, "errors") == 127


def test_errors_fails_without_a_delay(ngspice):
    assert figure(ngspice("errors_stuck.sp"), "errors") == 127


# Reader

@pytest.mark.parametrize("output", ["", "errors = \n", "errors = 0x3\n", "errors = 1\nerrors = 2\n", "errors: 0\n"])
def test_figure_refuses_missing_or_garbled_output(output):
    with pytest.raises(AssertionError):
        figure(output, "errors")


# Enable time

def test_enable_runs_to_the_bit_after_the_last_wrong_one(ngspice):
    # Held low until 60 ns, then bit 34 (a zero) and bit 40 (a one) inverted; EN crosses at 20.05 ns
    # and bit 41 is centred at 103.75 ns.
    output = ngspice("enable_known.sp")
    assert figure(output, "tpd_ns") == pytest.approx(1.2, abs=0.003)
    assert figure(output, "enable_ns") == pytest.approx(83.7, abs=0.01)


def test_enable_counts_held_and_spurious_bits(ngspice):
    output = ngspice("enable_known.sp")
    assert figure(output, "held_bits") == 2
    assert figure(output, "spurious_bits") == 1


def test_enable_fails_when_the_last_bit_is_wrong(ngspice):
    output = ngspice("enable_last_bit.sp")
    assert figure(output, "enable_ns") == 999
    assert figure(output, "spurious_bits") == 2


def test_enable_fails_without_an_en_edge(ngspice):
    output = ngspice("enable_no_edge.sp")
    for name in ("enable_ns", "held_bits", "spurious_bits"):
        assert figure(output, name) == 999


# Common-mode grid and the worse end

def grid(output, label):
    """The common modes that a grid deck echoed after label, as numbers."""
    found = re.findall(rf"^\"?{label}: (.*?) ?end\"?\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"{label} printed {len(found)} times\n{output[-2000:]}"
    return [float(word) for word in found[0].split()]


def steps(low, high, step):
    return [round(low + step * index, 4) for index in range(round((high - low) / step) + 1)]


# At 1.98 V the top end, 1.88 V, lies off both grids and is added to each
@pytest.mark.parametrize("supply, coarse, fine", [
    ("1v6", steps(0.1, 1.5, 0.2), steps(0.1, 1.5, 0.05)),
    ("1v8", steps(0.1, 1.7, 0.2), steps(0.1, 1.7, 0.05)),
    ("1v98", steps(0.1, 1.7, 0.2) + [1.88], steps(0.1, 1.85, 0.05) + [1.88]),
])
def test_grid_runs_from_0v1_to_the_top_end(ngspice, supply, coarse, fine):
    output = ngspice(f"grid_{supply}.sp")
    assert grid(output, "coarse") == coarse
    assert grid(output, "fine") == fine


def test_grid_holds_the_hand_over_points_on_the_fine_grid_only(ngspice):
    output = ngspice("grid_1v8.sp")
    handover = [0.55, 0.6, 0.65, 0.75, 0.8, 0.85]
    assert not set(handover) & set(grid(output, "coarse"))
    assert set(handover) <= set(grid(output, "fine"))


def test_grid_is_empty_without_a_usable_step(ngspice):
    output = ngspice("grid_garbled.sp", missing_allowed=True)
    assert grid(output, "missing") == []
    assert grid(output, "zero") == []


def test_ends_gives_the_worse_end_in_either_order(ngspice):
    output = ngspice("ends_known.sp")
    assert figure(output, "high_worse") == 3
    assert figure(output, "low_worse") == 5


def test_ends_fails_when_no_common_mode_ran(ngspice):
    assert figure(ngspice("ends_known.sp"), "none_run") == 127


# Rails and device stress

def test_enable_bench_keeps_the_worst_of_each_figure(ngspice):
    # Each figure's larger value comes in the first run for some and in the second for others
    output = ngspice("worst_known.sp")
    assert figure(output, "over_mv") == 250
    assert figure(output, "under_mv") == 110
    assert figure(output, "stress_v") == 2.1
    assert figure(output, "enable_ns") == 120
    assert figure(output, "held_bits") == 3
    assert figure(output, "spurious_bits") == 2



def test_rails_finds_the_excursions_and_the_largest_pair(ngspice):
    # A node 250 mV above VDD, one 120 mV below VSS, and 2.17 V between them at 20 ns
    output = ngspice("rails_known.sp")
    assert figure(output, "over_vdd_mv") == pytest.approx(250, abs=0.5)
    assert figure(output, "under_vss_mv") == pytest.approx(120, abs=0.5)
    assert figure(output, "stress_v") == pytest.approx(2.17, abs=0.001)


def test_rails_gives_zero_inside_the_rails(ngspice):
    output = ngspice("rails_inside.sp")
    assert figure(output, "over_vdd_mv") == 0
    assert figure(output, "under_vss_mv") == 0
    assert figure(output, "stress_v") == pytest.approx(1.4, abs=0.001)


def test_rails_fails_a_missing_node(ngspice):
    output = ngspice("rails_garbled.sp", missing_allowed=True)
    for name in ("lost_over_mv", "lost_under_mv", "lost_stress_v"):
        assert figure(output, name) == 999


def test_rails_fails_pairs_that_do_not_come_in_twos(ngspice):
    output = ngspice("rails_garbled.sp", missing_allowed=True)
    assert figure(output, "odd_over_mv") == pytest.approx(250, abs=0.5)
    assert figure(output, "odd_stress_v") == 999


def test_rails_fails_a_transient_that_ended_early(ngspice):
    output = ngspice("rails_garbled.sp", missing_allowed=True)
    for name in ("early_over_mv", "early_under_mv", "early_stress_v"):
        assert figure(output, name) == 999


# Stage times of the delay breakdown

def test_stages_times_each_stage_from_the_input(ngspice):
    output = ngspice("stages_known.sp")
    assert figure(output, "rise_fold_ps") == pytest.approx(300, abs=5)
    assert figure(output, "rise_latch_ps") == pytest.approx(600, abs=5)
    assert figure(output, "rise_ox_ps") == pytest.approx(900, abs=5)
    assert figure(output, "rise_out_ps") == pytest.approx(1000, abs=5)
    assert figure(output, "fall_ox_ps") == pytest.approx(1200, abs=5)


def test_stages_fail_a_stage_that_never_crosses(ngspice):
    assert figure(ngspice("stages_known.sp"), "fall_latch_ps") == 9999


def test_stages_fail_every_stage_without_an_input_edge(ngspice):
    output = ngspice("stages_no_input.sp")
    for stage in ("fold", "latch", "ox", "out"):
        assert figure(output, f"rise_{stage}_ps") == 9999


# Trip points

def trip_points(output):
    """The hysteresis and offset that a trip deck printed at each common mode."""
    found = re.findall(rf"^common mode (\S+) V\s*\nhyst_mv = ({NUMBER})\s*\noffset_mv = ({NUMBER})\s*$",
                       output, re.MULTILINE)
    return {float(mode): (float(hysteresis), float(offset)) for mode, hysteresis, offset in found}


def test_trip_finds_both_points_at_each_common_mode(ngspice):
    output = ngspice("trip_known.sp")
    points = trip_points(output)
    assert sorted(points) == [0.1, 0.9, 1.7]
    for mode, offset in ((0.1, 4), (0.9, 0), (1.7, -4)):
        assert points[mode][0] == pytest.approx(16, abs=0.1)
        assert points[mode][1] == pytest.approx(offset, abs=0.1)
    assert figure(output, "hyst_min_mv") == pytest.approx(16, abs=0.1)
    assert figure(output, "hyst_max_mv") == pytest.approx(16, abs=0.1)
    assert figure(output, "worst_trip_mv") == pytest.approx(12, abs=0.1)


def test_trip_fails_when_no_point_is_found(ngspice):
    output = ngspice("trip_stuck.sp")
    assert trip_points(output) == {0.1: (999, 999), 0.9: (999, 999), 1.7: (999, 999)}
    assert figure(output, "hyst_min_mv") == 0
    assert figure(output, "hyst_max_mv") == 999
    assert figure(output, "worst_trip_mv") == 999
