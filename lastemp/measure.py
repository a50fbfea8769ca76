# ==============================================================================
# measure.py : trip, trim and power-up measurements
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Window and trim procedure
# ------------------------------------------------------------------------------

COLD_TRIP_C = -10.0
HOT_TRIP_C = 80.0
SPLIT_C = 35.0          # separates cold-side from hot-side flag edges

# Typical tap law, tap(T) / tap(27 C), from the core block run (make core) at tt
# and 1.2 V. Both taps follow it within 0.03 %.
TAP_LAW = {
    -40: 0.7830, -25: 0.8311, 0: 0.9119, 27: 1.0000,
    65: 1.1252, 95: 1.2251, 125: 1.3285,
}


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, pattern):
    """The one column whose name matches pattern (a regular expression)."""
    found = [name for name in data if re.fullmatch(pattern, name)]
    if len(found) != 1:
        raise MeasureError(f"column {pattern!r}: found {found}")
    return data[found[0]]


TRIM_LINE = re.compile(r"^trim_(cold|hot)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CHOICE_LINE = re.compile(r"^trim_choice\s+(\S+)\s+(\S+)\s*$")


def trim_readings(text, source="run.log"):
    """Tap and vref readings per code of each bus from 'trim_BUS CODE TAP VREF' lines.

    Returns {"cold": (taps, vrefs), "hot": (taps, vrefs)} with 16 entries each.
    """
    readings = {"cold": {}, "hot": {}}
    for line in text.splitlines():
        match = TRIM_LINE.match(line.strip())
        if match:
            try:
                code = int(match.group(2))
                readings[match.group(1)][code] = (float(match.group(3)), float(match.group(4)))
            except ValueError:
                raise MeasureError(f"{source}: unparsed trim line {line!r}") from None
    result = {}
    for bus, table in readings.items():
        if sorted(table) != list(range(16)):
            raise MeasureError(f"{source}: {bus} readings for codes {sorted(table)}, not 0 to 15")
        taps = np.array([table[code][0] for code in range(16)])
        vrefs = np.array([table[code][1] for code in range(16)])
        if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(vrefs))):
            raise MeasureError(f"{source}: {bus} reading not finite")
        result[bus] = (taps, vrefs)
    return result


def read_trim_log(path):
    """Tap and vref readings per code of each bus, and the deck's own choice.

    Returns {"cold": (taps, vrefs), "hot": (taps, vrefs)} with 16 entries each,
    and the chosen (cold, hot) codes.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    choice = None
    for line in text.splitlines():
        match = CHOICE_LINE.match(line.strip())
        if match:
            try:
                choice = (int(match.group(1)), int(match.group(2)))
            except ValueError:
                raise MeasureError(f"{path}: unparsed choice line {line!r}") from None
    result = trim_readings(text, path)
    if choice is None:
        raise MeasureError(f"{path}: no trim_choice line")
    return result, choice


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def nearest_code(taps, target):
    """Code whose tap voltage lies nearest the target."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (16,) or not np.all(np.isfinite(taps)):
        raise MeasureError("trim needs 16 finite tap readings")
    return int(np.argmin(np.abs(taps - target)))


TRIM_CONSTANT = re.compile(r"^set\s+(d_cold|d_hot|r_cold|r_hot)\s*=\s*(\S+)", re.M)


def trim_constants(path):
    """The published trim constants d and r, as the trim procedure sets them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = dict(TRIM_CONSTANT.findall(path.read_text()))
    if sorted(found) != ["d_cold", "d_hot", "r_cold", "r_hot"]:
        raise MeasureError(f"{path}: trim constants {sorted(found)}")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        raise MeasureError(f"{path}: unparsed trim constant") from None


def code_law_error_pct(taps, step, sign):
    """Worst deviation of tap(code)/tap(8) from 1 + sign (code - 8) step, in per cent."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (16,) or taps[8] <= 0:
        raise MeasureError("code law needs 16 readings and a positive mid-scale tap")
    codes = np.arange(16)
    law = 1.0 + sign * (codes - 8) * step
    return float(np.max(np.abs(taps / taps[8] - law)) * 100.0)


# ------------------------------------------------------------------------------
# Trip points from temperature sweeps
# ------------------------------------------------------------------------------

