# ==============================================================================
# trip.py : trimmed and mid-scale trip points over temperature
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lastemp import measure, spice  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
HOT_START = 105         # above every hot band, so the hot state is the only one
COLD_START = -35        # below every cold band
HOT_LIMIT = 130         # a branch still alive here has no edge
COLD_LIMIT = -60
COARSE_STEP = 2.0
FINE_STEP = 0.1
FINE_BACK = 1.0         # the fine sweep restarts this far inside the last coarse point
STATE_TEMPS = (-40, 27, 125)

STEP_COLD = 1 / 125     # one rhigh unit at tap s125
STEP_HOT = 1 / 94       # one rhigh unit at tap s094
MID = (8, 8)

SLOT = 2e-6             # one trim code
EDGE = 10e-9
SETTLED = 2e-4          # a reading moves less than this share over the last fifth of its slot
TRIM_PINS = f".include {ROOT}/benches/trim_pins.inc"

PROBES = "v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold) v(xdut.tap_hot) v(vref)"

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CIRCUIT = """\
* supply and reference
vsup  vdd      0 dc {supply}
vvref vref_src 0 dc 0.5
rvref vref_src vref 10k

* trim pins
{pins}
.include {root}/cells/lastemp_guard.spice
xdut vdd 0 vref tc0 tc1 tc2 tc3 th0 th1 th2 th3 flag lastemp_guard

* flag load: one standard-cell input and 20 fF
xload flag_n flag vdd 0 sg13g2_inv_1
cload flag 0 20f
"""

# Every operating point after the first starts from a full nodeset, and a
# failing point must stop the sweep at once. gmin and source stepping and the
# transient operating point start from scratch, and inside a hysteresis band
# they can settle in the other comparator state, so all three are off.
BRANCH_OPTIONS = ".option gminsteps=0 srcsteps=0\n"
BRANCH_CONTROL = "optran 1 0 0 0 1u 0\n"


def deck(title, supply, body, options="", start=""):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        f"lastemp-guard trip bench, {title}",
        f".include {header}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        options,
        CIRCUIT.format(supply=supply, root=ROOT, pins=TRIM_PINS),
        start,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        body,
        ".endc",
        ".end",
        "",
    ])


def codes(cold, hot):
    return f"alter vcode_cold dc = {cold}\nalter vcode_hot dc = {hot}\n"


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def start_states(folder, vdd, points):
    """Operating points that seed later runs: (name, temp, supply, codes).

    They come from scratch, so a shunt of 1 TOhm on every node helps gmin
    stepping through the core's start-up. Later runs only start from them
    and carry no shunt. A nodeset holds one code setting, because a changed
    code from a nodeset fails where the bit buffers switch.
    """
    body = ""
    for name, temp, supply, setting in points:
        body += codes(*setting)
        body += f"alter vsup dc = {supply}\noption temp = {temp}\nop\nwrite {name}.raw\n"
    run_name = "start_" + points[0][0]
    spice.run(folder, run_name, deck("start states", vdd, body, ".option rshunt=1e12"))
    states = {}
    for name, temp, supply, setting in points:
        vectors = spice.read_raw(folder / f"{name}.raw")
        if not vectors["v(xdut.tap_cold)"][0] > 0.2:
            raise measure.MeasureError(f"{name}: the core did not start (tap_cold "
                                       f"{vectors['v(xdut.tap_cold)'][0]:.3f} V)")
        states[name] = spice.nodeset(vectors)
    return states


def trim(folder, start):
    """Tap and vref readings of every code at 27 C and 1.2 V, both buses together.

    A transient from the mid-scale operating point steps both buses through
    codes 8 to 15 and 0 to 7, one code every SLOT. A DC sweep of the code
    fails where the bit buffers switch rail to rail, and a transient does not.
    """
    staircase = " ".join(f"{SLOT * index + EDGE:g} {index} {SLOT * (index + 1):g} {index}"
                         for index in range(16))
    body = (BRANCH_CONTROL + f"option temp = {TRIM_TEMP}\n"
            f"alter @vtrim_step[pwl] = [ 0 0 {staircase} ]\n"
            f"tran {SLOT / 100:g} {16 * SLOT:g} 0 {SLOT / 20:g}\n"
            "wrdata trim.txt v(xdut.tap_cold) v(xdut.tap_hot) v(vref)\n")
    spice.run(folder, "trim", deck("trim", TRIM_VDD, body, BRANCH_OPTIONS, start))
    data = measure.read_wrdata(folder / "trim.txt")
    time = measure.column(data, r"time")
    readings = []
    for pattern in (r"v\(xdut\.tap_cold\)", r"v\(xdut\.tap_hot\)", r"v\(vref\)"):
        wave = measure.column(data, pattern)
        values = np.empty(16)
        for index in range(16):
            code = (MID[0] + index) % 16
            late, early = (np.interp(SLOT * (index + share), time, wave) for share in (0.95, 0.75))
            if abs(late - early) > SETTLED * abs(late):
                raise measure.MeasureError(f"trim: {pattern} at code {code} moves "
                                           f"{(late - early) * 1e3:.3f} mV late in its slot")
            values[code] = late
        readings.append(values)
    taps_cold, taps_hot, vrefs = readings
    return (taps_cold, vrefs), (taps_hot, vrefs)


