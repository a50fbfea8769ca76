# -----------------------------------------------------------------------------
#  test_gmid_tables.py    computing functions of the sizing tables
# -----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import gmid_tables as tables  # noqa: E402


UT_27 = tables.thermal_voltage(27.0)


# =============================================================================
#  gm/ID and device parameters
# =============================================================================

def test_exponential_gives_one_over_n_ut():
    n = 1.3
    drive = np.arange(0.0, 0.3, 1e-3)
    current = 1e-12 * np.exp(drive / (n * UT_27))
    gm_id = tables.gm_over_id(drive, current)
    assert np.allclose(gm_id, 1.0 / (n * UT_27), rtol=1e-6)
    assert tables.slope_factor(gm_id, 27.0) == pytest.approx(n, rel=1e-6)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.4
    drive = np.arange(0.5, 1.2, 1e-4)
    current = 2e-4 * (drive - threshold) ** 2
    gm_id = tables.gm_over_id(drive, current)
    inner = slice(1, -1)
    assert np.allclose(gm_id[inner], 2.0 / (drive[inner] - threshold), rtol=1e-6)


def test_pmos_sweep_gives_positive_gm_over_id():
    n = 1.25
    vgs = np.arange(-1.2, 0.3, 1e-3)
    drain_current = -1e-12 * np.exp(-vgs / (n * UT_27))
    drive, current, _ = tables.oriented_curve(vgs, drain_current, -1)
    assert np.all(np.diff(drive) > 0)
    gm_id = tables.gm_over_id(drive, current)
    assert np.allclose(gm_id, 1.0 / (n * UT_27), rtol=1e-6)


def test_gm_over_id_rejects_zero_current():
    with pytest.raises(ValueError):
        tables.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])


def ekv_curve(n, ispec, temperature_c):
    """Gate drive against current of the interpolation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))."""
    ic = np.logspace(-5, 3, 4001)
    root = np.sqrt(0.25 + ic)
    drive = n * tables.thermal_voltage(temperature_c) * (
        0.5 * np.log(ic) + 2 * root + 0.5 * np.log((root - 0.5) / (root + 0.5)))
    return drive, ispec * ic


def test_specific_current_of_ekv_curve():
    drive, current = ekv_curve(1.3, 700e-9, 27.0)
    gm_id = tables.gm_over_id(drive, current)
    expected = 2 / (1 + np.sqrt(1 + 4 * current / 700e-9))
    assert gm_id[1:-1] * 1.3 * UT_27 == pytest.approx(expected[1:-1], rel=1e-3)
    assert tables.slope_factor(gm_id, 27.0) == pytest.approx(1.3, rel=1e-3)
    assert tables.specific_current(current, gm_id) == pytest.approx(700e-9, rel=0.01)


def test_specific_current_scales_with_temperature_term():
    drive, current = ekv_curve(1.2, 200e-9, 125.0)
    gm_id = tables.gm_over_id(drive, current)
    assert tables.slope_factor(gm_id, 125.0) == pytest.approx(1.2, rel=1e-3)
    assert tables.specific_current(current, gm_id) == pytest.approx(200e-9, rel=0.01)


def test_threshold_at_constant_current_keeps_sign():
    n = 1.3
    drive = np.arange(-0.3, 1.2, 1e-3)
    per_square = 100e-9 * np.exp((drive - 0.35) / (n * UT_27))
    assert tables.threshold_voltage(drive, per_square, +1) == pytest.approx(0.35, abs=1e-4)
    assert tables.threshold_voltage(drive, per_square, -1) == pytest.approx(-0.35, abs=1e-4)


def test_crossing_ignores_leakage_floor_below():
    drive = np.arange(-0.3, 1.0, 1e-3)
    channel = 1e-9 * np.exp(drive / 0.04)
    leakage = 5e-9 * np.exp(-drive / 0.05)
    per_square = channel + leakage
    vgs = tables.crossing_on_current(per_square, drive, 1e-7)
    assert vgs == pytest.approx(0.04 * math.log(100), abs=2e-3)
    assert math.isnan(tables.crossing_on_current(per_square, drive, 1e3))