def edges(temps, signal, level):
    """Temperatures where signal crosses level, in sweep order, as (T, +1 rising / -1 falling)."""
    temps = np.asarray(temps, dtype=float)
    high = np.asarray(signal, dtype=float) > level
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        found.append((0.5 * (temps[index] + temps[index + 1]), 1 if high[index + 1] else -1))
    return found


def one_edge(temps, signal, level, direction, low=-math.inf, high=math.inf):
    """The single edge of the given direction between low and high."""
    found = [t for t, sense in edges(temps, signal, level) if low < t < high]
    kinds = [sense for t, sense in edges(temps, signal, level) if low < t < high]
    if len(found) != 1:
        raise MeasureError(f"expected one edge between {low} and {high} C, found {len(found)}")
    if kinds[0] != direction:
        raise MeasureError(f"edge at {found[0]:.2f} C has the wrong direction")
    return found[0]


def trip_points(up, down, vdd):
    """Cold and hot trips of one trim setting from an up and a down sweep of the flag.

    up and down are (temps, flag). Returns cold_fall, cold_rise, hot_rise, hot_fall.
    """
    level = vdd / 2
    cold_rise = one_edge(*up, level, +1, high=SPLIT_C)
    hot_rise = one_edge(*up, level, -1, low=SPLIT_C)
    cold_fall = one_edge(*down, level, -1, high=SPLIT_C)
    hot_fall = one_edge(*down, level, +1, low=SPLIT_C)
    return cold_fall, cold_rise, hot_rise, hot_fall


def trip_errors(cold_fall, hot_rise):
    """Signed errors of the edges that leave the window."""
    return cold_fall - COLD_TRIP_C, hot_rise - HOT_TRIP_C


def worst_abs(*values):
    """Largest magnitude of the values given."""
    if not values:
        raise MeasureError("nothing to compare")
    return float(max(abs(value) for value in values))


def hysteresis(cold_fall, cold_rise, hot_rise, hot_fall):
    """Smaller of the two hysteresis widths, in C."""
    return float(min(cold_rise - cold_fall, hot_rise - hot_fall))


def level_at(temps, signal, temp):
    """Signal value at the sweep point nearest temp (within 0.5 C)."""
    temps = np.asarray(temps, dtype=float)
    index = int(np.argmin(np.abs(temps - temp)))
    if abs(temps[index] - temp) > 0.5:
        raise MeasureError(f"sweep has no point near {temp} C")
    return float(np.asarray(signal)[index])


def expected_states(temp):
    """cold_ok, hot_ok and flag expected far from the trips."""
    cold_ok = temp > COLD_TRIP_C
    hot_ok = temp > HOT_TRIP_C
    return cold_ok, hot_ok, cold_ok and not hot_ok


def levels_ok(levels, expected, vdd):
    """levels: (cold_ok, hot_ok, flag) voltages; each within 10 % of its expected rail."""
    if len(levels) != 3 or len(expected) != 3:
        raise MeasureError("states need cold_ok, hot_ok and flag")
    for value, want in zip(levels, expected):
        if want and value < 0.9 * vdd:
            return False
        if not want and value > 0.1 * vdd:
            return False
    return True


def states_ok(levels, temp, vdd):
    """levels: (cold_ok, hot_ok, flag) voltages, as expected far from the trips at temp."""
    return levels_ok(levels, expected_states(temp), vdd)


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

LAW_FIT = np.polyfit(list(TAP_LAW), list(TAP_LAW.values()), 2)
LAW_RANGE = (min(TAP_LAW), max(TAP_LAW))


def expected_tap(tap_27, temp):
    """Tap voltage at temp from its 27 C trim reading and the typical law.

    The law is a quadratic fitted to the typical core run, so it serves any
    temperature of the specification's range.
    """
    if not LAW_RANGE[0] <= temp <= LAW_RANGE[1]:
        raise MeasureError(f"{temp} C lies outside the typical tap law ({LAW_RANGE[0]} to {LAW_RANGE[1]} C)")
    return tap_27 * float(np.polyval(LAW_FIT, temp))


def first_time_after(time, bad):
    """The sample time after the last bad sample, or the first time when no
    sample is bad."""
    if not np.any(bad):
        return float(time[0])
    last = int(np.nonzero(bad)[0][-1])
    return float(time[min(last + 1, time.size - 1)])


