# ==============================================================================
# test_trip.py : branch and trim logic of the trip bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trip  # noqa: E402

VDD = 1.2


def branch_vectors(cold, hot, flag):
    return {"v(xdut.cold_ok)": np.array(cold, dtype=float) * VDD,
            "v(xdut.hot_ok)": np.array(hot, dtype=float) * VDD,
            "v(flag)": np.array(flag, dtype=float) * VDD}


def test_held_count_inside_ends_where_hot_rises():
    vectors = branch_vectors([1, 1, 1, 1, 1], [0, 0, 0, 1, 1], [1, 1, 1, 0, 0])
    assert trip.held_count(vectors, "inside", VDD) == 3


def test_held_count_inside_ends_where_cold_falls():
    vectors = branch_vectors([1, 1, 0, 0], [0, 0, 0, 0], [1, 1, 0, 0])
    assert trip.held_count(vectors, "inside", VDD) == 2


def test_held_count_whole_sweep_and_wrong_start():
    vectors = branch_vectors([1, 1, 1], [1, 1, 1], [0, 0, 0])
    assert trip.held_count(vectors, "hot", VDD) == 3
    assert trip.held_count(vectors, "cold", VDD) == 0
    assert trip.held_count(vectors, "inside", VDD) == 0


def test_flag_held_both_ways():
    vectors = branch_vectors([1, 1, 1], [0, 0, 1], [1, 1, 0])
    assert trip.flag_held(vectors, 2, "inside", VDD)
    assert not trip.flag_held(vectors, 3, "inside", VDD)
    low = branch_vectors([0, 0], [0, 0], [0, 0.5])
    assert trip.flag_held(low, 1, "cold", VDD)
    assert not trip.flag_held(low, 2, "cold", VDD)


def test_held_count_needs_comparator_vectors():
    with pytest.raises(KeyError):
        trip.held_count({"v(flag)": np.ones(3)}, "inside", VDD)


def test_trim_order_reads_every_code_once_with_one_long_slot():
    order = trip.trim_order()
    codes = [code for code, _ in order]
    assert codes[0] == trip.MID[0]
    assert sorted(codes) == list(range(16))
    steps = [abs(b - a) for a, b in zip(codes, codes[1:])]
    assert steps.count(1) == 14 and max(steps) == 8
    long_slots = [code for code, slot in order if slot > trip.SLOT]
    assert long_slots == [trip.MID[0] - 1]


@pytest.mark.parametrize("branch, sign, probe, sense", [
    ("inside", 1, "hot_ok", ">"), ("inside", -1, "cold_ok", "<"),
    ("hot", -1, "hot_ok", "<"), ("cold", 1, "cold_ok", ">")])
def test_leaving_breakpoint(branch, sign, probe, sense):
    assert trip.leaving(branch, sign, VDD) == f"v(xdut.{probe}) {sense} 0.6"


def test_leaving_has_no_breakpoint_into_a_branch():
    with pytest.raises(KeyError):
        trip.leaving("hot", 1, VDD)


def test_branch_start_checks_start_and_branch():
    vectors = branch_vectors([1, 1, 1], [0, 0, 1], [1, 1, 0])
    vectors["temp-sweep"] = np.array([27.0, 29.0, 31.0])
    temps, held = trip.branch_start(vectors, 27.0, "inside", VDD, "sweep")
    assert held == 2 and temps[held - 1] == 29.0
    with pytest.raises(trip.measure.MeasureError):
        trip.branch_start(vectors, 25.0, "inside", VDD, "sweep")
    with pytest.raises(trip.measure.MeasureError):
        trip.branch_start(vectors, 27.0, "hot", VDD, "sweep")


def test_slot_ends_follow_the_power_up_and_the_long_slot():
    ends = trip.slot_ends()
    assert sorted(ends) == list(range(16))
    assert ends[8] == pytest.approx(trip.POWER_UP + trip.SLOT)
    assert ends[15] == pytest.approx(trip.POWER_UP + 8 * trip.SLOT)
    assert ends[7] - ends[15] == pytest.approx(trip.JUMP_SLOTS * trip.SLOT)
    assert ends[0] == pytest.approx(max(ends.values()))


@pytest.mark.parametrize("last, sign, expected", [(81.0, 1, 86), (81.3, 1, 87), (-9.0, -1, -14),
                                                  (-8.7, -1, -14)])
