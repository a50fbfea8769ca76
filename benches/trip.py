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

STEP_COLD = 1 / 125     # one rhigh unit at tap s125
STEP_HOT = 1 / 94       # one rhigh unit at tap s094
MID = (8, 8)

SLOT = 3e-6             # one trim code
EDGE = 10e-9
JUMP_SLOTS = 4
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

# Source stepping and the transient operating point start from scratch, and
# inside a hysteresis band they can settle in the other comparator state, so
# no sweep uses them. Coarse sweeps keep dynamic gmin stepping, which starts
# from the last solution and settles the first point of a sweep whose nodeset
# is only close. Fine sweeps start from an exact solution and stop at their
# first failing point. The trim transient's operating point lies where only
# one state exists and keeps every fallback.
FALLBACK_ALL = "optran 1 1 1 100n 10u 0\n"
FALLBACK_GMIN = "optran 1 1 0 0 1u 0\n"
FALLBACK_OFF = "optran 1 0 0 0 1u 0\n"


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

    They come from scratch, so a shunt of 100 GOhm on every node helps gmin
    stepping through the core's start-up. Later runs only start from them
    and carry no shunt. A nodeset holds one code setting, because a changed
    code from a nodeset fails where the bit buffers switch.
    """
    body = ""
    for name, temp, supply, setting in points:
        body += codes(*setting)
        body += f"alter vsup dc = {supply}\noption temp = {temp}\nop\nwrite {name}.raw\n"
    run_name = "start_" + points[0][0]
    spice.run(folder, run_name, deck("start states", vdd, body, ".option rshunt=1e11"))
    states = {}
    for name, temp, supply, setting in points:
        vectors = spice.read_raw(folder / f"{name}.raw")
        if not vectors["v(xdut.tap_cold)"][0] > 0.2:
            raise measure.MeasureError(f"{name}: the core did not start (tap_cold "
                                       f"{vectors['v(xdut.tap_cold)'][0]:.3f} V)")
        states[name] = spice.nodeset(vectors)
    return states


def trim_order():
    """Codes in the order of the trim transient, each with its slot length.

    From mid-scale the codes step up to 15, then jump to 7 and step down to 0,
    so every step but one is one rhigh unit. The slot after the jump is longer
    because the tap node settles slowly through the string.
    """
    order = list(range(MID[0], 16)) + list(range(MID[0] - 1, -1, -1))
    return [(code, SLOT * (JUMP_SLOTS if code == MID[0] - 1 else 1)) for code in order]


def trim(folder, start):
    """Tap and vref readings of every code at 27 C and 1.2 V, both buses together.

    A transient from the mid-scale operating point steps both buses through
    the codes. A DC sweep of the code fails where the bit buffers switch rail
    to rail, and a transient does not. The largest movement of a reading over
    the last fifth of its slot, as a share of the reading, is returned too,
    so that a row can hold the readings to being settled.
    """
    order = trim_order()
    points, ends, time = ["0 0"], [], 0.0
    for code, slot in order:
        points.append(f"{time + EDGE:g} {code - MID[0]} {time + slot:g} {code - MID[0]}")
        time += slot
        ends.append(time)
    body = (FALLBACK_ALL + f"option temp = {TRIM_TEMP}\n"
            f"alter @vtrim_step[pwl] = [ {' '.join(points)} ]\n"
            f"tran {SLOT / 100:g} {time:g} 0 {SLOT / 10:g}\n"
            "wrdata trim.txt v(xdut.tap_cold) v(xdut.tap_hot) v(vref)\n")
    spice.run(folder, "trim", deck("trim", TRIM_VDD, body, start=start))
    data = measure.read_wrdata(folder / "trim.txt")
    times = measure.column(data, r"time")
    readings = []
    movement = 0.0
    for pattern in (r"v\(xdut\.tap_cold\)", r"v\(xdut\.tap_hot\)", r"v\(vref\)"):
        wave = measure.column(data, pattern)
        values = np.empty(16)
        for (code, _), end in zip(order, ends):
            late, early = (np.interp(end - SLOT * share, times, wave) for share in (0.05, 0.25))
            movement = max(movement, abs(late - early) / abs(late))
            values[code] = late
        readings.append(values)
    taps_cold, taps_hot, vrefs = readings
    return (taps_cold, vrefs), (taps_hot, vrefs), movement


COMPARATORS = {"inside": (True, False), "hot": (True, True), "cold": (False, False)}
FLAG = {"inside": True, "hot": False, "cold": False}

# (edge, setting, start state, start temperature, limit, branch)
BRANCHES = (
    ("hot_rise", "trimmed", "inside_trimmed", TRIM_TEMP, HOT_LIMIT, "inside"),
    ("cold_fall", "trimmed", "inside_trimmed", TRIM_TEMP, COLD_LIMIT, "inside"),
    ("hot_rise", "mid", "inside_mid", TRIM_TEMP, HOT_LIMIT, "inside"),
    ("cold_fall", "mid", "inside_mid", TRIM_TEMP, COLD_LIMIT, "inside"),
    ("hot_fall", "trimmed", "hot_trimmed", HOT_START, TRIM_TEMP, "hot"),
    ("cold_rise", "trimmed", "cold_trimmed", COLD_START, TRIM_TEMP, "cold"),
)
STATES_AT = {"inside_trimmed": TRIM_TEMP, "hot_trimmed": 125, "cold_trimmed": -40}


def held_count(vectors, branch, vdd):
    """Number of leading points whose comparators hold the branch's states."""
    cold = vectors["v(xdut.cold_ok)"]
    hot = vectors["v(xdut.hot_ok)"]
    cold_high, hot_high = COMPARATORS[branch]
    held = ((cold > vdd / 2) == cold_high) & ((hot > vdd / 2) == hot_high)
    return int(np.argmin(held)) if not np.all(held) else held.size


