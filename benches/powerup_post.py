# ==============================================================================
# powerup_post.py : figures of the power-up bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastemp import measure  # noqa: E402

SETTLED_FROM_S = 35e-6      # power is averaged over the last 5 us


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    vdd = measure.logged(log, "powerup_vdd")
    temp = round(measure.logged(log, "powerup_temp"))

    readings, choice = measure.read_trim_log(folder / "run.log")
    taps_27 = (readings["cold"][0][choice[0]], readings["hot"][0][choice[1]])

    data = measure.read_wrdata(folder / "powerup.txt")
    time = measure.column(data, r"time")
    taps = [measure.column(data, rf"v\(xdut\.tap_{name}\)") for name in ("cold", "hot")]
    comparators = [measure.column(data, rf"v\(xdut\.{name}_ok\)") for name in ("cold", "hot")]
    flag = measure.column(data, r"v\(flag\)")
    current = measure.column(data, r"i\(vsup\)")

    t_valid, flag_ok, flag_early = measure.power_up(time, taps, comparators, flag, vdd, temp, taps_27)
    overshoot, settle = measure.tap_settling(time, taps)
    figures = {
        "t_valid_us": t_valid * 1e6,
        "flag_ok": int(flag_ok),
        "power_uw": measure.average_power(time, current, vdd, SETTLED_FROM_S) * 1e6,
        "flag_early_max_v": flag_early,
        "tap_overshoot_pct": overshoot,
        "tap_settle_us": settle * 1e6,
        "window_pulse_max_us": measure.window_pulse_max(time, comparators, vdd) * 1e6,
        "tap_cold_v": float(taps[0][-1]),
        "tap_hot_v": float(taps[1][-1]),
        "code_cold": choice[0],
        "code_hot": choice[1],
    }
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_post(main, "powerup_post")
