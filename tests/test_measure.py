# ==============================================================================
# test_measure.py : known answers for the bench measurements
# ==============================================================================

import numpy as np
import pytest

from lastemp import measure

VDD = 1.2


def write_wrdata(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step(temps, at, rising):
    """A flag that switches between rails at temperature at."""
    high = temps > at if rising else temps < at
    return np.where(high, VDD, 0.0)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    write_wrdata(path, ["temp-sweep", "v(flag)"], [np.array([1.0, 2.0]), np.array([0.0, 1.2])])
    data = measure.read_wrdata(path)
    assert list(data["v(flag)"]) == [0.0, 1.2]
    assert measure.column(data, r"temp-sweep")[1] == 2.0


@pytest.mark.parametrize("text", ["", "temp-sweep v(flag)\n", "a b\n1.0 x\n", "a b\n1.0 2.0 3.0\n",
                                  "a b\n1.0 nan\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def trim_log(codes=range(16), choice="trim_choice 7 9"):
    lines = []
    for code in codes:
        lines.append(f"trim_cold {code} {0.5 + 0.004 * code:.6f} 0.4995")
        lines.append(f"trim_hot {code} {0.48 - 0.005 * code:.6f} 0.4995")
    if choice:
        lines.append(choice)
    return "\n".join(lines) + "\n"


def test_read_trim_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise line\n" + trim_log())
    readings, choice = measure.read_trim_log(path)
    assert choice == (7, 9)
    assert readings["cold"][0][3] == pytest.approx(0.512)
    assert readings["hot"][0][3] == pytest.approx(0.465)


@pytest.mark.parametrize("text", [trim_log(codes=range(15)), trim_log(choice=""),
                                  trim_log(choice="trim_choice 7 x")])
def test_read_trim_log_incomplete(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_trim_log(path)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_nearest_code():
    taps = 0.5 + 0.005 * np.arange(16)
    assert measure.nearest_code(taps, 0.5352) == 7
    assert measure.nearest_code(taps[::-1], 0.5352) == 8


def test_nearest_code_needs_sixteen():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code(np.ones(15), 1.0)


def test_code_law_exact_and_swapped():
    step_size = 1 / 125
    taps = 0.6 * (1 + (np.arange(16) - 8) * step_size)
    assert measure.code_law_error_pct(taps, step_size, +1) == pytest.approx(0.0, abs=1e-9)

    # the hot bus counts down, so the same taps read against it are off by 2 steps per code
    assert measure.code_law_error_pct(taps, step_size, -1) == pytest.approx(16 * step_size * 100)

    # bits 0 and 1 swapped: code 1 reads the tap of code 2
    swapped = taps[[0, 2, 1, 3, 4, 6, 5, 7, 8, 10, 9, 11, 12, 14, 13, 15]]
    assert measure.code_law_error_pct(swapped, step_size, +1) == pytest.approx(step_size * 100)


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def test_edges_direction_and_place():
    temps = np.arange(27.0, 126.0, 1.0)
    flag = step(temps, 80.3, rising=False)
    assert measure.edges(temps, flag, VDD / 2) == [(80.5, -1)]


def test_one_edge_rejects_wrong_direction_and_count():
    temps = np.arange(27.0, 126.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.one_edge(temps, step(temps, 80.3, rising=False), VDD / 2, +1)
    double = np.where((temps > 60) & (temps < 90), VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.one_edge(temps, double, VDD / 2, -1)
    with pytest.raises(measure.MeasureError):
        measure.one_edge(temps, np.zeros_like(temps), VDD / 2, -1)


def test_trip_points_and_errors():
    up = np.arange(-40.0, 126.0, 0.5)
    down = up[::-1]
    flag_up = np.where((up > -6.2) & (up < 82.1), VDD, 0.0)
    flag_down = np.where((down > -9.1) & (down < 77.3), VDD, 0.0)
    cold_fall, cold_rise, hot_rise, hot_fall = measure.trip_points((up, flag_up), (down, flag_down), VDD)
    assert cold_fall == pytest.approx(-9.25)
    assert cold_rise == pytest.approx(-6.25)
    assert hot_rise == pytest.approx(82.25)
    assert hot_fall == pytest.approx(77.25)
    assert measure.trip_errors(cold_fall, hot_rise) == pytest.approx((0.75, 2.25))
    assert measure.hysteresis(cold_fall, cold_rise, hot_rise, hot_fall) == pytest.approx(3.0)


def test_worst_abs_both_orders():
    assert measure.worst_abs(-4.0, 2.0) == 4.0
    assert measure.worst_abs(2.0, -4.0) == 4.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs()


def test_hysteresis_picks_smaller_both_orders():
    assert measure.hysteresis(-10.0, -7.0, 81.0, 76.0) == pytest.approx(3.0)
    assert measure.hysteresis(-10.0, -5.0, 81.0, 78.0) == pytest.approx(3.0)


def test_states():
    assert measure.states_ok((VDD, 0.0, VDD), 27, VDD)
    assert not measure.states_ok((VDD, 0.0, 0.0), 27, VDD)
    assert measure.states_ok((VDD, VDD, 0.0), 125, VDD)
    assert measure.states_ok((0.0, 0.0, 0.0), -40, VDD)
    assert not measure.states_ok((0.0, 0.0, 0.6), -40, VDD)


def test_level_at_needs_a_point():
    temps = np.array([-40.0, 0.0, 40.0])
    assert measure.level_at(temps, np.array([1.0, 2.0, 3.0]), 0.2) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.level_at(temps, np.array([1.0, 2.0, 3.0]), 20.0)


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

def power_up_case(temp, tap_settle_us=8.0, flag_at_us=14.0, dead=False):
    time = np.linspace(0, 40e-6, 2001)
    taps_27 = (0.56, 0.43)
    law = measure.TAP_LAW[temp]
    settle = np.clip(time / (tap_settle_us * 1e-6), 0, 1)
    scale = 0.0 if dead else 1.0
    taps = [scale * tap * law * settle for tap in taps_27]
    cold_ok, hot_ok, flag_state = measure.expected_states(temp)
    on = time > tap_settle_us * 1e-6
    comparators = [np.where(on & state, VDD, 0.0) for state in (cold_ok, hot_ok)]
    flag = np.where((time > flag_at_us * 1e-6) & flag_state, VDD, 0.0)
    if dead:
        comparators = [np.zeros_like(time), np.zeros_like(time)]
        flag = np.zeros_like(time)
    return time, taps, comparators, flag, taps_27


def test_power_up_inside_window():
    time, taps, comparators, flag, taps_27 = power_up_case(27)
    t_valid, flag_ok, early = measure.power_up(time, taps, comparators, flag, VDD, 27, taps_27)
    assert t_valid == pytest.approx(14.02e-6, abs=0.05e-6)
    assert flag_ok
    assert early == 0.0


def test_power_up_taps_set_t_valid():
    time, taps, comparators, flag, taps_27 = power_up_case(125, tap_settle_us=12.0)
    t_valid, flag_ok, _ = measure.power_up(time, taps, comparators, flag, VDD, 125, taps_27)
    assert 11.8e-6 < t_valid < 12.1e-6
    assert flag_ok


def test_power_up_dead_core_gets_run_length():
    time, taps, comparators, flag, taps_27 = power_up_case(-40, dead=True)
    t_valid, flag_ok, _ = measure.power_up(time, taps, comparators, flag, VDD, -40, taps_27)
    assert t_valid == pytest.approx(40e-6)
    assert not flag_ok


def test_power_up_glitch_is_reported():
    time, taps, comparators, flag, taps_27 = power_up_case(125)
    flag = flag.copy()
    flag[(time > 3e-6) & (time < 4e-6)] = 0.9
    t_valid, flag_ok, early = measure.power_up(time, taps, comparators, flag, VDD, 125, taps_27)
    assert early == pytest.approx(0.9)
    assert t_valid > 4e-6


def test_power_up_rejects_short_record():
    with pytest.raises(measure.MeasureError):
        measure.power_up(np.arange(5.0), [np.ones(5)] * 2, [np.ones(5)] * 2, np.ones(5), VDD, 27, (1, 1))


def test_average_power():
    time = np.linspace(0, 10e-6, 101)
    current = -np.full(101, 5e-6)
    assert measure.average_power(time, current, 1.2, 5e-6) == pytest.approx(6e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.2, 20e-6)


def test_logged():
    assert measure.logged("x\ntrip_vdd 1.08\n", "trip_vdd") == 1.08
    with pytest.raises(measure.MeasureError):
        measure.logged("trip_vdd\n", "trip_vdd")
    with pytest.raises(measure.MeasureError):
        measure.logged("trip_vdd 1.o8\n", "trip_vdd")


# ------------------------------------------------------------------------------
# Tap law, states and trim constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [-16, 74, 86])
def test_expected_tap_between_table_points(temp):
    below = max(t for t in measure.TAP_LAW if t < temp)
    above = min(t for t in measure.TAP_LAW if t > temp)
    share = (temp - below) / (above - below)
    linear = measure.TAP_LAW[below] + share * (measure.TAP_LAW[above] - measure.TAP_LAW[below])
    assert measure.expected_tap(0.5, temp) == pytest.approx(0.5 * linear, rel=2e-3)
    assert measure.expected_tap(1.0, temp) == pytest.approx(2 * measure.expected_tap(0.5, temp))


def test_expected_tap_rises_with_temperature():
    assert measure.expected_tap(0.5, 80) > measure.expected_tap(0.5, 27) > measure.expected_tap(0.5, -10)


@pytest.mark.parametrize("temp", [-41, 126])
def test_expected_tap_outside_law_fails(temp):
    with pytest.raises(measure.MeasureError):
        measure.expected_tap(0.5, temp)


def test_power_up_between_table_points():
    time, taps, comparators, flag, taps_27 = power_up_case(125)
    law = measure.expected_tap(1.0, 86) / measure.expected_tap(1.0, 125)
    taps = [tap * law for tap in taps]
    comparators = [np.where(time > 8e-6, VDD, 0.0), np.where(time > 8e-6, VDD, 0.0)]
    t_valid, flag_ok, _ = measure.power_up(time, taps, comparators, flag, VDD, 86, taps_27)
    assert flag_ok
    assert 7.9e-6 < t_valid < 8.1e-6


def test_levels_ok_both_ways():
    inside = (True, False, True)
    assert measure.levels_ok((VDD, 0.0, VDD), inside, VDD)
    assert not measure.levels_ok((0.0, VDD, 0.0), inside, VDD)
    assert not measure.levels_ok((VDD, 0.0, 0.5 * VDD), inside, VDD)
    with pytest.raises(measure.MeasureError):
        measure.levels_ok((VDD, 0.0), inside, VDD)


def test_trim_constants(tmp_path):
    path = tmp_path / "trim.ctl"
    path.write_text("set d_cold = 0.003\nset d_hot  = 0.004\nset r_cold = 1.1\nset r_hot  = 0.9\n")
    assert measure.trim_constants(path) == {"d_cold": 0.003, "d_hot": 0.004, "r_cold": 1.1, "r_hot": 0.9}


@pytest.mark.parametrize("text", ["set d_cold = 0.003\n", "set d_cold = x\nset d_hot = 1\nset r_cold = 1\nset r_hot = 1\n"])
def test_trim_constants_garbled(tmp_path, text):
    path = tmp_path / "trim.ctl"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.trim_constants(path)


def test_trim_constants_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.trim_constants(tmp_path / "absent.ctl")


def test_trim_readings_in_code_order():
    readings = measure.trim_readings(trim_log(codes=reversed(range(16)), choice=None))
    taps, vrefs = readings["hot"]
    assert taps[0] == pytest.approx(0.48) and taps[15] == pytest.approx(0.405)
    assert np.all(vrefs == pytest.approx(0.4995))


def test_trim_readings_missing_code():
    with pytest.raises(measure.MeasureError):
        measure.trim_readings(trim_log(codes=range(15), choice=None))


def settling_case(cold_peak, hot_peak, cold_at_us=3.0, hot_at_us=4.0):
    """Two taps that rise to a peak, fall back and sit at 0.5 and 0.4 V."""
    time = np.linspace(0, 40e-6, 4001)
    taps = []
    for final, peak, settled_us in ((0.5, cold_peak, cold_at_us), (0.4, hot_peak, hot_at_us)):
        wave = np.full(time.size, final)
        wave[time < 1e-6] = 0.0
        wave[(time >= 1e-6) & (time < 2e-6)] = peak * final
        wave[(time >= 2e-6) & (time < settled_us * 1e-6)] = 0.95 * final
        taps.append(wave)
    return time, taps


def test_tap_settling_known_answer():
    time, taps = settling_case(1.02, 1.001)
    overshoot, settle = measure.tap_settling(time, taps)
    assert overshoot == pytest.approx(2.0, abs=1e-6)
    assert settle == pytest.approx(4.0e-6, abs=0.02e-6)


def test_tap_settling_takes_the_worse_tap_in_both_orders():
    time, taps = settling_case(1.001, 1.03, cold_at_us=6.0, hot_at_us=2.5)
    overshoot, settle = measure.tap_settling(time, taps)
    assert overshoot == pytest.approx(3.0, abs=1e-6)
    assert settle == pytest.approx(6.0e-6, abs=0.02e-6)
    overshoot, settle = measure.tap_settling(time, taps[::-1])
    assert overshoot == pytest.approx(3.0, abs=1e-6)
    assert settle == pytest.approx(6.0e-6, abs=0.02e-6)


def test_tap_settling_from_below_has_no_overshoot():
    time, taps = settling_case(0.98, 0.97)
    overshoot, settle = measure.tap_settling(time, taps)
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(4.0e-6, abs=0.02e-6)


def test_tap_settling_rejects_bad_input():
    time, taps = settling_case(1.02, 1.01)
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time[:5], [wave[:5] for wave in taps])
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time, [taps[0][:-1], taps[1]])
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time[::-1], taps)
    garbled = taps[0].copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time, [garbled, taps[1]])
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time, [np.zeros_like(time), taps[1]])
    with pytest.raises(measure.MeasureError):
        measure.tap_settling(time, [])


# ------------------------------------------------------------------------------
# Window pulses at power-up
# ------------------------------------------------------------------------------


def pulse_record(cold_steps, hot_steps, vdd=1.2, length=20e-6, points=2001):
    time = np.linspace(0, length, points)
    cold = np.where(np.any([(time >= a) & (time < b) for a, b in cold_steps], axis=0), vdd, 0.0)
    hot = np.where(np.any([(time >= a) & (time < b) for a, b in hot_steps], axis=0), vdd, 0.0)
    return time, (cold, hot)


def test_window_pulse_known_length():
    # cold_ok rises at 4 us and hot_ok follows at 7 us: a 3 us pulse outside the window
    time, comparators = pulse_record([(4e-6, 99)], [(7e-6, 99)])
    assert measure.window_pulse_max(time, comparators, 1.2) == pytest.approx(3e-6, abs=2e-8)


def test_window_pulse_settled_high_is_no_pulse():
    time, comparators = pulse_record([(4e-6, 99)], [(99, 99)])
    assert measure.window_pulse_max(time, comparators, 1.2) == 0.0


def test_window_pulse_longest_in_both_orders():
    short_first = pulse_record([(2e-6, 3e-6), (8e-6, 99)], [(12e-6, 99)])
    long_first = pulse_record([(2e-6, 6e-6), (8e-6, 99)], [(9e-6, 99)])
    assert measure.window_pulse_max(*short_first, 1.2) == pytest.approx(4e-6, abs=2e-8)
    assert measure.window_pulse_max(*long_first, 1.2) == pytest.approx(4e-6, abs=2e-8)


def test_window_pulse_garbled_input_fails():
    time, (cold, hot) = pulse_record([(4e-6, 99)], [(7e-6, 99)])
    with pytest.raises(measure.MeasureError):
        measure.window_pulse_max(time[::-1], (cold, hot), 1.2)
    with pytest.raises(measure.MeasureError):
        measure.window_pulse_max(time, (cold,), 1.2)
    with pytest.raises(measure.MeasureError):
        measure.window_pulse_max(time, (cold[:-5], hot), 1.2)