def branch_start(vectors, temp, branch, vdd, what):
    """Temperatures of a sweep and its number of leading points on the branch;
    the sweep must start at temp and on the branch."""
    temps = vectors["temp-sweep"]
    if abs(temps[0] - temp) > 1e-6:
        raise measure.MeasureError(f"{what} starts at {temps[0]} C, not {temp} C")
    held = held_count(vectors, branch, vdd)
    if held == 0:
        raise measure.MeasureError(f"{what} starts off the branch at {temp} C")
    return temps, held


def flag_held(vectors, count, branch, vdd):
    flag = vectors["v(flag)"][:count]
    return bool(np.all(flag > 0.9 * vdd)) if FLAG[branch] else bool(np.all(flag < 0.1 * vdd))


# the comparator that leaves each branch, by direction of the sweep
LEAVING = {("inside", 1): "v(xdut.hot_ok) > {half}", ("inside", -1): "v(xdut.cold_ok) < {half}",
           ("hot", -1): "v(xdut.hot_ok) < {half}", ("cold", 1): "v(xdut.cold_ok) > {half}"}


def leaving(branch, sign, vdd):
    """Breakpoint that halts a coarse sweep at its first point off the branch,
    so that it does not run on to its limit in the other state."""
    return LEAVING[(branch, sign)].format(half=f"{vdd / 2:g}")


def coarse_runs(folder, states, vdd, settings):
    """One run per start state: its flag states, then a coarse sweep of each
    branch from that state. A branch ends where the sweep stops or where
    Newton lands on the other state, whichever comes first."""
    for state in {branch[2] for branch in BRANCHES}:
        setting = settings[state]
        body = FALLBACK_GMIN + codes(*setting)
        if state in STATES_AT:
            body += f"option temp = {STATES_AT[state]}\nop\nwrite state_{state}.raw {PROBES}\n"
        for name, _, start, temp, limit, branch in BRANCHES:
            if start != state:
                continue
            sign = 1 if limit > temp else -1
            body += (f"option temp = {temp}\nop\n"
                     f"stop when {leaving(branch, sign, vdd)}\n"
                     f"dc temp {temp} {limit} {sign * COARSE_STEP}\n"
                     "delete all\n"
                     f"write {name}_{state}_coarse.raw\n")
        spice.run(folder, f"coarse_{state}", deck(f"coarse sweeps from {state}", vdd, body,
                  start=states[state]), sweep_may_stop=True)


def fine_run(folder, name, state, temp, limit, branch, vdd, setting):
    """The last coarse point that held the branch, and a fine sweep from its
    exact solution over the next coarse step. Returns the edge and whether the
    flag agreed with the branch at every point that held it."""
    sign = 1 if limit > temp else -1
    coarse = spice.read_raw(folder / f"{name}_{state}_coarse.raw")
    temps, held = branch_start(coarse, temp, branch, vdd, f"{name} {state}: coarse sweep")
    last = float(temps[held - 1])
    if held == temps.size and abs(last - limit) < COARSE_STEP:
        raise measure.MeasureError(f"{name} {state}: no edge between {temp} and {limit} C")
    flag_ok = flag_held(coarse, held, branch, vdd)

    body = (FALLBACK_OFF + codes(*setting) + f"option temp = {last:g}\nop\n"
            f"dc temp {last:g} {last + sign * (COARSE_STEP + FINE_STEP):g} {sign * FINE_STEP:g}\n"
            f"write {name}_{state}_fine.raw {PROBES}\n")
    spice.run(folder, f"fine_{name}_{state}", deck(f"fine sweep, {name} from {state}", vdd, body,
              start=spice.nodeset(coarse, held - 1)), sweep_may_stop=True)
    fine = spice.read_raw(folder / f"{name}_{state}_fine.raw")
    fine_temps, fine_held = branch_start(fine, last, branch, vdd, f"{name} {state}: fine sweep")
    if fine_held >= round((COARSE_STEP + FINE_STEP) / FINE_STEP) + 1:
        raise measure.MeasureError(f"{name} {state}: fine sweep held the branch past the coarse edge")
    edge = float(fine_temps[fine_held - 1] + sign * FINE_STEP / 2)
    return edge, flag_ok and flag_held(fine, fine_held, branch, vdd)


def edges(folder, states, vdd, trimmed):
    """The four edges of the trimmed codes, the two leaving edges at mid-scale,
    and the flag states at -40, 27 and 125 C."""
    settings = {"inside_trimmed": trimmed, "inside_mid": MID,
                "hot_trimmed": trimmed, "cold_trimmed": trimmed}
    coarse_runs(folder, states, vdd, settings)
    found = {}
    flag_ok = True
    for name, setting, state, temp, limit, branch in BRANCHES:
        edge, held = fine_run(folder, name, state, temp, limit, branch, vdd, settings[state])
        found[(name, setting)] = edge
        flag_ok &= held if setting == "trimmed" else True
    for state, temp in STATES_AT.items():
        vectors = spice.read_raw(folder / f"state_{state}.raw")
        levels = [float(vectors[f"v({probe})"][0]) for probe in ("xdut.cold_ok", "xdut.hot_ok", "flag")]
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
    (taps_cold, vrefs_cold), (taps_hot, vrefs_hot), movement = trim(folder, first["trim_mid"])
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
        "trim_late_pct": movement * 100,
    })


if __name__ == "__main__":
    measure.run_post(main, "trip")