def power_up(time, taps, comparators, flag, vdd, temp, taps_27, settle_share=0.1):
    """t_valid, flag_ok and the largest flag voltage before t_valid.

    taps: (cold, hot) waveforms; comparators: (cold_ok, hot_ok) waveforms;
    taps_27: the chosen codes' tap readings at 27 C. t_valid is the last time that a
    tap lies outside 1 % of its settled value, or that a comparator or the flag
    differs from its expected state. A run whose settled taps are not within 5 % of
    the expected values, or whose final states are wrong, gets its own length.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise MeasureError("power-up needs a rising time axis of ten points or more")
    length = float(time[-1])
    tail = time >= length * (1 - settle_share)
    expected = expected_states(temp)
    bad = np.zeros(time.size, dtype=bool)
    settled_ok = True

    for wave, tap_27 in zip(taps, taps_27):
        wave = np.asarray(wave, dtype=float)
        final = float(np.mean(wave[tail]))
        bad |= np.abs(wave - final) > 0.01 * abs(final)
        if abs(final - expected_tap(tap_27, temp)) > 0.05 * expected_tap(tap_27, temp):
            settled_ok = False

    for wave, want in zip((*comparators, flag), expected):
        wave = np.asarray(wave, dtype=float)
        wrong = wave < 0.9 * vdd if want else wave > 0.1 * vdd
        bad |= wrong
        if wrong[-1]:
            settled_ok = False

    t_valid = first_time_after(time, bad) if settled_ok else length
    flag = np.asarray(flag, dtype=float)
    before = time < t_valid
    flag_early = float(np.max(flag[before])) if np.any(before) else 0.0
    return t_valid, bool(settled_ok and t_valid < length), flag_early


def tap_settling(time, taps, settle_share=0.1, band=0.01):
    """Overshoot of the taps in per cent and the time from which they stay settled.

    Each tap's settled value is its mean over the last settle_share of the
    record. The overshoot is the larger of the taps' highest excursions above
    their settled values, in per cent of them (negative when a tap never
    reaches it). The settling time is the last time that either tap lies
    outside band of its settled value, or the first sample when neither does.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("tap settling needs a rising time axis of ten points or more")
    if len(taps) == 0:
        raise MeasureError("tap settling needs at least one tap")
    tail = time >= time[0] + (time[-1] - time[0]) * (1 - settle_share)
    overshoot = -math.inf
    outside = np.zeros(time.size, dtype=bool)
    for wave in taps:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasureError("a tap waveform does not match the time axis")
        final = float(np.mean(wave[tail]))
        if not final > 0:
            raise MeasureError(f"a tap settles at {final:g} V, not above 0 V")
        overshoot = max(overshoot, 100 * (float(np.max(wave)) / final - 1))
        outside |= np.abs(wave - final) > band * final
    return overshoot, first_time_after(time, outside)


def window_pulse_max(time, comparators, vdd):
    """Longest time that window (cold_ok XOR hot_ok, read at vdd/2) is high
    and then falls again before the end of the record, in seconds.

    A window that is still high at the end is the settled state, not a pulse.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("window pulses need a rising time axis")
    if len(comparators) != 2:
        raise MeasureError("window pulses need cold_ok and hot_ok")
    cold, hot = (np.asarray(wave, dtype=float) > vdd / 2 for wave in comparators)
    if cold.shape != time.shape or hot.shape != time.shape:
        raise MeasureError("window pulses need waveforms as long as the time axis")
    window = cold ^ hot
    longest, start = 0.0, None
    for index in range(time.size):
        if window[index] and start is None:
            start = time[index]
        elif not window[index] and start is not None:
            longest = max(longest, float(time[index] - start))
            start = None
    return longest


def average_power(time, current, vdd, start):
    """Mean supply power from start to the end, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to average power")
    span = time[keep][-1] - time[keep][0]
    area = float(np.sum(0.5 * (current[keep][1:] + current[keep][:-1]) * np.diff(time[keep])))
    return abs(area / span) * vdd


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def logged(log, name):
    """The number that a run log prints on a line 'name value'."""
    match = re.search(rf"^{name}\s+(\S+)\s*$", log, re.M)
    if not match:
        raise MeasureError(f"run.log: no {name} line")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"run.log: unparsed {name} line") from None


def print_figures(figures):
    """Figures as the 'name = number' lines that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_post(main, name):
    """Runs a post script's main; any measurement error fails the run."""
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