def branch_sweeps(name, setting, temp, limit):
    """Control lines: a coarse sweep from temp towards limit that stops where
    the branch ends, then a fine sweep over its last step."""
    sign = 1 if limit > temp else -1
    coarse, fine = f"{name}_{setting}_coarse", f"{name}_{setting}_fine"
    return (f"option temp = {temp}\nop\n"
            f"dc temp {temp} {limit} {sign * COARSE_STEP}\n"
            f"wrdata {coarse}.txt {PROBES}\n"
            f"let scale = \"temp-sweep\"\n"
            f"let fine_from = scale[length(scale) - 1] - {sign * FINE_BACK}\n"
            f"let fine_to = scale[length(scale) - 1] + {sign * (COARSE_STEP + FINE_STEP)}\n"
            f"dc temp $&fine_from $&fine_to {sign * FINE_STEP}\n"
            f"wrdata {fine}.txt {PROBES}\n")


def branch_edge(folder, name, setting, temp, limit, vdd, expected):
    """Temperature where a branch ends, from the fine sweep, and whether every
    point of both sweeps held the expected states."""
    sign = 1 if limit > temp else -1
    coarse = measure.read_wrdata(folder / f"{name}_{setting}_coarse.txt")
    fine = measure.read_wrdata(folder / f"{name}_{setting}_fine.txt")
    coarse_temps = measure.column(coarse, r"temp-sweep")
    fine_temps = measure.column(fine, r"temp-sweep")
    if abs(coarse_temps[0] - temp) > 1e-6:
        raise measure.MeasureError(f"{name} {setting}: coarse sweep starts at {coarse_temps[0]}")
    last_coarse = coarse_temps[-1]
    if abs(last_coarse - limit) < 1e-6:
        raise measure.MeasureError(f"{name} {setting}: no edge between {temp} and {limit} C")
    if abs(fine_temps[0] - (last_coarse - sign * FINE_BACK)) > 1e-6:
        raise measure.MeasureError(f"{name} {setting}: fine sweep starts at {fine_temps[0]}")
    planned = round(FINE_BACK / FINE_STEP) + round((COARSE_STEP + FINE_STEP) / FINE_STEP)
    if fine_temps.size > planned:
        raise measure.MeasureError(f"{name} {setting}: fine sweep ran past the coarse edge")
    edge = float(fine_temps[-1] + sign * FINE_STEP / 2)
    if not (sign * (edge - last_coarse) > 0 and sign * (edge - last_coarse) < COARSE_STEP + FINE_STEP):
        raise measure.MeasureError(f"{name} {setting}: fine edge {edge:.2f} C outside the coarse step")
    states_ok = True
    for data in (coarse, fine):
        waves = [measure.column(data, rf"v\({probe}\)") for probe in
                 ("xdut\\.cold_ok", "xdut\\.hot_ok", "flag")]
        for levels in zip(*waves):
            states_ok &= measure.levels_ok(levels, expected, vdd)
    return edge, states_ok


def states_at(folder, name):
    data = spice.read_raw(folder / f"{name}.raw")
    return [float(data[f"v({probe})"][0]) for probe in ("xdut.cold_ok", "xdut.hot_ok", "flag")]