def test_sigma_vt():
    assert tables.sigma_vt_mv(10, 10, 3.9) == pytest.approx(0.39)
    assert tables.sigma_vt_mv(32, 8, 2.2) == pytest.approx(2.2 / 16)
    assert tables.sigma_pair_mv(20, 20, 3.9) == pytest.approx(3.9 / 20 * math.sqrt(2))
    with pytest.raises(ValueError):
        tables.sigma_vt_mv(0, 10, 3.9)


# =============================================================================
#  Delay and input capacitance
# =============================================================================

def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def inverter_waveforms(vdd=1.2):
    time = np.arange(0.0, 6e-9, 1e-12)
    vin = ramp(time, 1.0e-9, 100e-12, 0.0, vdd) - ramp(time, 3.0e-9, 100e-12, 0.0, vdd)
    vout = (ramp(time, 1.2e-9, 200e-12, vdd, 0.0)
            + ramp(time, 3.1e-9, 100e-12, 0.0, vdd))
    return time, vin, vout


def test_delays_of_ramp_pair_keep_their_edges():
    time, vin, vout = inverter_waveforms()
    delays = tables.inverter_delays(time, vin, vout, 1.2)
    assert delays["fall"] == pytest.approx(250e-12, abs=1e-13)
    assert delays["rise"] == pytest.approx(100e-12, abs=1e-13)


def test_delay_without_output_edge_raises():
    time, vin, _ = inverter_waveforms()
    with pytest.raises(tables.NgspiceError):
        tables.inverter_delays(time, vin, np.full_like(time, 1.2), 1.2)


def test_switching_capacitance_of_linear_gate():
    time, vin, _ = inverter_waveforms()
    capacitance = 3e-15
    current = capacitance * np.gradient(vin, time)
    value = tables.switching_capacitance(time, current, 1.2, 2.5e-9)
    assert value == pytest.approx(capacitance, rel=1e-3)


def test_switching_capacitance_needs_both_edges():
    time, vin, _ = inverter_waveforms()
    current = 3e-15 * np.gradient(vin, time)
    current[time >= 2.5e-9] = 0.0
    with pytest.raises(tables.NgspiceError):
        tables.switching_capacitance(time, current, 1.2, 2.5e-9)


@pytest.mark.parametrize("values, expected", [
    ({"fall": 90e-12, "rise": 81e-12}, ("fall", 90e-12)),
    ({"fall": 81e-12, "rise": 90e-12}, ("rise", 90e-12)),
    ({5: 2.9e-15, 50: 3.1e-15}, (50, 3.1e-15)),
    ({50: 3.1e-15, 5: 2.9e-15}, (50, 3.1e-15)),
])
def test_worst_picks_largest_in_either_order(values, expected):
    assert tables.worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        tables.worst({})


# =============================================================================
#  ngspice output
# =============================================================================

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_good(tmp_path):
    path = write(tmp_path / "a.dat", " v-sweep i(vs0)\n 0.0 1e-9\n 0.1 2e-9\n")
    data = tables.read_wrdata(path, 2)
    assert data.shape == (2, 2)
    assert data[1, 1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(vs0)\n",
    " v-sweep i(vs0)\n 0.0 1e-9\n 0.1\n",
    " v-sweep i(vs0)\n 0.0 1e-9\n 0.1 nan\n",
    " v-sweep i(vs0)\n 0.0 1e-9\n 0.1 garbage\n",
    " v-sweep\n 0.0\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(tables.NgspiceError):
        tables.read_wrdata(write(tmp_path / "a.dat", text), 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(tables.NgspiceError):
        tables.read_wrdata(tmp_path / "absent.dat", 2)


@pytest.mark.parametrize("log", [
    "Error: no such vector i(vs9)\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n",
    "Warning: singular matrix\nNote: Transient op started\n",
])
def test_check_log_rejects_failures(log):
    with pytest.raises(tables.NgspiceError):
        tables.check_log("Circuit: probe\n" + log, "probe")


def test_check_log_accepts_clean_run():
    tables.check_log("Circuit: probe\nNo. of Data Rows : 1501\n"
                     "Note: Simulation executed from .control section\n", "probe")
