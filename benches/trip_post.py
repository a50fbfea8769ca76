# ==============================================================================
# trip_post.py : figures of the trip bench
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from lastemp import measure  # noqa: E402

STEP_COLD = 1 / 125     # one rhigh unit at tap s125
STEP_HOT = 1 / 94       # one rhigh unit at tap s094


def sweeps(folder, name, vdd):
    """Trip points and far-from-trip states of one trim setting.

    Four sweeps run out of the window from 27 C and back: hot up and down
    between 27 and 125 C, cold down and up between 27 and -40 C.
    """
    level = vdd / 2
    result = {"states_ok": True}
    edges = {}
    for part, direction, wanted, temps_checked in (
            ("hot_up", +1, -1, (27, 125)), ("hot_down", -1, +1, (125, 27)),
            ("cold_down", -1, -1, (27, -40)), ("cold_up", +1, +1, (-40, 27))):
        data = measure.read_wrdata(folder / f"{name}_{part}.txt")
        temps = measure.column(data, r"temp-sweep")
        if np.sign(temps[-1] - temps[0]) != direction:
            raise measure.MeasureError(f"{name}_{part}: sweep runs the wrong way")
        waves = [measure.column(data, pattern) for pattern in
                 (r"v\(xdut\.cold_ok\)", r"v\(xdut\.hot_ok\)", r"v\(flag\)")]
        edges[part] = measure.one_edge(temps, waves[2], level, wanted)
        for temp in temps_checked:
            levels = [measure.level_at(temps, wave, temp) for wave in waves]
            result["states_ok"] &= measure.states_ok(levels, temp, vdd)
    result["trips"] = (edges["cold_down"], edges["cold_up"], edges["hot_up"], edges["hot_down"])
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    vdd = measure.logged(log, "trip_vdd")

    readings, choice = measure.read_trim_log(folder / "run.log")
    taps_cold, vrefs_cold = readings["cold"]
    taps_hot, vrefs_hot = readings["hot"]
    law_error = max(measure.code_law_error_pct(taps_cold, STEP_COLD, +1),
                    measure.code_law_error_pct(taps_hot, STEP_HOT, -1))

    # the deck's own choice must equal the nearest code
    trim = trim_constants()
    recomputed = (measure.nearest_code(taps_cold - (vrefs_cold - trim["d_cold"]) * trim["r_cold"], 0.0),
                  measure.nearest_code(taps_hot - (vrefs_hot + trim["d_hot"]) * trim["r_hot"], 0.0))
    if recomputed != choice:
        raise measure.MeasureError(f"deck chose {choice}, nearest codes are {recomputed}")


    trimmed = sweeps(folder, "trimmed", vdd)
    middle = sweeps(folder, "mid", vdd)
    cold_fall, cold_rise, hot_rise, hot_fall = trimmed["trips"]
    error_cold, error_hot = measure.trip_errors(cold_fall, hot_rise)
    mid_error_cold, mid_error_hot = measure.trip_errors(middle["trips"][0], middle["trips"][2])
    flag_ok = trimmed["states_ok"] and middle["states_ok"]

    figures = {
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
        "code_cold": choice[0],
        "code_hot": choice[1],
        "code_margin": min(min(code, 15 - code) for code in choice),
        "code_law_err_pct": law_error,
    }
    measure.print_figures(figures)


def trim_constants():
    text = (Path(__file__).resolve().parent / "trim.ctl").read_text()
    found = dict(re.findall(r"^set\s+(d_cold|d_hot|r_cold|r_hot)\s*=\s*(\S+)", text, re.M))
    if len(found) != 4:
        raise measure.MeasureError(f"trim.ctl: trim constants {sorted(found)}")
    return {name: float(value) for name, value in found.items()}


if __name__ == "__main__":
    measure.run_post(main, "trip_post")