def edges(folder, states, vdd, trimmed):
    """The four edges of the trimmed codes, the two leaving edges at mid-scale,
    and the flag states at -40, 27 and 125 C."""
    inside = (True, False, True)
    hot = (True, True, False)
    cold = (False, False, False)

    for setting in ("trimmed", "mid"):
        setting_codes = trimmed if setting == "trimmed" else MID
        body = BRANCH_CONTROL + codes(*setting_codes)
        body += f"option temp = {TRIM_TEMP}\nop\nwrite state_{setting}_27.raw\n"
        body += branch_sweeps("hot_rise", setting, TRIM_TEMP, HOT_LIMIT)
        body += branch_sweeps("cold_fall", setting, TRIM_TEMP, COLD_LIMIT)
        spice.run(folder, f"inside_{setting}", deck(f"inside the window, {setting}", vdd, body,
                  BRANCH_OPTIONS,
                  states[f"inside_{setting}"]), sweep_may_stop=True)

    body = BRANCH_CONTROL + codes(*trimmed) + "option temp = 125\nop\nwrite state_trimmed_125.raw\n"
    body += branch_sweeps("hot_fall", "trimmed", HOT_START, TRIM_TEMP)
    spice.run(folder, "hot", deck("hot side", vdd, body, BRANCH_OPTIONS,
                                  states["hot_trimmed"]), sweep_may_stop=True)

    body = BRANCH_CONTROL + codes(*trimmed) + "option temp = -40\nop\nwrite state_trimmed_-40.raw\n"
    body += branch_sweeps("cold_rise", "trimmed", COLD_START, TRIM_TEMP)
    spice.run(folder, "cold", deck("cold side", vdd, body, BRANCH_OPTIONS,
                                   states["cold_trimmed"]), sweep_may_stop=True)

    found = {}
    flag_ok = True
    for name, setting, temp, limit, expected in (
            ("hot_rise", "trimmed", TRIM_TEMP, HOT_LIMIT, inside),
            ("cold_fall", "trimmed", TRIM_TEMP, COLD_LIMIT, inside),
            ("hot_rise", "mid", TRIM_TEMP, HOT_LIMIT, inside),
            ("cold_fall", "mid", TRIM_TEMP, COLD_LIMIT, inside),
            ("hot_fall", "trimmed", HOT_START, TRIM_TEMP, hot),
            ("cold_rise", "trimmed", COLD_START, TRIM_TEMP, cold)):
        edge, held = branch_edge(folder, name, setting, temp, limit, vdd, expected)
        found[(name, setting)] = edge
        flag_ok &= held if setting == "trimmed" else True
    for temp in STATE_TEMPS:
        levels = states_at(folder, f"state_trimmed_{temp}")
        flag_ok &= measure.states_ok(levels, temp, vdd)
    return found, flag_ok


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    points = [("trim_mid", TRIM_TEMP, TRIM_VDD, MID)]
    if abs(vdd - TRIM_VDD) > 1e-9:
        points.append(("inside_mid", TRIM_TEMP, vdd, MID))
    first = start_states(folder, vdd, points)
    first.setdefault("inside_mid", first["trim_mid"])
    (taps_cold, vrefs_cold), (taps_hot, vrefs_hot) = trim(folder, first["trim_mid"])
    constants = measure.trim_constants(ROOT / "benches" / "trim.ctl")
    chosen = (measure.nearest_code(taps_cold - (vrefs_cold - constants["d_cold"]) * constants["r_cold"], 0.0),
              measure.nearest_code(taps_hot - (vrefs_hot + constants["d_hot"]) * constants["r_hot"], 0.0))
    law_error = max(measure.code_law_error_pct(taps_cold, STEP_COLD, +1),
                    measure.code_law_error_pct(taps_hot, STEP_HOT, -1))

    states = start_states(folder, vdd, [("inside_trimmed", TRIM_TEMP, vdd, chosen),
                                        ("hot_trimmed", HOT_START, vdd, chosen),
                                        ("cold_trimmed", COLD_START, vdd, chosen)])
    states["inside_mid"] = first["inside_mid"]
    found, flag_ok = edges(folder, states, vdd, chosen)
    cold_fall, cold_rise = found[("cold_fall", "trimmed")], found[("cold_rise", "trimmed")]
    hot_rise, hot_fall = found[("hot_rise", "trimmed")], found[("hot_fall", "trimmed")]
    error_cold, error_hot = measure.trip_errors(cold_fall, hot_rise)
    mid_error_cold, mid_error_hot = measure.trip_errors(found[("cold_fall", "mid")],
                                                        found[("hot_rise", "mid")])

    measure.print_figures({
        "flag_ok": int(flag_ok),
        "err_max_c": measure.worst_abs(error_cold, error_hot),
        "err_cold_trimmed_c": error_cold,
        "err_hot_trimmed_c": error_hot,
        "err_cold_untrimmed_c": mid_error_cold,
        "err_hot_untrimmed_c": mid_error_hot,
        "hyst_min_c": measure.hysteresis(cold_fall, cold_rise, hot_rise, hot_fall),
        "t_cold_fall_c": cold_fall,
        "t_cold_rise_c": cold_rise,
        "t_hot_rise_c": hot_rise,
        "t_hot_fall_c": hot_fall,
        "code_cold": chosen[0],
        "code_hot": chosen[1],
        "code_margin": min(min(code, 15 - code) for code in chosen),
        "code_law_err_pct": law_error,
    })


if __name__ == "__main__":
    measure.run_post(main, "trip")