def test_flip_point_lies_past_the_fine_span_on_a_whole_degree(last, sign, expected):
    point = trip.flip_point(last, sign)
    assert point == expected
    assert sign * (point - last) > trip.COARSE_STEP + trip.FINE_STEP


@pytest.mark.parametrize("sign, edge", [(1, 81.15), (-1, 80.85)])
def test_edge_of_is_half_a_fine_step_past_the_last_point_held(sign, edge):
    temps = np.array([81.0, 81.0 + sign * 0.1, 81.0 + sign * 0.2])
    assert trip.edge_of(temps, 2, sign) == pytest.approx(edge)


def test_fine_sweep_point_count():
    assert trip.FINE_POINTS == 22


def test_sweep_stops_where_the_branch_is_left():
    lines = trip.sweep("hot_back", 86, 56, -0.1, "hot", VDD).splitlines()
    assert lines == ["option temp = 86", "stop when v(xdut.hot_ok) < 0.6", "dc temp 86 56 -0.1",
                     "delete all", "write hot_back.raw"]


def test_transient_runs_again_with_the_small_step_after_an_abort():
    lines = trip.transient(3e-8, 8e-5, 3e-7, "", uic=True).splitlines()
    assert lines[0] == "tran 3e-08 8e-05 0 3e-07 uic"
    assert lines[1] == "if time[length(time) - 1] < 7.99999e-05"
    assert lines[2] == "  tran 3e-08 8e-05 0 5e-08 uic"
    assert lines[3] == "end"
    assert lines[4] == lines[1]
    assert lines[5:] == ["  option trtol=7", "  tran 3e-08 8e-05 0 1e-08 uic", "  option trtol=25", "end"]


STOP_LINE = 'doAnalyses: TRAN:  Timestep too small; time = 1.8e-05, timestep = 3.75e-19: trouble with node "vref"\n'


def test_retries_counts_every_stopped_attempt_in_the_deck_logs(tmp_path):
    for name, stops in (("trim", 2), ("fine_cold_fall_trimmed", 1), ("coarse_trimmed", 0)):
        (tmp_path / f"{name}.sp").write_text("* deck\n")
        (tmp_path / f"{name}.log").write_text("Doing analysis\n" + STOP_LINE * stops + "tran simulation(s) aborted\n")
    (tmp_path / "command.log").write_text(STOP_LINE * 5)
    assert trip.retries(tmp_path) == 3


def test_retries_fails_without_decks_or_with_a_deck_that_left_no_log(tmp_path):
    with pytest.raises(trip.measure.MeasureError):
        trip.retries(tmp_path)
    (tmp_path / "trim.sp").write_text("* deck\n")
    with pytest.raises(trip.measure.MeasureError):
        trip.retries(tmp_path)


def test_parse_codes_known_and_garbled():
    assert trip.parse_codes("0,0") == (0, 0)
    assert trip.parse_codes("9,6") == (9, 6)
    for text in ("0", "0,16", "a,b", "1,2,3", "-1,0"):
        with pytest.raises(trip.measure.MeasureError):
            trip.parse_codes(text)


def sweep_vectors(temps, cold, hot):
    vectors = branch_vectors(cold, hot, [1] * len(temps))
    vectors["temp-sweep"] = np.array(temps, dtype=float)
    return vectors


def test_check_start_takes_the_nearest_solution_half_a_degree_before_the_edge():
    coarse = sweep_vectors([75.0, 77.0, 79.0, 81.0], [1, 1, 1, 1], [0, 0, 0, 0])
    fine = sweep_vectors([80.0, 80.5, 80.7, 81.0], [1, 1, 1, 1], [0, 0, 0, 1])
    for solutions in ([coarse, fine], [fine, coarse]):
        vectors, index, temp = trip.check_start(solutions, 80.85, "inside", 1, VDD)
        assert temp == 80.0 and vectors is fine and index == 0


def test_check_start_going_down_and_off_the_branch():
    back = sweep_vectors([86.0, 80.0, 77.0, 76.4], [1, 1, 1, 1], [1, 1, 1, 1])
    vectors, index, temp = trip.check_start([back], 76.05, "hot", -1, VDD)
    assert temp == 77.0 and index == 2
    with pytest.raises(trip.measure.MeasureError):
        trip.check_start([back], 76.05, "inside", -1, VDD)
